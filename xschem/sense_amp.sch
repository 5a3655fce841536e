v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sense_amp: StrongARM latch on the bitlines, NOR SR output latch on Q with direct set/reset pull-ups and keeper release (VDDP domain)} -40 -1000 0 0 0.5 0.5 {}
T {SAE low: R1B, R0B, DI1, DI2 precharged to VDDP, tail off, S1 = S0 = 0, the SR latch holds Q. SAE high: R1B falls if V(BL) > V(BLN), and Q = 1.} -40 -960 0 0 0.3 0.3 {}
T {Sized on the drawn column's bitlines (about 60 fF each). The latch NMOS has twice the old gate area, which halves the offset's
sigma, at L 0.15 for speed. Every node of the latch swings rail to rail each read: energy follows gate area. Figures, extracted:
sa_resolve (SAE 50% to Q 50%, 100 mV split, 10 fF; e_read_fj at tt), offset bench (50 samples); see doc/design-notes.md.} -40 -930 0 0 0.3 0.3 {}
C {ipin.sym} 60 -860 0 0 {name=p1 lab=BL}
C {ipin.sym} 60 -820 0 0 {name=p2 lab=BLN}
C {ipin.sym} 60 -780 0 0 {name=p3 lab=SAE}
C {opin.sym} 60 -740 0 0 {name=p4 lab=Q}
C {iopin.sym} 60 -700 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 60 -660 0 0 {name=p6 lab=VSS}
T {StrongARM latch} 140 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -520 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
N 220 -550 220 -570 {lab=VDDP}
C {lab_pin.sym} 220 -570 0 1 {name=l7 sig_type=std_logic lab=VDDP}
N 220 -490 220 -470 {lab=R1B}
C {lab_pin.sym} 220 -470 0 1 {name=l8 sig_type=std_logic lab=R1B}
N 180 -520 160 -520 {lab=SAE}
C {lab_pin.sym} 160 -520 0 0 {name=l9 sig_type=std_logic lab=SAE}
N 220 -520 240 -520 {lab=VDDP}
C {lab_pin.sym} 240 -520 0 1 {name=l10 sig_type=std_logic lab=VDDP}
T {precharge R1B while SAE is low: minimum
W 0.42; R1B is back at VDDP 0.3 ns after
SAE falls, wider only adds charge per read} 270 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -520 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
N 840 -550 840 -570 {lab=VDDP}
C {lab_pin.sym} 840 -570 0 1 {name=l11 sig_type=std_logic lab=VDDP}
N 840 -490 840 -470 {lab=R1B}
C {lab_pin.sym} 840 -470 0 1 {name=l12 sig_type=std_logic lab=R1B}
N 800 -520 780 -520 {lab=R0B}
C {lab_pin.sym} 780 -520 0 0 {name=l13 sig_type=std_logic lab=R0B}
N 840 -520 860 -520 {lab=VDDP}
C {lab_pin.sym} 860 -520 0 1 {name=l14 sig_type=std_logic lab=VDDP}
T {latch PMOS: W 0.42 L 0.15, minimum;
W 0.84: +3 ps at ss and +2 fJ} 890 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -520 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
N 1460 -550 1460 -570 {lab=VDDP}
C {lab_pin.sym} 1460 -570 0 1 {name=l15 sig_type=std_logic lab=VDDP}
N 1460 -490 1460 -470 {lab=R0B}
C {lab_pin.sym} 1460 -470 0 1 {name=l16 sig_type=std_logic lab=R0B}
N 1420 -520 1400 -520 {lab=R1B}
C {lab_pin.sym} 1400 -520 0 0 {name=l17 sig_type=std_logic lab=R1B}
N 1460 -520 1480 -520 {lab=VDDP}
C {lab_pin.sym} 1480 -520 0 1 {name=l18 sig_type=std_logic lab=VDDP}
T {latch PMOS, twin of M5} 1510 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -520 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
N 2080 -550 2080 -570 {lab=VDDP}
C {lab_pin.sym} 2080 -570 0 1 {name=l19 sig_type=std_logic lab=VDDP}
N 2080 -490 2080 -470 {lab=R0B}
C {lab_pin.sym} 2080 -470 0 1 {name=l20 sig_type=std_logic lab=R0B}
N 2040 -520 2020 -520 {lab=SAE}
C {lab_pin.sym} 2020 -520 0 0 {name=l21 sig_type=std_logic lab=SAE}
N 2080 -520 2100 -520 {lab=VDDP}
C {lab_pin.sym} 2100 -520 0 1 {name=l22 sig_type=std_logic lab=VDDP}
T {precharge R0B, twin of M7} 2130 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
N 220 -290 220 -310 {lab=VDDP}
C {lab_pin.sym} 220 -310 0 1 {name=l23 sig_type=std_logic lab=VDDP}
N 220 -230 220 -210 {lab=DI1}
C {lab_pin.sym} 220 -210 0 1 {name=l24 sig_type=std_logic lab=DI1}
N 180 -260 160 -260 {lab=SAE}
C {lab_pin.sym} 160 -260 0 0 {name=l25 sig_type=std_logic lab=SAE}
N 220 -260 240 -260 {lab=VDDP}
C {lab_pin.sym} 240 -260 0 1 {name=l26 sig_type=std_logic lab=VDDP}
T {precharge the pair's drain: no memory
of the last decision; minimum W 0.42} 270 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M3
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 -290 840 -310 {lab=R1B}
C {lab_pin.sym} 840 -310 0 1 {name=l27 sig_type=std_logic lab=R1B}
N 840 -230 840 -210 {lab=DI1}
C {lab_pin.sym} 840 -210 0 1 {name=l28 sig_type=std_logic lab=DI1}
N 800 -260 780 -260 {lab=R0B}
C {lab_pin.sym} 780 -260 0 0 {name=l29 sig_type=std_logic lab=R0B}
N 840 -260 860 -260 {lab=VSS}
C {lab_pin.sym} 860 -260 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {latch NMOS: the largest offset term; W 6 L 0.15,
four 1.5 um fingers: sigma 15.3 mV at ss (W 1.5
L 0.3: 29.9). W 4.8: 31 ps faster at ss, 9 fJ
less, sigma 17.2; W 4: 43 ps faster, 15 fJ less} 890 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -260 0 0 {name=M4
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1460 -290 1460 -310 {lab=R0B}
C {lab_pin.sym} 1460 -310 0 1 {name=l31 sig_type=std_logic lab=R0B}
N 1460 -230 1460 -210 {lab=DI2}
C {lab_pin.sym} 1460 -210 0 1 {name=l32 sig_type=std_logic lab=DI2}
N 1420 -260 1400 -260 {lab=R1B}
C {lab_pin.sym} 1400 -260 0 0 {name=l33 sig_type=std_logic lab=R1B}
N 1460 -260 1480 -260 {lab=VSS}
C {lab_pin.sym} 1480 -260 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {latch NMOS, twin of M3} 1510 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -260 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
N 2080 -290 2080 -310 {lab=VDDP}
C {lab_pin.sym} 2080 -310 0 1 {name=l35 sig_type=std_logic lab=VDDP}
N 2080 -230 2080 -210 {lab=DI2}
C {lab_pin.sym} 2080 -210 0 1 {name=l36 sig_type=std_logic lab=DI2}
N 2040 -260 2020 -260 {lab=SAE}
C {lab_pin.sym} 2020 -260 0 0 {name=l37 sig_type=std_logic lab=SAE}
N 2080 -260 2100 -260 {lab=VDDP}
C {lab_pin.sym} 2100 -260 0 1 {name=l38 sig_type=std_logic lab=VDDP}
T {precharge DI2, twin of M9} 2130 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M1
L=0.3
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 -30 840 -50 {lab=DI1}
C {lab_pin.sym} 840 -50 0 1 {name=l39 sig_type=std_logic lab=DI1}
N 840 30 840 50 {lab=TAIL}
C {lab_pin.sym} 840 50 0 1 {name=l40 sig_type=std_logic lab=TAIL}
N 800 0 780 0 {lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l41 sig_type=std_logic lab=BL}
N 840 0 860 0 {lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {input pair on the bitlines: W 2 L 0.3, two
1 um fingers; its gain ahead of the latch
sets the resolve (W 1.5: +55 ps at ss, 4 fJ
less); L 0.3: the kit NMOS mismatch grows
~1.4x at minimum L} 890 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M2
L=0.3
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1460 -30 1460 -50 {lab=DI2}
C {lab_pin.sym} 1460 -50 0 1 {name=l43 sig_type=std_logic lab=DI2}
N 1460 30 1460 50 {lab=TAIL}
C {lab_pin.sym} 1460 50 0 1 {name=l44 sig_type=std_logic lab=TAIL}
N 1420 0 1400 0 {lab=BLN}
C {lab_pin.sym} 1400 0 0 0 {name=l45 sig_type=std_logic lab=BLN}
N 1460 0 1480 0 {lab=VSS}
C {lab_pin.sym} 1480 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {input pair, twin of M1; gates at the
precharge level: NMOS input suits a
common mode at VDDP} 1510 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 260 0 0 {name=MT
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1150 230 1150 210 {lab=TAIL}
C {lab_pin.sym} 1150 210 0 1 {name=l47 sig_type=std_logic lab=TAIL}
N 1150 290 1150 310 {lab=VSS}
C {lab_pin.sym} 1150 310 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 1110 260 1090 260 {lab=SAE}
C {lab_pin.sym} 1090 260 0 0 {name=l49 sig_type=std_logic lab=SAE}
N 1150 260 1170 260 {lab=VSS}
C {lab_pin.sym} 1170 260 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {tail: W 2, two 1 um fingers, as the pair
(W 1.5: +16 ps at ss, 2.5 fJ less); min L} 1200 235 0 0 0.2 0.2 {}
T {set / reset inverters, SR output latch on Q} 2720 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -520 0 0 {name=M12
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
N 2800 -550 2800 -570 {lab=VDDP}
C {lab_pin.sym} 2800 -570 0 1 {name=l51 sig_type=std_logic lab=VDDP}
N 2800 -490 2800 -470 {lab=S1}
C {lab_pin.sym} 2800 -470 0 1 {name=l52 sig_type=std_logic lab=S1}
N 2760 -520 2740 -520 {lab=R1B}
C {lab_pin.sym} 2740 -520 0 0 {name=l53 sig_type=std_logic lab=R1B}
N 2800 -520 2820 -520 {lab=VDDP}
C {lab_pin.sym} 2820 -520 0 1 {name=l54 sig_type=std_logic lab=VDDP}
T {S1 = not R1B (set): P 0.84 for the rising
edge into the set NMOS M19 (P 0.65: +29 ps
at ss, 1.3 fJ less);
L 0.18 on every PMOS that is off while
SAE is low (W 0.84 at ff 105 C: 5 nA, 76
at L 0.15)} 2850 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -260 0 0 {name=M11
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
N 2800 -290 2800 -310 {lab=S1}
C {lab_pin.sym} 2800 -310 0 1 {name=l55 sig_type=std_logic lab=S1}
N 2800 -230 2800 -210 {lab=VSS}
C {lab_pin.sym} 2800 -210 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 2760 -260 2740 -260 {lab=R1B}
C {lab_pin.sym} 2740 -260 0 0 {name=l57 sig_type=std_logic lab=R1B}
N 2800 -260 2820 -260 {lab=VSS}
C {lab_pin.sym} 2820 -260 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {N 0.42: holds S1 low while SAE is low} 2850 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -520 0 0 {name=M14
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
N 3420 -550 3420 -570 {lab=VDDP}
C {lab_pin.sym} 3420 -570 0 1 {name=l59 sig_type=std_logic lab=VDDP}
N 3420 -490 3420 -470 {lab=S0}
C {lab_pin.sym} 3420 -470 0 1 {name=l60 sig_type=std_logic lab=S0}
N 3380 -520 3360 -520 {lab=R0B}
C {lab_pin.sym} 3360 -520 0 0 {name=l61 sig_type=std_logic lab=R0B}
N 3420 -520 3440 -520 {lab=VDDP}
C {lab_pin.sym} 3440 -520 0 1 {name=l62 sig_type=std_logic lab=VDDP}
T {S0 = not R0B (reset), twin of M12} 3470 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -260 0 0 {name=M13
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
N 3420 -290 3420 -310 {lab=S0}
C {lab_pin.sym} 3420 -310 0 1 {name=l63 sig_type=std_logic lab=S0}
N 3420 -230 3420 -210 {lab=VSS}
C {lab_pin.sym} 3420 -210 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 3380 -260 3360 -260 {lab=R0B}
C {lab_pin.sym} 3360 -260 0 0 {name=l65 sig_type=std_logic lab=R0B}
N 3420 -260 3440 -260 {lab=VSS}
C {lab_pin.sym} 3440 -260 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {twin of M11} 3470 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 104 0 0 {name=M17
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2800 74 2800 54 {lab=VDDP}
C {lab_pin.sym} 2800 54 0 1 {name=l67 sig_type=std_logic lab=VDDP}
N 2800 134 2800 154 {lab=N1}
C {lab_pin.sym} 2800 154 0 1 {name=l68 sig_type=std_logic lab=N1}
N 2760 104 2740 104 {lab=S0}
C {lab_pin.sym} 2740 104 0 0 {name=l69 sig_type=std_logic lab=S0}
N 2800 104 2820 104 {lab=VDDP}
C {lab_pin.sym} 2820 104 0 1 {name=l70 sig_type=std_logic lab=VDDP}
T {keeper Q = NOR(S0, QBI): minimum W;
L 0.25: 0.14 nA off at ff 105 C (1.6 nA
at L 0.18), speed not needed here} 2850 79 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 364 0 0 {name=M18
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2800 334 2800 314 {lab=N1}
C {lab_pin.sym} 2800 314 0 1 {name=l71 sig_type=std_logic lab=N1}
N 2800 394 2800 414 {lab=Q}
C {lab_pin.sym} 2800 414 0 1 {name=l72 sig_type=std_logic lab=Q}
N 2760 364 2740 364 {lab=QBI}
C {lab_pin.sym} 2740 364 0 0 {name=l73 sig_type=std_logic lab=QBI}
N 2800 364 2820 364 {lab=VDDP}
C {lab_pin.sym} 2820 364 0 1 {name=l74 sig_type=std_logic lab=VDDP}
T {keeper stack, second PMOS} 2850 339 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 364 0 0 {name=M25
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3420 334 3420 314 {lab=VDDP}
C {lab_pin.sym} 3420 314 0 1 {name=l75 sig_type=std_logic lab=VDDP}
N 3420 394 3420 414 {lab=Q}
C {lab_pin.sym} 3420 414 0 1 {name=l76 sig_type=std_logic lab=Q}
N 3380 364 3360 364 {lab=R1B}
C {lab_pin.sym} 3360 364 0 0 {name=l77 sig_type=std_logic lab=R1B}
N 3420 364 3440 364 {lab=VDDP}
C {lab_pin.sym} 3440 364 0 1 {name=l78 sig_type=std_logic lab=VDDP}
T {direct set: R1B low pulls Q high, one stage
from the latch, with no Q buffer (with the buffer
612 ps at ss, scratch netlist); W 1.26 for Q's 10 fF
(W 0.84: +75 ps at ss, 2 fJ less)} 3470 339 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 624 0 0 {name=M15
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
N 2800 594 2800 574 {lab=Q}
C {lab_pin.sym} 2800 574 0 1 {name=l79 sig_type=std_logic lab=Q}
N 2800 654 2800 674 {lab=VSS}
C {lab_pin.sym} 2800 674 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 2760 624 2740 624 {lab=S0}
C {lab_pin.sym} 2740 624 0 0 {name=l81 sig_type=std_logic lab=S0}
N 2800 624 2820 624 {lab=VSS}
C {lab_pin.sym} 2820 624 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {reset: S0 pulls Q low on a read of 0;
W 0.84 (W 0.55: +22 ps at ss, 2 fJ less)} 2850 599 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 624 0 0 {name=M16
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
N 3420 594 3420 574 {lab=Q}
C {lab_pin.sym} 3420 574 0 1 {name=l83 sig_type=std_logic lab=Q}
N 3420 654 3420 674 {lab=K1}
C {lab_pin.sym} 3420 674 0 1 {name=l84 sig_type=std_logic lab=K1}
N 3380 624 3360 624 {lab=QBI}
C {lab_pin.sym} 3360 624 0 0 {name=l85 sig_type=std_logic lab=QBI}
N 3420 624 3440 624 {lab=VSS}
C {lab_pin.sym} 3440 624 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {keeper NMOS, minimum size, released by M27} 3470 599 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4020 104 0 0 {name=M21
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4040 74 4040 54 {lab=VDDP}
C {lab_pin.sym} 4040 54 0 1 {name=l87 sig_type=std_logic lab=VDDP}
N 4040 134 4040 154 {lab=N2}
C {lab_pin.sym} 4040 154 0 1 {name=l88 sig_type=std_logic lab=N2}
N 4000 104 3980 104 {lab=S1}
C {lab_pin.sym} 3980 104 0 0 {name=l89 sig_type=std_logic lab=S1}
N 4040 104 4060 104 {lab=VDDP}
C {lab_pin.sym} 4060 104 0 1 {name=l90 sig_type=std_logic lab=VDDP}
T {keeper QBI = NOR(S1, Q), minimum size} 4090 79 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4020 364 0 0 {name=M22
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4040 334 4040 314 {lab=N2}
C {lab_pin.sym} 4040 314 0 1 {name=l91 sig_type=std_logic lab=N2}
N 4040 394 4040 414 {lab=QBI}
C {lab_pin.sym} 4040 414 0 1 {name=l92 sig_type=std_logic lab=QBI}
N 4000 364 3980 364 {lab=Q}
C {lab_pin.sym} 3980 364 0 0 {name=l93 sig_type=std_logic lab=Q}
N 4040 364 4060 364 {lab=VDDP}
C {lab_pin.sym} 4060 364 0 1 {name=l94 sig_type=std_logic lab=VDDP}
T {keeper stack, second PMOS} 4090 339 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4640 364 0 0 {name=M26
L=0.18
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4660 334 4660 314 {lab=VDDP}
C {lab_pin.sym} 4660 314 0 1 {name=l95 sig_type=std_logic lab=VDDP}
N 4660 394 4660 414 {lab=QBI}
C {lab_pin.sym} 4660 414 0 1 {name=l96 sig_type=std_logic lab=QBI}
N 4620 364 4600 364 {lab=R0B}
C {lab_pin.sym} 4600 364 0 0 {name=l97 sig_type=std_logic lab=R0B}
N 4660 364 4680 364 {lab=VDDP}
C {lab_pin.sym} 4680 364 0 1 {name=l98 sig_type=std_logic lab=VDDP}
T {direct reset: R0B low pulls QBI high,
twin of M25} 4710 339 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 624 0 0 {name=M19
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
N 4040 594 4040 574 {lab=QBI}
C {lab_pin.sym} 4040 574 0 1 {name=l99 sig_type=std_logic lab=QBI}
N 4040 654 4040 674 {lab=VSS}
C {lab_pin.sym} 4040 674 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 4000 624 3980 624 {lab=S1}
C {lab_pin.sym} 3980 624 0 0 {name=l101 sig_type=std_logic lab=S1}
N 4040 624 4060 624 {lab=VSS}
C {lab_pin.sym} 4060 624 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {set: S1 pulls QBI low on a read of 1;
twin of M15} 4090 599 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4640 624 0 0 {name=M20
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
N 4660 594 4660 574 {lab=QBI}
C {lab_pin.sym} 4660 574 0 1 {name=l103 sig_type=std_logic lab=QBI}
N 4660 654 4660 674 {lab=K2}
C {lab_pin.sym} 4660 674 0 1 {name=l104 sig_type=std_logic lab=K2}
N 4620 624 4600 624 {lab=Q}
C {lab_pin.sym} 4600 624 0 0 {name=l105 sig_type=std_logic lab=Q}
N 4660 624 4680 624 {lab=VSS}
C {lab_pin.sym} 4680 624 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {keeper NMOS, minimum size, released by M28} 4710 599 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 884 0 0 {name=M27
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
N 3420 854 3420 834 {lab=K1}
C {lab_pin.sym} 3420 834 0 1 {name=l115 sig_type=std_logic lab=K1}
N 3420 914 3420 934 {lab=VSS}
C {lab_pin.sym} 3420 934 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 3380 884 3360 884 {lab=R1B}
C {lab_pin.sym} 3360 884 0 0 {name=l117 sig_type=std_logic lab=R1B}
N 3420 884 3440 884 {lab=VSS}
C {lab_pin.sym} 3440 884 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {release: R1B low opens the keeper M16, so M25
raises Q without a fight; minimum size} 3470 859 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4640 884 0 0 {name=M28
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
N 4660 854 4660 834 {lab=K2}
C {lab_pin.sym} 4660 834 0 1 {name=l119 sig_type=std_logic lab=K2}
N 4660 914 4660 934 {lab=VSS}
C {lab_pin.sym} 4660 934 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 4620 884 4600 884 {lab=R0B}
C {lab_pin.sym} 4600 884 0 0 {name=l121 sig_type=std_logic lab=R0B}
N 4660 884 4680 884 {lab=VSS}
C {lab_pin.sym} 4680 884 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {release of M20, twin of M27} 4710 859 0 0 0.2 0.2 {}
