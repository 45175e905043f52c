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
B 5 -102.5 -2.5 -97.5 2.5 {name=RFIN dir=in}
L 7 -100 0 -80 0 {}
T {RFIN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=FBI dir=inout}
L 7 -100 20 -80 20 {}
T {FBI} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=FBO dir=out}
L 7 -100 40 -80 40 {}
T {FBO} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VB1 dir=in}
L 7 -100 60 -80 60 {}
T {VB1} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VCAS1 dir=in}
L 7 -100 80 -80 80 {}
T {VCAS1} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 80 0 100 0 {}
T {OUT} 75 -6 2 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ISENSE dir=out}
L 7 80 20 100 20 {}
T {ISENSE} 75 14 2 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VCCA dir=inout}
L 7 80 40 100 40 {}
T {VCCA} 75 34 2 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 7 80 60 100 60 {}
T {VSS} 75 54 2 1 0.2 0.2 {}
