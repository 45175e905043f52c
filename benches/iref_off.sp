* IREF taken away with VCC held at 2.75 V, then stepped off and on again
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/reset_pins.inc

* The supplies come up in 50 ns from zero: with them up from the start, the operating point of
* this deck fails at fast_hot and 85 C on the self-heating limiter's NaN. The powerup bench shows
* the IP settled well within 4 us.
vcc vcc 0 pwl(0 0 50n 0 100n {vdd})
vdd vdd 0 pwl(0 0 50n 0 100n {vdd_dig})

* 100 uA from a source with 10 Mohm to VSS: falls in 100 ns at 4 us and is gone for 20 us,
* then comes back at 24 us, steps off in 1 ns at 32 us and comes back at 35 us. It comes back in
* 10 ns: stepped onto the unpowered IP in 1 ns, ngspice finds no time step at fast_hot and 85 C.
iref 0 iref pwl(0 100u 4u 100u 4.1u 0 24u 0 24.01u 100u 32u 100u 32.001u 0 35u 0 35.01u 100u)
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
.include $ROOT/benches/vce_nodes.inc
set nodes = ( $vce_nodes v(xdut.xip.vcca) v(xdut.xip.xbias.hg) v(iref) v(vcc) )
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
