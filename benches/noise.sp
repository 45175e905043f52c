* Noise figure of dantest-uwb-lna from .noise, normal mode, 3.1 to 10.6 GHz
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reset_pins.inc

* noiseless port resistors, so the figure is the IEEE one with the source at 290 K
vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50 noisy=0
cpad1 p1 0 50f
rport2 p2 0 50 noisy=0
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

.control
set wr_vecnames
set wr_singlescale
noise v(p2) vport1 lin 76 3.1G 10.6G
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
