v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=GP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=GN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 -100 -10 -80 -10 {}
T {GP} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {GN} -75 4 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} -12 -36 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
T {VSS} -12 24 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.3 0.3 {}
T {@name} -80 -85 0 0 0.3 0.3 {}
