* ------------------------------------------------------------------------------
* replica: dummy column that fires sense enable and ends a read
* ------------------------------------------------------------------------------
* RBL is discharged by 16 stacks of the cell's own access and pull-down devices, so its
* fall tracks the cell current. SAE is one stage from RBL: the 16 sense amplifiers fire
* as RBL crosses the SAE driver's threshold, with no logic delay after the trip. RDONE,
* from a small inverter on the same line, ends the wordlines through ctrl's WLEN.
.subckt replica RBL WLEN WEL PRE_B RDONE SAE VDDP VSS

* replica wordline: the rows' own gate and taper from WLEN, selected on reads (WEL = 0),
* then their driver at a quarter of its size into a quarter of a wordline's load. RWL
* therefore rises and falls with WLEN as every row's wordline does. It ends, with the
* rows', about 250 ps after RDONE, by when RBL has reached ground
Xg WEL VSS WLEN rwlb VDDP VSS dec_row_gate
XP3 RWL rwlb VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN3 RWL rwlb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* RWL load: a quarter of a wordline (~120 fF: 16 drawn cells at 7.10 fF by cell_loads, the
* clamp's drain), less the stacks' own gates (~12 fF)
Crwl RWL VSS 18f

* RBL precharge, as a column's pull-up: three times this width did not lower the
* replica's energy a read (0.87 against 0.85 pJ at tt)
XP8 RBL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RBL load sets the split at sense enable with the stacks: RBL is the stacks' junctions, the
* two trip inverters' gates and this capacitor, ~30 fF
Crbl RBL VSS 4f

* read stacks: access 0.55/0.25 as the cell's N7..N12, pull-down 0.42/1.2 as its N1..N6
XA1 RBL RWL s1 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB1 s1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 RBL RWL s2 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB2 s2 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 RBL RWL s3 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB3 s3 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA4 RBL RWL s4 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB4 s4 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA5 RBL RWL s5 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB5 s5 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA6 RBL RWL s6 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB6 s6 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA7 RBL RWL s7 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB7 s7 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA8 RBL RWL s8 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB8 s8 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA9 RBL RWL s9 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB9 s9 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA10 RBL RWL s10 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB10 s10 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA11 RBL RWL s11 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB11 s11 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA12 RBL RWL s12 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB12 s12 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA13 RBL RWL s13 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB13 s13 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA14 RBL RWL s14 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB14 s14 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA15 RBL RWL s15 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB15 s15 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA16 RBL RWL s16 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XB16 s16 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE driver: 16 sense amplifiers and the line, ~80 fF. The PMOS at four times the NMOS
* raises the trip point toward 0.6 VDD, so SAE fires early on RBL's fall
XP9 SAE RBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN9 SAE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RDONE: light, so it trips ahead of SAE's slower edge and the wordlines end sooner
XP10 RDONE RBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN10 RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica
