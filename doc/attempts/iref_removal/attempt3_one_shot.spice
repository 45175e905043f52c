* lna_bias of doc/attempts/iref_removal.rst, attempt3_one_shot: a record of an attempt, not the shipped circuit
.subckt lna_bias IREF VCC IDET VSS VCCA VB1 VCAS1 VB2 VCAS2
XMH VCCA HG VCC VCC sg13_hv_pmos w=1200u l=0.45u ng=40 m=1 as=180p ad=180p ps=612u pd=612u
XMG HG IREF HS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u
XRG VCC HG VSS rppd w=0.5e-6 l=288.055e-6 m=1 b=0
XCDEC VCCA VSS cap_cmim w=100e-6 l=100e-6 m=1
XRS IREF NA VSS rppd w=1e-6 l=18.962e-6 m=1 b=0
XRW EW VSS VSS rppd w=2e-6 l=10.48e-6 m=1 b=0
XRDW PG WB VSS rppd w=1e-6 l=38.192e-6 m=1 b=0
XMP0 PG PG VCCA VCCA sg13_hv_pmos w=80u l=2u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.7u
XMP1A NREF1 PG VCCA VCCA sg13_hv_pmos w=80u l=2u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.7u
XMP1B NREF1 PG VCCA VCCA sg13_hv_pmos w=80u l=2u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.7u
XMP2 VB2 PG VCCA VCCA sg13_hv_pmos w=80u l=2u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.7u
XQDR1 NREF1 NREF1 CR1 VSS npn13G2 nx=1
XRR1 ER1S VSS VSS rsil w=1e-6 l=57.46e-6 m=1 b=0
XRCOMP1 VB1 BR1 VSS rppd w=0.5e-6 l=134.346e-6 m=1 b=0
XQH1 CH1 NREF1 VB1 VSS npn13G2 nx=1
XRH1 VCCA CH1 VSS rppd w=0.5e-6 l=63.192e-6 m=1 b=0
XRBL1 VB1 VSS VSS rppd w=0.5e-6 l=76.654e-6 m=1 b=0
XRD1A VCCA VCAS1 VSS rppd w=1e-6 l=76.654e-6 m=1 b=0
XRD1B VCAS1 DD1 VSS rppd w=1e-6 l=115.115e-6 m=1 b=0
XQD1 DD1 DD1 VSS VSS npn13G2 nx=1
XCD1 VCAS1 VSS cap_cmim w=40e-6 l=40e-6 m=1
XRD2A VCCA VCAS2 VSS rppd w=1e-6 l=53.695e-6 m=1 b=0
XRD2B VCAS2 DD2 VSS rppd w=1e-6 l=138.075e-6 m=1 b=0
XQD2 DD2 DD2 VSS VSS npn13G2 nx=1
XCD2 VCAS2 VSS cap_cmim w=40e-6 l=40e-6 m=1
XQDR3 VB2 VB2 CR3 VSS npn13G2 nx=1
XRR3 ER3 VSS VSS rppd w=1e-6 l=13.8e-6 m=1 b=0
XRX2 ER2 BR3 VSS rppd w=1e-6 l=5.115e-6 m=1 b=0
XRR2 BR3 VSS VSS rppd w=0.5e-6 l=55.5e-6 m=1 b=0
XRCOMP2 VB2 BR2 VSS rppd w=0.5e-6 l=115.115e-6 m=1 b=0
XRCR2 VCCA CR2 VSS rppd w=1e-6 l=58.11e-6 m=1 b=0
XQDET IDET BDET EDET VSS npn13G2 nx=1
XRCDET VB1 BDET VSS rppd w=0.5e-6 l=134.346e-6 m=1 b=0
XRDET EDET VSS VSS rppd w=1e-6 l=18.962e-6 m=1 b=0
XQA1 NA NA VSS VSS npn13G2 nx=1
XQA2 NA NA VSS VSS npn13G2 nx=1
XQA3 NA NA VSS VSS npn13G2 nx=1
XQA4 NA NA VSS VSS npn13G2 nx=1
XQA5 NA NA VSS VSS npn13G2 nx=1
XQA6 NA NA VSS VSS npn13G2 nx=1
XQA7 NA NA VSS VSS npn13G2 nx=1
XQA8 NA NA VSS VSS npn13G2 nx=1
XQB1 WB NA EW VSS npn13G2 nx=8
XQB2 WB NA EW VSS npn13G2 nx=8
XQB3 WB NA EW VSS npn13G2 nx=8
XQB4 WB NA EW VSS npn13G2 nx=8
XQB5 WB NA EW VSS npn13G2 nx=8
XQB6 WB NA EW VSS npn13G2 nx=8
XQB7 WB NA EW VSS npn13G2 nx=8
XQB8 WB NA EW VSS npn13G2 nx=8
XQR11 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR12 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR13 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR14 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR15 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR16 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR17 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR18 CR1 BR1 ER1 VSS npn13G2 nx=1
XQR2 CR2 BR2 ER2 VSS npn13G2 nx=1
XQR3 CR3 BR3 ER3 VSS npn13G2 nx=1
XRX1 ER1 ER1S VSS rppd w=1e-6 l=1.32e-6 m=1 b=0
XRSS HS VSS VSS rppd w=1e-6 l=38.4e-6 m=1 b=0
XCM HG VCCA cap_cmim w=57.75e-6 l=57.75e-6 m=1
XCGS VCC HG cap_cmim w=115.5e-6 l=115.5e-6 m=1
XQA9 NA NA VSS VSS npn13G2 nx=1
XQA10 NA NA VSS VSS npn13G2 nx=1
XQA11 NA NA VSS VSS npn13G2 nx=1
XQA12 NA NA VSS VSS npn13G2 nx=1
XQA13 NA NA VSS VSS npn13G2 nx=1
XQA14 NA NA VSS VSS npn13G2 nx=1
XQA15 NA NA VSS VSS npn13G2 nx=1
XQA16 NA NA VSS VSS npn13G2 nx=1
XQB9 WB NA EW VSS npn13G2 nx=8
XQB10 WB NA EW VSS npn13G2 nx=8
XQB11 WB NA EW VSS npn13G2 nx=8
XQB12 WB NA EW VSS npn13G2 nx=8
XQB13 WB NA EW VSS npn13G2 nx=8
XQB14 WB NA EW VSS npn13G2 nx=8
XQB15 WB NA EW VSS npn13G2 nx=8
XQB16 WB NA EW VSS npn13G2 nx=8
XRLOST VCC LOST VSS rppd w=1e-6 l=288.055e-6 m=1 b=0
XMSEN LOST IREF SEN VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XRSEN SEN VSS VSS rppd w=2e-6 l=38.4e-6 m=1 b=0
XMI1P LOST_N LOST VCC VCC sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMI1N LOST_N LOST VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1 as=0.225p ad=0.225p ps=2.1u pd=2.1u
XMI2P DISCH LOST_N VCC VCC sg13_hv_pmos w=12u l=0.45u ng=1 m=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
XMI2N DISCH LOST_N VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMI3P OFF_N DISCH VCC VCC sg13_hv_pmos w=12u l=0.45u ng=1 m=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u
XMI3N OFF_N DISCH VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
XMOFF HG PK VCC VCC sg13_hv_pmos w=60u l=0.45u ng=1 m=1 as=18p ad=18p ps=120.6u pd=120.6u
XMDIS VCCA DK VSS VSS sg13_hv_nmos w=40u l=0.45u ng=1 m=1 as=12p ad=12p ps=80.6u pd=80.6u
XRPK VCC PK VSS rppd w=0.5e-6 l=395e-6 m=1 b=0
XCPK OFF_N PK cap_cmim w=57.7e-6 l=57.7e-6 m=1
XRDK DK VSS VSS rppd w=0.5e-6 l=395e-6 m=1 b=0
XCDK DISCH DK cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ends lna_bias
