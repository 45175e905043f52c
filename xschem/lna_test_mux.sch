v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=DET}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=ISENSE}
C {opin.sym} -400 -220 0 0 {name=p3 lab=TEST}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SEL_DET}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=SEL_DET_N}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=SEL_ISENSE}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=SEL_ISENSE_N}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VCC}
C {iopin.sym} -400 20 0 0 {name=p9 lab=VSS}
T {Detector switch} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=M1 l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} 20 -280 0 1 {name=l10 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 20 -220 0 1 {name=l11 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 -250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -250 0 0 {name=l13 sig_type=std_logic lab=SEL_DET}
T {Worst on-resistance is near 1.3 V at slow_cold,
where both devices are weak. 160u and 200u keep
the pair near 160 ohm there.} 60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M2 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
C {lab_pin.sym} 20 -150 0 1 {name=l14 sig_type=std_logic lab=DET}
C {lab_pin.sym} 20 -90 0 1 {name=l15 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 20 -120 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -120 0 0 {name=l17 sig_type=std_logic lab=SEL_DET_N}
T {Current-sense switch} 500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -250 0 0 {name=M3 l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.7u pd=166.1u}
C {lab_pin.sym} 520 -280 0 1 {name=l18 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 520 -220 0 1 {name=l19 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 520 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -250 0 0 {name=l21 sig_type=std_logic lab=SEL_ISENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -120 0 0 {name=M4 l=0.4u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
C {lab_pin.sym} 520 -150 0 1 {name=l22 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 520 -90 0 1 {name=l23 sig_type=std_logic lab=TEST}
C {lab_pin.sym} 520 -120 0 1 {name=l24 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 480 -120 0 0 {name=l25 sig_type=std_logic lab=SEL_ISENSE_N}
