v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer input pair} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=INP}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=INN}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=NB}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=NT}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=PW}
C {opin.sym} -400 -430 0 0 {name=p8 lab=KA}
C {opin.sym} -400 -400 0 0 {name=p9 lab=DA}
C {opin.sym} -400 -370 0 0 {name=p10 lab=DX}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=xt0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=tc}
N 20 -370 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=VSS}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=NB}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VSS}
T {12 NMOS units, 6 uA tail} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=xt1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=tc}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=VSS}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=NB}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=xt2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -110 20 -130 {}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=tc}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VSS}
N -20 -80 -40 -80 {}
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=NB}
N 20 -80 40 -80 {}
C {lab_pin.sym} 40 -80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xt3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=tc}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=VSS}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l15 lab=NB}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=xt4
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=tc}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=VSS}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=NB}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=xt5
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=tc}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=VSS}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=NB}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=xt6
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l25 lab=tc}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l26 lab=VSS}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l27 lab=NB}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=xt7
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=tc}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l30 lab=VSS}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l31 lab=NB}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=xt8
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l33 lab=tc}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=VSS}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l35 lab=NB}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 80 0 0 {name=xt9
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l37 lab=tc}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l38 lab=VSS}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l39 lab=NB}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=xt10
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 210 320 190 {}
C {lab_pin.sym} 320 190 0 1 {name=l41 lab=tc}
N 320 270 320 290 {}
C {lab_pin.sym} 320 290 0 1 {name=l42 lab=VSS}
N 280 240 260 240 {}
C {lab_pin.sym} 260 240 0 0 {name=l43 lab=NB}
N 320 240 340 240 {}
C {lab_pin.sym} 340 240 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=xt11
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 370 320 350 {}
C {lab_pin.sym} 320 350 0 1 {name=l45 lab=tc}
N 320 430 320 450 {}
C {lab_pin.sym} 320 450 0 1 {name=l46 lab=VSS}
N 280 400 260 400 {}
C {lab_pin.sym} 260 400 0 0 {name=l47 lab=NB}
N 320 400 340 400 {}
C {lab_pin.sym} 340 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=xtc
W=36
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l49 lab=tail}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l50 lab=tc}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l51 lab=NT}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l52 lab=VSS}
T {tail cascode 36/1,
unit-cascode density} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -240 0 0 {name=x1a
W=80
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l53 lab=d1a}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l54 lab=tail}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l55 lab=INP}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l56 lab=VSS}
T {80/4 pair quarters,
0.46 mV sigma each} 660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=x1b
W=80
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l57 lab=d1b}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l58 lab=tail}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l59 lab=INP}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=x2a
W=80
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l61 lab=d2a}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l62 lab=tail}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l63 lab=INN}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 240 0 0 {name=x2b
W=80
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 210 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l65 lab=d2b}
N 620 270 620 290 {}
C {lab_pin.sym} 620 290 0 1 {name=l66 lab=tail}
N 580 240 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l67 lab=INN}
N 620 240 640 240 {}
C {lab_pin.sym} 640 240 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=xc1a
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 370 620 350 {}
C {lab_pin.sym} 620 350 0 1 {name=l69 lab=KA}
N 620 430 620 450 {}
C {lab_pin.sym} 620 450 0 1 {name=l70 lab=d1a}
N 580 400 560 400 {}
C {lab_pin.sym} 560 400 0 0 {name=l71 lab=cg}
N 620 400 640 400 {}
C {lab_pin.sym} 640 400 0 1 {name=l72 lab=VSS}
T {lower cascodes hold
all four pair VDS equal} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=xu1a
W=10
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l73 lab=DA}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l74 lab=KA}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l75 lab=cg2}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l76 lab=VSS}
T {upper cascodes take
half the drop, under 3 V,
those of M1a and M1b
at 10/1 to keep KA light} 960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -240 0 0 {name=xc1b
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l77 lab=m1b}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l78 lab=d1b}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l79 lab=cg}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -80 0 0 {name=xu1b
W=10
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l81 lab=DX}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l82 lab=m1b}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l83 lab=cg2}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=xc2a
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l85 lab=m2a}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l86 lab=d2a}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l87 lab=cg}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 240 0 0 {name=xu2a
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 210 920 190 {}
C {lab_pin.sym} 920 190 0 1 {name=l89 lab=VDD}
N 920 270 920 290 {}
C {lab_pin.sym} 920 290 0 1 {name=l90 lab=m2a}
N 880 240 860 240 {}
C {lab_pin.sym} 860 240 0 0 {name=l91 lab=cg2}
N 920 240 940 240 {}
C {lab_pin.sym} 940 240 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=xc2b
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 370 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l93 lab=m2b}
N 920 430 920 450 {}
C {lab_pin.sym} 920 450 0 1 {name=l94 lab=d2b}
N 880 400 860 400 {}
C {lab_pin.sym} 860 400 0 0 {name=l95 lab=cg}
N 920 400 940 400 {}
C {lab_pin.sym} 940 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xu2b
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l97 lab=VDD}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l98 lab=m2b}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l99 lab=cg2}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xf2
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l101 lab=cg2}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l102 lab=VSS}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l103 lab=cg}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l104 lab=VDD}
T {cg2 about 2 V above cg,
clamped near VDD} 1260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xf2s
W=20
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l105 lab=VDD}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l106 lab=cg2}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l107 lab=PW}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 80 0 0 {name=xfol
W=0.42
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 50 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l109 lab=cg}
N 1220 110 1220 130 {}
C {lab_pin.sym} 1220 130 0 1 {name=l110 lab=VSS}
N 1180 80 1160 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l111 lab=tail}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1240 80 0 1 {name=l112 lab=VDD}
T {follower 0.42/5, cg about
1.6 V above the tail} 1260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=xrs
W=20
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 210 1220 190 {}
C {lab_pin.sym} 1220 190 0 1 {name=l113 lab=VDD}
N 1220 270 1220 290 {}
C {lab_pin.sym} 1220 290 0 1 {name=l114 lab=cg}
N 1180 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 0 {name=l115 lab=PW}
N 1220 240 1240 240 {}
C {lab_pin.sym} 1240 240 0 1 {name=l116 lab=VDD}
T {0.5 uA follower bias} 1260 180 0 0 0.2 0.2 {}
