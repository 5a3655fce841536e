v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {write_driver: NMOS pull-downs gated by NOR(D, WENB) and NOR(DB, WENB), cross-coupled PMOS holding the high side (VDDP domain)} -40 -1000 0 0 0.5 0.5 {}
T {WDEN high: D = 1 pulls BLN to VSS and holds BL at VDDP; D = 0 pulls BL to VSS and holds BLN at VDDP.} -40 -960 0 0 0.3 0.3 {}
T {WDEN low: both NOR outputs low (pull-downs off); MPL and MPR stay on VDDP as a keeper of the high bitline during a read.} -40 -930 0 0 0.3 0.3 {}
C {iopin.sym} 60 -860 0 0 {name=p1 lab=BL}
C {iopin.sym} 60 -820 0 0 {name=p2 lab=BLN}
C {ipin.sym} 60 -780 0 0 {name=p3 lab=D}
C {ipin.sym} 60 -740 0 0 {name=p4 lab=WDEN}
C {iopin.sym} 60 -700 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 60 -660 0 0 {name=p6 lab=VSS}
T {complements of D and WDEN} 140 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -520 0 0 {name=MI1P
L=0.18
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -550 220 -570 {lab=VDDP}
C {lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=VDDP}
N 220 -490 220 -470 {lab=DB}
C {lab_pin.sym} 220 -470 0 1 {name=l8 sig_type=std_logic lab=DB}
N 180 -520 160 -520 {lab=D}
C {lab_pin.sym} 160 -520 0 0 {name=l9 sig_type=std_logic lab=D}
N 220 -520 240 -520 {lab=VDDP}
C {lab_pin.sym} 240 -520 0 1 {name=l10 sig_type=std_logic lab=VDDP}
T {DB = not D: minimum inverter, D is a
latched full-swing level} 270 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MI1N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -290 220 -310 {lab=DB}
C {lab_pin.sym} 220 -310 0 1 {name=l11 sig_type=std_logic lab=DB}
N 220 -230 220 -210 {lab=VSS}
C {lab_pin.sym} 220 -210 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 180 -260 160 -260 {lab=D}
C {lab_pin.sym} 160 -260 0 0 {name=l13 sig_type=std_logic lab=D}
N 220 -260 240 -260 {lab=VSS}
C {lab_pin.sym} 240 -260 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -520 0 0 {name=MI2P
L=0.18
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 840 -550 840 -570 {lab=VDDP}
C {lab_pin.sym} 840 -570 0 1 {name=l15 sig_type=std_logic lab=VDDP}
N 840 -490 840 -470 {lab=WENB}
C {lab_pin.sym} 840 -470 0 1 {name=l16 sig_type=std_logic lab=WENB}
N 800 -520 780 -520 {lab=WDEN}
C {lab_pin.sym} 780 -520 0 0 {name=l17 sig_type=std_logic lab=WDEN}
N 840 -520 860 -520 {lab=VDDP}
C {lab_pin.sym} 860 -520 0 1 {name=l18 sig_type=std_logic lab=VDDP}
T {WENB = not WDEN: 2x inverter, it drives
two NOR gates} 890 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=MI2N
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 -290 840 -310 {lab=WENB}
C {lab_pin.sym} 840 -310 0 1 {name=l19 sig_type=std_logic lab=WENB}
N 840 -230 840 -210 {lab=VSS}
C {lab_pin.sym} 840 -210 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 800 -260 780 -260 {lab=WDEN}
C {lab_pin.sym} 780 -260 0 0 {name=l21 sig_type=std_logic lab=WDEN}
N 840 -260 860 -260 {lab=VSS}
C {lab_pin.sym} 860 -260 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {GBL = NOR(D, WENB), GBLN = NOR(DB, WENB)} 140 -94 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 26 0 0 {name=MG1C
L=0.18
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -4 220 -24 {lab=VDDP}
C {lab_pin.sym} 220 -24 0 1 {name=l23 sig_type=std_logic lab=VDDP}
N 220 56 220 76 {lab=G1}
C {lab_pin.sym} 220 76 0 1 {name=l24 sig_type=std_logic lab=G1}
N 180 26 160 26 {lab=WENB}
C {lab_pin.sym} 160 26 0 0 {name=l25 sig_type=std_logic lab=WENB}
N 220 26 240 26 {lab=VDDP}
C {lab_pin.sym} 240 26 0 1 {name=l26 sig_type=std_logic lab=VDDP}
T {NOR PMOS stack 2 um each: GBL rises in
~60 ps at ss into the 4 um pull-down gate} 270 1 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 286 0 0 {name=MG1D
L=0.18
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 256 220 236 {lab=G1}
C {lab_pin.sym} 220 236 0 1 {name=l27 sig_type=std_logic lab=G1}
N 220 316 220 336 {lab=GBL}
C {lab_pin.sym} 220 336 0 1 {name=l28 sig_type=std_logic lab=GBL}
N 180 286 160 286 {lab=D}
C {lab_pin.sym} 160 286 0 0 {name=l29 sig_type=std_logic lab=D}
N 220 286 240 286 {lab=VDDP}
C {lab_pin.sym} 240 286 0 1 {name=l30 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 546 0 0 {name=MG1A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 516 220 496 {lab=GBL}
C {lab_pin.sym} 220 496 0 1 {name=l31 sig_type=std_logic lab=GBL}
N 220 576 220 596 {lab=VSS}
C {lab_pin.sym} 220 596 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 180 546 160 546 {lab=D}
C {lab_pin.sym} 160 546 0 0 {name=l33 sig_type=std_logic lab=D}
N 220 546 240 546 {lab=VSS}
C {lab_pin.sym} 240 546 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {NOR NMOS: minimum, they only hold the
pull-down gate low} 270 521 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 546 0 0 {name=MG1B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 516 840 496 {lab=GBL}
C {lab_pin.sym} 840 496 0 1 {name=l35 sig_type=std_logic lab=GBL}
N 840 576 840 596 {lab=VSS}
C {lab_pin.sym} 840 596 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 800 546 780 546 {lab=WENB}
C {lab_pin.sym} 780 546 0 0 {name=l37 sig_type=std_logic lab=WENB}
N 840 546 860 546 {lab=VSS}
C {lab_pin.sym} 860 546 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 26 0 0 {name=MG2C
L=0.18
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1460 -4 1460 -24 {lab=VDDP}
C {lab_pin.sym} 1460 -24 0 1 {name=l39 sig_type=std_logic lab=VDDP}
N 1460 56 1460 76 {lab=G2}
C {lab_pin.sym} 1460 76 0 1 {name=l40 sig_type=std_logic lab=G2}
N 1420 26 1400 26 {lab=WENB}
C {lab_pin.sym} 1400 26 0 0 {name=l41 sig_type=std_logic lab=WENB}
N 1460 26 1480 26 {lab=VDDP}
C {lab_pin.sym} 1480 26 0 1 {name=l42 sig_type=std_logic lab=VDDP}
T {twin NOR for BLN} 1510 1 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 286 0 0 {name=MG2D
L=0.18
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1460 256 1460 236 {lab=G2}
C {lab_pin.sym} 1460 236 0 1 {name=l43 sig_type=std_logic lab=G2}
N 1460 316 1460 336 {lab=GBLN}
C {lab_pin.sym} 1460 336 0 1 {name=l44 sig_type=std_logic lab=GBLN}
N 1420 286 1400 286 {lab=DB}
C {lab_pin.sym} 1400 286 0 0 {name=l45 sig_type=std_logic lab=DB}
N 1460 286 1480 286 {lab=VDDP}
C {lab_pin.sym} 1480 286 0 1 {name=l46 sig_type=std_logic lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1440 546 0 0 {name=MG2A
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1460 516 1460 496 {lab=GBLN}
C {lab_pin.sym} 1460 496 0 1 {name=l47 sig_type=std_logic lab=GBLN}
N 1460 576 1460 596 {lab=VSS}
C {lab_pin.sym} 1460 596 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1420 546 1400 546 {lab=DB}
C {lab_pin.sym} 1400 546 0 0 {name=l49 sig_type=std_logic lab=DB}
N 1460 546 1480 546 {lab=VSS}
C {lab_pin.sym} 1480 546 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 546 0 0 {name=MG2B
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 516 2080 496 {lab=GBLN}
C {lab_pin.sym} 2080 496 0 1 {name=l51 sig_type=std_logic lab=GBLN}
N 2080 576 2080 596 {lab=VSS}
C {lab_pin.sym} 2080 596 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 2040 546 2020 546 {lab=WENB}
C {lab_pin.sym} 2020 546 0 0 {name=l53 sig_type=std_logic lab=WENB}
N 2080 546 2100 546 {lab=VSS}
C {lab_pin.sym} 2100 546 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {bitline devices} 2720 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -260 0 0 {name=MPL
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2800 -290 2800 -310 {lab=VDDP}
C {lab_pin.sym} 2800 -310 0 1 {name=l59 sig_type=std_logic lab=VDDP}
N 2800 -230 2800 -210 {lab=BL}
C {lab_pin.sym} 2800 -210 0 1 {name=l60 sig_type=std_logic lab=BL}
N 2760 -260 2740 -260 {lab=BLN}
C {lab_pin.sym} 2740 -260 0 0 {name=l61 sig_type=std_logic lab=BLN}
N 2800 -260 2820 -260 {lab=VDDP}
C {lab_pin.sym} 2820 -260 0 1 {name=l62 sig_type=std_logic lab=VDDP}
T {cross-coupled hold: BLN low turns MPL on
and keeps BL near VDDP while the three
0-nodes of the cell flip} 2850 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -260 0 0 {name=MPR
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3420 -290 3420 -310 {lab=VDDP}
C {lab_pin.sym} 3420 -310 0 1 {name=l63 sig_type=std_logic lab=VDDP}
N 3420 -230 3420 -210 {lab=BLN}
C {lab_pin.sym} 3420 -210 0 1 {name=l64 sig_type=std_logic lab=BLN}
N 3380 -260 3360 -260 {lab=BL}
C {lab_pin.sym} 3360 -260 0 0 {name=l65 sig_type=std_logic lab=BL}
N 3420 -260 3440 -260 {lab=VDDP}
C {lab_pin.sym} 3440 -260 0 1 {name=l66 sig_type=std_logic lab=VDDP}
T {twin of MPL} 3470 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 26 0 0 {name=MNL
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2800 -4 2800 -24 {lab=BL}
C {lab_pin.sym} 2800 -24 0 1 {name=l67 sig_type=std_logic lab=BL}
N 2800 56 2800 76 {lab=VSS}
C {lab_pin.sym} 2800 76 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 2760 26 2740 26 {lab=GBL}
C {lab_pin.sym} 2740 26 0 0 {name=l69 sig_type=std_logic lab=GBL}
N 2800 26 2820 26 {lab=VSS}
C {lab_pin.sym} 2820 26 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {pull-down: W 4 takes 60 fF to 10% of VDDP
in ~0.3 ns at ss and sf, against three
cell PMOS through their access devices} 2850 1 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 26 0 0 {name=MNR
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3420 -4 3420 -24 {lab=BLN}
C {lab_pin.sym} 3420 -24 0 1 {name=l71 sig_type=std_logic lab=BLN}
N 3420 56 3420 76 {lab=VSS}
C {lab_pin.sym} 3420 76 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 3380 26 3360 26 {lab=GBLN}
C {lab_pin.sym} 3360 26 0 0 {name=l73 sig_type=std_logic lab=GBLN}
N 3420 26 3440 26 {lab=VSS}
C {lab_pin.sym} 3440 26 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {twin of MNL} 3470 1 0 0 0.2 0.2 {}
