v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer trim DAC} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=NT}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=ND}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=PC}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=T0}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=T1}
C {ipin.sym} -440 -430 0 0 {name=p8 lab=T2}
C {ipin.sym} -440 -400 0 0 {name=p9 lab=T3}
C {ipin.sym} -440 -370 0 0 {name=p10 lab=T4}
C {ipin.sym} -440 -340 0 0 {name=p11 lab=T5}
C {opin.sym} -400 -310 0 0 {name=p12 lab=GP}
C {opin.sym} -400 -280 0 0 {name=p13 lab=DX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xm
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
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=PD}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=PD}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VDD}
T {DAC current diode,
PMOS unit} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=xa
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
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=PD}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VDD}
T {copies into GP and DX
move both edges together} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=xx
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -110 20 -130 {}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDD}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=DX}
N -20 -80 -40 -80 {}
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=PD}
N 20 -80 40 -80 {}
C {lab_pin.sym} 40 -80 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xfc
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=fu}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=f0}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l15 lab=NT}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=xfu
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=PD}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=fu}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=PC}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=xf0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=f0}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=VSS}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=ND}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l24 lab=VSS}
T {seven fixed units: mid code
gives 39, which centres the zone} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=xf1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l25 lab=f0}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l26 lab=VSS}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l27 lab=ND}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=xf2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=f0}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l30 lab=VSS}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l31 lab=ND}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=xf3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l33 lab=f0}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=VSS}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l35 lab=ND}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 80 0 0 {name=xf4
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l37 lab=f0}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l38 lab=VSS}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l39 lab=ND}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=xs0
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 210 320 190 {}
C {lab_pin.sym} 320 190 0 1 {name=l41 lab=PD}
N 320 270 320 290 {}
C {lab_pin.sym} 320 290 0 1 {name=l42 lab=w0}
N 280 240 260 240 {}
C {lab_pin.sym} 260 240 0 0 {name=l43 lab=T0}
N 320 240 340 240 {}
C {lab_pin.sym} 340 240 0 1 {name=l44 lab=VSS}
T {switch 1/2, off-state
leakage under 10 pA at 105 C} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=xk0
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 370 320 350 {}
C {lab_pin.sym} 320 350 0 1 {name=l45 lab=w0}
N 320 430 320 450 {}
C {lab_pin.sym} 320 450 0 1 {name=l46 lab=c0}
N 280 400 260 400 {}
C {lab_pin.sym} 260 400 0 0 {name=l47 lab=PC}
N 320 400 340 400 {}
C {lab_pin.sym} 340 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=xc0
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l49 lab=c0}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l50 lab=s0}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l51 lab=NT}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l52 lab=VSS}
T {two cascodes a bit, each drop
under 3 V, one pair for every
eight units of bits 3 to 5} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -240 0 0 {name=xu0[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l53 lab=s0}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l54 lab=VSS}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l55 lab=ND}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l56 lab=VSS}
T {DAC units, NMOS unit} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=xs1
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l57 lab=PD}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l58 lab=w1}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l59 lab=T1}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=xk1
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l61 lab=w1}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l62 lab=c1}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l63 lab=PC}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 240 0 0 {name=xc1
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 210 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l65 lab=c1}
N 620 270 620 290 {}
C {lab_pin.sym} 620 290 0 1 {name=l66 lab=s1}
N 580 240 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l67 lab=NT}
N 620 240 640 240 {}
C {lab_pin.sym} 640 240 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=xu1[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 370 620 350 {}
C {lab_pin.sym} 620 350 0 1 {name=l69 lab=s1}
N 620 430 620 450 {}
C {lab_pin.sym} 620 450 0 1 {name=l70 lab=VSS}
N 580 400 560 400 {}
C {lab_pin.sym} 560 400 0 0 {name=l71 lab=ND}
N 620 400 640 400 {}
C {lab_pin.sym} 640 400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=xu1[1]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l73 lab=s1}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l74 lab=VSS}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l75 lab=ND}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -240 0 0 {name=xs2
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l77 lab=PD}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l78 lab=w2}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l79 lab=T2}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -80 0 0 {name=xk2
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l81 lab=w2}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l82 lab=c2}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l83 lab=PC}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=xc2
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l85 lab=c2}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l86 lab=s2}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l87 lab=NT}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 240 0 0 {name=xu2[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 210 920 190 {}
C {lab_pin.sym} 920 190 0 1 {name=l89 lab=s2}
N 920 270 920 290 {}
C {lab_pin.sym} 920 290 0 1 {name=l90 lab=VSS}
N 880 240 860 240 {}
C {lab_pin.sym} 860 240 0 0 {name=l91 lab=ND}
N 920 240 940 240 {}
C {lab_pin.sym} 940 240 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=xu2[1]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 370 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l93 lab=s2}
N 920 430 920 450 {}
C {lab_pin.sym} 920 450 0 1 {name=l94 lab=VSS}
N 880 400 860 400 {}
C {lab_pin.sym} 860 400 0 0 {name=l95 lab=ND}
N 920 400 940 400 {}
C {lab_pin.sym} 940 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xu2[2]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l97 lab=s2}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l98 lab=VSS}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l99 lab=ND}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xu2[3]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l101 lab=s2}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l102 lab=VSS}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l103 lab=ND}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xs3
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l105 lab=PD}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l106 lab=w3}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l107 lab=T3}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 80 0 0 {name=xk3
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 50 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l109 lab=w3}
N 1220 110 1220 130 {}
C {lab_pin.sym} 1220 130 0 1 {name=l110 lab=c3}
N 1180 80 1160 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l111 lab=PC}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1240 80 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 240 0 0 {name=xc3
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 210 1220 190 {}
C {lab_pin.sym} 1220 190 0 1 {name=l113 lab=c3}
N 1220 270 1220 290 {}
C {lab_pin.sym} 1220 290 0 1 {name=l114 lab=s3}
N 1180 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 0 {name=l115 lab=NT}
N 1220 240 1240 240 {}
C {lab_pin.sym} 1240 240 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=xu3[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 370 1220 350 {}
C {lab_pin.sym} 1220 350 0 1 {name=l117 lab=s3}
N 1220 430 1220 450 {}
C {lab_pin.sym} 1220 450 0 1 {name=l118 lab=VSS}
N 1180 400 1160 400 {}
C {lab_pin.sym} 1160 400 0 0 {name=l119 lab=ND}
N 1220 400 1240 400 {}
C {lab_pin.sym} 1240 400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=xu3[1]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -430 1520 -450 {}
C {lab_pin.sym} 1520 -450 0 1 {name=l121 lab=s3}
N 1520 -370 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l122 lab=VSS}
N 1480 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 0 {name=l123 lab=ND}
N 1520 -400 1540 -400 {}
C {lab_pin.sym} 1540 -400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -240 0 0 {name=xu3[2]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -270 1520 -290 {}
C {lab_pin.sym} 1520 -290 0 1 {name=l125 lab=s3}
N 1520 -210 1520 -190 {}
C {lab_pin.sym} 1520 -190 0 1 {name=l126 lab=VSS}
N 1480 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 0 {name=l127 lab=ND}
N 1520 -240 1540 -240 {}
C {lab_pin.sym} 1540 -240 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -80 0 0 {name=xu3[3]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -110 1520 -130 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l129 lab=s3}
N 1520 -50 1520 -30 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l130 lab=VSS}
N 1480 -80 1460 -80 {}
C {lab_pin.sym} 1460 -80 0 0 {name=l131 lab=ND}
N 1520 -80 1540 -80 {}
C {lab_pin.sym} 1540 -80 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 80 0 0 {name=xu3[4]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 50 1520 30 {}
C {lab_pin.sym} 1520 30 0 1 {name=l133 lab=s3}
N 1520 110 1520 130 {}
C {lab_pin.sym} 1520 130 0 1 {name=l134 lab=VSS}
N 1480 80 1460 80 {}
C {lab_pin.sym} 1460 80 0 0 {name=l135 lab=ND}
N 1520 80 1540 80 {}
C {lab_pin.sym} 1540 80 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 240 0 0 {name=xu3[5]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 210 1520 190 {}
C {lab_pin.sym} 1520 190 0 1 {name=l137 lab=s3}
N 1520 270 1520 290 {}
C {lab_pin.sym} 1520 290 0 1 {name=l138 lab=VSS}
N 1480 240 1460 240 {}
C {lab_pin.sym} 1460 240 0 0 {name=l139 lab=ND}
N 1520 240 1540 240 {}
C {lab_pin.sym} 1540 240 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=xu3[6]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 370 1520 350 {}
C {lab_pin.sym} 1520 350 0 1 {name=l141 lab=s3}
N 1520 430 1520 450 {}
C {lab_pin.sym} 1520 450 0 1 {name=l142 lab=VSS}
N 1480 400 1460 400 {}
C {lab_pin.sym} 1460 400 0 0 {name=l143 lab=ND}
N 1520 400 1540 400 {}
C {lab_pin.sym} 1540 400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=xu3[7]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -430 1820 -450 {}
C {lab_pin.sym} 1820 -450 0 1 {name=l145 lab=s3}
N 1820 -370 1820 -350 {}
C {lab_pin.sym} 1820 -350 0 1 {name=l146 lab=VSS}
N 1780 -400 1760 -400 {}
C {lab_pin.sym} 1760 -400 0 0 {name=l147 lab=ND}
N 1820 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -240 0 0 {name=xs4
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -270 1820 -290 {}
C {lab_pin.sym} 1820 -290 0 1 {name=l149 lab=PD}
N 1820 -210 1820 -190 {}
C {lab_pin.sym} 1820 -190 0 1 {name=l150 lab=w4}
N 1780 -240 1760 -240 {}
C {lab_pin.sym} 1760 -240 0 0 {name=l151 lab=T4}
N 1820 -240 1840 -240 {}
C {lab_pin.sym} 1840 -240 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -80 0 0 {name=xk4[0]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -110 1820 -130 {}
C {lab_pin.sym} 1820 -130 0 1 {name=l153 lab=w4}
N 1820 -50 1820 -30 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l154 lab=c4}
N 1780 -80 1760 -80 {}
C {lab_pin.sym} 1760 -80 0 0 {name=l155 lab=PC}
N 1820 -80 1840 -80 {}
C {lab_pin.sym} 1840 -80 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 80 0 0 {name=xc4[0]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 50 1820 30 {}
C {lab_pin.sym} 1820 30 0 1 {name=l157 lab=c4}
N 1820 110 1820 130 {}
C {lab_pin.sym} 1820 130 0 1 {name=l158 lab=s4}
N 1780 80 1760 80 {}
C {lab_pin.sym} 1760 80 0 0 {name=l159 lab=NT}
N 1820 80 1840 80 {}
C {lab_pin.sym} 1840 80 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=xu4[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 210 1820 190 {}
C {lab_pin.sym} 1820 190 0 1 {name=l161 lab=s4}
N 1820 270 1820 290 {}
C {lab_pin.sym} 1820 290 0 1 {name=l162 lab=VSS}
N 1780 240 1760 240 {}
C {lab_pin.sym} 1760 240 0 0 {name=l163 lab=ND}
N 1820 240 1840 240 {}
C {lab_pin.sym} 1840 240 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=xu4[1]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 370 1820 350 {}
C {lab_pin.sym} 1820 350 0 1 {name=l165 lab=s4}
N 1820 430 1820 450 {}
C {lab_pin.sym} 1820 450 0 1 {name=l166 lab=VSS}
N 1780 400 1760 400 {}
C {lab_pin.sym} 1760 400 0 0 {name=l167 lab=ND}
N 1820 400 1840 400 {}
C {lab_pin.sym} 1840 400 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=xu4[2]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l169 lab=s4}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l170 lab=VSS}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l171 lab=ND}
N 2120 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -240 0 0 {name=xu4[3]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -270 2120 -290 {}
C {lab_pin.sym} 2120 -290 0 1 {name=l173 lab=s4}
N 2120 -210 2120 -190 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l174 lab=VSS}
N 2080 -240 2060 -240 {}
C {lab_pin.sym} 2060 -240 0 0 {name=l175 lab=ND}
N 2120 -240 2140 -240 {}
C {lab_pin.sym} 2140 -240 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -80 0 0 {name=xu4[4]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -110 2120 -130 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l177 lab=s4}
N 2120 -50 2120 -30 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l178 lab=VSS}
N 2080 -80 2060 -80 {}
C {lab_pin.sym} 2060 -80 0 0 {name=l179 lab=ND}
N 2120 -80 2140 -80 {}
C {lab_pin.sym} 2140 -80 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 80 0 0 {name=xu4[5]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 50 2120 30 {}
C {lab_pin.sym} 2120 30 0 1 {name=l181 lab=s4}
N 2120 110 2120 130 {}
C {lab_pin.sym} 2120 130 0 1 {name=l182 lab=VSS}
N 2080 80 2060 80 {}
C {lab_pin.sym} 2060 80 0 0 {name=l183 lab=ND}
N 2120 80 2140 80 {}
C {lab_pin.sym} 2140 80 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 240 0 0 {name=xu4[6]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 210 2120 190 {}
C {lab_pin.sym} 2120 190 0 1 {name=l185 lab=s4}
N 2120 270 2120 290 {}
C {lab_pin.sym} 2120 290 0 1 {name=l186 lab=VSS}
N 2080 240 2060 240 {}
C {lab_pin.sym} 2060 240 0 0 {name=l187 lab=ND}
N 2120 240 2140 240 {}
C {lab_pin.sym} 2140 240 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=xu4[7]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 370 2120 350 {}
C {lab_pin.sym} 2120 350 0 1 {name=l189 lab=s4}
N 2120 430 2120 450 {}
C {lab_pin.sym} 2120 450 0 1 {name=l190 lab=VSS}
N 2080 400 2060 400 {}
C {lab_pin.sym} 2060 400 0 0 {name=l191 lab=ND}
N 2120 400 2140 400 {}
C {lab_pin.sym} 2140 400 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=xu4[8]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -430 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l193 lab=s4}
N 2420 -370 2420 -350 {}
C {lab_pin.sym} 2420 -350 0 1 {name=l194 lab=VSS}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l195 lab=ND}
N 2420 -400 2440 -400 {}
C {lab_pin.sym} 2440 -400 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=xu4[9]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -270 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l197 lab=s4}
N 2420 -210 2420 -190 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l198 lab=VSS}
N 2380 -240 2360 -240 {}
C {lab_pin.sym} 2360 -240 0 0 {name=l199 lab=ND}
N 2420 -240 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -80 0 0 {name=xu4[10]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -110 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l201 lab=s4}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l202 lab=VSS}
N 2380 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 0 {name=l203 lab=ND}
N 2420 -80 2440 -80 {}
C {lab_pin.sym} 2440 -80 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 80 0 0 {name=xu4[11]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 50 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l205 lab=s4}
N 2420 110 2420 130 {}
C {lab_pin.sym} 2420 130 0 1 {name=l206 lab=VSS}
N 2380 80 2360 80 {}
C {lab_pin.sym} 2360 80 0 0 {name=l207 lab=ND}
N 2420 80 2440 80 {}
C {lab_pin.sym} 2440 80 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 240 0 0 {name=xu4[12]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 210 2420 190 {}
C {lab_pin.sym} 2420 190 0 1 {name=l209 lab=s4}
N 2420 270 2420 290 {}
C {lab_pin.sym} 2420 290 0 1 {name=l210 lab=VSS}
N 2380 240 2360 240 {}
C {lab_pin.sym} 2360 240 0 0 {name=l211 lab=ND}
N 2420 240 2440 240 {}
C {lab_pin.sym} 2440 240 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=xu4[13]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 370 2420 350 {}
C {lab_pin.sym} 2420 350 0 1 {name=l213 lab=s4}
N 2420 430 2420 450 {}
C {lab_pin.sym} 2420 450 0 1 {name=l214 lab=VSS}
N 2380 400 2360 400 {}
C {lab_pin.sym} 2360 400 0 0 {name=l215 lab=ND}
N 2420 400 2440 400 {}
C {lab_pin.sym} 2440 400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -400 0 0 {name=xu4[14]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -430 2720 -450 {}
C {lab_pin.sym} 2720 -450 0 1 {name=l217 lab=s4}
N 2720 -370 2720 -350 {}
C {lab_pin.sym} 2720 -350 0 1 {name=l218 lab=VSS}
N 2680 -400 2660 -400 {}
C {lab_pin.sym} 2660 -400 0 0 {name=l219 lab=ND}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -240 0 0 {name=xu4[15]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -270 2720 -290 {}
C {lab_pin.sym} 2720 -290 0 1 {name=l221 lab=s4}
N 2720 -210 2720 -190 {}
C {lab_pin.sym} 2720 -190 0 1 {name=l222 lab=VSS}
N 2680 -240 2660 -240 {}
C {lab_pin.sym} 2660 -240 0 0 {name=l223 lab=ND}
N 2720 -240 2740 -240 {}
C {lab_pin.sym} 2740 -240 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -80 0 0 {name=xs5
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -110 2720 -130 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l225 lab=PD}
N 2720 -50 2720 -30 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l226 lab=w5}
N 2680 -80 2660 -80 {}
C {lab_pin.sym} 2660 -80 0 0 {name=l227 lab=T5}
N 2720 -80 2740 -80 {}
C {lab_pin.sym} 2740 -80 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 80 0 0 {name=xk5[0]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 50 2720 30 {}
C {lab_pin.sym} 2720 30 0 1 {name=l229 lab=w5}
N 2720 110 2720 130 {}
C {lab_pin.sym} 2720 130 0 1 {name=l230 lab=c5}
N 2680 80 2660 80 {}
C {lab_pin.sym} 2660 80 0 0 {name=l231 lab=PC}
N 2720 80 2740 80 {}
C {lab_pin.sym} 2740 80 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 240 0 0 {name=xc5[0]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 210 2720 190 {}
C {lab_pin.sym} 2720 190 0 1 {name=l233 lab=c5}
N 2720 270 2720 290 {}
C {lab_pin.sym} 2720 290 0 1 {name=l234 lab=s5}
N 2680 240 2660 240 {}
C {lab_pin.sym} 2660 240 0 0 {name=l235 lab=NT}
N 2720 240 2740 240 {}
C {lab_pin.sym} 2740 240 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=xu5[0]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 370 2720 350 {}
C {lab_pin.sym} 2720 350 0 1 {name=l237 lab=s5}
N 2720 430 2720 450 {}
C {lab_pin.sym} 2720 450 0 1 {name=l238 lab=VSS}
N 2680 400 2660 400 {}
C {lab_pin.sym} 2660 400 0 0 {name=l239 lab=ND}
N 2720 400 2740 400 {}
C {lab_pin.sym} 2740 400 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -400 0 0 {name=xu5[1]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -430 3020 -450 {}
C {lab_pin.sym} 3020 -450 0 1 {name=l241 lab=s5}
N 3020 -370 3020 -350 {}
C {lab_pin.sym} 3020 -350 0 1 {name=l242 lab=VSS}
N 2980 -400 2960 -400 {}
C {lab_pin.sym} 2960 -400 0 0 {name=l243 lab=ND}
N 3020 -400 3040 -400 {}
C {lab_pin.sym} 3040 -400 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -240 0 0 {name=xu5[2]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -270 3020 -290 {}
C {lab_pin.sym} 3020 -290 0 1 {name=l245 lab=s5}
N 3020 -210 3020 -190 {}
C {lab_pin.sym} 3020 -190 0 1 {name=l246 lab=VSS}
N 2980 -240 2960 -240 {}
C {lab_pin.sym} 2960 -240 0 0 {name=l247 lab=ND}
N 3020 -240 3040 -240 {}
C {lab_pin.sym} 3040 -240 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -80 0 0 {name=xu5[3]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -110 3020 -130 {}
C {lab_pin.sym} 3020 -130 0 1 {name=l249 lab=s5}
N 3020 -50 3020 -30 {}
C {lab_pin.sym} 3020 -30 0 1 {name=l250 lab=VSS}
N 2980 -80 2960 -80 {}
C {lab_pin.sym} 2960 -80 0 0 {name=l251 lab=ND}
N 3020 -80 3040 -80 {}
C {lab_pin.sym} 3040 -80 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 80 0 0 {name=xu5[4]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 50 3020 30 {}
C {lab_pin.sym} 3020 30 0 1 {name=l253 lab=s5}
N 3020 110 3020 130 {}
C {lab_pin.sym} 3020 130 0 1 {name=l254 lab=VSS}
N 2980 80 2960 80 {}
C {lab_pin.sym} 2960 80 0 0 {name=l255 lab=ND}
N 3020 80 3040 80 {}
C {lab_pin.sym} 3040 80 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 240 0 0 {name=xu5[5]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 210 3020 190 {}
C {lab_pin.sym} 3020 190 0 1 {name=l257 lab=s5}
N 3020 270 3020 290 {}
C {lab_pin.sym} 3020 290 0 1 {name=l258 lab=VSS}
N 2980 240 2960 240 {}
C {lab_pin.sym} 2960 240 0 0 {name=l259 lab=ND}
N 3020 240 3040 240 {}
C {lab_pin.sym} 3040 240 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=xu5[6]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 370 3020 350 {}
C {lab_pin.sym} 3020 350 0 1 {name=l261 lab=s5}
N 3020 430 3020 450 {}
C {lab_pin.sym} 3020 450 0 1 {name=l262 lab=VSS}
N 2980 400 2960 400 {}
C {lab_pin.sym} 2960 400 0 0 {name=l263 lab=ND}
N 3020 400 3040 400 {}
C {lab_pin.sym} 3040 400 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -400 0 0 {name=xu5[7]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -430 3320 -450 {}
C {lab_pin.sym} 3320 -450 0 1 {name=l265 lab=s5}
N 3320 -370 3320 -350 {}
C {lab_pin.sym} 3320 -350 0 1 {name=l266 lab=VSS}
N 3280 -400 3260 -400 {}
C {lab_pin.sym} 3260 -400 0 0 {name=l267 lab=ND}
N 3320 -400 3340 -400 {}
C {lab_pin.sym} 3340 -400 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -240 0 0 {name=xu5[8]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -270 3320 -290 {}
C {lab_pin.sym} 3320 -290 0 1 {name=l269 lab=s5}
N 3320 -210 3320 -190 {}
C {lab_pin.sym} 3320 -190 0 1 {name=l270 lab=VSS}
N 3280 -240 3260 -240 {}
C {lab_pin.sym} 3260 -240 0 0 {name=l271 lab=ND}
N 3320 -240 3340 -240 {}
C {lab_pin.sym} 3340 -240 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -80 0 0 {name=xu5[9]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -110 3320 -130 {}
C {lab_pin.sym} 3320 -130 0 1 {name=l273 lab=s5}
N 3320 -50 3320 -30 {}
C {lab_pin.sym} 3320 -30 0 1 {name=l274 lab=VSS}
N 3280 -80 3260 -80 {}
C {lab_pin.sym} 3260 -80 0 0 {name=l275 lab=ND}
N 3320 -80 3340 -80 {}
C {lab_pin.sym} 3340 -80 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 80 0 0 {name=xu5[10]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 50 3320 30 {}
C {lab_pin.sym} 3320 30 0 1 {name=l277 lab=s5}
N 3320 110 3320 130 {}
C {lab_pin.sym} 3320 130 0 1 {name=l278 lab=VSS}
N 3280 80 3260 80 {}
C {lab_pin.sym} 3260 80 0 0 {name=l279 lab=ND}
N 3320 80 3340 80 {}
C {lab_pin.sym} 3340 80 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 240 0 0 {name=xu5[11]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 210 3320 190 {}
C {lab_pin.sym} 3320 190 0 1 {name=l281 lab=s5}
N 3320 270 3320 290 {}
C {lab_pin.sym} 3320 290 0 1 {name=l282 lab=VSS}
N 3280 240 3260 240 {}
C {lab_pin.sym} 3260 240 0 0 {name=l283 lab=ND}
N 3320 240 3340 240 {}
C {lab_pin.sym} 3340 240 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 400 0 0 {name=xu5[12]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 370 3320 350 {}
C {lab_pin.sym} 3320 350 0 1 {name=l285 lab=s5}
N 3320 430 3320 450 {}
C {lab_pin.sym} 3320 450 0 1 {name=l286 lab=VSS}
N 3280 400 3260 400 {}
C {lab_pin.sym} 3260 400 0 0 {name=l287 lab=ND}
N 3320 400 3340 400 {}
C {lab_pin.sym} 3340 400 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -400 0 0 {name=xu5[13]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -430 3620 -450 {}
C {lab_pin.sym} 3620 -450 0 1 {name=l289 lab=s5}
N 3620 -370 3620 -350 {}
C {lab_pin.sym} 3620 -350 0 1 {name=l290 lab=VSS}
N 3580 -400 3560 -400 {}
C {lab_pin.sym} 3560 -400 0 0 {name=l291 lab=ND}
N 3620 -400 3640 -400 {}
C {lab_pin.sym} 3640 -400 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -240 0 0 {name=xu5[14]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -270 3620 -290 {}
C {lab_pin.sym} 3620 -290 0 1 {name=l293 lab=s5}
N 3620 -210 3620 -190 {}
C {lab_pin.sym} 3620 -190 0 1 {name=l294 lab=VSS}
N 3580 -240 3560 -240 {}
C {lab_pin.sym} 3560 -240 0 0 {name=l295 lab=ND}
N 3620 -240 3640 -240 {}
C {lab_pin.sym} 3640 -240 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -80 0 0 {name=xu5[15]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -110 3620 -130 {}
C {lab_pin.sym} 3620 -130 0 1 {name=l297 lab=s5}
N 3620 -50 3620 -30 {}
C {lab_pin.sym} 3620 -30 0 1 {name=l298 lab=VSS}
N 3580 -80 3560 -80 {}
C {lab_pin.sym} 3560 -80 0 0 {name=l299 lab=ND}
N 3620 -80 3640 -80 {}
C {lab_pin.sym} 3640 -80 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 80 0 0 {name=xu5[16]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 50 3620 30 {}
C {lab_pin.sym} 3620 30 0 1 {name=l301 lab=s5}
N 3620 110 3620 130 {}
C {lab_pin.sym} 3620 130 0 1 {name=l302 lab=VSS}
N 3580 80 3560 80 {}
C {lab_pin.sym} 3560 80 0 0 {name=l303 lab=ND}
N 3620 80 3640 80 {}
C {lab_pin.sym} 3640 80 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 240 0 0 {name=xu5[17]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 210 3620 190 {}
C {lab_pin.sym} 3620 190 0 1 {name=l305 lab=s5}
N 3620 270 3620 290 {}
C {lab_pin.sym} 3620 290 0 1 {name=l306 lab=VSS}
N 3580 240 3560 240 {}
C {lab_pin.sym} 3560 240 0 0 {name=l307 lab=ND}
N 3620 240 3640 240 {}
C {lab_pin.sym} 3640 240 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 400 0 0 {name=xu5[18]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 370 3620 350 {}
C {lab_pin.sym} 3620 350 0 1 {name=l309 lab=s5}
N 3620 430 3620 450 {}
C {lab_pin.sym} 3620 450 0 1 {name=l310 lab=VSS}
N 3580 400 3560 400 {}
C {lab_pin.sym} 3560 400 0 0 {name=l311 lab=ND}
N 3620 400 3640 400 {}
C {lab_pin.sym} 3640 400 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -400 0 0 {name=xu5[19]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -430 3920 -450 {}
C {lab_pin.sym} 3920 -450 0 1 {name=l313 lab=s5}
N 3920 -370 3920 -350 {}
C {lab_pin.sym} 3920 -350 0 1 {name=l314 lab=VSS}
N 3880 -400 3860 -400 {}
C {lab_pin.sym} 3860 -400 0 0 {name=l315 lab=ND}
N 3920 -400 3940 -400 {}
C {lab_pin.sym} 3940 -400 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -240 0 0 {name=xu5[20]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -270 3920 -290 {}
C {lab_pin.sym} 3920 -290 0 1 {name=l317 lab=s5}
N 3920 -210 3920 -190 {}
C {lab_pin.sym} 3920 -190 0 1 {name=l318 lab=VSS}
N 3880 -240 3860 -240 {}
C {lab_pin.sym} 3860 -240 0 0 {name=l319 lab=ND}
N 3920 -240 3940 -240 {}
C {lab_pin.sym} 3940 -240 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -80 0 0 {name=xu5[21]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -110 3920 -130 {}
C {lab_pin.sym} 3920 -130 0 1 {name=l321 lab=s5}
N 3920 -50 3920 -30 {}
C {lab_pin.sym} 3920 -30 0 1 {name=l322 lab=VSS}
N 3880 -80 3860 -80 {}
C {lab_pin.sym} 3860 -80 0 0 {name=l323 lab=ND}
N 3920 -80 3940 -80 {}
C {lab_pin.sym} 3940 -80 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 80 0 0 {name=xu5[22]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 50 3920 30 {}
C {lab_pin.sym} 3920 30 0 1 {name=l325 lab=s5}
N 3920 110 3920 130 {}
C {lab_pin.sym} 3920 130 0 1 {name=l326 lab=VSS}
N 3880 80 3860 80 {}
C {lab_pin.sym} 3860 80 0 0 {name=l327 lab=ND}
N 3920 80 3940 80 {}
C {lab_pin.sym} 3940 80 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 240 0 0 {name=xu5[23]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 210 3920 190 {}
C {lab_pin.sym} 3920 190 0 1 {name=l329 lab=s5}
N 3920 270 3920 290 {}
C {lab_pin.sym} 3920 290 0 1 {name=l330 lab=VSS}
N 3880 240 3860 240 {}
C {lab_pin.sym} 3860 240 0 0 {name=l331 lab=ND}
N 3920 240 3940 240 {}
C {lab_pin.sym} 3940 240 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 400 0 0 {name=xu5[24]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 370 3920 350 {}
C {lab_pin.sym} 3920 350 0 1 {name=l333 lab=s5}
N 3920 430 3920 450 {}
C {lab_pin.sym} 3920 450 0 1 {name=l334 lab=VSS}
N 3880 400 3860 400 {}
C {lab_pin.sym} 3860 400 0 0 {name=l335 lab=ND}
N 3920 400 3940 400 {}
C {lab_pin.sym} 3940 400 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -400 0 0 {name=xu5[25]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -430 4220 -450 {}
C {lab_pin.sym} 4220 -450 0 1 {name=l337 lab=s5}
N 4220 -370 4220 -350 {}
C {lab_pin.sym} 4220 -350 0 1 {name=l338 lab=VSS}
N 4180 -400 4160 -400 {}
C {lab_pin.sym} 4160 -400 0 0 {name=l339 lab=ND}
N 4220 -400 4240 -400 {}
C {lab_pin.sym} 4240 -400 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -240 0 0 {name=xu5[26]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -270 4220 -290 {}
C {lab_pin.sym} 4220 -290 0 1 {name=l341 lab=s5}
N 4220 -210 4220 -190 {}
C {lab_pin.sym} 4220 -190 0 1 {name=l342 lab=VSS}
N 4180 -240 4160 -240 {}
C {lab_pin.sym} 4160 -240 0 0 {name=l343 lab=ND}
N 4220 -240 4240 -240 {}
C {lab_pin.sym} 4240 -240 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -80 0 0 {name=xu5[27]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -110 4220 -130 {}
C {lab_pin.sym} 4220 -130 0 1 {name=l345 lab=s5}
N 4220 -50 4220 -30 {}
C {lab_pin.sym} 4220 -30 0 1 {name=l346 lab=VSS}
N 4180 -80 4160 -80 {}
C {lab_pin.sym} 4160 -80 0 0 {name=l347 lab=ND}
N 4220 -80 4240 -80 {}
C {lab_pin.sym} 4240 -80 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 80 0 0 {name=xu5[28]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 50 4220 30 {}
C {lab_pin.sym} 4220 30 0 1 {name=l349 lab=s5}
N 4220 110 4220 130 {}
C {lab_pin.sym} 4220 130 0 1 {name=l350 lab=VSS}
N 4180 80 4160 80 {}
C {lab_pin.sym} 4160 80 0 0 {name=l351 lab=ND}
N 4220 80 4240 80 {}
C {lab_pin.sym} 4240 80 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 240 0 0 {name=xu5[29]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 210 4220 190 {}
C {lab_pin.sym} 4220 190 0 1 {name=l353 lab=s5}
N 4220 270 4220 290 {}
C {lab_pin.sym} 4220 290 0 1 {name=l354 lab=VSS}
N 4180 240 4160 240 {}
C {lab_pin.sym} 4160 240 0 0 {name=l355 lab=ND}
N 4220 240 4240 240 {}
C {lab_pin.sym} 4240 240 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 400 0 0 {name=xu5[30]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 370 4220 350 {}
C {lab_pin.sym} 4220 350 0 1 {name=l357 lab=s5}
N 4220 430 4220 450 {}
C {lab_pin.sym} 4220 450 0 1 {name=l358 lab=VSS}
N 4180 400 4160 400 {}
C {lab_pin.sym} 4160 400 0 0 {name=l359 lab=ND}
N 4220 400 4240 400 {}
C {lab_pin.sym} 4240 400 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -400 0 0 {name=xu5[31]
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -430 4520 -450 {}
C {lab_pin.sym} 4520 -450 0 1 {name=l361 lab=s5}
N 4520 -370 4520 -350 {}
C {lab_pin.sym} 4520 -350 0 1 {name=l362 lab=VSS}
N 4480 -400 4460 -400 {}
C {lab_pin.sym} 4460 -400 0 0 {name=l363 lab=ND}
N 4520 -400 4540 -400 {}
C {lab_pin.sym} 4540 -400 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -240 0 0 {name=xk5[1]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -270 4520 -290 {}
C {lab_pin.sym} 4520 -290 0 1 {name=l365 lab=w5}
N 4520 -210 4520 -190 {}
C {lab_pin.sym} 4520 -190 0 1 {name=l366 lab=c5}
N 4480 -240 4460 -240 {}
C {lab_pin.sym} 4460 -240 0 0 {name=l367 lab=PC}
N 4520 -240 4540 -240 {}
C {lab_pin.sym} 4540 -240 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -80 0 0 {name=xc5[1]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -110 4520 -130 {}
C {lab_pin.sym} 4520 -130 0 1 {name=l369 lab=c5}
N 4520 -50 4520 -30 {}
C {lab_pin.sym} 4520 -30 0 1 {name=l370 lab=s5}
N 4480 -80 4460 -80 {}
C {lab_pin.sym} 4460 -80 0 0 {name=l371 lab=NT}
N 4520 -80 4540 -80 {}
C {lab_pin.sym} 4540 -80 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 80 0 0 {name=xk5[2]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 50 4520 30 {}
C {lab_pin.sym} 4520 30 0 1 {name=l373 lab=w5}
N 4520 110 4520 130 {}
C {lab_pin.sym} 4520 130 0 1 {name=l374 lab=c5}
N 4480 80 4460 80 {}
C {lab_pin.sym} 4460 80 0 0 {name=l375 lab=PC}
N 4520 80 4540 80 {}
C {lab_pin.sym} 4540 80 0 1 {name=l376 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 240 0 0 {name=xc5[2]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 210 4520 190 {}
C {lab_pin.sym} 4520 190 0 1 {name=l377 lab=c5}
N 4520 270 4520 290 {}
C {lab_pin.sym} 4520 290 0 1 {name=l378 lab=s5}
N 4480 240 4460 240 {}
C {lab_pin.sym} 4460 240 0 0 {name=l379 lab=NT}
N 4520 240 4540 240 {}
C {lab_pin.sym} 4540 240 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 400 0 0 {name=xk5[3]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 370 4520 350 {}
C {lab_pin.sym} 4520 350 0 1 {name=l381 lab=w5}
N 4520 430 4520 450 {}
C {lab_pin.sym} 4520 450 0 1 {name=l382 lab=c5}
N 4480 400 4460 400 {}
C {lab_pin.sym} 4460 400 0 0 {name=l383 lab=PC}
N 4520 400 4540 400 {}
C {lab_pin.sym} 4540 400 0 1 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -400 0 0 {name=xc5[3]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -430 4820 -450 {}
C {lab_pin.sym} 4820 -450 0 1 {name=l385 lab=c5}
N 4820 -370 4820 -350 {}
C {lab_pin.sym} 4820 -350 0 1 {name=l386 lab=s5}
N 4780 -400 4760 -400 {}
C {lab_pin.sym} 4760 -400 0 0 {name=l387 lab=NT}
N 4820 -400 4840 -400 {}
C {lab_pin.sym} 4840 -400 0 1 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -240 0 0 {name=xk4[1]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -270 4820 -290 {}
C {lab_pin.sym} 4820 -290 0 1 {name=l389 lab=w4}
N 4820 -210 4820 -190 {}
C {lab_pin.sym} 4820 -190 0 1 {name=l390 lab=c4}
N 4780 -240 4760 -240 {}
C {lab_pin.sym} 4760 -240 0 0 {name=l391 lab=PC}
N 4820 -240 4840 -240 {}
C {lab_pin.sym} 4840 -240 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -80 0 0 {name=xc4[1]
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -110 4820 -130 {}
C {lab_pin.sym} 4820 -130 0 1 {name=l393 lab=c4}
N 4820 -50 4820 -30 {}
C {lab_pin.sym} 4820 -30 0 1 {name=l394 lab=s4}
N 4780 -80 4760 -80 {}
C {lab_pin.sym} 4760 -80 0 0 {name=l395 lab=NT}
N 4820 -80 4840 -80 {}
C {lab_pin.sym} 4840 -80 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 560 0 0 {name=xf5
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 530 320 510 {}
C {lab_pin.sym} 320 510 0 1 {name=l397 lab=f0}
N 320 590 320 610 {}
C {lab_pin.sym} 320 610 0 1 {name=l398 lab=VSS}
N 280 560 260 560 {}
C {lab_pin.sym} 260 560 0 0 {name=l399 lab=ND}
N 320 560 340 560 {}
C {lab_pin.sym} 340 560 0 1 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 720 0 0 {name=xf6
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 690 320 670 {}
C {lab_pin.sym} 320 670 0 1 {name=l401 lab=f0}
N 320 750 320 770 {}
C {lab_pin.sym} 320 770 0 1 {name=l402 lab=VSS}
N 280 720 260 720 {}
C {lab_pin.sym} 260 720 0 0 {name=l403 lab=ND}
N 320 720 340 720 {}
C {lab_pin.sym} 340 720 0 1 {name=l404 lab=VSS}
