* lna_input_stage in the form of an RC extraction: the pair renamed, the cascode keeping its name
.subckt lna_input_stage RFIN FBI FBO VB1 VCAS1 OUT ISENSE VCCA VSS
X8 c1 FBI e1 VSS npn13g2 nx=10
X9 c1 FBI e1 VSS npn13g2 nx=10
XQ1C OUT VCAS1 c1 VSS npn13g2 nx=5
X3 FBI__label0xt1 RFIN__label8xt0 cap_cmim l=58u w=58u
Cw0 FBI__label0xt1 FBO 7.5e-17
Cw1 FBI__label0xt1 VSS 1.3e-14
Cw2 FBO VSS 2.9e-15
Cw3 FBI__label0xt1 e1__label7xt2 1.1e-14
Cw4 RFIN__label8xt0 VSS 3.2e-14
Cw5 RFIN__label8xt0 VB1__label4xt0 1e-18
Cw6 VSS net_24_755_n5 5.8e-15
Cw7 FBI c1 2e-15
Rfloat0 net_24_755_n5 0 1e15
.ends
