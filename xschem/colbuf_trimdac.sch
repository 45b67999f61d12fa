v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer trim DAC} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -630 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -600 0 0 {name=p3 lab=NB}
C {ipin.sym} -440 -570 0 0 {name=p4 lab=NC}
C {ipin.sym} -440 -540 0 0 {name=p5 lab=T0}
C {ipin.sym} -440 -510 0 0 {name=p6 lab=T1}
C {ipin.sym} -440 -480 0 0 {name=p7 lab=T2}
C {ipin.sym} -440 -450 0 0 {name=p8 lab=T3}
C {ipin.sym} -440 -420 0 0 {name=p9 lab=T4}
C {ipin.sym} -440 -390 0 0 {name=p10 lab=T5}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=PB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=xs0
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -230 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=PB}
N 20 -170 20 -150 {}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=c0}
N -20 -200 -40 -200 {}
C {lab_pin.sym} -40 -200 0 0 {name=l3 lab=T0}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=xc0
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -130 20 -150 {}
N 20 -70 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=s0}
N -20 -100 -40 -100 {}
C {lab_pin.sym} -40 -100 0 0 {name=l6 lab=NC}
N 20 -100 40 -100 {}
C {lab_pin.sym} 40 -100 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=xu0[0:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -30 20 -50 {}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l9 lab=NB}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=xs1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -230 320 -250 {}
C {lab_pin.sym} 320 -250 0 1 {name=l11 lab=PB}
N 320 -170 320 -150 {}
C {lab_pin.sym} 320 -150 0 1 {name=l12 lab=c1}
N 280 -200 260 -200 {}
C {lab_pin.sym} 260 -200 0 0 {name=l13 lab=T1}
N 320 -200 340 -200 {}
C {lab_pin.sym} 340 -200 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=xc1
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -130 320 -150 {}
N 320 -70 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l15 lab=s1}
N 280 -100 260 -100 {}
C {lab_pin.sym} 260 -100 0 0 {name=l16 lab=NC}
N 320 -100 340 -100 {}
C {lab_pin.sym} 340 -100 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=xu1[1:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -30 320 -50 {}
N 320 30 320 50 {}
C {lab_pin.sym} 320 50 0 1 {name=l18 lab=VSS}
N 280 0 260 0 {}
C {lab_pin.sym} 260 0 0 0 {name=l19 lab=NB}
N 320 0 340 0 {}
C {lab_pin.sym} 340 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=xs2
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -230 620 -250 {}
C {lab_pin.sym} 620 -250 0 1 {name=l21 lab=PB}
N 620 -170 620 -150 {}
C {lab_pin.sym} 620 -150 0 1 {name=l22 lab=c2}
N 580 -200 560 -200 {}
C {lab_pin.sym} 560 -200 0 0 {name=l23 lab=T2}
N 620 -200 640 -200 {}
C {lab_pin.sym} 640 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=xc2
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -130 620 -150 {}
N 620 -70 620 -50 {}
C {lab_pin.sym} 620 -50 0 1 {name=l25 lab=s2}
N 580 -100 560 -100 {}
C {lab_pin.sym} 560 -100 0 0 {name=l26 lab=NC}
N 620 -100 640 -100 {}
C {lab_pin.sym} 640 -100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=xu2[3:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -30 620 -50 {}
N 620 30 620 50 {}
C {lab_pin.sym} 620 50 0 1 {name=l28 lab=VSS}
N 580 0 560 0 {}
C {lab_pin.sym} 560 0 0 0 {name=l29 lab=NB}
N 620 0 640 0 {}
C {lab_pin.sym} 640 0 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=xs3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -230 920 -250 {}
C {lab_pin.sym} 920 -250 0 1 {name=l31 lab=PB}
N 920 -170 920 -150 {}
C {lab_pin.sym} 920 -150 0 1 {name=l32 lab=c3}
N 880 -200 860 -200 {}
C {lab_pin.sym} 860 -200 0 0 {name=l33 lab=T3}
N 920 -200 940 -200 {}
C {lab_pin.sym} 940 -200 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -100 0 0 {name=xc3
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -130 920 -150 {}
N 920 -70 920 -50 {}
C {lab_pin.sym} 920 -50 0 1 {name=l35 lab=s3}
N 880 -100 860 -100 {}
C {lab_pin.sym} 860 -100 0 0 {name=l36 lab=NC}
N 920 -100 940 -100 {}
C {lab_pin.sym} 940 -100 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=xu3[7:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -30 920 -50 {}
N 920 30 920 50 {}
C {lab_pin.sym} 920 50 0 1 {name=l38 lab=VSS}
N 880 0 860 0 {}
C {lab_pin.sym} 860 0 0 0 {name=l39 lab=NB}
N 920 0 940 0 {}
C {lab_pin.sym} 940 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=xs4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -230 1220 -250 {}
C {lab_pin.sym} 1220 -250 0 1 {name=l41 lab=PB}
N 1220 -170 1220 -150 {}
C {lab_pin.sym} 1220 -150 0 1 {name=l42 lab=c4}
N 1180 -200 1160 -200 {}
C {lab_pin.sym} 1160 -200 0 0 {name=l43 lab=T4}
N 1220 -200 1240 -200 {}
C {lab_pin.sym} 1240 -200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=xc4
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -130 1220 -150 {}
N 1220 -70 1220 -50 {}
C {lab_pin.sym} 1220 -50 0 1 {name=l45 lab=s4}
N 1180 -100 1160 -100 {}
C {lab_pin.sym} 1160 -100 0 0 {name=l46 lab=NC}
N 1220 -100 1240 -100 {}
C {lab_pin.sym} 1240 -100 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=xu4[15:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -30 1220 -50 {}
N 1220 30 1220 50 {}
C {lab_pin.sym} 1220 50 0 1 {name=l48 lab=VSS}
N 1180 0 1160 0 {}
C {lab_pin.sym} 1160 0 0 0 {name=l49 lab=NB}
N 1220 0 1240 0 {}
C {lab_pin.sym} 1240 0 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=xs5
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -230 1520 -250 {}
C {lab_pin.sym} 1520 -250 0 1 {name=l51 lab=PB}
N 1520 -170 1520 -150 {}
C {lab_pin.sym} 1520 -150 0 1 {name=l52 lab=c5}
N 1480 -200 1460 -200 {}
C {lab_pin.sym} 1460 -200 0 0 {name=l53 lab=T5}
N 1520 -200 1540 -200 {}
C {lab_pin.sym} 1540 -200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -100 0 0 {name=xc5
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -130 1520 -150 {}
N 1520 -70 1520 -50 {}
C {lab_pin.sym} 1520 -50 0 1 {name=l55 lab=s5}
N 1480 -100 1460 -100 {}
C {lab_pin.sym} 1460 -100 0 0 {name=l56 lab=NC}
N 1520 -100 1540 -100 {}
C {lab_pin.sym} 1540 -100 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=xu5[31:0]
W=0.86
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -30 1520 -50 {}
N 1520 30 1520 50 {}
C {lab_pin.sym} 1520 50 0 1 {name=l58 lab=VSS}
N 1480 0 1460 0 {}
C {lab_pin.sym} 1460 0 0 0 {name=l59 lab=NB}
N 1520 0 1540 0 {}
C {lab_pin.sym} 1540 0 0 1 {name=l60 lab=VSS}
T {switch to PB} 1840 -220 0 0 0.3 0.3 {}
T {cascode from NC} 1840 -120 0 0 0.3 0.3 {}
T {unit sink of about 8.6 nA from NB} 1840 -20 0 0 0.3 0.3 {}
N 20 -250 320 -250 {}
N 320 -250 620 -250 {}
N 620 -250 920 -250 {}
N 920 -250 1220 -250 {}
N 1220 -250 1520 -250 {}
T {Units are separate instances (no m=) so that each one draws its own mismatch.} 0 120 0 0 0.3 0.3 {}
