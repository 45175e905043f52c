* 6 dB pi attenuator between 50 ohm ports, sparam and noise runs
* Port EMFs are src1 and src2, the port resistors are noiseless.
vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50 noisy=0
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50 noisy=0

* pad, 50 ohm (K + 1)/(K - 1) and 50 ohm (K^2 - 1)/(2 K) for K = 10^(6/20)
rshunt1 p1 0 150.476024
rseries p1 p2 37.351877
rshunt2 p2 0 150.476024

.temp 16.85

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 50 0.1G 20G
wrdata sparam_port1.dat v(p1) v(p2) v(src1) v(src2)
alter vport1 acmag=0
alter vport2 acmag=2
ac dec 50 0.1G 20G
wrdata sparam_port2.dat v(p1) v(p2) v(src1) v(src2)

* noise needs an AC magnitude on its input source
alter vport2 acmag=0
alter vport1 acmag=2
* the spectra are in the plot before the integrated noise, whatever its number
noise v(p2) vport1 lin 76 3.1G 10.6G
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum

option temp=85
noise v(p2) vport1 lin 76 3.1G 10.6G
setplot previous
wrdata noise_85.dat inoise_spectrum onoise_spectrum
.endc

.end
