* probe_cell in the form of an RC extraction: pieces NET__..., wire resistors Rw
.subckt probe_cell IN OUT VSS
X0 A__label1xt0 IN__label2xt0 cap_cmim l=10u w=10u
X1 C A E VSS npn13g2 nx=2
X2 C A E VSS npn13g2 nx=2
X3 E__emitter0xt0 VSS__label3xt0 VSS__label3xt1 rsil l=1u w=10u postsim=1
X4 C__label4xt0 OUT__label5xt0 VSS__label3xt2 rppd l=2u w=1u b=0 postsim=1
Rw0 A A__label1xt0 2.0
Rw1 A A__label1xt0 2.0
Rw2 E E__emitter0xn1 0.4
Rw3 E__emitter0xn1 E__emitter0xt0 0.25
Rw4 VSS VSS__label3xt0 0.6
Rw5 VSS VSS__label3xt1 300
Rw6 VSS__label3xt1 VSS__label3xt2 100
Rw7 VSS__label3xt0 VSS__label3xt2 1000
Rw8 C C__label4xt0 6.0
Rw9 IN IN__label2xt0 0.25
Rw10 OUT OUT__label5xt0 0.05
Cw0 A__label1xt0 VSS 1.2e-15
Rfloat0 net_1_0_2_0 0 1e15
.ends probe_cell
