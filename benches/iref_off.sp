* IREF taken away with VCC held at 2.75 V, then stepped off and on again
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/reset_pins.inc

* The supplies come up in 50 ns from zero: an operating point with them up fails at fast_hot on
* the self-heating limiter's NaN, and the powerup bench shows the IP settled within 4 us.
vcc vcc 0 pwl(0 0 50n 0 100n {vdd})
vdd vdd 0 pwl(0 0 50n 0 100n {vdd_dig})

* 100 uA from a source with 10 Mohm to VSS: falls in 100 ns at 4 us and is gone for 20 us,
* then steps on at 24 us, off at 32 us and on again at 35 us with 1 ns edges
iref 0 iref pwl(0 100u 4u 100u 4.1u 0 24u 0 24.001u 100u 32u 100u 32.001u 0 35u 0 35.001u 100u)
rref iref 0 10meg

rmeter test 0 1meg
cmeter test 0 20p

rport1 p1 0 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

.option klu

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* nodes of the headroom bench's VCE probes, the core supply and the header gate
set nodes = ( v(xdut.xip.idet) v(xdut.xip.mid) v(xdut.xip.vb1) v(xdut.xip.vb2) v(xdut.xip.xbias.ch1) v(xdut.xip.xbias.nref1) v(xdut.xip.xbias.cr1) v(xdut.xip.xbias.cr2) v(xdut.xip.xbias.cr3) v(xdut.xip.xbias.dd1) v(xdut.xip.xbias.dd2) v(xdut.xip.xbias.edet) v(xdut.xip.xbias.er1) v(xdut.xip.xbias.er2) v(xdut.xip.xbias.er3) v(xdut.xip.xbias.ew) v(xdut.xip.xbias.na) v(xdut.xip.xbias.wb) v(xdut.xip.xdet.col_det) v(xdut.xip.xdet.emit_det) v(xdut.xip.xdet.emit_ref) v(xdut.xip.xdet.mirror) v(xdut.xip.xin.c1) v(xdut.xip.xin.e1) v(xdut.xip.xout.b3) v(xdut.xip.xout.c2) v(xdut.xip.xout.c3) v(xdut.xip.xout.e3) v(xdut.xip.xout.out) v(xdut.xip.vcca) v(xdut.xip.xbias.hg) v(iref) v(vcc) )
save $nodes vcc#branch
tran 1n 39u 0 10n

* VCCA down after the first fall, and the current drawn from VCC after 20 us without IREF
meas tran vcca_down_s when v(xdut.xip.vcca)=1 td=4u fall=1
meas tran icc_off avg i(vcc) from=23u to=24u
let vcca_down_us = 1e6 * vcca_down_s - 4
let icc_off_ua = -1e6 * icc_off
echo "vcca_down_us = $&vcca_down_us"
echo "icc_off_ua = $&icc_off_ua"
wrdata iref_off.dat $nodes
.endc
.end
