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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xgu
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=GP}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=gpu}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l13 lab=PC}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l14 lab=VSS}
T {six DAC units hold
about three units of
standing current at GP} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=xgc
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=gpu}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=gps}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l17 lab=NT}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=xg0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=gps}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VSS}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l21 lab=ND}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=xg1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l23 lab=gps}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l24 lab=VSS}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l25 lab=ND}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=xg2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l27 lab=gps}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l28 lab=VSS}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l29 lab=ND}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=xg3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l31 lab=gps}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l32 lab=VSS}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l33 lab=ND}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 80 0 0 {name=xg4
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=gps}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l36 lab=VSS}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l37 lab=ND}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=xg5
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 210 320 190 {}
C {lab_pin.sym} 320 190 0 1 {name=l39 lab=gps}
N 320 270 320 290 {}
C {lab_pin.sym} 320 290 0 1 {name=l40 lab=VSS}
N 280 240 260 240 {}
C {lab_pin.sym} 260 240 0 0 {name=l41 lab=ND}
N 320 240 340 240 {}
C {lab_pin.sym} 340 240 0 1 {name=l42 lab=VSS}
