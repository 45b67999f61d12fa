v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer bias} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -580 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -550 0 0 {name=p4 lab=NT}
C {opin.sym} -400 -520 0 0 {name=p5 lab=PC}
C {opin.sym} -400 -490 0 0 {name=p6 lab=PU}
C {opin.sym} -400 -460 0 0 {name=p7 lab=ND}
C {opin.sym} -400 -430 0 0 {name=p8 lab=PW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=xrefc
W=6
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -430 20 -450 {}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=IBIAS}
N 20 -370 20 -350 {}
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=ncr}
N -20 -400 -40 -400 {}
C {lab_pin.sym} -40 -400 0 0 {name=l3 lab=NT}
N 20 -400 40 -400 {}
C {lab_pin.sym} 40 -400 0 1 {name=l4 lab=VSS}
T {reference cascode, 3 um a unit} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=xref0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -270 20 -290 {}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=ncr}
N 20 -210 20 -190 {}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=VSS}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=IBIAS}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VSS}
T {NMOS unit 6/12, the one
geometry of every NMOS source} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=xref1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -110 20 -130 {}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=ncr}
N 20 -50 20 -30 {}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VSS}
N -20 -80 -40 -80 {}
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=IBIAS}
N 20 -80 40 -80 {}
C {lab_pin.sym} 40 -80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xpwf
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=PW}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=VSS}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l15 lab=IBIAS}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l16 lab=VSS}
T {unit feeder} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=xpw
W=20
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=VDD}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=PW}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=PW}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l20 lab=VDD}
T {wide 20/2, low VDSAT
for the follower sources} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=xntp
W=20
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=VDD}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=NT}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=PW}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l24 lab=VDD}
T {same as PW, 0.5 uA, which the NT diode
needs to hold every NMOS unit near 0.3 V of VDS} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=xnt
W=1
L=10
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l25 lab=NT}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l26 lab=VSS}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l27 lab=NT}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l28 lab=VSS}
T {puts the tail units
at about 0.3 V} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=xpcf
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=PC}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l30 lab=VSS}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l31 lab=IBIAS}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l32 lab=VSS}
T {unit feeder} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -80 0 0 {name=xpcr
W=5
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l33 lab=pc1}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l34 lab=PC}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l35 lab=PC}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l36 lab=VDD}
T {cascode replica: every PMOS
cascode at this density leaves
its unit one VSG} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 80 0 0 {name=xpcu
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l37 lab=VDD}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l38 lab=pc1}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l39 lab=pc1}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l40 lab=VDD}
T {PMOS unit 8/20} 360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 240 0 0 {name=xdp0
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 210 320 190 {}
C {lab_pin.sym} 320 190 0 1 {name=l41 lab=VDD}
N 320 270 320 290 {}
C {lab_pin.sym} 320 290 0 1 {name=l42 lab=VDD}
N 280 240 260 240 {}
C {lab_pin.sym} 260 240 0 0 {name=l43 lab=PC}
N 320 240 340 240 {}
C {lab_pin.sym} 340 240 0 1 {name=l44 lab=VDD}
T {20/20 gate capacitors
hold the bias lines} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=xdn0
W=20
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 370 320 350 {}
C {lab_pin.sym} 320 350 0 1 {name=l45 lab=VSS}
N 320 430 320 450 {}
C {lab_pin.sym} 320 450 0 1 {name=l46 lab=VSS}
N 280 400 260 400 {}
C {lab_pin.sym} 260 400 0 0 {name=l47 lab=NT}
N 320 400 340 400 {}
C {lab_pin.sym} 340 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=xdu0
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l49 lab=VDD}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l50 lab=VDD}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l51 lab=PU}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -240 0 0 {name=xdp1
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l53 lab=VDD}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l54 lab=VDD}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l55 lab=PC}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=xdn1
W=20
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l57 lab=VSS}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l58 lab=VSS}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l59 lab=NT}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 80 0 0 {name=xdu1
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l61 lab=VDD}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l62 lab=VDD}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l63 lab=PU}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 240 0 0 {name=xpuf0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 210 620 190 {}
C {lab_pin.sym} 620 190 0 1 {name=l65 lab=puf}
N 620 270 620 290 {}
C {lab_pin.sym} 620 290 0 1 {name=l66 lab=VSS}
N 580 240 560 240 {}
C {lab_pin.sym} 560 240 0 0 {name=l67 lab=IBIAS}
N 620 240 640 240 {}
C {lab_pin.sym} 640 240 0 1 {name=l68 lab=VSS}
T {PU feeder, one of two units} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=xpufc
W=6
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 370 620 350 {}
C {lab_pin.sym} 620 350 0 1 {name=l69 lab=pug}
N 620 430 620 450 {}
C {lab_pin.sym} 620 450 0 1 {name=l70 lab=puf}
N 580 400 560 400 {}
C {lab_pin.sym} 560 400 0 0 {name=l71 lab=NT}
N 620 400 640 400 {}
C {lab_pin.sym} 640 400 0 1 {name=l72 lab=VSS}
T {merged cascodes, 3 um a
unit; two keep each
under 3 V, so impact
ionization stays out
of the PU reference} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=xpufu
W=6
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l73 lab=PU}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l74 lab=pug}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l75 lab=PC}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -240 0 0 {name=xpu0
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l77 lab=VDD}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l78 lab=PU}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l79 lab=PU}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l80 lab=VDD}
T {PU reference, one of
two PMOS units} 960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -80 0 0 {name=xdo
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l81 lab=VDD}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l82 lab=dom}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l83 lab=PU}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l84 lab=VDD}
T {one PMOS unit feeds
the DAC diode} 960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 80 0 0 {name=xdoc
W=5
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l85 lab=dom}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l86 lab=ND}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l87 lab=PC}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 240 0 0 {name=xndc
W=3
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 210 920 190 {}
C {lab_pin.sym} 920 190 0 1 {name=l89 lab=ND}
N 920 270 920 290 {}
C {lab_pin.sym} 920 290 0 1 {name=l90 lab=ndm}
N 880 240 860 240 {}
C {lab_pin.sym} 860 240 0 0 {name=l91 lab=NT}
N 920 240 940 240 {}
C {lab_pin.sym} 940 240 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=xnd0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 370 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l93 lab=ndm}
N 920 430 920 450 {}
C {lab_pin.sym} 920 450 0 1 {name=l94 lab=VSS}
N 880 400 860 400 {}
C {lab_pin.sym} 860 400 0 0 {name=l95 lab=ND}
N 920 400 940 400 {}
C {lab_pin.sym} 940 400 0 1 {name=l96 lab=VSS}
T {36-unit diode,
DAC unit current U/36} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xnd1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l97 lab=ndm}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l98 lab=VSS}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l99 lab=ND}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xnd2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l101 lab=ndm}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l102 lab=VSS}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l103 lab=ND}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xnd3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l105 lab=ndm}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l106 lab=VSS}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l107 lab=ND}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 80 0 0 {name=xnd4
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 50 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l109 lab=ndm}
N 1220 110 1220 130 {}
C {lab_pin.sym} 1220 130 0 1 {name=l110 lab=VSS}
N 1180 80 1160 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l111 lab=ND}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1240 80 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 240 0 0 {name=xnd5
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 210 1220 190 {}
C {lab_pin.sym} 1220 190 0 1 {name=l113 lab=ndm}
N 1220 270 1220 290 {}
C {lab_pin.sym} 1220 290 0 1 {name=l114 lab=VSS}
N 1180 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 0 {name=l115 lab=ND}
N 1220 240 1240 240 {}
C {lab_pin.sym} 1240 240 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=xnd6
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 370 1220 350 {}
C {lab_pin.sym} 1220 350 0 1 {name=l117 lab=ndm}
N 1220 430 1220 450 {}
C {lab_pin.sym} 1220 450 0 1 {name=l118 lab=VSS}
N 1180 400 1160 400 {}
C {lab_pin.sym} 1160 400 0 0 {name=l119 lab=ND}
N 1220 400 1240 400 {}
C {lab_pin.sym} 1240 400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=xnd7
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -430 1520 -450 {}
C {lab_pin.sym} 1520 -450 0 1 {name=l121 lab=ndm}
N 1520 -370 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l122 lab=VSS}
N 1480 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 0 {name=l123 lab=ND}
N 1520 -400 1540 -400 {}
C {lab_pin.sym} 1540 -400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -240 0 0 {name=xnd8
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -270 1520 -290 {}
C {lab_pin.sym} 1520 -290 0 1 {name=l125 lab=ndm}
N 1520 -210 1520 -190 {}
C {lab_pin.sym} 1520 -190 0 1 {name=l126 lab=VSS}
N 1480 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 0 {name=l127 lab=ND}
N 1520 -240 1540 -240 {}
C {lab_pin.sym} 1540 -240 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -80 0 0 {name=xnd9
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -110 1520 -130 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l129 lab=ndm}
N 1520 -50 1520 -30 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l130 lab=VSS}
N 1480 -80 1460 -80 {}
C {lab_pin.sym} 1460 -80 0 0 {name=l131 lab=ND}
N 1520 -80 1540 -80 {}
C {lab_pin.sym} 1540 -80 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 80 0 0 {name=xnd10
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 50 1520 30 {}
C {lab_pin.sym} 1520 30 0 1 {name=l133 lab=ndm}
N 1520 110 1520 130 {}
C {lab_pin.sym} 1520 130 0 1 {name=l134 lab=VSS}
N 1480 80 1460 80 {}
C {lab_pin.sym} 1460 80 0 0 {name=l135 lab=ND}
N 1520 80 1540 80 {}
C {lab_pin.sym} 1540 80 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 240 0 0 {name=xnd11
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 210 1520 190 {}
C {lab_pin.sym} 1520 190 0 1 {name=l137 lab=ndm}
N 1520 270 1520 290 {}
C {lab_pin.sym} 1520 290 0 1 {name=l138 lab=VSS}
N 1480 240 1460 240 {}
C {lab_pin.sym} 1460 240 0 0 {name=l139 lab=ND}
N 1520 240 1540 240 {}
C {lab_pin.sym} 1540 240 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 400 0 0 {name=xnd12
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 370 1520 350 {}
C {lab_pin.sym} 1520 350 0 1 {name=l141 lab=ndm}
N 1520 430 1520 450 {}
C {lab_pin.sym} 1520 450 0 1 {name=l142 lab=VSS}
N 1480 400 1460 400 {}
C {lab_pin.sym} 1460 400 0 0 {name=l143 lab=ND}
N 1520 400 1540 400 {}
C {lab_pin.sym} 1540 400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=xnd13
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -430 1820 -450 {}
C {lab_pin.sym} 1820 -450 0 1 {name=l145 lab=ndm}
N 1820 -370 1820 -350 {}
C {lab_pin.sym} 1820 -350 0 1 {name=l146 lab=VSS}
N 1780 -400 1760 -400 {}
C {lab_pin.sym} 1760 -400 0 0 {name=l147 lab=ND}
N 1820 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -240 0 0 {name=xnd14
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -270 1820 -290 {}
C {lab_pin.sym} 1820 -290 0 1 {name=l149 lab=ndm}
N 1820 -210 1820 -190 {}
C {lab_pin.sym} 1820 -190 0 1 {name=l150 lab=VSS}
N 1780 -240 1760 -240 {}
C {lab_pin.sym} 1760 -240 0 0 {name=l151 lab=ND}
N 1820 -240 1840 -240 {}
C {lab_pin.sym} 1840 -240 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -80 0 0 {name=xnd15
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -110 1820 -130 {}
C {lab_pin.sym} 1820 -130 0 1 {name=l153 lab=ndm}
N 1820 -50 1820 -30 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l154 lab=VSS}
N 1780 -80 1760 -80 {}
C {lab_pin.sym} 1760 -80 0 0 {name=l155 lab=ND}
N 1820 -80 1840 -80 {}
C {lab_pin.sym} 1840 -80 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 80 0 0 {name=xnd16
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 50 1820 30 {}
C {lab_pin.sym} 1820 30 0 1 {name=l157 lab=ndm}
N 1820 110 1820 130 {}
C {lab_pin.sym} 1820 130 0 1 {name=l158 lab=VSS}
N 1780 80 1760 80 {}
C {lab_pin.sym} 1760 80 0 0 {name=l159 lab=ND}
N 1820 80 1840 80 {}
C {lab_pin.sym} 1840 80 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=xnd17
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 210 1820 190 {}
C {lab_pin.sym} 1820 190 0 1 {name=l161 lab=ndm}
N 1820 270 1820 290 {}
C {lab_pin.sym} 1820 290 0 1 {name=l162 lab=VSS}
N 1780 240 1760 240 {}
C {lab_pin.sym} 1760 240 0 0 {name=l163 lab=ND}
N 1820 240 1840 240 {}
C {lab_pin.sym} 1840 240 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=xnd18
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 370 1820 350 {}
C {lab_pin.sym} 1820 350 0 1 {name=l165 lab=ndm}
N 1820 430 1820 450 {}
C {lab_pin.sym} 1820 450 0 1 {name=l166 lab=VSS}
N 1780 400 1760 400 {}
C {lab_pin.sym} 1760 400 0 0 {name=l167 lab=ND}
N 1820 400 1840 400 {}
C {lab_pin.sym} 1840 400 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=xnd19
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l169 lab=ndm}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l170 lab=VSS}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l171 lab=ND}
N 2120 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -240 0 0 {name=xnd20
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -270 2120 -290 {}
C {lab_pin.sym} 2120 -290 0 1 {name=l173 lab=ndm}
N 2120 -210 2120 -190 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l174 lab=VSS}
N 2080 -240 2060 -240 {}
C {lab_pin.sym} 2060 -240 0 0 {name=l175 lab=ND}
N 2120 -240 2140 -240 {}
C {lab_pin.sym} 2140 -240 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -80 0 0 {name=xnd21
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -110 2120 -130 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l177 lab=ndm}
N 2120 -50 2120 -30 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l178 lab=VSS}
N 2080 -80 2060 -80 {}
C {lab_pin.sym} 2060 -80 0 0 {name=l179 lab=ND}
N 2120 -80 2140 -80 {}
C {lab_pin.sym} 2140 -80 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 80 0 0 {name=xnd22
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 50 2120 30 {}
C {lab_pin.sym} 2120 30 0 1 {name=l181 lab=ndm}
N 2120 110 2120 130 {}
C {lab_pin.sym} 2120 130 0 1 {name=l182 lab=VSS}
N 2080 80 2060 80 {}
C {lab_pin.sym} 2060 80 0 0 {name=l183 lab=ND}
N 2120 80 2140 80 {}
C {lab_pin.sym} 2140 80 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 240 0 0 {name=xnd23
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 210 2120 190 {}
C {lab_pin.sym} 2120 190 0 1 {name=l185 lab=ndm}
N 2120 270 2120 290 {}
C {lab_pin.sym} 2120 290 0 1 {name=l186 lab=VSS}
N 2080 240 2060 240 {}
C {lab_pin.sym} 2060 240 0 0 {name=l187 lab=ND}
N 2120 240 2140 240 {}
C {lab_pin.sym} 2140 240 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=xnd24
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 370 2120 350 {}
C {lab_pin.sym} 2120 350 0 1 {name=l189 lab=ndm}
N 2120 430 2120 450 {}
C {lab_pin.sym} 2120 450 0 1 {name=l190 lab=VSS}
N 2080 400 2060 400 {}
C {lab_pin.sym} 2060 400 0 0 {name=l191 lab=ND}
N 2120 400 2140 400 {}
C {lab_pin.sym} 2140 400 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=xnd25
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -430 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l193 lab=ndm}
N 2420 -370 2420 -350 {}
C {lab_pin.sym} 2420 -350 0 1 {name=l194 lab=VSS}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l195 lab=ND}
N 2420 -400 2440 -400 {}
C {lab_pin.sym} 2440 -400 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=xnd26
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -270 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l197 lab=ndm}
N 2420 -210 2420 -190 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l198 lab=VSS}
N 2380 -240 2360 -240 {}
C {lab_pin.sym} 2360 -240 0 0 {name=l199 lab=ND}
N 2420 -240 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -80 0 0 {name=xnd27
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -110 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l201 lab=ndm}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l202 lab=VSS}
N 2380 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 0 {name=l203 lab=ND}
N 2420 -80 2440 -80 {}
C {lab_pin.sym} 2440 -80 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 80 0 0 {name=xnd28
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 50 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l205 lab=ndm}
N 2420 110 2420 130 {}
C {lab_pin.sym} 2420 130 0 1 {name=l206 lab=VSS}
N 2380 80 2360 80 {}
C {lab_pin.sym} 2360 80 0 0 {name=l207 lab=ND}
N 2420 80 2440 80 {}
C {lab_pin.sym} 2440 80 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 240 0 0 {name=xnd29
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 210 2420 190 {}
C {lab_pin.sym} 2420 190 0 1 {name=l209 lab=ndm}
N 2420 270 2420 290 {}
C {lab_pin.sym} 2420 290 0 1 {name=l210 lab=VSS}
N 2380 240 2360 240 {}
C {lab_pin.sym} 2360 240 0 0 {name=l211 lab=ND}
N 2420 240 2440 240 {}
C {lab_pin.sym} 2440 240 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=xnd30
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 370 2420 350 {}
C {lab_pin.sym} 2420 350 0 1 {name=l213 lab=ndm}
N 2420 430 2420 450 {}
C {lab_pin.sym} 2420 450 0 1 {name=l214 lab=VSS}
N 2380 400 2360 400 {}
C {lab_pin.sym} 2360 400 0 0 {name=l215 lab=ND}
N 2420 400 2440 400 {}
C {lab_pin.sym} 2440 400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -400 0 0 {name=xnd31
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -430 2720 -450 {}
C {lab_pin.sym} 2720 -450 0 1 {name=l217 lab=ndm}
N 2720 -370 2720 -350 {}
C {lab_pin.sym} 2720 -350 0 1 {name=l218 lab=VSS}
N 2680 -400 2660 -400 {}
C {lab_pin.sym} 2660 -400 0 0 {name=l219 lab=ND}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -240 0 0 {name=xnd32
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -270 2720 -290 {}
C {lab_pin.sym} 2720 -290 0 1 {name=l221 lab=ndm}
N 2720 -210 2720 -190 {}
C {lab_pin.sym} 2720 -190 0 1 {name=l222 lab=VSS}
N 2680 -240 2660 -240 {}
C {lab_pin.sym} 2660 -240 0 0 {name=l223 lab=ND}
N 2720 -240 2740 -240 {}
C {lab_pin.sym} 2740 -240 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -80 0 0 {name=xnd33
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -110 2720 -130 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l225 lab=ndm}
N 2720 -50 2720 -30 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l226 lab=VSS}
N 2680 -80 2660 -80 {}
C {lab_pin.sym} 2660 -80 0 0 {name=l227 lab=ND}
N 2720 -80 2740 -80 {}
C {lab_pin.sym} 2740 -80 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 80 0 0 {name=xnd34
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 50 2720 30 {}
C {lab_pin.sym} 2720 30 0 1 {name=l229 lab=ndm}
N 2720 110 2720 130 {}
C {lab_pin.sym} 2720 130 0 1 {name=l230 lab=VSS}
N 2680 80 2660 80 {}
C {lab_pin.sym} 2660 80 0 0 {name=l231 lab=ND}
N 2720 80 2740 80 {}
C {lab_pin.sym} 2740 80 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 240 0 0 {name=xnd35
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 210 2720 190 {}
C {lab_pin.sym} 2720 190 0 1 {name=l233 lab=ndm}
N 2720 270 2720 290 {}
C {lab_pin.sym} 2720 290 0 1 {name=l234 lab=VSS}
N 2680 240 2660 240 {}
C {lab_pin.sym} 2660 240 0 0 {name=l235 lab=ND}
N 2720 240 2740 240 {}
C {lab_pin.sym} 2740 240 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 400 0 0 {name=xrefs
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 370 2720 350 {}
C {lab_pin.sym} 2720 350 0 1 {name=l237 lab=IBIAS}
N 2720 430 2720 450 {}
C {lab_pin.sym} 2720 450 0 1 {name=l238 lab=ncr}
N 2680 400 2660 400 {}
C {lab_pin.sym} 2660 400 0 0 {name=l239 lab=IBIAS}
N 2720 400 2740 400 {}
C {lab_pin.sym} 2740 400 0 1 {name=l240 lab=VSS}
T {clamp 1/4 takes IBIAS
while NT is still down} 2760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -400 0 0 {name=xpufs
W=6
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -430 3020 -450 {}
C {lab_pin.sym} 3020 -450 0 1 {name=l241 lab=PU}
N 3020 -370 3020 -350 {}
C {lab_pin.sym} 3020 -350 0 1 {name=l242 lab=pug}
N 2980 -400 2960 -400 {}
C {lab_pin.sym} 2960 -400 0 0 {name=l243 lab=NT}
N 3020 -400 3040 -400 {}
C {lab_pin.sym} 3040 -400 0 1 {name=l244 lab=VSS}
T {cascode on NT in parallel:
conducts during the supply
ramp, before PC is up} 3060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -240 0 0 {name=xsul
W=1
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 3020 -270 3020 -290 {}
C {lab_pin.sym} 3020 -290 0 1 {name=l245 lab=VDD}
N 3020 -210 3020 -190 {}
C {lab_pin.sym} 3020 -190 0 1 {name=l246 lab=sus}
N 2980 -240 2960 -240 {}
C {lab_pin.sym} 2960 -240 0 0 {name=l247 lab=PW}
N 3020 -240 3040 -240 {}
C {lab_pin.sym} 3040 -240 0 1 {name=l248 lab=VDD}
T {weak load, about 5 nA} 3060 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -80 0 0 {name=xsup0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 -110 3020 -130 {}
C {lab_pin.sym} 3020 -130 0 1 {name=l249 lab=sus}
N 3020 -50 3020 -30 {}
C {lab_pin.sym} 3020 -30 0 1 {name=l250 lab=VSS}
N 2980 -80 2960 -80 {}
C {lab_pin.sym} 2960 -80 0 0 {name=l251 lab=ND}
N 3020 -80 3040 -80 {}
C {lab_pin.sym} 3040 -80 0 1 {name=l252 lab=VSS}
T {two probe units: about
28 nA once ND is up} 3060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 80 0 0 {name=xsup1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 50 3020 30 {}
C {lab_pin.sym} 3020 30 0 1 {name=l253 lab=sus}
N 3020 110 3020 130 {}
C {lab_pin.sym} 3020 130 0 1 {name=l254 lab=VSS}
N 2980 80 2960 80 {}
C {lab_pin.sym} 2960 80 0 0 {name=l255 lab=ND}
N 3020 80 3040 80 {}
C {lab_pin.sym} 3040 80 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 240 0 0 {name=xsui
W=1
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 210 3020 190 {}
C {lab_pin.sym} 3020 190 0 1 {name=l257 lab=VDD}
N 3020 270 3020 290 {}
C {lab_pin.sym} 3020 290 0 1 {name=l258 lab=ND}
N 2980 240 2960 240 {}
C {lab_pin.sym} 2960 240 0 0 {name=l259 lab=sus}
N 3020 240 3040 240 {}
C {lab_pin.sym} 3040 240 0 1 {name=l260 lab=VSS}
T {injector lifts ND until
the probe pulls sus low} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=xpuf1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 3020 370 3020 350 {}
C {lab_pin.sym} 3020 350 0 1 {name=l261 lab=puf}
N 3020 430 3020 450 {}
C {lab_pin.sym} 3020 450 0 1 {name=l262 lab=VSS}
N 2980 400 2960 400 {}
C {lab_pin.sym} 2960 400 0 0 {name=l263 lab=IBIAS}
N 3020 400 3040 400 {}
C {lab_pin.sym} 3040 400 0 1 {name=l264 lab=VSS}
T {second PU feeder unit} 3060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -400 0 0 {name=xpu1
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 3320 -430 3320 -450 {}
C {lab_pin.sym} 3320 -450 0 1 {name=l265 lab=VDD}
N 3320 -370 3320 -350 {}
C {lab_pin.sym} 3320 -350 0 1 {name=l266 lab=PU}
N 3280 -400 3260 -400 {}
C {lab_pin.sym} 3260 -400 0 0 {name=l267 lab=PU}
N 3320 -400 3340 -400 {}
C {lab_pin.sym} 3340 -400 0 1 {name=l268 lab=VDD}
T {second PU reference unit} 3360 -460 0 0 0.2 0.2 {}
