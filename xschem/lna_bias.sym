v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
L 7 -100 0 -80 0 {}
T {IREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCC dir=inout}
L 7 -100 20 -80 20 {}
T {VCC} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IDET dir=inout}
L 7 -100 40 -80 40 {}
T {IDET} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 7 -100 60 -80 60 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCCA dir=out}
L 7 80 0 100 0 {}
T {VCCA} 75 -6 2 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VB1 dir=out}
L 7 80 20 100 20 {}
T {VB1} 75 14 2 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VCAS1 dir=out}
L 7 80 40 100 40 {}
T {VCAS1} 75 34 2 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VB2 dir=out}
L 7 80 60 100 60 {}
T {VB2} 75 54 2 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VCAS2 dir=out}
L 7 80 80 100 80 {}
T {VCAS2} 75 74 2 1 0.2 0.2 {}
