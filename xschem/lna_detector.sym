v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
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
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in sim_pinnumber=1}
L 7 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DET dir=out sim_pinnumber=2}
L 7 80 0 100 0 {}
T {DET} 75 -6 2 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout sim_pinnumber=3}
L 7 -100 20 -80 20 {}
T {IBIAS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN_N dir=in sim_pinnumber=4}
L 7 -100 40 -80 40 {}
T {EN_N} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VCC dir=inout sim_pinnumber=5}
L 7 -100 60 -80 60 {}
T {VCC} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
L 7 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
