lna_test_mux block bench

.param vc={vdd}
.param tr=1n

* on-resistance, detector and current-sense paths, 10 mV across the switch
Vcc vcc 0 {vc}
Von von 0 {vc}
Voff voff 0 0
Vin vin 0 0
Vd1 vin test1 10m
X1 vin 0 test1 von voff voff von vcc 0 lna_test_mux
Vd2 vin test2 10m
X2 0 vin test2 voff von von voff vcc 0 lna_test_mux

* off leakage into TEST held at 0 V and at 1.5 V, both switches open
Vdet3 det3 0 1.5
Vis3 is3 0 1.5
Vtest3 test3 0 0
X3 det3 is3 test3 voff von voff von vcc 0 lna_test_mux
Vdet4 det4 0 0
Vis4 is4 0 0
Vtest4 test4 0 1.5
X4 det4 is4 test4 voff von voff von vcc 0 lna_test_mux

* tester load, detector then current sense with a 40 ns break
* The sources are the blocks' own: the detector's RLOAD, and RISO from E1 with RE1 and CE1 behind
* it. RE1 returns to the level's source, which leaves E1's impedance as in the stage. Both levels
* sit far above the real readings (10 to 15 mV), where the switches are weakest.
Vdet5 det5_src 0 1.3
XRLOAD5 det5_src det5 0 rsil w=2e-06 l=2.8571e-05 m=1 b=0
Vis5 e1_src 0 0.3
XRE1 e1_src e1 0 rsil w=10e-6 l=5.285e-6 m=1 b=0
XCE1 e1 0 cap_cmim w=48e-6 l=48e-6 m=1
XRISO e1 is5 0 rppd w=2e-6 l=1.28e-6 m=1 b=0
Vsd sd_src 0 PWL(0 0 100n 0 {100n+tr} {vc} 700n {vc} {700n+tr} 0)
Vsdn sdn_src 0 PWL(0 {vc} 100n {vc} {100n+tr} 0 700n 0 {700n+tr} {vc})
Vsi si_src 0 PWL(0 0 740n 0 {740n+tr} {vc})
Vsin sin_src 0 PWL(0 {vc} 740n {vc} {740n+tr} 0)
Rsd sd_src sd 1k
Rsdn sdn_src sdn 1k
Rsi si_src si 1k
Rsin sin_src sin 1k
X5 det5 is5 test5 sd sdn si sin vcc 0 lna_test_mux
Rmeter test5 0 1meg
Cmeter test5 0 20p

* isolation at 1 MHz, both switches open
Vdet6 det6_src 0 dc 0.7 ac 1
Rdet6 det6_src det6 500
Vis6 is6 0 0.7
X6 det6 is6 test6 voff von voff von vcc 0 lna_test_mux
Rmeter6 test6 0 1meg
Cmeter6 test6 0 20p

* a 20 uV settling band on a 1.3 V step needs a tighter reltol than the other benches
.options method=gear reltol=1e-5

.control
* on-resistance over 0 to 1.5 V
dc Vin 0 1.5 0.01
let ron_det = 0.01 / abs(i(Vd1))
let ron_isense = 0.01 / abs(i(Vd2))
meas dc mux_ron_0v0_ohm find ron_det at=0
meas dc mux_ron_0v5_ohm find ron_det at=0.5
meas dc mux_ron_1v0_ohm find ron_det at=1.0
meas dc mux_ron_1v25_ohm find ron_det at=1.25
meas dc mux_ron_1v5_ohm find ron_det at=1.5
meas dc mux_ron_det_max_ohm max ron_det
meas dc mux_ron_isense_max_ohm max ron_isense

* off leakage
op
let leak = max(abs(i(Vtest3)), abs(i(Vtest4))) * 1e9
echo "mux_off_leak_na = $&leak"

* settle of the tester load
tran 0.2n 1.2u
meas tran v_det find v(test5) at=690n
meas tran v_isense find v(test5) at=1190n
let err_det = abs(v(test5) - v_det)
let err_isense = abs(v(test5) - v_isense)
meas tran t_det when err_det=20u fall=last from=100n to=690n
meas tran t_isense when err_isense=20u fall=last from=700n to=1190n
let settle_det = (t_det - 100n) * 1e9
let settle_isense = (t_isense - 740n) * 1e9
echo "mux_settle_det_ns = $&settle_det"
echo "mux_settle_isense_ns = $&settle_isense"
let drop = (1.3 - v_det) * 1e3
echo "mux_det_drop_mv = $&drop"

* isolation
ac lin 1 1meg 1meg
let iso = db(abs(v(test6)))
echo "mux_off_isolation_db = $&iso"
.endc

.end
