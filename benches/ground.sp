* S-parameters of dantest-uwb-lna with a common inductance in VSS and VCC, 0.1 to 20 GHz
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/reset_pins.inc

.param lgnd=50p

* The IP's VSS and VCC reach the board through lgnd each. Its only decoupling is its own CDEC
* (VCCA to VSS, behind the header), so none is added here.
lvss vss 0 {lgnd}
lvcc vcc vcc_ip {lgnd}

* 50 ohm ports with 50 fF pads, returned to the board's ground
vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50
cpad1 p1 0 50f
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50
cpad2 p2 0 50f

xdut p1 p2 vcc_ip vdd vss iref test clk rst_n mode0 mode1 uwb_lna

.control
set wr_vecnames
set wr_singlescale
* a resonance of the supply loop is narrow, so the sweep is four times as fine as the sparam bench's
ac dec 200 0.1G 20G
wrdata sparam_port1.dat v(p1) v(p2) v(src1) v(src2)
alter vport1 acmag=0
alter vport2 acmag=2
ac dec 200 0.1G 20G
wrdata sparam_port2.dat v(p1) v(p2) v(src1) v(src2)
.endc
.end
