v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -320 0 0 {name=p3 lab=FBO}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=FBI}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VB1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VCAS1}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ISENSE}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VCCA}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l10 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 0 30 0 0 {name=l11 sig_type=std_logic lab=RFIN}
T {5 pF, bottom plate on the pad side} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB1 w=0.5e-6 l=4.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l12 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=FBI}
T {2.5 k feed, 50/2500 of the source noise} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=C1}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=E1}
C {lab_pin.sym} 320 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {two Nx=10 halves: low rb for RE1} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 170 0 0 {name=l18 sig_type=std_logic lab=C1}
C {lab_pin.sym} 280 200 0 0 {name=l19 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 320 230 0 0 {name=l20 sig_type=std_logic lab=E1}
C {lab_pin.sym} 320 200 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 600 200 0 0 {name=RE1 w=10e-6 l=5.285e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l22 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {4.6 ohm degeneration, IIP3 against NF} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CE1 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l44 sig_type=std_logic lab=E1}
C {lab_pin.sym} 900 230 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {3.5 pF bypass: RE1 fades above 5 GHz, for gain and NF at the band edge} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RISO w=2e-6 l=1.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l24 sig_type=std_logic lab=E1}
C {lab_pin.sym} 600 430 0 0 {name=l25 sig_type=std_logic lab=ISENSE}
T {200 ohm keeps the test pin off the emitter and lets the meter settle in 4 ns} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -250 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 320 -280 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 -250 0 0 {name=l27 sig_type=std_logic lab=VCAS1}
C {lab_pin.sym} 320 -220 0 0 {name=l28 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 -250 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {cascode, Nx=5 keeps MID light} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -450 0 0 {name=RC1 w=4e-6 l=3.575e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -480 0 0 {name=l30 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 600 -420 0 0 {name=l31 sig_type=std_logic lab=OUT}
T {250 ohm load, 0.8 V drop at 3.2 mA} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=RF1 w=2e-6 l=2.55e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 -220 0 0 {name=l33 sig_type=std_logic lab=F1}
T {360 ohm shunt feedback: Zin near 50, S11 margin at slow_hot} 940 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -50 0 0 {name=CF1 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -80 0 0 {name=l34 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 900 -20 0 0 {name=l35 sig_type=std_logic lab=F1}
T {0.7 pF DC block in the loop, bottom plate on F1 off the base} 940 -70 0 0 0.2 0.2 {}
