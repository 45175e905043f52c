* RC low-pass driven by a 200 MHz sine, for the tone measurement
vin in 0 dc 0 sin(0.2 0.5 200meg 0 0 30)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 40n 0 50p
wrdata tone.dat v(in) v(out)
.endc

.end
