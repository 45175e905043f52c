* Output stage S-parameters, 0.1 to 20 GHz, behind the drawn input stage and into the 50 ohm port
.include $ROOT/benches/supplies.inc
.include $ROOT/build/xschem/lna_bias.spice
.include $ROOT/build/extracted/lna_input_stage.spice
.include $ROOT/build/xschem/lna_test_mux.spice
.include $ROOT/build/xschem/lna_detector.spice

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias

* detector and test mux off, as in normal mode, since they load RFOUT and ISENSE
xdet p2 det idet vcc vcca 0 lna_detector
xmux det isense test 0 vcc 0 vcc vcc 0 lna_test_mux

* 50 ohm ports with 50 fF pads
vport1 src1 0 dc 0 ac 2
rport1 src1 p1 50
cpad1 p1 0 50f
vport2 src2 0 dc 0 ac 0
rport2 src2 p2 50
cpad2 p2 0 50f

* both loops closed as at the top level
xin p1 fb1 fb1 vb1 vcas1 mid isense vcca 0 lna_input_stage
xout mid fb2 fb2 vb2 vcas2 p2 vcca 0 lna_output_stage

.control
set wr_vecnames
set wr_singlescale
ac dec 50 0.1G 20G
wrdata sparam_port1.dat v(p1) v(p2) v(src1) v(src2)
alter vport1 acmag=0
alter vport2 acmag=2
ac dec 50 0.1G 20G
wrdata sparam_port2.dat v(p1) v(p2) v(src1) v(src2)
.endc
.end
