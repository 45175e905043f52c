* Output stage under a tone at MID from the input stage's output impedance, into the idle detector, the pad and 50 ohm
.include @HEADER@

* ngspice keeps the first definition of a subcircuit and ignores later ones, so the schematic
* stage goes in ahead of the corner's netlist, which holds it as extracted
.include @ROOT@/build/xschem/lna_output_stage.spice
.include @NETLIST@
.include @ROOT@/benches/supplies.inc

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias

* detector and test mux off, as in mode 00
xdet p2 det idet vcc vcca 0 lna_detector
xmux det isense test 0 vcc 0 vcc vcc 0 lna_test_mux

* the input stage's output impedance at the tone, from the input stage deck at this corner
vtone src 0 dc 0 sin(0 1m @FREQUENCY@)
@SOURCE@

rport2 p2 0 50
cpad2 p2 0 50f

xout mid fb2 fb2 vb2 vcas2 p2 vcca 0 lna_output_stage

* A 1 Tohm shunt on every node keeps Newton from stalling where a resize leaves a node
* nearly floating (a tenfold slower run before)
.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4
save v(src) v(mid) v(p2)
@TONES@
.endc
.end
