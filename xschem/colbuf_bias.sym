v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=IBIAS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=NT dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=PC dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=PU dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ND dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PW dir=out}
L 4 100 -60 80 -60 {}
T {IBIAS} 75 -66 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {NT} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {PC} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
T {PU} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {ND} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
T {PW} 75 34 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
L 4 0 100 0 80 {}
T {VSS} -12 64 0 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.3 0.3 {}
T {@name} -80 -125 0 0 0.3 0.3 {}
