v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer input stage} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=INP}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=INN}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=NB}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=NC}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=PC}
C {opin.sym} -400 -430 0 0 {name=p8 lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xa
W=3
L=3
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=VDD}
N 20 -370 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=pa}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=da}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=xac
W=3
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -330 20 -350 {}
N 20 -270 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=da}
N -20 -300 -40 -300 {}
C {lab_pin.sym} -40 -300 0 0 {name=l6 lab=PC}
N 20 -300 40 -300 {}
C {lab_pin.sym} 40 -300 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=x1
W=80
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -230 20 -250 {}
N 20 -170 20 -150 {}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=tail}
N -20 -200 -40 -200 {}
C {lab_pin.sym} -40 -200 0 0 {name=l9 lab=INP}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=xtc
W=20
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -130 20 -150 {}
N 20 -70 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l11 lab=tc}
N -20 -100 -40 -100 {}
C {lab_pin.sym} -40 -100 0 0 {name=l12 lab=NC}
N 20 -100 40 -100 {}
C {lab_pin.sym} 40 -100 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=xt
W=20
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -30 20 -50 {}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l14 lab=VSS}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l15 lab=NB}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=xb
W=3
L=3
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 520 -430 520 -450 {}
C {lab_pin.sym} 520 -450 0 1 {name=l17 lab=VDD}
N 520 -370 520 -350 {}
C {lab_pin.sym} 520 -350 0 1 {name=l18 lab=pbs}
N 480 -400 460 -400 {}
C {lab_pin.sym} 460 -400 0 0 {name=l19 lab=PB}
N 520 -400 540 -400 {}
C {lab_pin.sym} 540 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=xbc
W=3
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 520 -330 520 -350 {}
N 520 -270 520 -250 {}
C {lab_pin.sym} 520 -250 0 1 {name=l21 lab=PB}
N 480 -300 460 -300 {}
C {lab_pin.sym} 460 -300 0 0 {name=l22 lab=PC}
N 520 -300 540 -300 {}
C {lab_pin.sym} 540 -300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=x2
W=80
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 520 -230 520 -250 {}
N 520 -170 520 -150 {}
C {lab_pin.sym} 520 -150 0 1 {name=l24 lab=tail}
N 480 -200 460 -200 {}
C {lab_pin.sym} 460 -200 0 0 {name=l25 lab=INN}
N 520 -200 540 -200 {}
C {lab_pin.sym} 540 -200 0 1 {name=l26 lab=VSS}
T {small loads keep the PB
node fast (about 10 ns)} 640 -420 0 0 0.3 0.3 {}
T {wide-swing cascodes from PC} 640 -320 0 0 0.3 0.3 {}
T {pair in weak inversion
gm about 22 uS at 1 uA} 640 -220 0 0 0.3 0.3 {}
T {2 uA tail, cascoded} 140 -70 0 0 0.3 0.3 {}
N 20 -150 520 -150 {}
