lna_detector block bench
.param en_off=0 wake=0

.option method=gear reltol=1e-4

* supply and enable (EN_N comes from a level shifter at VCC, 1 k source)
* wake=1: EN_N high (off) until 2 ns, falls in 0.3 ns, rises again at 90 ns
VCC VCC 0 {vdd}
VENP ENP 0 PWL(0 1 2n 1 2.3n 0 90n 0 90.3n 1)
BEN EN_SRC 0 V = v(VCC)*({en_off} + {wake}*v(ENP))
RENN EN_SRC EN_N 1k

* IBIAS and the switched supply come from the IP's own bias network with the core loading it,
* so that the zero level and degeneration voltage that the calibration reads are those of the IP
VREFSUP REFSUP 0 {vdd}
IREF REFSUP IREF 100u
RREF REFSUP IREF 1meg
XBIAS IREF VCC IBIAS 0 VCCA VB1 VCAS1 VB2 VCAS2 lna_bias
XIN RFIN FB1 FB1 VB1 VCAS1 MID ISENSE VCCA 0 lna_input_stage
XOUT MID FB2 FB2 VB2 VCAS2 RFOUT VCCA 0 lna_output_stage
RCOREIN RFIN 0 50
CCOREIN RFIN 0 50f
RCOREOUT RFOUT 0 50
CCOREOUT RFOUT 0 50f
VDETSUP VCCA VDET 0

* 50 ohm source, RFOUT termination and pad
* wake=0: 6 GHz staircase of 20, 45 and 70 mV at IN, 50 ns each
* wake=1: a steady 45 mV at IN throughout
VENV ENV 0 PWL(0 0 1n 0 2n 40.88m 51.5n 40.88m 52.5n 91.98m 101.5n 91.98m 102.5n 143.1m 151n 143.1m)
BSRC SRC 0 V = (v(ENV)*(1-{wake}) + 91.98m*{wake})*sin(2*3.141592653589793*6e9*time)
VAC SRC RSIDE dc 0 ac 1
RSRC RSIDE RF 50
RTERM RF 0 50
CPAD RF 0 50f
VPROBE RF IN 0

* mux switch stand-in and tester meter
RMUX DET TEST 200
RMETER TEST 0 1meg
CMETER TEST 0 20p

X1 IN DET IBIAS EN_N VDET 0 lna_detector

* every npn13G2 of the detector sits in one of two arrays that share collector and emitter nodes:
* QDET1-24 between col_det and emit_det, QREF1-96 between mirror and emit_ref
.save v(test) v(in) v(det) v(x1.base_det) v(x1.col_det) v(x1.emit_det) v(x1.mirror) v(x1.emit_ref) v(x1.tail) i(vdetsup) i(vprobe)

.control
* no-tone DET level and pair-input gain (DET per volt between the two bases) of the nominal tt run
* at 2.5 V, for the input-referred offset of mismatch samples; the gain is the step in DET for
* 1 mV in series with RBASEDET
let v0_ref = 1.612e-3
let gain_ref = 0.524

* operating point, detector on, no tone
op
let det_zero_mv = v(test)*1e3
let det_offset_mv = (v(test) - v0_ref)/gain_ref*1e3
let det_current_ma = i(vdetsup)*1e3
let det_w_mv = (v(x1.emit_det) - v(x1.tail))*1e3
let det_vce_on_v = max(v(x1.col_det) - v(x1.emit_det), v(x1.mirror) - v(x1.emit_ref))
print det_zero_mv det_offset_mv det_current_ma det_w_mv det_vce_on_v
set vce_on = "$&det_vce_on_v"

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

* tone staircase at 6 GHz, detector on from the start
tran 8p 151n
meas tran step0 avg v(test) from=0.5n to=1n
meas tran step20 avg v(test) from=50n to=51n
meas tran step45 avg v(test) from=100n to=101n
meas tran step70 avg v(test) from=150n to=151n
meas tran swing20 pp v(in) from=50n to=51n
meas tran swing45 pp v(in) from=100n to=101n
meas tran swing70 pp v(in) from=150n to=151n
let det_in_20_mv = swing20/2*1e3
let det_in_45_mv = swing45/2*1e3
let det_in_70_mv = swing70/2*1e3
let det_reading_20_mv = (step20 - step0)*1e3
let det_reading_45_mv = (step45 - step0)*1e3
let det_reading_70_mv = (step70 - step0)*1e3
print det_in_20_mv det_in_45_mv det_in_70_mv
print det_reading_20_mv det_reading_45_mv det_reading_70_mv
let vce = max(vecmax(v(x1.col_det) - v(x1.emit_det)), vecmax(v(x1.mirror) - v(x1.emit_ref)))
set vce_tone = "$&vce"

* detector off
alterparam en_off=1
reset
op
let det_off_current_ua = i(vdetsup)*1e6
print det_off_current_ua
let vce = max(v(x1.col_det) - v(x1.emit_det), v(x1.mirror) - v(x1.emit_ref))
set vce_off = "$&vce"
ac lin 1 3.1e9 3.1e9
let det_cin_off_3g1_ff = imag(i(vprobe)/v(in))/(2*pi*3.1e9)*1e15
print det_cin_off_3g1_ff
ac lin 1 6e9 6e9
let det_cin_off_6g_ff = imag(i(vprobe)/v(in))/(2*pi*6e9)*1e15
print det_cin_off_6g_ff
ac lin 1 10.6e9 10.6e9
let det_cin_off_10g6_ff = imag(i(vprobe)/v(in))/(2*pi*10.6e9)*1e15
print det_cin_off_10g6_ff

* wake-up with the 45 mV tone on: off with the tone until 2 ns, EN_N falls at t0 = 2 ns,
* on until 90 ns, then EN_N rises again; final value is the mean over 85-90 ns
alterparam en_off=0
alterparam wake=1
reset
tran 10p 100n
meas tran det_final avg v(test) from=85n to=90n
* last instant after t0 at which DET is more than 1 % from its final value, counted from t0
let late = (abs(v(test) - det_final) gt 0.01*abs(det_final)) * (time gt 2e-9) * (time lt 90e-9)
let det_wake_ns = (vecmax(late*time) - 2e-9)*1e9
meas tran det_at40 avg v(test) from=41.5n to=42.5n
let det_wake_err40_pct = (det_at40 - det_final)/det_final*100
print det_wake_ns det_wake_err40_pct
let vce = max(vecmax(v(x1.col_det) - v(x1.emit_det)), vecmax(v(x1.mirror) - v(x1.emit_ref)))
let det_vce_wake_v = vce
print det_vce_wake_v

* largest collector-emitter voltage of any detector npn13G2 at this supply: off, on, with the
* tone staircase, through the wake and the turn-off (run with --at vdd=2.75 for the top)
let det_vce_max_v = max(max(vce, $vce_off), max($vce_on, $vce_tone))
print det_vce_max_v
.endc
.end
