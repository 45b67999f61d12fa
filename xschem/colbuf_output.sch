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
C {ipin.sym} -440 -400 0 0 {name=p9 lab=IN}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 0 0 {name=xpb
W=11.76
L=1.5
nf=28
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
T {shunt, 28 fingers of MPD} 360 -460 0 0 0.2 0.2 {}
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
W=3.36
L=3
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -430 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l2001 lab=GN}
N 2420 -370 2420 -350 {}
C {lab_pin.sym} 2420 -350 0 1 {name=l2002 lab=nb}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l2003 lab=GN}
N 2420 -400 2440 -400 {}
C {lab_pin.sym} 2440 -400 0 1 {name=l2004 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=xnb1
W=3.36
L=3
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -270 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l2005 lab=GN}
N 2420 -210 2420 -190 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l2006 lab=nb}
N 2380 -240 2360 -240 {}
C {lab_pin.sym} 2360 -240 0 0 {name=l2007 lab=GN}
N 2420 -240 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l2008 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -80 0 0 {name=xnb2
W=3.36
L=3
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -110 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l2009 lab=GN}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l2010 lab=nb}
N 2380 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 0 {name=l2011 lab=GN}
N 2420 -80 2440 -80 {}
C {lab_pin.sym} 2440 -80 0 1 {name=l2012 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 80 0 0 {name=xnb3
W=3.36
L=3
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 50 2420 30 {}
C {lab_pin.sym} 2420 30 0 1 {name=l2013 lab=GN}
N 2420 110 2420 130 {}
C {lab_pin.sym} 2420 130 0 1 {name=l2014 lab=nb}
N 2380 80 2360 80 {}
C {lab_pin.sym} 2360 80 0 0 {name=l2015 lab=GN}
N 2420 80 2440 80 {}
C {lab_pin.sym} 2440 80 0 1 {name=l2016 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 240 0 0 {name=xnb4
W=3.36
L=3
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 210 2420 190 {}
C {lab_pin.sym} 2420 190 0 1 {name=l2017 lab=GN}
N 2420 270 2420 290 {}
C {lab_pin.sym} 2420 290 0 1 {name=l2018 lab=nb}
N 2380 240 2360 240 {}
C {lab_pin.sym} 2360 240 0 0 {name=l2019 lab=GN}
N 2420 240 2440 240 {}
C {lab_pin.sym} 2440 240 0 1 {name=l2020 lab=VSS}
T {shunt, five devices of eight
fingers of MND each, which the
kit bins at this length} 2460 -460 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=xbn
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 320 -110 320 -130 {}
C {lab_pin.sym} 320 -130 0 1 {name=l3001 lab=GP}
N 320 -50 320 -30 {}
C {lab_pin.sym} 320 -30 0 1 {name=l3002 lab=OUT}
N 280 -80 260 -80 {}
C {lab_pin.sym} 260 -80 0 0 {name=l3003 lab=IN}
N 320 -80 340 -80 {}
C {lab_pin.sym} 340 -80 0 1 {name=l3004 lab=VSS}
T {slew boost, off while
IN and OUT are within
a threshold of each other} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 80 0 0 {name=xbp
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 320 50 320 30 {}
C {lab_pin.sym} 320 30 0 1 {name=l3005 lab=OUT}
N 320 110 320 130 {}
C {lab_pin.sym} 320 130 0 1 {name=l3006 lab=GN}
N 280 80 260 80 {}
C {lab_pin.sym} 260 80 0 0 {name=l3007 lab=IN}
N 320 80 340 80 {}
C {lab_pin.sym} 340 80 0 1 {name=l3008 lab=VDD}
