* Power-up of the whole IP: IREF stepping on, VCC ramping, and either supply first
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/reset_pins.inc

* supplies start at 0 V and each case rewrites the ramps below
vcc vcc 0 pwl(0 0 1 0)
vdd vdd 0 pwl(0 0 1 0)

* chip reference, 100 uA behind 1 Mohm
vref vref 0 {vdd}
iref vref iref pwl(0 0 1 0)
rref vref iref 1meg

* supply levels for the ramps below, read back by the control block
vlevel level 0 {vdd_dig}
rlevel level 0 1meg

rmeter test 0 1meg
cmeter test 0 20p

rport1 p1 0 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

* KLU gives the same figures here with a fifth less CPU; it stays out of .noise decks
.option klu

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* nodes of the headroom bench's VCE probes, the test pin and the switch gates
.include $ROOT/benches/vce_nodes.inc
set nodes = ( $vce_nodes v(test) v(vcc) v(xdut.xip.sel_det) v(xdut.xip.sel_det_n) v(xdut.xip.sel_isense) v(xdut.xip.sel_isense_n) v(xdut.xip.en_det) v(xdut.xip.en_det_n) )
op
let supply_now = v(vref)
let logic_now = v(level)
set supply = $&supply_now
set logic_supply = $&logic_now
save $nodes

* IREF steps on with both supplies up
alter @vcc[pwl] = [ 0 $supply 1 $supply ]
alter @vdd[pwl] = [ 0 $logic_supply 1 $logic_supply ]
alter @iref[pwl] = [ 0 0 50n 0 60n 100u ]
tran 1n 4u 0 5n
wrdata powerup_iref_step.dat $nodes

* VCC ramps in 50 ns with IREF on and VDD up
alter @vcc[pwl] = [ 0 0 50n 0 100n $supply ]
alter @iref[pwl] = [ 0 100u 1 100u ]
tran 1n 4u 0 5n
wrdata powerup_vcc_ramp.dat $nodes

* VDD first, VCC 500 ns later
alter @vdd[pwl] = [ 0 0 50n 0 150n $logic_supply ]
alter @vcc[pwl] = [ 0 0 650n 0 1150n $supply ]
tran 1n 4u 0 5n
wrdata powerup_vdd_first.dat $nodes

* VCC first, VDD after it has settled
alter @vcc[pwl] = [ 0 0 50n 0 550n $supply ]
alter @vdd[pwl] = [ 0 0 3u 0 3.1u $logic_supply ]
tran 1n 4u 0 5n
wrdata powerup_vcc_first.dat $nodes
.endc
.end
