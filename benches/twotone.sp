* Two-tone transient of the whole IP at 5.9 and 6.1 GHz, -30 dBm each, for IIP3
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reset_pins.inc

* 20 mV EMF each behind 50 ohm
vtone1 src1 src1b dc 0 sin(0 20m 5.9G)
vtone2 src1b 0 dc 0 sin(0 20m 6.1G)
rport1 src1 p1 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4
save v(src1) v(p2)
tran 1p 14n 3.9n 1p
wrdata twotone.dat v(src1) v(p2)
.endc
.end
