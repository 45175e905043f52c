* Input stage under a tone from the 50 ohm port, loaded by the output stage as in the IP
.include @HEADER@

* ngspice keeps the first definition of a subcircuit and ignores later ones, so the schematic
* stages go in ahead of the corner's netlist, which holds them as extracted
.include @ROOT@/build/xschem/lna_input_stage.spice
.include @ROOT@/build/xschem/lna_output_stage.spice
.include @NETLIST@
.include @ROOT@/benches/supplies.inc

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias

* detector and test mux off, as in mode 00
xdet p2 det idet vcc vcca 0 lna_detector
xmux det isense test 0 vcc 0 vcc vcc 0 lna_test_mux

* 50 ohm ports with 50 fF pads
vtone src 0 dc 0 ac 0 sin(0 1m @FREQUENCY@)
rport1 src p1 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

* probe current for the input stage's output impedance
imid 0 mid dc 0 ac 1
vsense mid in2 dc 0

xin p1 fb1 fb1 vb1 vcas1 mid isense vcca 0 lna_input_stage
xout in2 fb2 fb2 vb2 vcas2 p2 vcca 0 lna_output_stage

* A 1 Tohm shunt on every node keeps Newton from stalling where a resize leaves a node
* nearly floating (a tenfold slower run before)
.option rshunt=1e12

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4
ac lin 1 @FREQUENCY@ @FREQUENCY@
wrdata input_stage_ac.dat v(mid) i(vsense)
save v(src) v(mid) v(p2)
@TONES@
.endc
.end
