* ------------------------------------------------------------------------------
* replica: dummy column that fires sense enable and ends a read
* ------------------------------------------------------------------------------
* RBL is discharged by 16 stacks of the cell's own access and pull-down devices, so its
* fall tracks the cell current, and RDONE rises once RBL is below the trip inverter's
* threshold. RWL leads the selected wordline by ~180 ps, about the delay of the trip
* inverter and SAE's two stages, so the split at sense enable rests mostly on the stacks.
.subckt replica RBL WLEN WEL PRE_B RDONE VDDP VSS

* replica wordline: the rows' own gate and taper from WLEN, selected on reads (WEL = 0),
* then their driver at a quarter of its size into a quarter of a wordline's load. RWL
* therefore rises and falls with WLEN as every row's wordline does, and ends once the
* replica has tripped, so RBL is not discharged further than the trip needs
Xg WEL VSS WLEN rwlb VDDP VSS dec_row_gate
XP3 RWL rwlb VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.75 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XN3 RWL rwlb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RWL load: a quarter of a wordline (~120 fF: 16 drawn cells at 7.10 fF by cell_loads, the
* clamp's drain), less the stacks' own gates (~12 fF)
Crwl RWL VSS 18f

* RBL precharge, as a column's pull-up
XP8 RBL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RBL load sets the split at sense enable, with RWL's lead on the wordline and the trip
* logic. It tracks the drawn bitline (16 cells at 2.87 fF by cell_loads, ~60 fF with the
* periphery). With the re-sized stacks 88 fF gives 317 mV at ff and 446 mV at tt against the
* 228 mV bound, and 264 mV at ff, 1.62 V, 105 C; 80 fF gave 289 mV at ff but 224 mV at that
* crossing. With the old stacks (0.42/0.25 over 0.42/0.5) 80 fF gave 239 mV at ff
Crbl RBL VSS 88f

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

* trip inverter: the PMOS at four times the NMOS raises the trip point toward 0.6 VDD
XP9 RDONE RBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN9 RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica
