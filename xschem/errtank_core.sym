v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TOP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=TP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=TN dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VDD} -75 -46 0 0 0.2 0.2 {}
T {TOP} -75 -26 0 0 0.2 0.2 {}
T {TP} 75 -26 0 1 0.2 0.2 {}
T {TN} 75 14 0 1 0.2 0.2 {}
T {VB} 75 34 0 1 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 -95 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.25 0.25 {}
