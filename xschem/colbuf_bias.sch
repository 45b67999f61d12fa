v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column buffer bias} -440 -720 0 0 0.6 0.6 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -500 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -470 0 0 {name=p4 lab=NC}
C {opin.sym} -400 -440 0 0 {name=p5 lab=PC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=xrefc
W=10
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -130 20 -150 {}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=IBIAS}
N 20 -70 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=ncr}
N -20 -100 -40 -100 {}
C {lab_pin.sym} -40 -100 0 0 {name=l3 lab=NC}
N 20 -100 40 -100 {}
C {lab_pin.sym} 40 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=xref
W=10
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 20 -30 20 -50 {}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=VSS}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=IBIAS}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l7 lab=VSS}
T {1 uA reference
cascoded so the NB
mirrors track} 140 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -400 0 0 {name=xpp1
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 520 -430 520 -450 {}
C {lab_pin.sym} 520 -450 0 1 {name=l8 lab=VDD}
N 520 -370 520 -350 {}
C {lab_pin.sym} 520 -350 0 1 {name=l9 lab=pcm}
N 480 -400 460 -400 {}
C {lab_pin.sym} 460 -400 0 0 {name=l10 lab=PC}
N 520 -400 540 -400 {}
C {lab_pin.sym} 540 -400 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=xpp2
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 520 -330 520 -350 {}
N 520 -270 520 -250 {}
C {lab_pin.sym} 520 -250 0 1 {name=l12 lab=PC}
N 480 -300 460 -300 {}
C {lab_pin.sym} 460 -300 0 0 {name=l13 lab=PC}
N 520 -300 540 -300 {}
C {lab_pin.sym} 540 -300 0 1 {name=l14 lab=VDD}
T {stacked long diode holds PC
about 1.7 V below VDD to give
load xb 0.35 V of VSD} 640 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=xpn1
W=1
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 520 -30 520 -50 {}
C {lab_pin.sym} 520 -50 0 1 {name=l15 lab=PC}
N 520 30 520 50 {}
C {lab_pin.sym} 520 50 0 1 {name=l16 lab=VSS}
N 480 0 460 0 {}
C {lab_pin.sym} 460 0 0 0 {name=l17 lab=IBIAS}
N 520 0 540 0 {}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=VSS}
T {0.1 uA into the PC diode} 640 -20 0 0 0.3 0.3 {}
N 520 -250 520 -50 {}
N 460 -300 460 -250 {}
N 460 -250 520 -250 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=xnp1
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1020 -430 1020 -450 {}
C {lab_pin.sym} 1020 -450 0 1 {name=l19 lab=VDD}
N 1020 -370 1020 -350 {}
C {lab_pin.sym} 1020 -350 0 1 {name=l20 lab=NC}
N 980 -400 960 -400 {}
C {lab_pin.sym} 960 -400 0 0 {name=l21 lab=PC}
N 1020 -400 1040 -400 {}
C {lab_pin.sym} 1040 -400 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=xnn1
W=0.42
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1020 -30 1020 -50 {}
C {lab_pin.sym} 1020 -50 0 1 {name=l23 lab=NC}
N 1020 30 1020 50 {}
C {lab_pin.sym} 1020 50 0 1 {name=l24 lab=VSS}
N 980 0 960 0 {}
C {lab_pin.sym} 960 0 0 0 {name=l25 lab=NC}
N 1020 0 1040 0 {}
C {lab_pin.sym} 1040 0 0 1 {name=l26 lab=VSS}
T {long diode sets NC
about 1.25 V} 1140 -230 0 0 0.3 0.3 {}
N 1020 -350 1020 -50 {}
N 960 0 960 -50 {}
N 960 -50 1020 -50 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=xdp1
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 -430 1520 -450 {}
C {lab_pin.sym} 1520 -450 0 1 {name=l27 lab=VDD}
N 1520 -370 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l28 lab=VDD}
N 1480 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 0 {name=l29 lab=PC}
N 1520 -400 1540 -400 {}
C {lab_pin.sym} 1540 -400 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=xdp2
W=20
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1820 -430 1820 -450 {}
C {lab_pin.sym} 1820 -450 0 1 {name=l31 lab=VDD}
N 1820 -370 1820 -350 {}
C {lab_pin.sym} 1820 -350 0 1 {name=l32 lab=VDD}
N 1780 -400 1760 -400 {}
C {lab_pin.sym} 1760 -400 0 0 {name=l33 lab=PC}
N 1820 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l34 lab=VDD}
T {about 2 pF of gate capacitance
holds PC still against
the comparator swings} 1940 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=xdn1
W=20
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -30 1520 -50 {}
C {lab_pin.sym} 1520 -50 0 1 {name=l35 lab=VSS}
N 1520 30 1520 50 {}
C {lab_pin.sym} 1520 50 0 1 {name=l36 lab=VSS}
N 1480 0 1460 0 {}
C {lab_pin.sym} 1460 0 0 0 {name=l37 lab=NC}
N 1520 0 1540 0 {}
C {lab_pin.sym} 1540 0 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=xdn2
W=20
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -30 1820 -50 {}
C {lab_pin.sym} 1820 -50 0 1 {name=l39 lab=VSS}
N 1820 30 1820 50 {}
C {lab_pin.sym} 1820 50 0 1 {name=l40 lab=VSS}
N 1780 0 1760 0 {}
C {lab_pin.sym} 1760 0 0 0 {name=l41 lab=NC}
N 1820 0 1840 0 {}
C {lab_pin.sym} 1840 0 0 1 {name=l42 lab=VSS}
T {about 2 pF of gate capacitance
holds NC still against
the comparator swings} 1940 -20 0 0 0.3 0.3 {}
