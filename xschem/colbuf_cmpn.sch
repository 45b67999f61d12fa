v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer pull-down comparator} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=PB}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=PC}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=NB}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=NC}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=OUT}
C {opin.sym} -400 -430 0 0 {name=p8 lab=GN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xk1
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
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=k1}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=PB}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=xk1c
W=3
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -330 20 -350 {}
N 20 -270 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=GN}
N -20 -300 -40 -300 {}
C {lab_pin.sym} -40 -300 0 0 {name=l6 lab=PC}
N 20 -300 40 -300 {}
C {lab_pin.sym} 40 -300 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=xk2
W=3
L=3
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l8 lab=VDD}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l9 lab=k1}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l10 lab=PB}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=xk2c
W=3
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -330 320 -350 {}
N 320 -270 320 -250 {}
C {lab_pin.sym} 320 -250 0 1 {name=l12 lab=GN}
N 280 -300 260 -300 {}
C {lab_pin.sym} 260 -300 0 0 {name=l13 lab=PC}
N 320 -300 340 -300 {}
C {lab_pin.sym} 340 -300 0 1 {name=l14 lab=VDD}
T {two copies of xb (k = 2)
with cascodes} 440 -470 0 0 0.3 0.3 {}
N 20 -350 320 -350 {}
N 20 -250 320 -250 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=xsc
W=25
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -230 20 -250 {}
N 20 -170 20 -150 {}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=ss}
N -20 -200 -40 -200 {}
C {lab_pin.sym} -40 -200 0 0 {name=l16 lab=NC}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=xs
W=25
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -130 20 -150 {}
N 20 -70 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l18 lab=VSS}
N -20 -100 -40 -100 {}
C {lab_pin.sym} -40 -100 0 0 {name=l19 lab=NB}
N 20 -100 40 -100 {}
C {lab_pin.sym} 40 -100 0 1 {name=l20 lab=VSS}
T {sink a fraction above k x I(xb)
places this edge about 1.2 mV
from balance} 140 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=xcd
W=19
L=19
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N 700 -330 700 -350 {}
C {lab_pin.sym} 700 -350 0 1 {name=l21 lab=k1}
N 700 -270 700 -250 {}
C {lab_pin.sym} 700 -250 0 1 {name=l22 lab=OUT}
N 320 -350 700 -350 {}
T {0.75 pF damping from OUT into
the copy cascode source k1,
which does not swing} 820 -320 0 0 0.3 0.3 {}
