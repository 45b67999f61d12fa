v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=NT dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ND dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PC dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=T0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=T1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=T2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=T3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=T4 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=T5 dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=GP dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=DX dir=out}
L 4 -100 -90 -80 -90 {}
T {NT} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {ND} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {PC} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {T0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {T1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {T2} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {T3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {T4} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {T5} -75 64 0 0 0.2 0.2 {}
L 4 100 -90 80 -90 {}
T {GP} 75 -96 0 1 0.2 0.2 {}
L 4 100 -70 80 -70 {}
T {DX} 75 -76 0 1 0.2 0.2 {}
L 4 0 -130 0 -110 {}
T {VDD} -12 -106 0 0 0.2 0.2 {}
L 4 0 130 0 110 {}
T {VSS} -12 94 0 0 0.2 0.2 {}
T {@symname} -80 135 0 0 0.3 0.3 {}
T {@name} -80 -155 0 0 0.3 0.3 {}
