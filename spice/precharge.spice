* precharge: PMOS bitline pull-ups and equaliser for one column (VDDP domain)
* PRE_B low = precharge on. Restores a written bitline (full swing, ~60 fF: 16 drawn cells
* at 2.87 fF, the column's write driver and sense amplifier) to VDDP-50 mV in 2 ns at ss.
.subckt precharge BL BLN PRE_B VDDP
* pull-ups: W 0.84 um gives ~0.1 mA at ss, -40 C (83 uA in the skew_disturb bench), so a
* 60 fF line restores in well under the 2 ns budget; not wider, as PRE_B's load (16 columns)
* costs power every cycle (1.5 um took 0.45 pJ a cycle in ctrl's PRE_B drivers)
XM1 BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 BLN PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* equaliser: half the pull-up, it only shares charge between the two lines
XM3 BL PRE_B BLN VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
