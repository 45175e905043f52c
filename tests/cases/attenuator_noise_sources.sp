* 6 dB pi attenuator at 290 K between the model's port nodes, for its noise-parameter runs
* The test adds the port 1 source network and the .noise runs at every model source.

* pad, 50 ohm (K + 1)/(K - 1) and 50 ohm (K^2 - 1)/(2 K) for K = 10^(6/20)
rshunt1 att_1_p 0 150.476024
rseries att_1_p att_2_p 37.351877
rshunt2 att_2_p 0 150.476024

* noiseless 50 ohm load
ratt_2 att_2_p att_2_src 50 noisy=0
vatt_2 att_2_src 0 dc 0 ac 0

.temp 16.85
