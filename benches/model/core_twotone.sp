* Two-tone transient of the core for IIP3, logic and level shifters left out as they carry no signal in mode 00
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/supplies.inc

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias
xin p1 fb1 fb1 vb1 vcas1 mid isense vcca 0 lna_input_stage
xout mid fb2 fb2 vb2 vcas2 p2 vcca 0 lna_output_stage

* detector and test mux off, as in mode 00
xdet p2 det idet vcc vcca 0 lna_detector
xmux det isense test 0 vcc 0 vcc vcc 0 lna_test_mux

* two tones behind the 50 ohm port, 50 fF pads
vtone1 src1 src1b dc 0 sin(0 @EMF@ @LOW@)
vtone2 src1b 0 dc 0 sin(0 @EMF@ @HIGH@)
rport1 src1 p1 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4
save v(src1) v(p2)
tran @STEP@ @STOP@ @START@ @STEP@
wrdata core_twotone.dat v(src1) v(p2)
.endc
.end
