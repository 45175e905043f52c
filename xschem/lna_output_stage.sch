v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -360 0 0 {name=p2 lab=RFOUT}
C {opin.sym} -400 -320 0 0 {name=p3 lab=FBO}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=FBI}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VB2}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VCAS2}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VCCA}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC12 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=IN}
T {1.2 pF interstage coupling, bottom plate on the stage 1 output} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB2 w=0.5e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l11 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 0 230 0 0 {name=l12 sig_type=std_logic lab=FBI}
T {3 k feed from the stage 2 replica} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=C2}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=B3}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {follower, Nx=4 keeps rb low for noise} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RC2 w=1e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -280 0 0 {name=l17 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 300 -220 0 0 {name=l18 sig_type=std_logic lab=C2}
T {600 ohm drop splits Q2 from the supply} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -250 0 0 {name=CC2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -280 0 0 {name=l19 sig_type=std_logic lab=C2}
C {lab_pin.sym} 500 -220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1.4 pF AC ground on the follower collector} 540 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RE2 w=2e-6 l=8.96e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l21 sig_type=std_logic lab=B3}
C {lab_pin.sym} 300 280 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {1.2 k sets Q2 near 0.8 mA} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 220 0 0 {name=l23 sig_type=std_logic lab=C3}
C {lab_pin.sym} 580 250 0 0 {name=l24 sig_type=std_logic lab=B3}
C {lab_pin.sym} 620 280 0 0 {name=l25 sig_type=std_logic lab=E3}
C {lab_pin.sym} 620 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {CE, 5.4 mA for output IP3} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RE3 w=20e-6 l=1.195e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l27 sig_type=std_logic lab=E3}
C {lab_pin.sym} 600 530 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {19 ohm rppd: low TC keeps gain flat over temperature} 640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=VCAS2}
C {lab_pin.sym} 620 30 0 0 {name=l31 sig_type=std_logic lab=C3}
C {lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {cascode, Nx=6 keeps OUT light} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -250 0 0 {name=RL2 w=4e-6 l=1.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -280 0 0 {name=l33 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 600 -220 0 0 {name=l34 sig_type=std_logic lab=OUT}
T {135 ohm: Q3's current reaches the load; at 2.25 V and -20 C VCAS2 stays within 0.3 V above OUT} 640 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RF2 w=2e-6 l=2.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 30 0 0 {name=l36 sig_type=std_logic lab=F2}
T {330 ohm feedback sets Zout near 50} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CF2 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l37 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 900 230 0 0 {name=l38 sig_type=std_logic lab=F2}
T {0.7 pF DC block in the loop, bottom plate on F2 off the base} 940 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -250 0 0 {name=COUT model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -280 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 -220 0 0 {name=l40 sig_type=std_logic lab=RFOUT}
T {2.5 pF output DC block, bottom plate on the 50 ohm side} 1240 -270 0 0 0.2 0.2 {}
