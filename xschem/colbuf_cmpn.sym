v {xschem version=3.4.7 file_version=1.2}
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
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PU dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PC dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=NB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=NT dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=OUT dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=DX dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=GN dir=out}
B 5 -102.5 47.5 -97.5 52.5 {name=ND dir=in}
L 4 -100 -50 -80 -50 {}
T {PU} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {PC} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {NB} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {NT} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {OUT} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {ND} -75 44 0 0 0.2 0.2 {}
L 4 100 -50 80 -50 {}
T {DX} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
T {GN} 75 -36 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {VDD} -12 -66 0 0 0.2 0.2 {}
L 4 0 90 0 70 {}
T {VSS} -12 54 0 0 0.2 0.2 {}
T {@symname} -80 95 0 0 0.3 0.3 {}
T {@name} -80 -115 0 0 0.3 0.3 {}
