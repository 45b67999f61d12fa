v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer pull-down comparator} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -580 0 0 {name=p3 lab=PU}
C {ipin.sym} -440 -550 0 0 {name=p4 lab=PC}
C {ipin.sym} -440 -520 0 0 {name=p5 lab=NB}
C {ipin.sym} -440 -490 0 0 {name=p6 lab=NT}
C {ipin.sym} -440 -460 0 0 {name=p7 lab=OUT}
C {iopin.sym} -400 -430 0 0 {name=p8 lab=DX}
C {opin.sym} -400 -400 0 0 {name=p9 lab=GN}
C {ipin.sym} -440 -370 0 0 {name=p10 lab=ND}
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
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=DX}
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
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=DX}
N -20 -240 -40 -240 {}
C {lab_pin.sym} -40 -240 0 0 {name=l7 lab=PU}
N 20 -240 40 -240 {}
C {lab_pin.sym} 40 -240 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=xs2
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
C {lab_pin.sym} -40 -80 0 0 {name=l11 lab=PU}
N 20 -80 40 -80 {}
C {lab_pin.sym} 40 -80 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 80 0 0 {name=xs3
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 50 20 30 {}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=VDD}
N 20 110 20 130 {}
C {lab_pin.sym} 20 130 0 1 {name=l14 lab=DX}
N -20 80 -40 80 {}
C {lab_pin.sym} -40 80 0 0 {name=l15 lab=PU}
N 20 80 40 80 {}
C {lab_pin.sym} 40 80 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=xfc
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 210 20 190 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=DX}
N 20 270 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=GN}
N -20 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l19 lab=PC}
N 20 240 40 240 {}
C {lab_pin.sym} 40 240 0 1 {name=l20 lab=VDD}
T {fold cascode 10/1,
DX one unit VSG below VDD} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=xkc
W=6
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 370 20 350 {}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=GN}
N 20 430 20 450 {}
C {lab_pin.sym} 20 450 0 1 {name=l22 lab=sn}
N -20 400 -40 400 {}
C {lab_pin.sym} -40 400 0 0 {name=l23 lab=NT}
N 20 400 40 400 {}
C {lab_pin.sym} 40 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=xk0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -430 320 -450 {}
C {lab_pin.sym} 320 -450 0 1 {name=l25 lab=sn}
N 320 -370 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l26 lab=VSS}
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l27 lab=NB}
N 320 -400 340 -400 {}
C {lab_pin.sym} 340 -400 0 1 {name=l28 lab=VSS}
T {two NMOS units
sink 1 uA from GN} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -240 0 0 {name=xk1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -270 320 -290 {}
C {lab_pin.sym} 320 -290 0 1 {name=l29 lab=sn}
N 320 -210 320 -190 {}
C {lab_pin.sym} 320 -190 0 1 {name=l30 lab=VSS}
N 280 -240 260 -240 {}
C {lab_pin.sym} 260 -240 0 0 {name=l31 lab=NB}
N 320 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -80 0 0 {name=xcd
W=12
L=12
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
N 300 -110 300 -130 {}
C {lab_pin.sym} 300 -130 0 1 {name=l33 lab=DX}
N 300 -50 300 -30 {}
C {lab_pin.sym} 300 -30 0 1 {name=l34 lab=OUT}
T {0.3 pF damping from OUT into a node that
does not swing, less than at KA for the falling step} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=xgu
W=0.875
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l129 lab=GN}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l130 lab=gnu}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l131 lab=PC}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l132 lab=VSS}
T {cascodes at 0.125 um per DAC unit} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -240 0 0 {name=xgc
W=0.875
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l133 lab=gnu}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l134 lab=gns}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l135 lab=NT}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=xg0
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l101 lab=gns}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l102 lab=VSS}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l103 lab=ND}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l104 lab=VSS}
T {seven DAC units open the lower edge
by four units at mid code} 960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -240 0 0 {name=xg1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l105 lab=gns}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l106 lab=VSS}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l107 lab=ND}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -80 0 0 {name=xg2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l109 lab=gns}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l110 lab=VSS}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l111 lab=ND}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=xg3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l113 lab=gns}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l114 lab=VSS}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l115 lab=ND}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xg4
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l117 lab=gns}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l118 lab=VSS}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l119 lab=ND}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xg5
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l121 lab=gns}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l122 lab=VSS}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l123 lab=ND}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xg6
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l125 lab=gns}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l126 lab=VSS}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l127 lab=ND}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l128 lab=VSS}
