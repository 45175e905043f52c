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

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* bias currents at the operating point against their PTAT targets
op
let kelvin = v(celsius) + 273.15
let iq1 = @q.xdut.xip.xin.xq1a.qnpn13g2[ic] + @q.xdut.xip.xin.xq1b.qnpn13g2[ic]
let iq3 = @q.xdut.xip.xout.xq3.qnpn13g2[ic]
let iq1_ma = 1e3 * iq1
let iq3_ma = 1e3 * iq3
let iq1_error_pct = 100 * (iq1 / (2.86e-3 * kelvin / 300.15) - 1)
let iq3_error_pct = 100 * (iq3 / (5.36e-3 * kelvin / 300.15) - 1)
echo "iq1_ma = $&iq1_ma"
echo "iq3_ma = $&iq3_ma"
echo "iq1_error_pct = $&iq1_error_pct"
echo "iq3_error_pct = $&iq3_error_pct"

save v(xdut.xip.idet) v(xdut.xip.mid) v(xdut.xip.vb1) v(xdut.xip.vb2) v(xdut.xip.xbias.ch1) v(xdut.xip.xbias.nref1) v(xdut.xip.xbias.cr1) v(xdut.xip.xbias.cr2) v(xdut.xip.xbias.cr3) v(xdut.xip.xbias.dd1) v(xdut.xip.xbias.dd2) v(xdut.xip.xbias.edet) v(xdut.xip.xbias.er1) v(xdut.xip.xbias.er2) v(xdut.xip.xbias.er3) v(xdut.xip.xbias.ew) v(xdut.xip.xbias.na) v(xdut.xip.xbias.wb) v(xdut.xip.xdet.col_det) v(xdut.xip.xdet.emit_det) v(xdut.xip.xdet.emit_ref) v(xdut.xip.xdet.mirror) v(xdut.xip.xin.c1) v(xdut.xip.xin.e1) v(xdut.xip.xout.b3) v(xdut.xip.xout.c2) v(xdut.xip.xout.c3) v(xdut.xip.xout.e3) v(xdut.xip.xout.out)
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

* IREF off: the header must take the supply off every npn13G2
alter iref dc=0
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

* reference open, with no leak through its 1 Mohm either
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
.endc
.end
