v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 60 -970 0 0 {name=p2 lab=BLN}
C {devices/ipin.sym} 60 -940 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 60 -910 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -880 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} 60 -850 0 0 {name=p6 lab=I1}
C {devices/iopin.sym} 60 -820 0 0 {name=p7 lab=I2}
C {devices/iopin.sym} 60 -790 0 0 {name=p8 lab=I3}
C {devices/iopin.sym} 60 -760 0 0 {name=p9 lab=I4}
C {devices/iopin.sym} 60 -730 0 0 {name=p10 lab=I5}
C {devices/iopin.sym} 60 -700 0 0 {name=p11 lab=I6}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=P1
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -700 240 -700 {lab=I4}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l1 lab=I4}
N 320 -730 320 -760 {lab=VDD}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l2 lab=VDD}
N 320 -670 320 -640 {lab=I1}
C {devices/lab_pin.sym} 320 -640 0 0 {name=l3 lab=I1}
N 320 -700 360 -700 {lab=VDD}
C {devices/lab_pin.sym} 360 -700 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=N1
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -520 240 -520 {lab=I2}
C {devices/lab_pin.sym} 240 -520 0 0 {name=l5 lab=I2}
N 320 -550 320 -580 {lab=I1}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l6 lab=I1}
N 320 -490 320 -460 {lab=VSS}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l7 lab=VSS}
N 320 -520 360 -520 {lab=VSS}
C {devices/lab_pin.sym} 360 -520 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=N7
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -340 240 -340 {lab=WL}
C {devices/lab_pin.sym} 240 -340 0 0 {name=l9 lab=WL}
N 320 -370 320 -400 {lab=BL}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l10 lab=BL}
N 320 -310 320 -280 {lab=I1}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l11 lab=I1}
N 320 -340 360 -340 {lab=VSS}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -700 0 0 {name=P2
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 540 -700 500 -700 {lab=I3}
C {devices/lab_pin.sym} 500 -700 0 0 {name=l13 lab=I3}
N 580 -730 580 -760 {lab=VDD}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l14 lab=VDD}
N 580 -670 580 -640 {lab=I2}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l15 lab=I2}
N 580 -700 620 -700 {lab=VDD}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -520 0 0 {name=N2
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -520 500 -520 {lab=I1}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l17 lab=I1}
N 580 -550 580 -580 {lab=I2}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l18 lab=I2}
N 580 -490 580 -460 {lab=VSS}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l19 lab=VSS}
N 580 -520 620 -520 {lab=VSS}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -340 0 0 {name=N8
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 540 -340 500 -340 {lab=WL}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l21 lab=WL}
N 580 -370 580 -400 {lab=BLN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=BLN}
N 580 -310 580 -280 {lab=I2}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l23 lab=I2}
N 580 -340 620 -340 {lab=VSS}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -700 0 0 {name=P3
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 800 -700 760 -700 {lab=I6}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l25 lab=I6}
N 840 -730 840 -760 {lab=VDD}
C {devices/lab_pin.sym} 840 -760 0 0 {name=l26 lab=VDD}
N 840 -670 840 -640 {lab=I3}
C {devices/lab_pin.sym} 840 -640 0 0 {name=l27 lab=I3}
N 840 -700 880 -700 {lab=VDD}
C {devices/lab_pin.sym} 880 -700 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 820 -520 0 0 {name=N3
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 800 -520 760 -520 {lab=I4}
C {devices/lab_pin.sym} 760 -520 0 0 {name=l29 lab=I4}
N 840 -550 840 -580 {lab=I3}
C {devices/lab_pin.sym} 840 -580 0 0 {name=l30 lab=I3}
N 840 -490 840 -460 {lab=VSS}
C {devices/lab_pin.sym} 840 -460 0 0 {name=l31 lab=VSS}
N 840 -520 880 -520 {lab=VSS}
C {devices/lab_pin.sym} 880 -520 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -340 0 0 {name=N9
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 800 -340 760 -340 {lab=WL}
C {devices/lab_pin.sym} 760 -340 0 0 {name=l33 lab=WL}
N 840 -370 840 -400 {lab=BL}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l34 lab=BL}
N 840 -310 840 -280 {lab=I3}
C {devices/lab_pin.sym} 840 -280 0 0 {name=l35 lab=I3}
N 840 -340 880 -340 {lab=VSS}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -700 0 0 {name=P4
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1060 -700 1020 -700 {lab=I5}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l37 lab=I5}
N 1100 -730 1100 -760 {lab=VDD}
C {devices/lab_pin.sym} 1100 -760 0 0 {name=l38 lab=VDD}
N 1100 -670 1100 -640 {lab=I4}
C {devices/lab_pin.sym} 1100 -640 0 0 {name=l39 lab=I4}
N 1100 -700 1140 -700 {lab=VDD}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -520 0 0 {name=N4
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 -520 1020 -520 {lab=I3}
C {devices/lab_pin.sym} 1020 -520 0 0 {name=l41 lab=I3}
N 1100 -550 1100 -580 {lab=I4}
C {devices/lab_pin.sym} 1100 -580 0 0 {name=l42 lab=I4}
N 1100 -490 1100 -460 {lab=VSS}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l43 lab=VSS}
N 1100 -520 1140 -520 {lab=VSS}
C {devices/lab_pin.sym} 1140 -520 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -340 0 0 {name=N10
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1060 -340 1020 -340 {lab=WL}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l45 lab=WL}
N 1100 -370 1100 -400 {lab=BLN}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l46 lab=BLN}
N 1100 -310 1100 -280 {lab=I4}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l47 lab=I4}
N 1100 -340 1140 -340 {lab=VSS}
C {devices/lab_pin.sym} 1140 -340 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -700 0 0 {name=P5
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -700 1280 -700 {lab=I2}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l49 lab=I2}
N 1360 -730 1360 -760 {lab=VDD}
C {devices/lab_pin.sym} 1360 -760 0 0 {name=l50 lab=VDD}
N 1360 -670 1360 -640 {lab=I5}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=l51 lab=I5}
N 1360 -700 1400 -700 {lab=VDD}
C {devices/lab_pin.sym} 1400 -700 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -520 0 0 {name=N5
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -520 1280 -520 {lab=I6}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l53 lab=I6}
N 1360 -550 1360 -580 {lab=I5}
C {devices/lab_pin.sym} 1360 -580 0 0 {name=l54 lab=I5}
N 1360 -490 1360 -460 {lab=VSS}
C {devices/lab_pin.sym} 1360 -460 0 0 {name=l55 lab=VSS}
N 1360 -520 1400 -520 {lab=VSS}
C {devices/lab_pin.sym} 1400 -520 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -340 0 0 {name=N11
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 -340 1280 -340 {lab=WL}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l57 lab=WL}
N 1360 -370 1360 -400 {lab=BL}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l58 lab=BL}
N 1360 -310 1360 -280 {lab=I5}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l59 lab=I5}
N 1360 -340 1400 -340 {lab=VSS}
C {devices/lab_pin.sym} 1400 -340 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=P6
L=0.2
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1580 -700 1540 -700 {lab=I1}
C {devices/lab_pin.sym} 1540 -700 0 0 {name=l61 lab=I1}
N 1620 -730 1620 -760 {lab=VDD}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l62 lab=VDD}
N 1620 -670 1620 -640 {lab=I6}
C {devices/lab_pin.sym} 1620 -640 0 0 {name=l63 lab=I6}
N 1620 -700 1660 -700 {lab=VDD}
C {devices/lab_pin.sym} 1660 -700 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -520 0 0 {name=N6
L=1.2
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1580 -520 1540 -520 {lab=I5}
C {devices/lab_pin.sym} 1540 -520 0 0 {name=l65 lab=I5}
N 1620 -550 1620 -580 {lab=I6}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l66 lab=I6}
N 1620 -490 1620 -460 {lab=VSS}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l67 lab=VSS}
N 1620 -520 1660 -520 {lab=VSS}
C {devices/lab_pin.sym} 1660 -520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 0 {name=N12
L=0.25
W=0.55
nf=1
mult=1
ad=0.1595
pd=1.68
as=0.1595
ps=1.68
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1580 -340 1540 -340 {lab=WL}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l69 lab=WL}
N 1620 -370 1620 -400 {lab=BLN}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l70 lab=BLN}
N 1620 -310 1620 -280 {lab=I6}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l71 lab=I6}
N 1620 -340 1660 -340 {lab=VSS}
C {devices/lab_pin.sym} 1660 -340 0 1 {name=l72 lab=VSS}
T {P1..P6 W 2.0 L 0.2. L 0.2, not 0.15: pfet_01v8 at L 0.15 leaks 116 nA/um off at ff, 1.98 V,
105 C (0.4 nA/um at 0.2). Each PMOS must out-drive the NMOS on its node while a struck
0-node overdrives that NMOS's gate (I2 hit: P1 against N1), worst at sf, -40 C, 1.62 V
(slow PMOS, fast NMOS). With N1..N6 at L 1.2 that needs far less than the old 2.7:
W 2.0 recovers a 30 fC strike in 0.81 ns at sf cold and writes in 0.58 ns at fs, 1.98 V,
105 C. W 2.7 with the same pull-down writes slower (0.66 ns) and costs flip energy;
W 2.0 with N1..N6 at L 0.8 loses 3 exempt pairs (design notes, sizing table).} 300 -860 0 0 0.3 0.3 {}
T {N1..N6 W 0.42 L 1.2. Minimum W; the long channel weakens the pull-down that a
struck 0-node overdrives, so the 2.0 pull-up wins at sf cold. L 0.5 (with 2.7/0.2
pull-ups) recovered in 2.09 ns there and lost 3 exempt pairs; L 1.0 recovers but
sits on an edge (L 0.9 loses a pair); L 1.5 lifts a read's 0-node further.} 1880 -560 0 0 0.3 0.3 {}
T {N7..N12 W 0.55 L 0.25. Wider than the old 0.42: the write pulls each 1-node down
through its access device against the pull-up, weakest at fs, 1.98 V, 105 C,
where 0.42 never wrote the row; W 0.45 writes in 0.67 ns there, 0.55 in 0.58 ns
(live column, drawn bitline). L 0.25 keeps the read's 0-node lift to 0.81 V at ff
(0.85 V at fs skewed 4 sigma, no flip); wider lifts it further.} 1880 -380 0 0 0.3 0.3 {}
T {sccs_cell: 18T Sextuple Cross-Coupled SRAM cell (SCCS). Stored 1: I1 = I3 = I5 = 1, I2 = I4 = I6 = 0.
Node Ik: pull-up Pk, pull-down Nk, gates as in the table of architecture.md; N7/N9/N11 to BL, N8/N10/N12 to BLN.} 60 -1060 0 0 0.3 0.3 {}
