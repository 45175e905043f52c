v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 -100 30 100 30 {}
L 4 -100 -30 -100 30 {}
L 4 100 -30 100 30 {}
L 4 -120 -10 -100 -10 {}
T {DET} -95 -16 0 0 0.15 0.15 {}
L 4 -120 10 -100 10 {}
T {ISENSE} -95 4 0 0 0.15 0.15 {}
L 4 120 -10 100 -10 {}
T {TEST} 95 -16 0 1 0.15 0.15 {}
L 4 -80 -50 -80 -30 {}
T {VCC} -88 -25 0 0 0.15 0.15 {}
L 4 -40 -50 -40 -30 {}
T {VSS} -48 -25 0 0 0.15 0.15 {}
L 4 -80 50 -80 30 {}
T {SEL_DET} -88 15 0 0 0.15 0.15 {}
L 4 -40 50 -40 30 {}
T {SEL_DET_N} -48 15 0 0 0.15 0.15 {}
L 4 0 50 0 30 {}
T {SEL_ISENSE} -8 15 0 0 0.15 0.15 {}
L 4 40 50 40 30 {}
T {SEL_ISENSE_N} 32 15 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=DET dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=ISENSE dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=TEST dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=SEL_DET dir=in}
B 5 -42.5 47.5 -37.5 52.5 {name=SEL_DET_N dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=SEL_ISENSE dir=in}
B 5 37.5 47.5 42.5 52.5 {name=SEL_ISENSE_N dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VCC dir=inout}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VSS dir=inout}
T {@symname} -95 -46 0 0 0.2 0.2 {}
T {@name} -95 34 0 0 0.2 0.2 {}
