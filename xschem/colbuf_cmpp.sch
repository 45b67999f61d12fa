v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer pull-up comparator} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=PU}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=NT}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=PC}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=ND}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=OUT}
C {iopin.sym} -400 -430 0 0 {name=p8 lab=KA}
C {opin.sym} -400 -400 0 0 {name=p9 lab=GP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xs0
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=VDD}
N 20 -370 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=GP}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=PU}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VDD}
T {PMOS units 8/20} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=xs1
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=VDD}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=GP}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=PU}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -80 0 0 {name=xcd
W=15.8
L=15.8
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N 0 -110 0 -130 {}
C {lab_pin.sym} 0 -130 0 1 {name=l9 lab=KA}
N 0 -50 0 -30 {}
C {lab_pin.sym} 0 -30 0 1 {name=l10 lab=OUT}
T {0.5 pF damping from OUT
into a node that does not swing} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=xs2
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l101 lab=VDD}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l102 lab=GP}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l103 lab=pz}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l104 lab=VDD}
T {one DAC unit opens the upper edge
by four units at mid code} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=xz
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l105 lab=VDD}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l106 lab=pz}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l107 lab=pz}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l108 lab=VDD}
T {PMOS unit at one DAC unit} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=xzu
W=0.42
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l109 lab=pz}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l110 lab=zc}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l111 lab=PC}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=xzc
W=0.42
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l113 lab=zc}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l114 lab=zs}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l115 lab=NT}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 240 0 0 {name=xz0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 210 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l117 lab=zs}
N 620 270 620 290 {}
C {lab_pin.sym} 620 290 0 1 {name=l118 lab=VSS}
N 580 240 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l119 lab=ND}
N 620 240 640 240 {}
C {lab_pin.sym} 640 240 0 1 {name=l120 lab=VSS}
