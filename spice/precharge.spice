* precharge: PMOS bitline pull-ups and equaliser for one column (VDDP domain)
* PRE_B low = precharge on. Restores a written bitline (full swing, ~50 fF)
* to VDDP-50 mV in 2 ns at ss.
.subckt precharge BL BLN PRE_B VDDP
* pull-ups: W 1.5 um each gives ~0.35 mA at ss, 50 fF x 1.6 V / 0.35 mA ~ 0.25 ns
* (several tau within the 2 ns budget); L minimum for speed
XM1 BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 BLN PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* equaliser: half the pull-up, it only shares charge between the two lines
XM3 BL PRE_B BLN VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
