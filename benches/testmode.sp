* Test-pin readings under a -30 dBm 6 GHz tone: mode 01 (detector), then mode 10 (current sense)
.include $ROOT/netlist/uwb_lna.spice
.include $ROOT/benches/supplies.inc

* 50 MHz clock, rising edges from 10 ns; reset released at 5 ns, before the first edge
vclk clk_src 0 pulse(0 {vdd_dig} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.2n {vdd_dig})
rrst rst_src rst_n 50

* mode 01 through reset, mode 10 from the falling edge at 100 ns
* EN_DET rises at 30 ns, SEL_DET closes at 70 ns and opens at 130 ns, SEL_ISENSE closes at 170 ns
vmode0 mode0_src 0 pwl(0 {vdd_dig} 100n {vdd_dig} 100.2n 0)
rmode0 mode0_src mode0 50
vmode1 mode1_src 0 pwl(0 0 100n 0 100.2n {vdd_dig})
rmode1 mode1_src mode1 50

* 6 GHz tone behind 50 ohm, 20 mV EMF (-30 dBm available)
vtone src1 0 dc 0 sin(0 20m 6G) ac 1
rport1 src1 p1 50
cpad1 p1 0 50f
rport2 p2 0 50
cpad2 p2 0 50f

xdut p1 p2 vcc vdd 0 iref test clk rst_n mode0 mode1 uwb_lna

* KLU takes a fifth off the CPU time. Its operating point needs gmin at 500 pS: at 100, 150,
* 200, 300 pS and 1 nS one run or another of CI's set stopped on a singular matrix (see the
* design notes), so a change to the circuit can call for another value.
.option klu gmin=5e-10

.control
set wr_vecnames
set wr_singlescale
option method=gear reltol=1e-4

* normal-mode S21 at 6 GHz, at the reset operating point (mode 00)
ac lin 1 6G 6G
wrdata testmode_ac.dat v(p2) v(src1)

save v(test) i(vcc) i(vdd)
tran 5p 210n 0 10p
wrdata testmode.dat v(test) i(vcc) i(vdd)
.endc
.end
