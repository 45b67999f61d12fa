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
T {MPD 0.42/1.5, MP:MPD 134} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=xp
W=37.5
L=1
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
T {MP 37.5/1, small gate so that GP
turns MP off quickly at the edge} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=xn
W=25
L=1.5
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
T {MN 25/1.5, long enough that its
current at rest barely follows OUT} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=xnd
W=0.42
L=5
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
T {MND 0.42/5, MN:MND about 200} 60 20 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=xpi
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 620 -430 620 -450 {}
C {lab_pin.sym} 620 -450 0 1 {name=l201 lab=VDD}
N 620 -370 620 -350 {}
C {lab_pin.sym} 620 -350 0 1 {name=l202 lab=pi}
N 580 -400 560 -400 {}
C {lab_pin.sym} 560 -400 0 0 {name=l203 lab=pi}
N 620 -400 640 -400 {}
C {lab_pin.sym} 640 -400 0 1 {name=l204 lab=VDD}
T {PMOS line at four DAC units} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -240 0 0 {name=xpiu
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -270 620 -290 {}
C {lab_pin.sym} 620 -290 0 1 {name=l205 lab=pi}
N 620 -210 620 -190 {}
C {lab_pin.sym} 620 -190 0 1 {name=l206 lab=pic}
N 580 -240 560 -240 {}
C {lab_pin.sym} 560 -240 0 0 {name=l207 lab=PC}
N 620 -240 640 -240 {}
C {lab_pin.sym} 640 -240 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -80 0 0 {name=xpic
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 -110 620 -130 {}
C {lab_pin.sym} 620 -130 0 1 {name=l209 lab=pic}
N 620 -50 620 -30 {}
C {lab_pin.sym} 620 -30 0 1 {name=l210 lab=pis}
N 580 -80 560 -80 {}
C {lab_pin.sym} 560 -80 0 0 {name=l211 lab=NT}
N 620 -80 640 -80 {}
C {lab_pin.sym} 640 -80 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=xpin
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 620 50 620 30 {}
C {lab_pin.sym} 620 30 0 1 {name=l213 lab=pis}
N 620 110 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l214 lab=VSS}
N 580 80 560 80 {}
C {lab_pin.sym} 560 80 0 0 {name=l215 lab=ND}
N 620 80 640 80 {}
C {lab_pin.sym} 640 80 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -400 0 0 {name=xr1p
W=30
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -430 920 -450 {}
C {lab_pin.sym} 920 -450 0 1 {name=l217 lab=VDD}
N 920 -370 920 -350 {}
C {lab_pin.sym} 920 -350 0 1 {name=l218 lab=rp}
N 880 -400 860 -400 {}
C {lab_pin.sym} 860 -400 0 0 {name=l219 lab=rp}
N 920 -400 940 -400 {}
C {lab_pin.sym} 940 -400 0 1 {name=l220 lab=VDD}
T {replica of MP, 8 DAC units} 960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -240 0 0 {name=xr2p
W=40
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 920 -270 920 -290 {}
C {lab_pin.sym} 920 -290 0 1 {name=l221 lab=rp}
N 920 -210 920 -190 {}
C {lab_pin.sym} 920 -190 0 1 {name=l222 lab=vcp}
N 880 -240 860 -240 {}
C {lab_pin.sym} 860 -240 0 0 {name=l223 lab=vcp}
N 920 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l224 lab=VDD}
T {K of 20 DAC units squared, 4 DAC units} 960 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -80 0 0 {name=xrpu
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 -110 920 -130 {}
C {lab_pin.sym} 920 -130 0 1 {name=l225 lab=rp}
N 920 -50 920 -30 {}
C {lab_pin.sym} 920 -30 0 1 {name=l226 lab=rpc}
N 880 -80 860 -80 {}
C {lab_pin.sym} 860 -80 0 0 {name=l227 lab=PC}
N 920 -80 940 -80 {}
C {lab_pin.sym} 940 -80 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=xrpc
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 50 920 30 {}
C {lab_pin.sym} 920 30 0 1 {name=l229 lab=rpc}
N 920 110 920 130 {}
C {lab_pin.sym} 920 130 0 1 {name=l230 lab=rps}
N 880 80 860 80 {}
C {lab_pin.sym} 860 80 0 0 {name=l231 lab=NT}
N 920 80 940 80 {}
C {lab_pin.sym} 940 80 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 240 0 0 {name=xrpn
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 920 210 920 190 {}
C {lab_pin.sym} 920 190 0 1 {name=l233 lab=rps}
N 920 270 920 290 {}
C {lab_pin.sym} 920 290 0 1 {name=l234 lab=VSS}
N 880 240 860 240 {}
C {lab_pin.sym} 860 240 0 0 {name=l235 lab=ND}
N 920 240 940 240 {}
C {lab_pin.sym} 940 240 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -400 0 0 {name=xvpu
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -430 1220 -450 {}
C {lab_pin.sym} 1220 -450 0 1 {name=l237 lab=vcp}
N 1220 -370 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l238 lab=vpc}
N 1180 -400 1160 -400 {}
C {lab_pin.sym} 1160 -400 0 0 {name=l239 lab=PC}
N 1220 -400 1240 -400 {}
C {lab_pin.sym} 1240 -400 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -240 0 0 {name=xvpc
W=0.5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -270 1220 -290 {}
C {lab_pin.sym} 1220 -290 0 1 {name=l241 lab=vpc}
N 1220 -210 1220 -190 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l242 lab=vps}
N 1180 -240 1160 -240 {}
C {lab_pin.sym} 1160 -240 0 0 {name=l243 lab=NT}
N 1220 -240 1240 -240 {}
C {lab_pin.sym} 1240 -240 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -80 0 0 {name=xvpn
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1220 -110 1220 -130 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l245 lab=vps}
N 1220 -50 1220 -30 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l246 lab=VSS}
N 1180 -80 1160 -80 {}
C {lab_pin.sym} 1160 -80 0 0 {name=l247 lab=ND}
N 1220 -80 1240 -80 {}
C {lab_pin.sym} 1240 -80 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 80 0 0 {name=xcp0
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 50 1220 30 {}
C {lab_pin.sym} 1220 30 0 1 {name=l249 lab=GP}
N 1220 110 1220 130 {}
C {lab_pin.sym} 1220 130 0 1 {name=l250 lab=VSS}
N 1180 80 1160 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l251 lab=vcp}
N 1220 80 1240 80 {}
C {lab_pin.sym} 1240 80 0 1 {name=l252 lab=VDD}
T {GP clamps, two replicas} 1260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 240 0 0 {name=xcp1
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1220 210 1220 190 {}
C {lab_pin.sym} 1220 190 0 1 {name=l253 lab=GP}
N 1220 270 1220 290 {}
C {lab_pin.sym} 1220 290 0 1 {name=l254 lab=VSS}
N 1180 240 1160 240 {}
C {lab_pin.sym} 1160 240 0 0 {name=l255 lab=vcp}
N 1220 240 1240 240 {}
C {lab_pin.sym} 1240 240 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -400 0 0 {name=xr1n
W=20
L=1.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -430 1520 -450 {}
C {lab_pin.sym} 1520 -450 0 1 {name=l261 lab=rn}
N 1520 -370 1520 -350 {}
C {lab_pin.sym} 1520 -350 0 1 {name=l262 lab=VSS}
N 1480 -400 1460 -400 {}
C {lab_pin.sym} 1460 -400 0 0 {name=l263 lab=rn}
N 1520 -400 1540 -400 {}
C {lab_pin.sym} 1540 -400 0 1 {name=l264 lab=VSS}
T {replica of MN, 8 DAC units} 1560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -240 0 0 {name=xr2n
W=40
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1520 -270 1520 -290 {}
C {lab_pin.sym} 1520 -290 0 1 {name=l265 lab=vcn}
N 1520 -210 1520 -190 {}
C {lab_pin.sym} 1520 -190 0 1 {name=l266 lab=rn}
N 1480 -240 1460 -240 {}
C {lab_pin.sym} 1460 -240 0 0 {name=l267 lab=vcn}
N 1520 -240 1540 -240 {}
C {lab_pin.sym} 1540 -240 0 1 {name=l268 lab=VSS}
T {K of 20 DAC units squared, 4 DAC units} 1560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -80 0 0 {name=xpi0
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 -110 1520 -130 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l269 lab=VDD}
N 1520 -50 1520 -30 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l270 lab=rn}
N 1480 -80 1460 -80 {}
C {lab_pin.sym} 1460 -80 0 0 {name=l271 lab=pi}
N 1520 -80 1540 -80 {}
C {lab_pin.sym} 1540 -80 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 80 0 0 {name=xpi1
W=8
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=""
}
N 1520 50 1520 30 {}
C {lab_pin.sym} 1520 30 0 1 {name=l273 lab=VDD}
N 1520 110 1520 130 {}
C {lab_pin.sym} 1520 130 0 1 {name=l274 lab=vcn}
N 1480 80 1460 80 {}
C {lab_pin.sym} 1460 80 0 0 {name=l275 lab=pi}
N 1520 80 1540 80 {}
C {lab_pin.sym} 1540 80 0 1 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -400 0 0 {name=xcn0
W=10
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -430 1820 -450 {}
C {lab_pin.sym} 1820 -450 0 1 {name=l277 lab=VDD}
N 1820 -370 1820 -350 {}
C {lab_pin.sym} 1820 -350 0 1 {name=l278 lab=GN}
N 1780 -400 1760 -400 {}
C {lab_pin.sym} 1760 -400 0 0 {name=l279 lab=vcn}
N 1820 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 0 1 {name=l280 lab=VSS}
T {GN clamps, two replicas} 1860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -240 0 0 {name=xcn1
W=10
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 1820 -270 1820 -290 {}
C {lab_pin.sym} 1820 -290 0 1 {name=l281 lab=VDD}
N 1820 -210 1820 -190 {}
C {lab_pin.sym} 1820 -190 0 1 {name=l282 lab=GN}
N 1780 -240 1760 -240 {}
C {lab_pin.sym} 1760 -240 0 0 {name=l283 lab=vcn}
N 1820 -240 1840 -240 {}
C {lab_pin.sym} 1840 -240 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -400 0 0 {name=xrpn1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -430 2120 -450 {}
C {lab_pin.sym} 2120 -450 0 1 {name=l301 lab=rps}
N 2120 -370 2120 -350 {}
C {lab_pin.sym} 2120 -350 0 1 {name=l302 lab=VSS}
N 2080 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 0 0 {name=l303 lab=ND}
N 2120 -400 2140 -400 {}
C {lab_pin.sym} 2140 -400 0 1 {name=l304 lab=VSS}
T {the replica nodes carry four units
so that they recover within
a few tens of ns after a kick} 2160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -400 0 0 {name=xvpn1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -430 2420 -450 {}
C {lab_pin.sym} 2420 -450 0 1 {name=l305 lab=vps}
N 2420 -370 2420 -350 {}
C {lab_pin.sym} 2420 -350 0 1 {name=l306 lab=VSS}
N 2380 -400 2360 -400 {}
C {lab_pin.sym} 2360 -400 0 0 {name=l307 lab=ND}
N 2420 -400 2440 -400 {}
C {lab_pin.sym} 2440 -400 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -400 0 0 {name=xpin1
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -430 2720 -450 {}
C {lab_pin.sym} 2720 -450 0 1 {name=l309 lab=pis}
N 2720 -370 2720 -350 {}
C {lab_pin.sym} 2720 -350 0 1 {name=l310 lab=VSS}
N 2680 -400 2660 -400 {}
C {lab_pin.sym} 2660 -400 0 0 {name=l311 lab=ND}
N 2720 -400 2740 -400 {}
C {lab_pin.sym} 2740 -400 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -240 0 0 {name=xrpn2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -270 2120 -290 {}
C {lab_pin.sym} 2120 -290 0 1 {name=l313 lab=rps}
N 2120 -210 2120 -190 {}
C {lab_pin.sym} 2120 -190 0 1 {name=l314 lab=VSS}
N 2080 -240 2060 -240 {}
C {lab_pin.sym} 2060 -240 0 0 {name=l315 lab=ND}
N 2120 -240 2140 -240 {}
C {lab_pin.sym} 2140 -240 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -240 0 0 {name=xvpn2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -270 2420 -290 {}
C {lab_pin.sym} 2420 -290 0 1 {name=l317 lab=vps}
N 2420 -210 2420 -190 {}
C {lab_pin.sym} 2420 -190 0 1 {name=l318 lab=VSS}
N 2380 -240 2360 -240 {}
C {lab_pin.sym} 2360 -240 0 0 {name=l319 lab=ND}
N 2420 -240 2440 -240 {}
C {lab_pin.sym} 2440 -240 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -240 0 0 {name=xpin2
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -270 2720 -290 {}
C {lab_pin.sym} 2720 -290 0 1 {name=l321 lab=pis}
N 2720 -210 2720 -190 {}
C {lab_pin.sym} 2720 -190 0 1 {name=l322 lab=VSS}
N 2680 -240 2660 -240 {}
C {lab_pin.sym} 2660 -240 0 0 {name=l323 lab=ND}
N 2720 -240 2740 -240 {}
C {lab_pin.sym} 2740 -240 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -80 0 0 {name=xrpn3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2120 -110 2120 -130 {}
C {lab_pin.sym} 2120 -130 0 1 {name=l325 lab=rps}
N 2120 -50 2120 -30 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l326 lab=VSS}
N 2080 -80 2060 -80 {}
C {lab_pin.sym} 2060 -80 0 0 {name=l327 lab=ND}
N 2120 -80 2140 -80 {}
C {lab_pin.sym} 2140 -80 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -80 0 0 {name=xvpn3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2420 -110 2420 -130 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l329 lab=vps}
N 2420 -50 2420 -30 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l330 lab=VSS}
N 2380 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 0 {name=l331 lab=ND}
N 2420 -80 2440 -80 {}
C {lab_pin.sym} 2440 -80 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -80 0 0 {name=xpin3
W=6
L=12
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=""
}
N 2720 -110 2720 -130 {}
C {lab_pin.sym} 2720 -130 0 1 {name=l333 lab=pis}
N 2720 -50 2720 -30 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l334 lab=VSS}
N 2680 -80 2660 -80 {}
C {lab_pin.sym} 2660 -80 0 0 {name=l335 lab=ND}
N 2720 -80 2740 -80 {}
C {lab_pin.sym} 2740 -80 0 1 {name=l336 lab=VSS}
