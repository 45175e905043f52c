* Collector-emitter voltage of every npn13G2 after reset, modes 00, 01 and 10 under a -30 dBm tone
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clock.inc

* mode 00 to 40 ns, 01 to 120 ns, then 10
vmode0 mode0_src 0 pwl(0 0 40n 0 40.2n {vdd_dig} 120n {vdd_dig} 120.2n 0)
rmode0 mode0_src mode0 50
vmode1 mode1_src 0 pwl(0 0 120n 0 120.2n {vdd_dig})
rmode1 mode1_src mode1 50

* 6 GHz tone behind 50 ohm, 20 mV EMF (-30 dBm available)
vtone src1 0 dc 0 sin(0 20m 6G)
rport1 src1 p1 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

* temperature as a node voltage, for the PTAT current targets
btemp celsius 0 v=temper

* copies of the core's bias-path resistors (lna/headroom.py checks them against the netlist),
* each biased near its own voltage, so that the operating point gives their values here
vrep_re1 rep_re1 0 15m
xrep_re1 rep_re1 0 0 rsil w=10e-6 l=5.285e-6 m=1 b=0
vrep_riso rep_riso 0 10m
xrep_riso rep_riso 0 0 rppd w=2e-6 l=1.28e-6 m=1 b=0
vrep_rb1 rep_rb1 0 10m
xrep_rb1 rep_rb1 0 0 rppd w=0.5e-6 l=4.54e-6 m=1 b=0
vrep_re3 rep_re3 0 100m
xrep_re3 rep_re3 0 0 rppd w=20e-6 l=1.195e-6 m=1 b=0
vrep_re2 rep_re2 0 1
xrep_re2 rep_re2 0 0 rppd w=2e-6 l=8.96e-6 m=1 b=0
vrep_rc2 rep_rc2 0 1
xrep_rc2 rep_rc2 0 0 rppd w=1e-6 l=2.04e-6 m=1 b=0
vrep_rb2 rep_rb2 0 10m
xrep_rb2 rep_rb2 0 0 rppd w=0.5e-6 l=5.5e-6 m=1 b=0

* KLU gives the same figures here with a fifth less CPU; it stays out of .noise decks
.option klu

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* bias currents at the operating point against their PTAT targets
op
let kelvin = v(celsius) + 273.15
* devices that share all their nets are renamed by the extraction, so the collector currents
* come from the resistors: emitter current less base current, each through its own resistor
let re1_ohm = -15m / i(vrep_re1)
let riso_ohm = -10m / i(vrep_riso)
let rb1_ohm = -10m / i(vrep_rb1)
let re3_ohm = -100m / i(vrep_re3)
let re2_ohm = -1 / i(vrep_re2)
let rc2_ohm = -1 / i(vrep_rc2)
let rb2_ohm = -10m / i(vrep_rb2)
let ie1 = v(xdut.xip.xin.e1) / re1_ohm + (v(xdut.xip.xin.e1) - v(xdut.xip.isense)) / riso_ohm
let iq1 = ie1 - (v(xdut.xip.vb1) - v(xdut.fb1)) / rb1_ohm
let ie2 = (v(xdut.xip.vcca) - v(xdut.xip.xout.c2)) / rc2_ohm + (v(xdut.xip.vb2) - v(xdut.fb2)) / rb2_ohm
let iq3 = v(xdut.xip.xout.e3) / re3_ohm - ie2 + v(xdut.xip.xout.b3) / re2_ohm
let iq1_ma = 1e3 * iq1
let iq3_ma = 1e3 * iq3
let iq1_error_pct = 100 * (iq1 / (3.15e-3 * kelvin / 300.15) - 1)
let iq3_error_pct = 100 * (iq3 / (5.4e-3 * kelvin / 300.15) - 1)
echo "iq1_ma = $&iq1_ma"
echo "iq3_ma = $&iq3_ma"
echo "iq1_error_pct = $&iq1_error_pct"
echo "iq3_error_pct = $&iq3_error_pct"

save v(xdut.xip.idet) v(xdut.xip.mid) v(xdut.xip.vb1) v(xdut.xip.vb2) v(xdut.xip.vcas2) v(xdut.xip.xbias.ch1) v(xdut.xip.xbias.nref1) v(xdut.xip.xbias.cr1) v(xdut.xip.xbias.cr2) v(xdut.xip.xbias.cr3) v(xdut.xip.xbias.dd1) v(xdut.xip.xbias.dd2) v(xdut.xip.xbias.edet) v(xdut.xip.xbias.er1) v(xdut.xip.xbias.er2) v(xdut.xip.xbias.er3) v(xdut.xip.xbias.ew) v(xdut.xip.xbias.na) v(xdut.xip.xbias.wb) v(xdut.xip.xdet.col_det) v(xdut.xip.xdet.emit_det) v(xdut.xip.xdet.emit_ref) v(xdut.xip.xdet.mirror) v(xdut.xip.xin.c1) v(xdut.xip.xin.e1) v(xdut.xip.xout.b3) v(xdut.xip.xout.c2) v(xdut.xip.xout.c3) v(xdut.xip.xout.e3) v(xdut.xip.xout.out)
tran 5p 200n 0 10p
let vce_xbias_xqa = v(xdut.xip.xbias.na)
let vce_xbias_xqb = v(xdut.xip.xbias.wb) - v(xdut.xip.xbias.ew)
let vce_xbias_xqr1 = v(xdut.xip.xbias.cr1) - v(xdut.xip.xbias.er1)
let vce_xbias_xqdr1 = v(xdut.xip.xbias.nref1) - v(xdut.xip.xbias.cr1)
let vce_xbias_xqdr3 = v(xdut.xip.vb2) - v(xdut.xip.xbias.cr3)
let vce_xbias_xqh1 = v(xdut.xip.xbias.ch1) - v(xdut.xip.vb1)
let vce_xbias_xqd1 = v(xdut.xip.xbias.dd1)
let vce_xbias_xqd2 = v(xdut.xip.xbias.dd2)
let vce_xbias_xqr3 = v(xdut.xip.xbias.cr3) - v(xdut.xip.xbias.er3)
let vce_xbias_xqr2 = v(xdut.xip.xbias.cr2) - v(xdut.xip.xbias.er2)
let vce_xbias_xqdet = v(xdut.xip.idet) - v(xdut.xip.xbias.edet)
let vce_xin_xq1a = v(xdut.xip.xin.c1) - v(xdut.xip.xin.e1)
let vce_xin_xq1c = v(xdut.xip.mid) - v(xdut.xip.xin.c1)
let vce_xout_xq2 = v(xdut.xip.xout.c2) - v(xdut.xip.xout.b3)
let vce_xout_xq3 = v(xdut.xip.xout.c3) - v(xdut.xip.xout.e3)
let vce_xout_xq4 = v(xdut.xip.xout.out) - v(xdut.xip.xout.c3)
let vce_xdet_xqdet1 = v(xdut.xip.xdet.col_det) - v(xdut.xip.xdet.emit_det)
let vce_xdet_xqref1 = v(xdut.xip.xdet.mirror) - v(xdut.xip.xdet.emit_ref)
wrdata headroom.dat vce_xbias_xqa vce_xbias_xqb vce_xbias_xqr1 vce_xbias_xqdr1 vce_xbias_xqdr3 vce_xbias_xqh1 vce_xbias_xqd1 vce_xbias_xqd2 vce_xbias_xqr3 vce_xbias_xqr2 vce_xbias_xqdet vce_xin_xq1a vce_xin_xq1c vce_xout_xq2 vce_xout_xq3 vce_xout_xq4 vce_xdet_xqdet1 vce_xdet_xqref1

* Q3's and the cascode's base and collector, for their forward bias under the tone
wrdata headroom_q3.dat v(xdut.xip.xout.b3) v(xdut.xip.xout.c3)
wrdata headroom_q4.dat v(xdut.xip.vcas2) v(xdut.xip.xout.out)

* reference open, with no leak through its 1 Mohm either, and IREF off
alter iref dc=0
alter rref 1e15
tran 5p 1n 0 10p
let vce_xbias_xqa = v(xdut.xip.xbias.na)
let vce_xbias_xqb = v(xdut.xip.xbias.wb) - v(xdut.xip.xbias.ew)
let vce_xbias_xqr1 = v(xdut.xip.xbias.cr1) - v(xdut.xip.xbias.er1)
let vce_xbias_xqdr1 = v(xdut.xip.xbias.nref1) - v(xdut.xip.xbias.cr1)
let vce_xbias_xqdr3 = v(xdut.xip.vb2) - v(xdut.xip.xbias.cr3)
let vce_xbias_xqh1 = v(xdut.xip.xbias.ch1) - v(xdut.xip.vb1)
let vce_xbias_xqd1 = v(xdut.xip.xbias.dd1)
let vce_xbias_xqd2 = v(xdut.xip.xbias.dd2)
let vce_xbias_xqr3 = v(xdut.xip.xbias.cr3) - v(xdut.xip.xbias.er3)
let vce_xbias_xqr2 = v(xdut.xip.xbias.cr2) - v(xdut.xip.xbias.er2)
let vce_xbias_xqdet = v(xdut.xip.idet) - v(xdut.xip.xbias.edet)
let vce_xin_xq1a = v(xdut.xip.xin.c1) - v(xdut.xip.xin.e1)
let vce_xin_xq1c = v(xdut.xip.mid) - v(xdut.xip.xin.c1)
let vce_xout_xq2 = v(xdut.xip.xout.c2) - v(xdut.xip.xout.b3)
let vce_xout_xq3 = v(xdut.xip.xout.c3) - v(xdut.xip.xout.e3)
let vce_xout_xq4 = v(xdut.xip.xout.out) - v(xdut.xip.xout.c3)
let vce_xdet_xqdet1 = v(xdut.xip.xdet.col_det) - v(xdut.xip.xdet.emit_det)
let vce_xdet_xqref1 = v(xdut.xip.xdet.mirror) - v(xdut.xip.xdet.emit_ref)
wrdata headroom_open.dat vce_xbias_xqa vce_xbias_xqb vce_xbias_xqr1 vce_xbias_xqdr1 vce_xbias_xqdr3 vce_xbias_xqh1 vce_xbias_xqd1 vce_xbias_xqd2 vce_xbias_xqr3 vce_xbias_xqr2 vce_xbias_xqdet vce_xin_xq1a vce_xin_xq1c vce_xout_xq2 vce_xout_xq3 vce_xout_xq4 vce_xdet_xqdet1 vce_xdet_xqref1

* IREF off with the reference's 1 Mohm back: the header must take the supply off every npn13G2.
* On the RC-extracted core this operating point failed at ff, 2.25 V and 85 C (make crossings);
* 1 Tohm from every node to ground, set only for this last run, lets it converge beside the 1 Mohm
alter rref 1meg
option rshunt=1e12
tran 5p 1n 0 10p
let vce_xbias_xqa = v(xdut.xip.xbias.na)
let vce_xbias_xqb = v(xdut.xip.xbias.wb) - v(xdut.xip.xbias.ew)
let vce_xbias_xqr1 = v(xdut.xip.xbias.cr1) - v(xdut.xip.xbias.er1)
let vce_xbias_xqdr1 = v(xdut.xip.xbias.nref1) - v(xdut.xip.xbias.cr1)
let vce_xbias_xqdr3 = v(xdut.xip.vb2) - v(xdut.xip.xbias.cr3)
let vce_xbias_xqh1 = v(xdut.xip.xbias.ch1) - v(xdut.xip.vb1)
let vce_xbias_xqd1 = v(xdut.xip.xbias.dd1)
let vce_xbias_xqd2 = v(xdut.xip.xbias.dd2)
let vce_xbias_xqr3 = v(xdut.xip.xbias.cr3) - v(xdut.xip.xbias.er3)
let vce_xbias_xqr2 = v(xdut.xip.xbias.cr2) - v(xdut.xip.xbias.er2)
let vce_xbias_xqdet = v(xdut.xip.idet) - v(xdut.xip.xbias.edet)
let vce_xin_xq1a = v(xdut.xip.xin.c1) - v(xdut.xip.xin.e1)
let vce_xin_xq1c = v(xdut.xip.mid) - v(xdut.xip.xin.c1)
let vce_xout_xq2 = v(xdut.xip.xout.c2) - v(xdut.xip.xout.b3)
let vce_xout_xq3 = v(xdut.xip.xout.c3) - v(xdut.xip.xout.e3)
let vce_xout_xq4 = v(xdut.xip.xout.out) - v(xdut.xip.xout.c3)
let vce_xdet_xqdet1 = v(xdut.xip.xdet.col_det) - v(xdut.xip.xdet.emit_det)
let vce_xdet_xqref1 = v(xdut.xip.xdet.mirror) - v(xdut.xip.xdet.emit_ref)
wrdata headroom_noref.dat vce_xbias_xqa vce_xbias_xqb vce_xbias_xqr1 vce_xbias_xqdr1 vce_xbias_xqdr3 vce_xbias_xqh1 vce_xbias_xqd1 vce_xbias_xqd2 vce_xbias_xqr3 vce_xbias_xqr2 vce_xbias_xqdet vce_xin_xq1a vce_xin_xq1c vce_xout_xq2 vce_xout_xq3 vce_xout_xq4 vce_xdet_xqdet1 vce_xdet_xqref1

.endc
.end
