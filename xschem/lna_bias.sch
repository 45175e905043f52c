v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VCC}
C {opin.sym} -400 -320 0 0 {name=p3 lab=VCCA}
C {opin.sym} -400 -280 0 0 {name=p4 lab=VB1}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCAS1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VB2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VCAS2}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IDET}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MH l=0.45u w=1200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=180p ad=180p ps=612u pd=612u}
C {lab_pin.sym} 20 -630 0 0 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=HG}
C {lab_pin.sym} 20 -570 0 0 {name=l12 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 20 -600 0 0 {name=l13 sig_type=std_logic lab=VCC}
T {header, 6 ohm on: the core has no supply without IREF} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -400 0 0 {name=MG l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.2p ad=1.2p ps=4.6u pd=4.6u}
C {lab_pin.sym} -180 -430 0 0 {name=l14 sig_type=std_logic lab=HG}
C {lab_pin.sym} -220 -400 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -180 -370 0 0 {name=l16 sig_type=std_logic lab=HS}
C {lab_pin.sym} -180 -400 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {holds the gate near 0.3 V while IREF flows} -160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -650 0 0 {name=RG w=0.5e-6 l=288.055e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -680 0 0 {name=l18 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -200 -620 0 0 {name=l19 sig_type=std_logic lab=HG}
T {150 k gate pull-up: MG's sink takes the gate to ground} -160 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=CDEC model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l20 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 200 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {15 pF core decoupling} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RS w=1e-6 l=18.962e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -70 0 0 {name=l23 sig_type=std_logic lab=NA}
T {lifts the IREF pin above the NMOS threshold} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RW w=2e-6 l=10.48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l32 sig_type=std_logic lab=EW}
C {lab_pin.sym} 300 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {1.4 k rppd sets the PTAT slope of every current; rsil here would cancel it} 340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RDW w=1e-6 l=38.192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 -120 0 0 {name=l35 sig_type=std_logic lab=WB}
T {10 k drop keeps QB under 1.3 V} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP0 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=17p ad=13.6p ps=103.4u pd=82.7u}
C {lab_pin.sym} 620 -430 0 0 {name=l36 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 580 -400 0 0 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -370 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -400 0 0 {name=l39 sig_type=std_logic lab=VCCA}
T {mirror unit, 80 by 2 um: Vth and length errors under 0.5 % each} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP1A l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=17p ad=13.6p ps=103.4u pd=82.7u}
C {lab_pin.sym} 820 -430 0 0 {name=l40 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 780 -400 0 0 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -370 0 0 {name=l42 sig_type=std_logic lab=NREF1}
C {lab_pin.sym} 820 -400 0 0 {name=l43 sig_type=std_logic lab=VCCA}
T {two units to stage 1 replica} 840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP1B l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=17p ad=13.6p ps=103.4u pd=82.7u}
C {lab_pin.sym} 1020 -430 0 0 {name=l44 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 980 -400 0 0 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -370 0 0 {name=l46 sig_type=std_logic lab=NREF1}
C {lab_pin.sym} 1020 -400 0 0 {name=l47 sig_type=std_logic lab=VCCA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=17p ad=13.6p ps=103.4u pd=82.7u}
C {lab_pin.sym} 1220 -430 0 0 {name=l48 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 1180 -400 0 0 {name=l49 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -370 0 0 {name=l50 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1220 -400 0 0 {name=l51 sig_type=std_logic lab=VCCA}
T {one unit to stage 2 replica} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -150 0 0 {name=QDR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -180 0 0 {name=lqdr1c sig_type=std_logic lab=NREF1}
C {lab_pin.sym} 780 -150 0 0 {name=lqdr1b sig_type=std_logic lab=NREF1}
C {lab_pin.sym} 820 -120 0 0 {name=lqdr1e sig_type=std_logic lab=CR1}
C {lab_pin.sym} 820 -150 0 0 {name=lqdr1s sig_type=std_logic lab=VSS}
T {diode splits the replica stack and, unlike a resistor, still drops a Vbe while the replica starts} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RR1 w=1e-6 l=57.46e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l58 sig_type=std_logic lab=ER1S}
C {lab_pin.sym} 800 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {365 ohm rsil tracks RE1; its TC also makes up the Widlar current falling short of PTAT} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=RCOMP1 w=0.5e-6 l=134.346e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 120 0 0 {name=l60 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 600 180 0 0 {name=l61 sig_type=std_logic lab=BR1}
T {70 k copies the drop of RB1 at 1/28 the base current} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 100 0 0 {name=QH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 70 0 0 {name=l62 sig_type=std_logic lab=CH1}
C {lab_pin.sym} 1080 100 0 0 {name=l63 sig_type=std_logic lab=NREF1}
C {lab_pin.sym} 1120 130 0 0 {name=l64 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1120 100 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {beta helper} 1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=RH1 w=0.5e-6 l=63.192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -180 0 0 {name=l66 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 1100 -120 0 0 {name=l67 sig_type=std_logic lab=CH1}
T {33 k keeps QH1 under 1.3 V} 1140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 350 0 0 {name=RBL1 w=0.5e-6 l=76.654e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 320 0 0 {name=l68 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1100 380 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {20 uA bleed} 1140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -150 0 0 {name=RD1A w=1e-6 l=76.654e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l70 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 1500 -120 0 0 {name=l71 sig_type=std_logic lab=VCAS1}
T {divider: VCAS1 tracks VCC with slope 0.6 above one Vbe} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RD1B w=1e-6 l=115.115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l72 sig_type=std_logic lab=VCAS1}
C {lab_pin.sym} 1500 130 0 0 {name=l73 sig_type=std_logic lab=DD1}
C {sg13g2_pr/npn13G2.sym} 1480 300 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 270 0 0 {name=l74 sig_type=std_logic lab=DD1}
C {lab_pin.sym} 1460 300 0 0 {name=l75 sig_type=std_logic lab=DD1}
C {lab_pin.sym} 1500 330 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 300 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=CD1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l78 sig_type=std_logic lab=VCAS1}
C {lab_pin.sym} 1700 130 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {2.4 pF AC ground} 1740 80 0 0 0.2 0.2 {}
T {divider at 0.72 of VCCA above one Vbe: at 2.25 V and -20 C Q3 and Q4 share the forward bias, about 0.27 V each under the tone} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -150 0 0 {name=RD2A w=1e-6 l=53.695e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -180 0 0 {name=l80 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 1900 -120 0 0 {name=l81 sig_type=std_logic lab=VCAS2}
C {sg13g2_pr/rppd.sym} 1900 100 0 0 {name=RD2B w=1e-6 l=138.075e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l82 sig_type=std_logic lab=VCAS2}
C {lab_pin.sym} 1900 130 0 0 {name=l83 sig_type=std_logic lab=DD2}
C {sg13g2_pr/npn13G2.sym} 1880 300 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1900 270 0 0 {name=l84 sig_type=std_logic lab=DD2}
C {lab_pin.sym} 1860 300 0 0 {name=l85 sig_type=std_logic lab=DD2}
C {lab_pin.sym} 1900 330 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 300 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=CD2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l88 sig_type=std_logic lab=VCAS2}
C {lab_pin.sym} 2100 130 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 650 0 0 {name=QDR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 620 0 0 {name=lqdr3c sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1180 650 0 0 {name=lqdr3b sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1220 680 0 0 {name=lqdr3e sig_type=std_logic lab=CR3}
C {lab_pin.sym} 1220 650 0 0 {name=lqdr3s sig_type=std_logic lab=VSS}
T {diode drop, as QDR1} 1240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RR3 w=1e-6 l=13.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l96 sig_type=std_logic lab=ER3}
C {lab_pin.sym} 1200 1130 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {3.6 k rppd tracks RE3; sets Q3 near 5.4 mA at tt} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 950 0 0 {name=RX2 w=1e-6 l=5.115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 920 0 0 {name=l102 sig_type=std_logic lab=ER2}
C {lab_pin.sym} 900 980 0 0 {name=l103 sig_type=std_logic lab=BR3}
T {1.4 k makes up the lower density of QR2} 940 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1100 0 0 {name=RR2 w=0.5e-6 l=55.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=l104 sig_type=std_logic lab=BR3}
C {lab_pin.sym} 700 1130 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {30 uA bleed} 740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=RCOMP2 w=0.5e-6 l=115.115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=l106 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 600 730 0 0 {name=l107 sig_type=std_logic lab=BR2}
T {60 k copies the drop of RB2} 640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=RCR2 w=1e-6 l=58.11e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 420 0 0 {name=l108 sig_type=std_logic lab=VCCA}
C {lab_pin.sym} 900 480 0 0 {name=l109 sig_type=std_logic lab=CR2}
T {15 k drops 0.5 V, so QR2 stays near 1.25 V at 2.75 V} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=QDET model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 770 0 0 {name=l110 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 1580 800 0 0 {name=l111 sig_type=std_logic lab=BDET}
C {lab_pin.sym} 1620 830 0 0 {name=l112 sig_type=std_logic lab=EDET}
C {lab_pin.sym} 1620 800 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {20 uA sink for the detector} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 850 0 0 {name=RCDET w=0.5e-6 l=134.346e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 820 0 0 {name=l114 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 1400 880 0 0 {name=l115 sig_type=std_logic lab=BDET}
C {sg13g2_pr/rppd.sym} 1600 1050 0 0 {name=RDET w=1e-6 l=18.962e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1020 0 0 {name=l116 sig_type=std_logic lab=EDET}
C {lab_pin.sym} 1600 1080 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 0 {name=lqa1c sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 1500 0 0 {name=lqa1b sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 1530 0 0 {name=lqa1e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=lqa1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 1500 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 1470 0 0 {name=lqa2c sig_type=std_logic lab=NA}
C {lab_pin.sym} 130 1500 0 0 {name=lqa2b sig_type=std_logic lab=NA}
C {lab_pin.sym} 170 1530 0 0 {name=lqa2e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 1500 0 0 {name=lqa2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 0 {name=lqa3c sig_type=std_logic lab=NA}
C {lab_pin.sym} 280 1500 0 0 {name=lqa3b sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 1530 0 0 {name=lqa3e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1500 0 0 {name=lqa3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 450 1500 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 1470 0 0 {name=lqa4c sig_type=std_logic lab=NA}
C {lab_pin.sym} 430 1500 0 0 {name=lqa4b sig_type=std_logic lab=NA}
C {lab_pin.sym} 470 1530 0 0 {name=lqa4e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 1500 0 0 {name=lqa4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 0 {name=lqa5c sig_type=std_logic lab=NA}
C {lab_pin.sym} 580 1500 0 0 {name=lqa5b sig_type=std_logic lab=NA}
C {lab_pin.sym} 620 1530 0 0 {name=lqa5e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=lqa5s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 1500 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 1470 0 0 {name=lqa6c sig_type=std_logic lab=NA}
C {lab_pin.sym} 730 1500 0 0 {name=lqa6b sig_type=std_logic lab=NA}
C {lab_pin.sym} 770 1530 0 0 {name=lqa6e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 1500 0 0 {name=lqa6s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1470 0 0 {name=lqa7c sig_type=std_logic lab=NA}
C {lab_pin.sym} 880 1500 0 0 {name=lqa7b sig_type=std_logic lab=NA}
C {lab_pin.sym} 920 1530 0 0 {name=lqa7e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1500 0 0 {name=lqa7s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1050 1500 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 1470 0 0 {name=lqa8c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1030 1500 0 0 {name=lqa8b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1070 1530 0 0 {name=lqa8e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 1500 0 0 {name=lqa8s sig_type=std_logic lab=VSS}
T {Widlar diode, 16 units: each npn13G2 draws its own area} 0 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1700 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1670 0 0 {name=lqb1c sig_type=std_logic lab=WB}
C {lab_pin.sym} -20 1700 0 0 {name=lqb1b sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 1730 0 0 {name=lqb1e sig_type=std_logic lab=EW}
C {lab_pin.sym} 20 1700 0 0 {name=lqb1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 1700 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 170 1670 0 0 {name=lqb2c sig_type=std_logic lab=WB}
C {lab_pin.sym} 130 1700 0 0 {name=lqb2b sig_type=std_logic lab=NA}
C {lab_pin.sym} 170 1730 0 0 {name=lqb2e sig_type=std_logic lab=EW}
C {lab_pin.sym} 170 1700 0 0 {name=lqb2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 1700 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 1670 0 0 {name=lqb3c sig_type=std_logic lab=WB}
C {lab_pin.sym} 280 1700 0 0 {name=lqb3b sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 1730 0 0 {name=lqb3e sig_type=std_logic lab=EW}
C {lab_pin.sym} 320 1700 0 0 {name=lqb3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 450 1700 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 470 1670 0 0 {name=lqb4c sig_type=std_logic lab=WB}
C {lab_pin.sym} 430 1700 0 0 {name=lqb4b sig_type=std_logic lab=NA}
C {lab_pin.sym} 470 1730 0 0 {name=lqb4e sig_type=std_logic lab=EW}
C {lab_pin.sym} 470 1700 0 0 {name=lqb4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1700 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 1670 0 0 {name=lqb5c sig_type=std_logic lab=WB}
C {lab_pin.sym} 580 1700 0 0 {name=lqb5b sig_type=std_logic lab=NA}
C {lab_pin.sym} 620 1730 0 0 {name=lqb5e sig_type=std_logic lab=EW}
C {lab_pin.sym} 620 1700 0 0 {name=lqb5s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 1700 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 770 1670 0 0 {name=lqb6c sig_type=std_logic lab=WB}
C {lab_pin.sym} 730 1700 0 0 {name=lqb6b sig_type=std_logic lab=NA}
C {lab_pin.sym} 770 1730 0 0 {name=lqb6e sig_type=std_logic lab=EW}
C {lab_pin.sym} 770 1700 0 0 {name=lqb6s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 1700 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 920 1670 0 0 {name=lqb7c sig_type=std_logic lab=WB}
C {lab_pin.sym} 880 1700 0 0 {name=lqb7b sig_type=std_logic lab=NA}
C {lab_pin.sym} 920 1730 0 0 {name=lqb7e sig_type=std_logic lab=EW}
C {lab_pin.sym} 920 1700 0 0 {name=lqb7s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1050 1700 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1070 1670 0 0 {name=lqb8c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1030 1700 0 0 {name=lqb8b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1070 1730 0 0 {name=lqb8e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1070 1700 0 0 {name=lqb8s sig_type=std_logic lab=VSS}
T {Widlar output, 16 units of Nx=8 for the 8:1 ratio} 0 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=QR11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1870 0 0 {name=lqr11c sig_type=std_logic lab=CR1}
C {lab_pin.sym} -20 1900 0 0 {name=lqr11b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 20 1930 0 0 {name=lqr11e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 20 1900 0 0 {name=lqr11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 1900 0 0 {name=QR12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 1870 0 0 {name=lqr12c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 130 1900 0 0 {name=lqr12b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 170 1930 0 0 {name=lqr12e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 170 1900 0 0 {name=lqr12s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 1900 0 0 {name=QR13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1870 0 0 {name=lqr13c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 280 1900 0 0 {name=lqr13b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 320 1930 0 0 {name=lqr13e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 320 1900 0 0 {name=lqr13s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 450 1900 0 0 {name=QR14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 470 1870 0 0 {name=lqr14c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 430 1900 0 0 {name=lqr14b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 470 1930 0 0 {name=lqr14e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 470 1900 0 0 {name=lqr14s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1900 0 0 {name=QR15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1870 0 0 {name=lqr15c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 580 1900 0 0 {name=lqr15b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 620 1930 0 0 {name=lqr15e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 620 1900 0 0 {name=lqr15s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 1900 0 0 {name=QR16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 1870 0 0 {name=lqr16c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 730 1900 0 0 {name=lqr16b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 770 1930 0 0 {name=lqr16e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 770 1900 0 0 {name=lqr16s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 1900 0 0 {name=QR17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1870 0 0 {name=lqr17c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 880 1900 0 0 {name=lqr17b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 920 1930 0 0 {name=lqr17e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 920 1900 0 0 {name=lqr17s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1050 1900 0 0 {name=QR18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1070 1870 0 0 {name=lqr18c sig_type=std_logic lab=CR1}
C {lab_pin.sym} 1030 1900 0 0 {name=lqr18b sig_type=std_logic lab=BR1}
C {lab_pin.sym} 1070 1930 0 0 {name=lqr18e sig_type=std_logic lab=ER1}
C {lab_pin.sym} 1070 1900 0 0 {name=lqr18s sig_type=std_logic lab=VSS}
T {Q1 replica, 8 units} 0 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2070 0 0 {name=lqr21c sig_type=std_logic lab=CR2}
C {lab_pin.sym} -20 2100 0 0 {name=lqr21b sig_type=std_logic lab=BR2}
C {lab_pin.sym} 20 2130 0 0 {name=lqr21e sig_type=std_logic lab=ER2}
C {lab_pin.sym} 20 2100 0 0 {name=lqr21s sig_type=std_logic lab=VSS}
T {Q2 replica, one unit: its current follows Vbe, so a density step would not track} 0 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2300 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2270 0 0 {name=lqr31c sig_type=std_logic lab=CR3}
C {lab_pin.sym} -20 2300 0 0 {name=lqr31b sig_type=std_logic lab=BR3}
C {lab_pin.sym} 20 2330 0 0 {name=lqr31e sig_type=std_logic lab=ER3}
C {lab_pin.sym} 20 2300 0 0 {name=lqr31s sig_type=std_logic lab=VSS}
T {Q3 replica, one unit: 3.6 k already takes its area error down fourfold} 0 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1900 0 0 {name=RX1 w=1e-6 l=1.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=lrx1a sig_type=std_logic lab=ER1}
C {lab_pin.sym} 1400 1930 0 0 {name=lrx1b sig_type=std_logic lab=ER1S}
T {rppd takes up VT ln 8 of the units' lower density} 1440 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -650 0 0 {name=RSS w=1e-6 l=38.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -680 0 0 {name=lrss1 sig_type=std_logic lab=HS}
C {lab_pin.sym} -400 -620 0 0 {name=lrss2 sig_type=std_logic lab=VSS}
T {10 k source degeneration: a defined gate current with IREF, almost none from the 1 M leak of an absent reference} -580 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -400 0 0 {name=CM model=cap_cmim w=57.75e-6 l=57.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -430 0 0 {name=lcm1 sig_type=std_logic lab=HG}
C {lab_pin.sym} -600 -370 0 0 {name=lcm2 sig_type=std_logic lab=VCCA}
T {3.75 pF Miller soft start: VCCA rises at about 2 V/us, slower than every bias filter} -780 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -800 -400 0 0 {name=CGS model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -430 0 0 {name=lcgs1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -800 -370 0 0 {name=lcgs2 sig_type=std_logic lab=HG}
T {12 pF holds the gate at VCC through a fast VCC edge} -980 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1470 0 0 {name=lqa9c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1180 1500 0 0 {name=lqa9b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 1530 0 0 {name=lqa9e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=lqa9s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1350 1500 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1370 1470 0 0 {name=lqa10c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1330 1500 0 0 {name=lqa10b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1370 1530 0 0 {name=lqa10e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 1500 0 0 {name=lqa10s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1470 0 0 {name=lqa11c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 1500 0 0 {name=lqa11b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 1530 0 0 {name=lqa11e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1500 0 0 {name=lqa11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1650 1500 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1670 1470 0 0 {name=lqa12c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1630 1500 0 0 {name=lqa12b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1670 1530 0 0 {name=lqa12e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 1500 0 0 {name=lqa12s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1470 0 0 {name=lqa13c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1780 1500 0 0 {name=lqa13b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1820 1530 0 0 {name=lqa13e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=lqa13s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1950 1500 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1970 1470 0 0 {name=lqa14c sig_type=std_logic lab=NA}
C {lab_pin.sym} 1930 1500 0 0 {name=lqa14b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1970 1530 0 0 {name=lqa14e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 1500 0 0 {name=lqa14s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1470 0 0 {name=lqa15c sig_type=std_logic lab=NA}
C {lab_pin.sym} 2080 1500 0 0 {name=lqa15b sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 1530 0 0 {name=lqa15e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1500 0 0 {name=lqa15s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2250 1500 0 0 {name=QA16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2270 1470 0 0 {name=lqa16c sig_type=std_logic lab=NA}
C {lab_pin.sym} 2230 1500 0 0 {name=lqa16b sig_type=std_logic lab=NA}
C {lab_pin.sym} 2270 1530 0 0 {name=lqa16e sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 1500 0 0 {name=lqa16s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1700 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 1670 0 0 {name=lqb9c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1180 1700 0 0 {name=lqb9b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 1730 0 0 {name=lqb9e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1220 1700 0 0 {name=lqb9s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1350 1700 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1370 1670 0 0 {name=lqb10c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1330 1700 0 0 {name=lqb10b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1370 1730 0 0 {name=lqb10e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1370 1700 0 0 {name=lqb10s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 1700 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1520 1670 0 0 {name=lqb11c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1480 1700 0 0 {name=lqb11b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 1730 0 0 {name=lqb11e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1520 1700 0 0 {name=lqb11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1650 1700 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1670 1670 0 0 {name=lqb12c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1630 1700 0 0 {name=lqb12b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1670 1730 0 0 {name=lqb12e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1670 1700 0 0 {name=lqb12s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1700 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1820 1670 0 0 {name=lqb13c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1780 1700 0 0 {name=lqb13b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1820 1730 0 0 {name=lqb13e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1820 1700 0 0 {name=lqb13s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1950 1700 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1970 1670 0 0 {name=lqb14c sig_type=std_logic lab=WB}
C {lab_pin.sym} 1930 1700 0 0 {name=lqb14b sig_type=std_logic lab=NA}
C {lab_pin.sym} 1970 1730 0 0 {name=lqb14e sig_type=std_logic lab=EW}
C {lab_pin.sym} 1970 1700 0 0 {name=lqb14s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 1700 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2120 1670 0 0 {name=lqb15c sig_type=std_logic lab=WB}
C {lab_pin.sym} 2080 1700 0 0 {name=lqb15b sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 1730 0 0 {name=lqb15e sig_type=std_logic lab=EW}
C {lab_pin.sym} 2120 1700 0 0 {name=lqb15s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2250 1700 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2270 1670 0 0 {name=lqb16c sig_type=std_logic lab=WB}
C {lab_pin.sym} 2230 1700 0 0 {name=lqb16b sig_type=std_logic lab=NA}
C {lab_pin.sym} 2270 1730 0 0 {name=lqb16e sig_type=std_logic lab=EW}
C {lab_pin.sym} 2270 1700 0 0 {name=lqb16s sig_type=std_logic lab=VSS}
