* Noise figure of the output stage alone from a 50 ohm source, 3.1 to 10.6 GHz
.include $ROOT/benches/supplies.inc

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias
rdet vcca idet 10k

vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50 noisy=0
rport2 p2 0 50 noisy=0
cpad2 p2 0 50f

* loop closed at its break point
xout p1 fb fb vb2 vcas2 p2 vcca 0 lna_output_stage

.control
set wr_vecnames
set wr_singlescale
noise v(p2) vport1 lin 76 3.1G 10.6G
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
