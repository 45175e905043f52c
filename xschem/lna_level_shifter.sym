v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
T {IN} -55 -16 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
T {OUT} 55 -16 0 1 0.15 0.15 {}
L 4 80 10 60 10 {}
T {OUT_N} 55 4 0 1 0.15 0.15 {}
L 4 -40 -50 -40 -30 {}
T {VDD} -48 -25 0 0 0.15 0.15 {}
L 4 0 -50 0 -30 {}
T {VCC} -8 -25 0 0 0.15 0.15 {}
L 4 -40 50 -40 30 {}
T {VSS} -48 15 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=OUT dir=out}
B 5 77.5 7.5 82.5 12.5 {name=OUT_N dir=out}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VCC dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=VSS dir=inout}
T {@symname} -55 -46 0 0 0.2 0.2 {}
T {@name} -55 34 0 0 0.2 0.2 {}
