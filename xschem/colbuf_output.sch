v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer output stage} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=NT}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=PC}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=GP}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=GN}
C {opin.sym} -400 -460 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xpd
W=0.42
L=1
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
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=GP}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VDD}
T {MPD 0.42/1, MP:MPD about 380} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=xp
W=80
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=VDD}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=OUT}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=GP}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VDD}
T {MP 80/0.5, 400 uA
at 0.5 V VSD} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=xn
W=25
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -110 20 -130 {}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=OUT}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VSS}
N -20 -80 -40 -80 {}
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=GN}
N 20 -80 40 -80 {}
C {lab_pin.sym} 40 -80 0 1 {name=l12 lab=VSS}
T {MN 25/0.5} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xnd
W=0.42
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=GN}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=VSS}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l15 lab=GN}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l16 lab=VSS}
T {MND 0.42/2, MN:MND about 240} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=xnb
W=4.2
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=GN}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=nb}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=GN}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l20 lab=VSS}
T {shunt diodes, five times the
mirror diode and degenerated,
take the standing current
without MN and MP copying it} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=xnr
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=nb}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=VSS}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=NT}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=xpb
W=4.2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l25 lab=pb}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l26 lab=GP}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l27 lab=GP}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -240 0 0 {name=xpr
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=VDD}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l30 lab=pb}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l31 lab=PC}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l32 lab=VDD}
