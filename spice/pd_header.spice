* pd_header: PMOS power-down header of the periphery (always-on VDD to gated VDDP).
* SLEEP = 1 turns it off (design-review R1: the net is SLEEP, not SLEEP_B).
* Budget: VDDP to 95% in 8 ns from 0 V into ~2.8 pF (5 pC); IR drop <= 50 mV at
* the average active current; off leakage at ff, 1.98 V, 105 C well under 1 uA.
*
* Size: 16 fingers x W=10 um = 160 um, L=0.18 um.
* - W: the pfet gives ~9.9 uA/um at 50 mV Vds at ss (1.62 V, -40 C), so 160 um is
*   ~30 ohm: 16 mV at 0.5 mA (2.5x the 0.19 mA of the 0.35 mW active ceiling) and
*   ~0.1 V at a 3 mA access peak held for a whole ns; VDDP's own 2.8 pF takes the rest.
* - L: 0.18 um, not 0.15: at ff 105 C the pfet leaks 92 nA/um at L=0.15 and
*   0.46 nA/um at L=0.18, so the off header leaks ~75 nA instead of ~15 uA.
* - Ramp: the fingers could give ~25 mA, far above the 0.6 mA that 5 pC in 8 ns needs;
*   wake_seq's and2_1 into this gate (~0.35 pF) sets the ramp (0.5-1.2 ns) and holds
*   the inrush on the always-on VDD to ~13.5 mA at ff (25 mA from an and2_4).
* Separate fingers (ad=as=W*0.29, pd=ps=2*(W+0.29)) match a finger layout with
* unshared diffusion, the pessimistic junction load on VDDP.
.subckt pd_header VDD VDDP SLEEP
XM1 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM3 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM4 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM5 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM6 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM7 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM8 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM9 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM10 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM11 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM12 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM13 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM14 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM15 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM16 VDDP SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends pd_header
