* Transient gain of the whole IP with its logic, tones at 3.1, 6 and 10.6 GHz, -40 dBm each
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/clock.inc

* mode 00 after reset
vmode0 mode0_src 0 0
rmode0 mode0_src mode0 50
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 50

* three tones behind 50 ohm, 6.32 mV EMF each (-40 dBm available)
* At -30 dBm each the three-tone peak came within 1 dB of input compression and read
* 0.55 dB low at slow_hot, so we measure the small-signal gain 10 dB lower.
vtone1 src1 src1b dc 0 sin(0 6.32m 3.1G)
vtone2 src1b src1c dc 0 sin(0 6.32m 6G)
vtone3 src1c 0 dc 0 sin(0 6.32m 10.6G)
rport1 src1 p1 50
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
save v(src1) v(p2)
tran 1p 40n 29.9n 2p
wrdata function.dat v(src1) v(p2)
.endc
.end
