v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUT_N}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {Input inverter at VDD} -200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -330 0 0 {name=M1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -130 -360 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -130 -300 0 1 {name=l8 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -130 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -170 -330 0 0 {name=l10 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -230 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -130 -260 0 1 {name=l11 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -130 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -230 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -170 -230 0 0 {name=l14 sig_type=std_logic lab=IN}
T {Latch} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -330 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -360 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 -330 0 1 {name=l17 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 -330 0 0 {name=l18 sig_type=std_logic lab=latch}
T {0.5u/1u pull-ups, weak so that M5 and M6
flip the latch at VDD 1.08 V, ss, -20 C} 260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -330 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 -360 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 -300 0 1 {name=l20 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 -330 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 480 -330 0 0 {name=l22 sig_type=std_logic lab=latch_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 220 -230 0 1 {name=l23 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 220 -170 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=IN}
T {4u input pair, about 18 times
the pull-ups in W/L} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=M6 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 520 -230 0 1 {name=l27 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 -170 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l30 sig_type=std_logic lab=in_n}
T {Power-up bias} 200 -80 0 0 0.2 0.2 {}
T {With VDD absent M5 and M6 are off and only these parts decide the latch.
M7 holds latch low once latch_n is high. M8 and M10 tie latch_n up to VCC and
M9 and M11 tie latch down to VSS, through leakage for slow VCC ramps and through
capacitance for fast ones. None of them carries current in either static state.} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=latch}
C {lab_pin.sym} 220 90 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l34 sig_type=std_logic lab=latch_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 60 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 30 0 1 {name=l35 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 90 0 1 {name=l36 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 520 60 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 480 60 0 0 {name=l38 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 30 0 1 {name=l39 sig_type=std_logic lab=latch}
C {lab_pin.sym} 820 90 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M10 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 170 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 230 0 1 {name=l44 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 220 200 0 1 {name=l45 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 200 0 0 {name=l46 sig_type=std_logic lab=latch_n}
T {about 80 fF} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l50 sig_type=std_logic lab=latch}
T {about 80 fF} 560 180 0 0 0.2 0.2 {}
T {Output buffers} 900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -330 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -360 0 1 {name=l51 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 920 -300 0 1 {name=l52 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 920 -330 0 1 {name=l53 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 880 -330 0 0 {name=l54 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -230 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -260 0 1 {name=l55 sig_type=std_logic lab=drive_n}
C {lab_pin.sym} 920 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -230 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -230 0 0 {name=l58 sig_type=std_logic lab=latch}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -330 0 0 {name=M14 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1220 -360 0 1 {name=l59 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 -300 0 1 {name=l60 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -330 0 1 {name=l61 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 -330 0 0 {name=l62 sig_type=std_logic lab=drive_n}
T {8u/4u drive the 0.4 pF gate
of one mux switch} 1260 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -230 0 0 {name=M15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -260 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -230 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -230 0 0 {name=l66 sig_type=std_logic lab=drive_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -130 0 0 {name=M16 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -160 0 1 {name=l67 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 920 -100 0 1 {name=l68 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 -130 0 1 {name=l69 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 880 -130 0 0 {name=l70 sig_type=std_logic lab=latch_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -30 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -60 0 1 {name=l71 sig_type=std_logic lab=drive}
C {lab_pin.sym} 920 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -30 0 0 {name=l74 sig_type=std_logic lab=latch_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -130 0 0 {name=M18 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1220 -160 0 1 {name=l75 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1220 -100 0 1 {name=l76 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1220 -130 0 1 {name=l77 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 -130 0 0 {name=l78 sig_type=std_logic lab=drive}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -30 0 0 {name=M19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -60 0 1 {name=l79 sig_type=std_logic lab=OUT_N}
C {lab_pin.sym} 1220 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -30 0 0 {name=l82 sig_type=std_logic lab=drive}
