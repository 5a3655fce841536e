* The SCCS cell as signoff writes its extraction, after another cell, for the role finder's test.
.subckt precharge BL BLN PRE_B VDDP
X0 BL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 BLN PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 BL BLN 1e-16
.ends precharge
* sccs_cell, extracted by Magic
.subckt sccs_cell BL BLN WL VDD VSS I1 I2 I3 I4 I5 I6
X0 VSS I4 I3 VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2
X1 VDD I2 I5 VDD sky130_fd_pr__pfet_01v8 ad=0.32 pd=2.32 as=0.81 ps=4.81 w=2 l=0.2
X2 I2 I3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.81 pd=4.81 as=0.32 ps=2.32 w=2 l=0.2
X3 I4 I3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2
X4 I1 WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.85 as=0.154 ps=1.66 w=0.55 l=0.25
X5 BLN WL I2 VSS sky130_fd_pr__nfet_01v8 ad=0.154 pd=1.66 as=0.0825 ps=0.85 w=0.55 l=0.25
X6 BLN WL I6 VSS sky130_fd_pr__nfet_01v8 ad=0.154 pd=1.66 as=0.0825 ps=0.85 w=0.55 l=0.25
X7 I5 WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.85 as=0.154 ps=1.66 w=0.55 l=0.25
X8 I6 I1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.81 pd=4.81 as=0.32 ps=2.32 w=2 l=0.2
X9 VDD I6 I3 VDD sky130_fd_pr__pfet_01v8 ad=0.32 pd=2.32 as=0.81 ps=4.81 w=2 l=0.2
X10 VSS I2 I1 VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2
X11 VSS I6 I5 VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2
X12 I2 I1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26
+ w=0.42 l=1.2
X13 I6 I5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.26 as=0.0882 ps=1.26 w=0.42 l=1.2
X14 VDD I4 I1 VDD sky130_fd_pr__pfet_01v8 ad=0.32 pd=2.32 as=0.81 ps=4.81 w=2 l=0.2
X15 BLN WL I4 VSS sky130_fd_pr__nfet_01v8 ad=0.154 pd=1.66 as=0.0825 ps=0.85 w=0.55 l=0.25
X16 I3 WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.0825 pd=0.85 as=0.154 ps=1.66 w=0.55 l=0.25
X17 I4 I5 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.81 pd=4.81 as=0.32 ps=2.32 w=2 l=0.2
Cw0 BL BLN 9.2e-17
Cw1 BL I1 1.4e-16
Cw2 I1 I2 8.7e-16
Cw3 BLN WL 1.3e-16
Cw4 VSS WL 2.2e-15
Rfloat0 a_10_20# 0 1e15
.ends sccs_cell
