lna_detector block bench
.param en_off=0

.option method=gear reltol=1e-4

* supply and enable (EN_N comes from a level shifter at VCC)
VCC VCC 0 {vdd}
EEN EN_SRC 0 VCC 0 {en_off}
RENN EN_SRC EN_N 1k

* bias sink, an npn mirror from an ideal 20 uA reference
VREF REFSUP 0 {vdd}
IREF REFSUP NB 20u
XQB1 NB NB EB1 0 npn13G2 Nx=1
XRB1 EB1 0 0 rppd w=2e-6 l=20e-6 m=1 b=0
XQB2 IBIAS NB EB2 0 npn13G2 Nx=1
XRB2 EB2 0 0 rppd w=2e-6 l=20e-6 m=1 b=0

* 50 ohm source, RFOUT termination and pad
VENV ENV 0 PWL(0 0 1n 0 2n 40.88m 71n 40.88m 72n 91.98m 141n 91.98m 142n 143.1m 211n 143.1m)
BSRC SRC 0 V = v(ENV)*sin(2*3.141592653589793*6e9*time)
VAC SRC RSIDE dc 0 ac 1
RSRC RSIDE RF 50
RTERM RF 0 50
CPAD RF 0 50f
VPROBE RF IN 0

* mux switch stand-in and tester meter
RMUX DET TEST 200
RMETER TEST 0 1meg
CMETER TEST 0 20p

X1 IN DET IBIAS EN_N VCC 0 lna_detector

.save v(test) v(in) v(det) v(ibias) v(x1.diff) v(x1.mirror) v(x1.emit_det) v(x1.emit_ref) v(x1.vbase) v(x1.base_det) v(x1.tail) i(vcc) i(vprobe)

.control
* DET no-tone level and small-signal gain at tt, for the input-referred offset
let v0_ref = 1.886e-3
let gain_ref = 0.503

* operating point, detector on
op
let det_zero_mv = v(test)*1e3
let det_offset_mv = (v(test) - v0_ref)/gain_ref*1e3
let det_current_ma = -i(vcc)*1e3
let det_w_mv = (v(x1.emit_det) - v(x1.tail))*1e3
print det_zero_mv det_offset_mv det_current_ma det_w_mv
let vce = max(v(x1.diff) - v(x1.emit_det), v(x1.mirror) - v(x1.emit_ref))
set vce_on = "$&vce"

* tap capacitance and ratio, on
ac lin 1 3.1e9 3.1e9
let det_cin_on_3g1_ff = imag(i(vprobe)/v(in))/(2*pi*3.1e9)*1e15
print det_cin_on_3g1_ff
ac lin 1 6e9 6e9
let det_cin_on_6g_ff = imag(i(vprobe)/v(in))/(2*pi*6e9)*1e15
let det_tap_ratio = abs(v(x1.base_det)/v(in))
print det_cin_on_6g_ff det_tap_ratio
ac lin 1 10.6e9 10.6e9
let det_cin_on_10g6_ff = imag(i(vprobe)/v(in))/(2*pi*10.6e9)*1e15
print det_cin_on_10g6_ff

* tone staircase at 6 GHz
tran 8p 211n
meas tran step0 avg v(test) from=0.5n to=1n
meas tran step20 avg v(test) from=70n to=71n
meas tran step45 avg v(test) from=140n to=141n
meas tran step70 avg v(test) from=210n to=211n
meas tran swing20 pp v(in) from=70n to=71n
meas tran swing45 pp v(in) from=140n to=141n
meas tran swing70 pp v(in) from=210n to=211n
let det_in_20_mv = swing20/2*1e3
let det_in_45_mv = swing45/2*1e3
let det_in_70_mv = swing70/2*1e3
let det_reading_20_mv = (step20 - step0)*1e3
let det_reading_45_mv = (step45 - step0)*1e3
let det_reading_70_mv = (step70 - step0)*1e3
print det_in_20_mv det_in_45_mv det_in_70_mv
print det_reading_20_mv det_reading_45_mv det_reading_70_mv
let vce = max(vecmax(v(x1.diff) - v(x1.emit_det)), vecmax(v(x1.mirror) - v(x1.emit_ref)))
set vce_tone = "$&vce"

* detector off
alterparam en_off=1
reset
op
let det_off_current_ua = -i(vcc)*1e6
print det_off_current_ua
ac lin 1 3.1e9 3.1e9
let det_cin_off_3g1_ff = imag(i(vprobe)/v(in))/(2*pi*3.1e9)*1e15
print det_cin_off_3g1_ff
ac lin 1 6e9 6e9
let det_cin_off_6g_ff = imag(i(vprobe)/v(in))/(2*pi*6e9)*1e15
print det_cin_off_6g_ff
ac lin 1 10.6e9 10.6e9
let det_cin_off_10g6_ff = imag(i(vprobe)/v(in))/(2*pi*10.6e9)*1e15
print det_cin_off_10g6_ff

* headroom at the top of the supply range, off and on
alter VCC dc=2.75
op
let vce = max(v(x1.diff) - v(x1.emit_det), v(x1.mirror) - v(x1.emit_ref))
set vce_off_top = "$&vce"
alterparam en_off=0
reset
alter VCC dc=2.75
op
let vce = max(v(x1.diff) - v(x1.emit_det), v(x1.mirror) - v(x1.emit_ref))
let det_vce_max_v = max(max(vce, $vce_off_top), max($vce_on, $vce_tone))
print det_vce_max_v
.endc
.end
