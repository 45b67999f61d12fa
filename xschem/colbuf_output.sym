v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=NT dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PC dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=GP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=GN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ND dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IN dir=in}
L 4 -100 -40 -80 -40 {}
T {NT} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {PC} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {GP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {GN} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {ND} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {IN} -75 48 0 0 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {OUT} 75 -46 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDD} -12 -56 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
T {VSS} -12 44 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.3 0.3 {}
T {@name} -80 -105 0 0 0.3 0.3 {}
