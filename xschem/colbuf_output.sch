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
C {ipin.sym} -440 -430 0 0 {name=p8 lab=ND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=xpd
W=0.42
L=1.5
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
T {MPD 0.42/1.5, MP:MPD about 570} 60 -460 0 0 0.2 0.2 {}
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
T {MP 80/0.5} 60 -300 0 0 0.2 0.2 {}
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
L=3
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
T {MND 0.42/3, MN:MND about 360} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=xpb0
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l17 lab=pb}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l18 lab=GP}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l19 lab=GP}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l20 lab=VDD}
T {shunt, copies of MPD} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -240 0 0 {name=xpb1
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l21 lab=pb}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l22 lab=GP}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l23 lab=GP}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -80 0 0 {name=xpb2
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l25 lab=pb}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l26 lab=GP}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l27 lab=GP}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 80 0 0 {name=xpb3
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l29 lab=pb}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l30 lab=GP}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l31 lab=GP}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 240 0 0 {name=xpb4
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 210 320 190 {}
C {lab_pin.sym} 320 190 0 1 {name=l33 lab=pb}
N 320 270 320 290 {}
C {lab_pin.sym} 320 290 0 1 {name=l34 lab=GP}
N 280 240 260 240 {}
C {lab_pin.sym} 260 240 0 0 {name=l35 lab=GP}
N 320 240 340 240 {}
C {lab_pin.sym} 340 240 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=xpb5
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 370 320 350 {}
C {lab_pin.sym} 320 350 0 1 {name=l37 lab=pb}
N 320 430 320 450 {}
C {lab_pin.sym} 320 450 0 1 {name=l38 lab=GP}
N 280 400 260 400 {}
C {lab_pin.sym} 260 400 0 0 {name=l39 lab=GP}
N 320 400 340 400 {}
C {lab_pin.sym} 340 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=xpb6
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l41 lab=pb}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l42 lab=GP}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l43 lab=GP}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=xpb7
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l45 lab=pb}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l46 lab=GP}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l47 lab=GP}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -80 0 0 {name=xpb8
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l49 lab=pb}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l50 lab=GP}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l51 lab=GP}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 80 0 0 {name=xpb9
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l53 lab=pb}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l54 lab=GP}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l55 lab=GP}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 240 0 0 {name=xpb10
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 210 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l57 lab=pb}
N 620 270 620 290 {}
C {lab_pin.sym} 620 290 0 1 {name=l58 lab=GP}
N 580 240 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l59 lab=GP}
N 620 240 640 240 {}
C {lab_pin.sym} 640 240 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=xpb11
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 370 620 350 {}
C {lab_pin.sym} 620 350 0 1 {name=l61 lab=pb}
N 620 430 620 450 {}
C {lab_pin.sym} 620 450 0 1 {name=l62 lab=GP}
N 580 400 560 400 {}
C {lab_pin.sym} 560 400 0 0 {name=l63 lab=GP}
N 620 400 640 400 {}
C {lab_pin.sym} 640 400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=xpb12
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l65 lab=pb}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l66 lab=GP}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l67 lab=GP}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -240 0 0 {name=xpb13
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l69 lab=pb}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l70 lab=GP}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l71 lab=GP}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -80 0 0 {name=xpb14
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l73 lab=pb}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l74 lab=GP}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l75 lab=GP}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 80 0 0 {name=xpb15
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l77 lab=pb}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l78 lab=GP}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l79 lab=GP}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 240 0 0 {name=xpb16
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 210 920 190 {}
C {lab_pin.sym} 920 190 0 1 {name=l81 lab=pb}
N 920 270 920 290 {}
C {lab_pin.sym} 920 290 0 1 {name=l82 lab=GP}
N 880 240 860 240 {}
C {lab_pin.sym} 860 240 0 0 {name=l83 lab=GP}
N 920 240 940 240 {}
C {lab_pin.sym} 940 240 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=xpb17
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 370 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l85 lab=pb}
N 920 430 920 450 {}
C {lab_pin.sym} 920 450 0 1 {name=l86 lab=GP}
N 880 400 860 400 {}
C {lab_pin.sym} 860 400 0 0 {name=l87 lab=GP}
N 920 400 940 400 {}
C {lab_pin.sym} 940 400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xpb18
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l89 lab=pb}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l90 lab=GP}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l91 lab=GP}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xpb19
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l93 lab=pb}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l94 lab=GP}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l95 lab=GP}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xpb20
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l97 lab=pb}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l98 lab=GP}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l99 lab=GP}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 80 0 0 {name=xpb21
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 50 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l101 lab=pb}
N 1220 110 1220 130 {}
C {lab_pin.sym} 1220 130 0 1 {name=l102 lab=GP}
N 1180 80 1160 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l103 lab=GP}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1240 80 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=xpb22
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 210 1220 190 {}
C {lab_pin.sym} 1220 190 0 1 {name=l105 lab=pb}
N 1220 270 1220 290 {}
C {lab_pin.sym} 1220 290 0 1 {name=l106 lab=GP}
N 1180 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 0 {name=l107 lab=GP}
N 1220 240 1240 240 {}
C {lab_pin.sym} 1240 240 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=xpb23
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 370 1220 350 {}
C {lab_pin.sym} 1220 350 0 1 {name=l109 lab=pb}
N 1220 430 1220 450 {}
C {lab_pin.sym} 1220 450 0 1 {name=l110 lab=GP}
N 1180 400 1160 400 {}
C {lab_pin.sym} 1160 400 0 0 {name=l111 lab=GP}
N 1220 400 1240 400 {}
C {lab_pin.sym} 1240 400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=xpb24
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 -430 1520 -450 {}
C {lab_pin.sym} 1520 -450 0 1 {name=l113 lab=pb}
N 1520 -370 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l114 lab=GP}
N 1480 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 0 {name=l115 lab=GP}
N 1520 -400 1540 -400 {}
C {lab_pin.sym} 1540 -400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -240 0 0 {name=xpb25
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 -270 1520 -290 {}
C {lab_pin.sym} 1520 -290 0 1 {name=l117 lab=pb}
N 1520 -210 1520 -190 {}
C {lab_pin.sym} 1520 -190 0 1 {name=l118 lab=GP}
N 1480 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 0 {name=l119 lab=GP}
N 1520 -240 1540 -240 {}
C {lab_pin.sym} 1540 -240 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -80 0 0 {name=xpb26
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 -110 1520 -130 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l121 lab=pb}
N 1520 -50 1520 -30 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l122 lab=GP}
N 1480 -80 1460 -80 {}
C {lab_pin.sym} 1460 -80 0 0 {name=l123 lab=GP}
N 1520 -80 1540 -80 {}
C {lab_pin.sym} 1540 -80 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 80 0 0 {name=xpb27
W=0.42
L=1.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 50 1520 30 {}
C {lab_pin.sym} 1520 30 0 1 {name=l125 lab=pb}
N 1520 110 1520 130 {}
C {lab_pin.sym} 1520 130 0 1 {name=l126 lab=GP}
N 1480 80 1460 80 {}
C {lab_pin.sym} 1460 80 0 0 {name=l127 lab=GP}
N 1520 80 1540 80 {}
C {lab_pin.sym} 1540 80 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=xpl0
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 -430 1820 -450 {}
C {lab_pin.sym} 1820 -450 0 1 {name=l129 lab=VDD}
N 1820 -370 1820 -350 {}
C {lab_pin.sym} 1820 -350 0 1 {name=l130 lab=pb}
N 1780 -400 1760 -400 {}
C {lab_pin.sym} 1760 -400 0 0 {name=l131 lab=ps}
N 1820 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l132 lab=VDD}
T {limiter, two DAC units each} 1860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -240 0 0 {name=xpl1
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 -270 1820 -290 {}
C {lab_pin.sym} 1820 -290 0 1 {name=l133 lab=VDD}
N 1820 -210 1820 -190 {}
C {lab_pin.sym} 1820 -190 0 1 {name=l134 lab=pb}
N 1780 -240 1760 -240 {}
C {lab_pin.sym} 1760 -240 0 0 {name=l135 lab=ps}
N 1820 -240 1840 -240 {}
C {lab_pin.sym} 1840 -240 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -80 0 0 {name=xpl2
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 -110 1820 -130 {}
C {lab_pin.sym} 1820 -130 0 1 {name=l137 lab=VDD}
N 1820 -50 1820 -30 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l138 lab=pb}
N 1780 -80 1760 -80 {}
C {lab_pin.sym} 1760 -80 0 0 {name=l139 lab=ps}
N 1820 -80 1840 -80 {}
C {lab_pin.sym} 1840 -80 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 80 0 0 {name=xpl3
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 50 1820 30 {}
C {lab_pin.sym} 1820 30 0 1 {name=l141 lab=VDD}
N 1820 110 1820 130 {}
C {lab_pin.sym} 1820 130 0 1 {name=l142 lab=pb}
N 1780 80 1760 80 {}
C {lab_pin.sym} 1760 80 0 0 {name=l143 lab=ps}
N 1820 80 1840 80 {}
C {lab_pin.sym} 1840 80 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 240 0 0 {name=xpl4
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 210 1820 190 {}
C {lab_pin.sym} 1820 190 0 1 {name=l145 lab=VDD}
N 1820 270 1820 290 {}
C {lab_pin.sym} 1820 290 0 1 {name=l146 lab=pb}
N 1780 240 1760 240 {}
C {lab_pin.sym} 1760 240 0 0 {name=l147 lab=ps}
N 1820 240 1840 240 {}
C {lab_pin.sym} 1840 240 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 400 0 0 {name=xps
W=2
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 370 1820 350 {}
C {lab_pin.sym} 1820 350 0 1 {name=l149 lab=VDD}
N 1820 430 1820 450 {}
C {lab_pin.sym} 1820 450 0 1 {name=l150 lab=ps}
N 1780 400 1760 400 {}
C {lab_pin.sym} 1760 400 0 0 {name=l151 lab=ps}
N 1820 400 1840 400 {}
C {lab_pin.sym} 1840 400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=xpsu
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l153 lab=ps}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l154 lab=psu}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l155 lab=PC}
N 2120 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 1 {name=l156 lab=VSS}
T {limiter line} 2160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -240 0 0 {name=xpsc
W=0.75
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -270 2120 -290 {}
C {lab_pin.sym} 2120 -290 0 1 {name=l157 lab=psu}
N 2120 -210 2120 -190 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l158 lab=psf}
N 2080 -240 2060 -240 {}
C {lab_pin.sym} 2060 -240 0 0 {name=l159 lab=NT}
N 2120 -240 2140 -240 {}
C {lab_pin.sym} 2140 -240 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -80 0 0 {name=xpf0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -110 2120 -130 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l161 lab=psf}
N 2120 -50 2120 -30 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l162 lab=VSS}
N 2080 -80 2060 -80 {}
C {lab_pin.sym} 2060 -80 0 0 {name=l163 lab=ND}
N 2120 -80 2140 -80 {}
C {lab_pin.sym} 2140 -80 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 80 0 0 {name=xpf1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 50 2120 30 {}
C {lab_pin.sym} 2120 30 0 1 {name=l165 lab=psf}
N 2120 110 2120 130 {}
C {lab_pin.sym} 2120 130 0 1 {name=l166 lab=VSS}
N 2080 80 2060 80 {}
C {lab_pin.sym} 2060 80 0 0 {name=l167 lab=ND}
N 2120 80 2140 80 {}
C {lab_pin.sym} 2140 80 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=xnb0
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -430 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l169 lab=GN}
N 2420 -370 2420 -350 {}
C {lab_pin.sym} 2420 -350 0 1 {name=l170 lab=nb}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l171 lab=GN}
N 2420 -400 2440 -400 {}
C {lab_pin.sym} 2440 -400 0 1 {name=l172 lab=VSS}
T {shunt, copies of MND} 2460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=xnb1
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -270 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l173 lab=GN}
N 2420 -210 2420 -190 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l174 lab=nb}
N 2380 -240 2360 -240 {}
C {lab_pin.sym} 2360 -240 0 0 {name=l175 lab=GN}
N 2420 -240 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -80 0 0 {name=xnb2
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -110 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l177 lab=GN}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l178 lab=nb}
N 2380 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 0 {name=l179 lab=GN}
N 2420 -80 2440 -80 {}
C {lab_pin.sym} 2440 -80 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 80 0 0 {name=xnb3
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 50 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l181 lab=GN}
N 2420 110 2420 130 {}
C {lab_pin.sym} 2420 130 0 1 {name=l182 lab=nb}
N 2380 80 2360 80 {}
C {lab_pin.sym} 2360 80 0 0 {name=l183 lab=GN}
N 2420 80 2440 80 {}
C {lab_pin.sym} 2440 80 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 240 0 0 {name=xnb4
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 210 2420 190 {}
C {lab_pin.sym} 2420 190 0 1 {name=l185 lab=GN}
N 2420 270 2420 290 {}
C {lab_pin.sym} 2420 290 0 1 {name=l186 lab=nb}
N 2380 240 2360 240 {}
C {lab_pin.sym} 2360 240 0 0 {name=l187 lab=GN}
N 2420 240 2440 240 {}
C {lab_pin.sym} 2440 240 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=xnb5
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 370 2420 350 {}
C {lab_pin.sym} 2420 350 0 1 {name=l189 lab=GN}
N 2420 430 2420 450 {}
C {lab_pin.sym} 2420 450 0 1 {name=l190 lab=nb}
N 2380 400 2360 400 {}
C {lab_pin.sym} 2360 400 0 0 {name=l191 lab=GN}
N 2420 400 2440 400 {}
C {lab_pin.sym} 2440 400 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -400 0 0 {name=xnb6
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -430 2720 -450 {}
C {lab_pin.sym} 2720 -450 0 1 {name=l193 lab=GN}
N 2720 -370 2720 -350 {}
C {lab_pin.sym} 2720 -350 0 1 {name=l194 lab=nb}
N 2680 -400 2660 -400 {}
C {lab_pin.sym} 2660 -400 0 0 {name=l195 lab=GN}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -240 0 0 {name=xnb7
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -270 2720 -290 {}
C {lab_pin.sym} 2720 -290 0 1 {name=l197 lab=GN}
N 2720 -210 2720 -190 {}
C {lab_pin.sym} 2720 -190 0 1 {name=l198 lab=nb}
N 2680 -240 2660 -240 {}
C {lab_pin.sym} 2660 -240 0 0 {name=l199 lab=GN}
N 2720 -240 2740 -240 {}
C {lab_pin.sym} 2740 -240 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -80 0 0 {name=xnb8
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -110 2720 -130 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l201 lab=GN}
N 2720 -50 2720 -30 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l202 lab=nb}
N 2680 -80 2660 -80 {}
C {lab_pin.sym} 2660 -80 0 0 {name=l203 lab=GN}
N 2720 -80 2740 -80 {}
C {lab_pin.sym} 2740 -80 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 80 0 0 {name=xnb9
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 50 2720 30 {}
C {lab_pin.sym} 2720 30 0 1 {name=l205 lab=GN}
N 2720 110 2720 130 {}
C {lab_pin.sym} 2720 130 0 1 {name=l206 lab=nb}
N 2680 80 2660 80 {}
C {lab_pin.sym} 2660 80 0 0 {name=l207 lab=GN}
N 2720 80 2740 80 {}
C {lab_pin.sym} 2740 80 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 240 0 0 {name=xnb10
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 210 2720 190 {}
C {lab_pin.sym} 2720 190 0 1 {name=l209 lab=GN}
N 2720 270 2720 290 {}
C {lab_pin.sym} 2720 290 0 1 {name=l210 lab=nb}
N 2680 240 2660 240 {}
C {lab_pin.sym} 2660 240 0 0 {name=l211 lab=GN}
N 2720 240 2740 240 {}
C {lab_pin.sym} 2740 240 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=xnb11
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 370 2720 350 {}
C {lab_pin.sym} 2720 350 0 1 {name=l213 lab=GN}
N 2720 430 2720 450 {}
C {lab_pin.sym} 2720 450 0 1 {name=l214 lab=nb}
N 2680 400 2660 400 {}
C {lab_pin.sym} 2660 400 0 0 {name=l215 lab=GN}
N 2720 400 2740 400 {}
C {lab_pin.sym} 2740 400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -400 0 0 {name=xnb12
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -430 3020 -450 {}
C {lab_pin.sym} 3020 -450 0 1 {name=l217 lab=GN}
N 3020 -370 3020 -350 {}
C {lab_pin.sym} 3020 -350 0 1 {name=l218 lab=nb}
N 2980 -400 2960 -400 {}
C {lab_pin.sym} 2960 -400 0 0 {name=l219 lab=GN}
N 3020 -400 3040 -400 {}
C {lab_pin.sym} 3040 -400 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -240 0 0 {name=xnb13
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -270 3020 -290 {}
C {lab_pin.sym} 3020 -290 0 1 {name=l221 lab=GN}
N 3020 -210 3020 -190 {}
C {lab_pin.sym} 3020 -190 0 1 {name=l222 lab=nb}
N 2980 -240 2960 -240 {}
C {lab_pin.sym} 2960 -240 0 0 {name=l223 lab=GN}
N 3020 -240 3040 -240 {}
C {lab_pin.sym} 3040 -240 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -80 0 0 {name=xnb14
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -110 3020 -130 {}
C {lab_pin.sym} 3020 -130 0 1 {name=l225 lab=GN}
N 3020 -50 3020 -30 {}
C {lab_pin.sym} 3020 -30 0 1 {name=l226 lab=nb}
N 2980 -80 2960 -80 {}
C {lab_pin.sym} 2960 -80 0 0 {name=l227 lab=GN}
N 3020 -80 3040 -80 {}
C {lab_pin.sym} 3040 -80 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 80 0 0 {name=xnb15
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 50 3020 30 {}
C {lab_pin.sym} 3020 30 0 1 {name=l229 lab=GN}
N 3020 110 3020 130 {}
C {lab_pin.sym} 3020 130 0 1 {name=l230 lab=nb}
N 2980 80 2960 80 {}
C {lab_pin.sym} 2960 80 0 0 {name=l231 lab=GN}
N 3020 80 3040 80 {}
C {lab_pin.sym} 3040 80 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 240 0 0 {name=xnb16
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 210 3020 190 {}
C {lab_pin.sym} 3020 190 0 1 {name=l233 lab=GN}
N 3020 270 3020 290 {}
C {lab_pin.sym} 3020 290 0 1 {name=l234 lab=nb}
N 2980 240 2960 240 {}
C {lab_pin.sym} 2960 240 0 0 {name=l235 lab=GN}
N 3020 240 3040 240 {}
C {lab_pin.sym} 3040 240 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=xnb17
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 370 3020 350 {}
C {lab_pin.sym} 3020 350 0 1 {name=l237 lab=GN}
N 3020 430 3020 450 {}
C {lab_pin.sym} 3020 450 0 1 {name=l238 lab=nb}
N 2980 400 2960 400 {}
C {lab_pin.sym} 2960 400 0 0 {name=l239 lab=GN}
N 3020 400 3040 400 {}
C {lab_pin.sym} 3040 400 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -400 0 0 {name=xnb18
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -430 3320 -450 {}
C {lab_pin.sym} 3320 -450 0 1 {name=l241 lab=GN}
N 3320 -370 3320 -350 {}
C {lab_pin.sym} 3320 -350 0 1 {name=l242 lab=nb}
N 3280 -400 3260 -400 {}
C {lab_pin.sym} 3260 -400 0 0 {name=l243 lab=GN}
N 3320 -400 3340 -400 {}
C {lab_pin.sym} 3340 -400 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -240 0 0 {name=xnb19
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -270 3320 -290 {}
C {lab_pin.sym} 3320 -290 0 1 {name=l245 lab=GN}
N 3320 -210 3320 -190 {}
C {lab_pin.sym} 3320 -190 0 1 {name=l246 lab=nb}
N 3280 -240 3260 -240 {}
C {lab_pin.sym} 3260 -240 0 0 {name=l247 lab=GN}
N 3320 -240 3340 -240 {}
C {lab_pin.sym} 3340 -240 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -80 0 0 {name=xnb20
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 -110 3320 -130 {}
C {lab_pin.sym} 3320 -130 0 1 {name=l249 lab=GN}
N 3320 -50 3320 -30 {}
C {lab_pin.sym} 3320 -30 0 1 {name=l250 lab=nb}
N 3280 -80 3260 -80 {}
C {lab_pin.sym} 3260 -80 0 0 {name=l251 lab=GN}
N 3320 -80 3340 -80 {}
C {lab_pin.sym} 3340 -80 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 80 0 0 {name=xnb21
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 50 3320 30 {}
C {lab_pin.sym} 3320 30 0 1 {name=l253 lab=GN}
N 3320 110 3320 130 {}
C {lab_pin.sym} 3320 130 0 1 {name=l254 lab=nb}
N 3280 80 3260 80 {}
C {lab_pin.sym} 3260 80 0 0 {name=l255 lab=GN}
N 3320 80 3340 80 {}
C {lab_pin.sym} 3340 80 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 240 0 0 {name=xnb22
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 210 3320 190 {}
C {lab_pin.sym} 3320 190 0 1 {name=l257 lab=GN}
N 3320 270 3320 290 {}
C {lab_pin.sym} 3320 290 0 1 {name=l258 lab=nb}
N 3280 240 3260 240 {}
C {lab_pin.sym} 3260 240 0 0 {name=l259 lab=GN}
N 3320 240 3340 240 {}
C {lab_pin.sym} 3340 240 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 400 0 0 {name=xnb23
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3320 370 3320 350 {}
C {lab_pin.sym} 3320 350 0 1 {name=l261 lab=GN}
N 3320 430 3320 450 {}
C {lab_pin.sym} 3320 450 0 1 {name=l262 lab=nb}
N 3280 400 3260 400 {}
C {lab_pin.sym} 3260 400 0 0 {name=l263 lab=GN}
N 3320 400 3340 400 {}
C {lab_pin.sym} 3340 400 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -400 0 0 {name=xnb24
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -430 3620 -450 {}
C {lab_pin.sym} 3620 -450 0 1 {name=l265 lab=GN}
N 3620 -370 3620 -350 {}
C {lab_pin.sym} 3620 -350 0 1 {name=l266 lab=nb}
N 3580 -400 3560 -400 {}
C {lab_pin.sym} 3560 -400 0 0 {name=l267 lab=GN}
N 3620 -400 3640 -400 {}
C {lab_pin.sym} 3640 -400 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -240 0 0 {name=xnb25
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -270 3620 -290 {}
C {lab_pin.sym} 3620 -290 0 1 {name=l269 lab=GN}
N 3620 -210 3620 -190 {}
C {lab_pin.sym} 3620 -190 0 1 {name=l270 lab=nb}
N 3580 -240 3560 -240 {}
C {lab_pin.sym} 3560 -240 0 0 {name=l271 lab=GN}
N 3620 -240 3640 -240 {}
C {lab_pin.sym} 3640 -240 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -80 0 0 {name=xnb26
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 -110 3620 -130 {}
C {lab_pin.sym} 3620 -130 0 1 {name=l273 lab=GN}
N 3620 -50 3620 -30 {}
C {lab_pin.sym} 3620 -30 0 1 {name=l274 lab=nb}
N 3580 -80 3560 -80 {}
C {lab_pin.sym} 3560 -80 0 0 {name=l275 lab=GN}
N 3620 -80 3640 -80 {}
C {lab_pin.sym} 3640 -80 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 80 0 0 {name=xnb27
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 50 3620 30 {}
C {lab_pin.sym} 3620 30 0 1 {name=l277 lab=GN}
N 3620 110 3620 130 {}
C {lab_pin.sym} 3620 130 0 1 {name=l278 lab=nb}
N 3580 80 3560 80 {}
C {lab_pin.sym} 3560 80 0 0 {name=l279 lab=GN}
N 3620 80 3640 80 {}
C {lab_pin.sym} 3640 80 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 240 0 0 {name=xnb28
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 210 3620 190 {}
C {lab_pin.sym} 3620 190 0 1 {name=l281 lab=GN}
N 3620 270 3620 290 {}
C {lab_pin.sym} 3620 290 0 1 {name=l282 lab=nb}
N 3580 240 3560 240 {}
C {lab_pin.sym} 3560 240 0 0 {name=l283 lab=GN}
N 3620 240 3640 240 {}
C {lab_pin.sym} 3640 240 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 400 0 0 {name=xnb29
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3620 370 3620 350 {}
C {lab_pin.sym} 3620 350 0 1 {name=l285 lab=GN}
N 3620 430 3620 450 {}
C {lab_pin.sym} 3620 450 0 1 {name=l286 lab=nb}
N 3580 400 3560 400 {}
C {lab_pin.sym} 3560 400 0 0 {name=l287 lab=GN}
N 3620 400 3640 400 {}
C {lab_pin.sym} 3640 400 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -400 0 0 {name=xnb30
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -430 3920 -450 {}
C {lab_pin.sym} 3920 -450 0 1 {name=l289 lab=GN}
N 3920 -370 3920 -350 {}
C {lab_pin.sym} 3920 -350 0 1 {name=l290 lab=nb}
N 3880 -400 3860 -400 {}
C {lab_pin.sym} 3860 -400 0 0 {name=l291 lab=GN}
N 3920 -400 3940 -400 {}
C {lab_pin.sym} 3940 -400 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -240 0 0 {name=xnb31
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -270 3920 -290 {}
C {lab_pin.sym} 3920 -290 0 1 {name=l293 lab=GN}
N 3920 -210 3920 -190 {}
C {lab_pin.sym} 3920 -190 0 1 {name=l294 lab=nb}
N 3880 -240 3860 -240 {}
C {lab_pin.sym} 3860 -240 0 0 {name=l295 lab=GN}
N 3920 -240 3940 -240 {}
C {lab_pin.sym} 3940 -240 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 -80 0 0 {name=xnb32
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 -110 3920 -130 {}
C {lab_pin.sym} 3920 -130 0 1 {name=l297 lab=GN}
N 3920 -50 3920 -30 {}
C {lab_pin.sym} 3920 -30 0 1 {name=l298 lab=nb}
N 3880 -80 3860 -80 {}
C {lab_pin.sym} 3860 -80 0 0 {name=l299 lab=GN}
N 3920 -80 3940 -80 {}
C {lab_pin.sym} 3940 -80 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 80 0 0 {name=xnb33
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 50 3920 30 {}
C {lab_pin.sym} 3920 30 0 1 {name=l301 lab=GN}
N 3920 110 3920 130 {}
C {lab_pin.sym} 3920 130 0 1 {name=l302 lab=nb}
N 3880 80 3860 80 {}
C {lab_pin.sym} 3860 80 0 0 {name=l303 lab=GN}
N 3920 80 3940 80 {}
C {lab_pin.sym} 3940 80 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 240 0 0 {name=xnb34
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 210 3920 190 {}
C {lab_pin.sym} 3920 190 0 1 {name=l305 lab=GN}
N 3920 270 3920 290 {}
C {lab_pin.sym} 3920 290 0 1 {name=l306 lab=nb}
N 3880 240 3860 240 {}
C {lab_pin.sym} 3860 240 0 0 {name=l307 lab=GN}
N 3920 240 3940 240 {}
C {lab_pin.sym} 3940 240 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 400 0 0 {name=xnb35
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3920 370 3920 350 {}
C {lab_pin.sym} 3920 350 0 1 {name=l309 lab=GN}
N 3920 430 3920 450 {}
C {lab_pin.sym} 3920 450 0 1 {name=l310 lab=nb}
N 3880 400 3860 400 {}
C {lab_pin.sym} 3860 400 0 0 {name=l311 lab=GN}
N 3920 400 3940 400 {}
C {lab_pin.sym} 3940 400 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -400 0 0 {name=xnb36
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -430 4220 -450 {}
C {lab_pin.sym} 4220 -450 0 1 {name=l313 lab=GN}
N 4220 -370 4220 -350 {}
C {lab_pin.sym} 4220 -350 0 1 {name=l314 lab=nb}
N 4180 -400 4160 -400 {}
C {lab_pin.sym} 4160 -400 0 0 {name=l315 lab=GN}
N 4220 -400 4240 -400 {}
C {lab_pin.sym} 4240 -400 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -240 0 0 {name=xnb37
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -270 4220 -290 {}
C {lab_pin.sym} 4220 -290 0 1 {name=l317 lab=GN}
N 4220 -210 4220 -190 {}
C {lab_pin.sym} 4220 -190 0 1 {name=l318 lab=nb}
N 4180 -240 4160 -240 {}
C {lab_pin.sym} 4160 -240 0 0 {name=l319 lab=GN}
N 4220 -240 4240 -240 {}
C {lab_pin.sym} 4240 -240 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -80 0 0 {name=xnb38
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 -110 4220 -130 {}
C {lab_pin.sym} 4220 -130 0 1 {name=l321 lab=GN}
N 4220 -50 4220 -30 {}
C {lab_pin.sym} 4220 -30 0 1 {name=l322 lab=nb}
N 4180 -80 4160 -80 {}
C {lab_pin.sym} 4160 -80 0 0 {name=l323 lab=GN}
N 4220 -80 4240 -80 {}
C {lab_pin.sym} 4240 -80 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 80 0 0 {name=xnb39
W=0.42
L=3
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4220 50 4220 30 {}
C {lab_pin.sym} 4220 30 0 1 {name=l325 lab=GN}
N 4220 110 4220 130 {}
C {lab_pin.sym} 4220 130 0 1 {name=l326 lab=nb}
N 4180 80 4160 80 {}
C {lab_pin.sym} 4160 80 0 0 {name=l327 lab=GN}
N 4220 80 4240 80 {}
C {lab_pin.sym} 4240 80 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -400 0 0 {name=xnl0
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -430 4520 -450 {}
C {lab_pin.sym} 4520 -450 0 1 {name=l329 lab=nb}
N 4520 -370 4520 -350 {}
C {lab_pin.sym} 4520 -350 0 1 {name=l330 lab=VSS}
N 4480 -400 4460 -400 {}
C {lab_pin.sym} 4460 -400 0 0 {name=l331 lab=ND}
N 4520 -400 4540 -400 {}
C {lab_pin.sym} 4540 -400 0 1 {name=l332 lab=VSS}
T {limiter, one DAC unit each} 4560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -240 0 0 {name=xnl1
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -270 4520 -290 {}
C {lab_pin.sym} 4520 -290 0 1 {name=l333 lab=nb}
N 4520 -210 4520 -190 {}
C {lab_pin.sym} 4520 -190 0 1 {name=l334 lab=VSS}
N 4480 -240 4460 -240 {}
C {lab_pin.sym} 4460 -240 0 0 {name=l335 lab=ND}
N 4520 -240 4540 -240 {}
C {lab_pin.sym} 4540 -240 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 -80 0 0 {name=xnl2
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 -110 4520 -130 {}
C {lab_pin.sym} 4520 -130 0 1 {name=l337 lab=nb}
N 4520 -50 4520 -30 {}
C {lab_pin.sym} 4520 -30 0 1 {name=l338 lab=VSS}
N 4480 -80 4460 -80 {}
C {lab_pin.sym} 4460 -80 0 0 {name=l339 lab=ND}
N 4520 -80 4540 -80 {}
C {lab_pin.sym} 4540 -80 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 80 0 0 {name=xnl3
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 50 4520 30 {}
C {lab_pin.sym} 4520 30 0 1 {name=l341 lab=nb}
N 4520 110 4520 130 {}
C {lab_pin.sym} 4520 130 0 1 {name=l342 lab=VSS}
N 4480 80 4460 80 {}
C {lab_pin.sym} 4460 80 0 0 {name=l343 lab=ND}
N 4520 80 4540 80 {}
C {lab_pin.sym} 4540 80 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 240 0 0 {name=xnl4
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 210 4520 190 {}
C {lab_pin.sym} 4520 190 0 1 {name=l345 lab=nb}
N 4520 270 4520 290 {}
C {lab_pin.sym} 4520 290 0 1 {name=l346 lab=VSS}
N 4480 240 4460 240 {}
C {lab_pin.sym} 4460 240 0 0 {name=l347 lab=ND}
N 4520 240 4540 240 {}
C {lab_pin.sym} 4540 240 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 400 0 0 {name=xnl5
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4520 370 4520 350 {}
C {lab_pin.sym} 4520 350 0 1 {name=l349 lab=nb}
N 4520 430 4520 450 {}
C {lab_pin.sym} 4520 450 0 1 {name=l350 lab=VSS}
N 4480 400 4460 400 {}
C {lab_pin.sym} 4460 400 0 0 {name=l351 lab=ND}
N 4520 400 4540 400 {}
C {lab_pin.sym} 4540 400 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -400 0 0 {name=xnl6
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -430 4820 -450 {}
C {lab_pin.sym} 4820 -450 0 1 {name=l353 lab=nb}
N 4820 -370 4820 -350 {}
C {lab_pin.sym} 4820 -350 0 1 {name=l354 lab=VSS}
N 4780 -400 4760 -400 {}
C {lab_pin.sym} 4760 -400 0 0 {name=l355 lab=ND}
N 4820 -400 4840 -400 {}
C {lab_pin.sym} 4840 -400 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -240 0 0 {name=xnl7
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -270 4820 -290 {}
C {lab_pin.sym} 4820 -290 0 1 {name=l357 lab=nb}
N 4820 -210 4820 -190 {}
C {lab_pin.sym} 4820 -190 0 1 {name=l358 lab=VSS}
N 4780 -240 4760 -240 {}
C {lab_pin.sym} 4760 -240 0 0 {name=l359 lab=ND}
N 4820 -240 4840 -240 {}
C {lab_pin.sym} 4840 -240 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 -80 0 0 {name=xnl8
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 -110 4820 -130 {}
C {lab_pin.sym} 4820 -130 0 1 {name=l361 lab=nb}
N 4820 -50 4820 -30 {}
C {lab_pin.sym} 4820 -30 0 1 {name=l362 lab=VSS}
N 4780 -80 4760 -80 {}
C {lab_pin.sym} 4760 -80 0 0 {name=l363 lab=ND}
N 4820 -80 4840 -80 {}
C {lab_pin.sym} 4840 -80 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 80 0 0 {name=xnl9
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 4820 50 4820 30 {}
C {lab_pin.sym} 4820 30 0 1 {name=l365 lab=nb}
N 4820 110 4820 130 {}
C {lab_pin.sym} 4820 130 0 1 {name=l366 lab=VSS}
N 4780 80 4760 80 {}
C {lab_pin.sym} 4760 80 0 0 {name=l367 lab=ND}
N 4820 80 4840 80 {}
C {lab_pin.sym} 4840 80 0 1 {name=l368 lab=VSS}
