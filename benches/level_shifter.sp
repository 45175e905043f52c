lna_level_shifter block bench

.param vd={vdd_dig}
.param vc={vdd}
.param tr=200p
.param cgate=0.5p

* ten cycles at 50 MHz
Vdd1 vdd1 0 {vd}
Vcc1 vcc1 0 {vc}
Vin1 in1_src 0 PWL(0 0 20n 0 {20n+tr} {vd} 30n {vd} {30n+tr} 0 40n 0 {40n+tr} {vd} 50n
+ {vd} {50n+tr} 0 60n 0 {60n+tr} {vd} 70n {vd} {70n+tr} 0 80n 0 {80n+tr} {vd} 90n {vd}
+ {90n+tr} 0 100n 0 {100n+tr} {vd} 110n {vd} {110n+tr} 0 120n 0 {120n+tr} {vd} 130n {vd}
+ {130n+tr} 0 140n 0 {140n+tr} {vd} 150n {vd} {150n+tr} 0 160n 0 {160n+tr} {vd} 170n {vd}
+ {170n+tr} 0 180n 0 {180n+tr} {vd} 190n {vd} {190n+tr} 0 200n 0 {200n+tr} {vd} 210n {vd}
+ {210n+tr} 0)
Rin1 in1_src in1 1k
X1 in1 out1 out1_n vdd1 vcc1 0 lna_level_shifter
C1a out1 0 {cgate}
C1b out1_n 0 {cgate}

* static on and static off
Vdd5 vdd5 0 {vd}
Vcc5 vcc5 0 {vc}
Rin5 vdd5 in5 1k
X5 in5 out5 out5_n vdd5 vcc5 0 lna_level_shifter
C5a out5 0 {cgate}
C5b out5_n 0 {cgate}
Vdd6 vdd6 0 {vd}
Vcc6 vcc6 0 {vc}
Rin6 0 in6 1k
X6 in6 out6 out6_n vdd6 vcc6 0 lna_level_shifter
C6a out6 0 {cgate}
C6b out6_n 0 {cgate}

* VDD absent while VCC ramps in 1 us and in 10 us
Vcc2 vcc2 0 PWL(0 0 1u {vc})
Rin2 0 in2 1k
X2 in2 out2 out2_n 0 vcc2 0 lna_level_shifter
C2a out2 0 {cgate}
C2b out2_n 0 {cgate}
Vcc3 vcc3 0 PWL(0 0 10u {vc})
Rin3 0 in3 1k
X3 in3 out3 out3_n 0 vcc3 0 lna_level_shifter
C3a out3 0 {cgate}
C3b out3_n 0 {cgate}

* VDD stuck at 0.3 V with IN at VDD while VCC ramps
Vdd7 vdd7 0 0.3
Vcc7 vcc7 0 PWL(0 0 1u {vc})
Rin7 vdd7 in7 1k
X7 in7 out7 out7_n vdd7 vcc7 0 lna_level_shifter
C7a out7 0 {cgate}
C7b out7_n 0 {cgate}

* VCC first, then VDD and IN rising together, to find the lowest VDD that switches
Vdd4 vdd4 0 PWL(0 0 2u 0 12u {vd})
Vcc4 vcc4 0 PWL(0 0 1u {vc})
Rin4 vdd4 in4 1k
X4 in4 out4 out4_n vdd4 vcc4 0 lna_level_shifter
C4a out4 0 {cgate}
C4b out4_n 0 {cgate}

.options method=gear reltol=1e-4
.tran 0.5n 12.2u

* delays, IN to OUT and OUT_N
.meas tran t_out_rise trig v(in1) val={vd/2} rise=3 targ v(out1) val={vc/2} rise=3
.meas tran t_out_fall trig v(in1) val={vd/2} fall=3 targ v(out1) val={vc/2} fall=3
.meas tran t_outn_fall trig v(in1) val={vd/2} rise=3 targ v(out1_n) val={vc/2} fall=3
.meas tran t_outn_rise trig v(in1) val={vd/2} fall=3 targ v(out1_n) val={vc/2} rise=3
.meas tran ls_delay_ns param='max(max(t_out_rise,t_out_fall),max(t_outn_fall,t_outn_rise))*1e9'
.meas tran ls_skew_ns param='max(abs(t_out_rise-t_outn_fall),abs(t_out_fall-t_outn_rise))*1e9'
.meas tran ls_out_high_v min v(out1) from=208n to=209n
.meas tran ls_out_low_v max v(out1) from=218n to=219n
.meas tran i_switching avg par('-i(Vcc1)-i(Vdd1)') from=20n to=220n
.meas tran ls_switching_ua param='i_switching*1e6'

* static current, from the transient
.meas tran i_on avg par('-i(Vcc5)-i(Vdd5)') from=11u to=12u
.meas tran i_off avg par('-i(Vcc6)-i(Vdd6)') from=11u to=12u
.meas tran ls_static_on_na param='i_on*1e9'
.meas tran ls_static_off_na param='i_off*1e9'
.meas tran ls_on_out_v find v(out5) at=12u
.meas tran ls_off_static_out_v find v(out6) at=12u

* power-up with VDD absent, and the lowest VDD that switches
.meas tran ls_off_out_v find v(out2) at=12u
.meas tran ls_off_out_n_v find v(out2_n) at=12u
.meas tran ls_off_peak_v max v(out2) from=0 to=12u
.meas tran ls_off_slow_out_v find v(out3) at=12u
.meas tran ls_off_slow_peak_v max v(out3) from=0 to=12u
.meas tran ls_lowvdd_out_v find v(out7) at=12u
.meas tran ls_lowvdd_peak_v max v(out7) from=0 to=12u
.meas tran t_flip when v(out4)={vc/2} rise=1
.meas tran ls_flip_vdd_v param='(t_flip-2u)/10u*vd'

.end
