v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer output stage} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -500 0 0 {name=p3 lab=GP}
C {ipin.sym} -440 -470 0 0 {name=p4 lab=GN}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=xpd
W=0.42
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 20 -230 20 -250 {}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=VDD}
N 20 -170 20 -150 {}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=GP}
N -20 -200 -40 -200 {}
C {lab_pin.sym} -40 -200 0 0 {name=l3 lab=GP}
N 20 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=xp
W=20
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 -230 320 -250 {}
C {lab_pin.sym} 320 -250 0 1 {name=l5 lab=VDD}
N 320 -170 320 -150 {}
C {lab_pin.sym} 320 -150 0 1 {name=l6 lab=OUT}
N 280 -200 260 -200 {}
C {lab_pin.sym} 260 -200 0 0 {name=l7 lab=GP}
N 320 -200 340 -200 {}
C {lab_pin.sym} 340 -200 0 1 {name=l8 lab=VDD}
T {xp copies xpd about 190 times} 440 -220 0 0 0.3 0.3 {}
N -40 -200 -40 -150 {}
N -40 -150 20 -150 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=xn
W=8
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -130 320 -150 {}
N 320 -70 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l9 lab=VSS}
N 280 -100 260 -100 {}
C {lab_pin.sym} 260 -100 0 0 {name=l10 lab=GN}
N 320 -100 340 -100 {}
C {lab_pin.sym} 340 -100 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=xnd
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=GN}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l13 lab=VSS}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l14 lab=GN}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l15 lab=VSS}
T {xn copies xnd about 150 times} 440 -120 0 0 0.3 0.3 {}
N -40 0 -40 -50 {}
N -40 -50 20 -50 {}
T {The output devices are small and run in strong inversion at peak current
to keep the gate charge kick small.} 0 120 0 0 0.3 0.3 {}
