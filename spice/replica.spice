* replica: dummy column that times sense enable and the end of a read wordline (VDDP domain)
* RWL follows WLEN (ctrl's RWLEN: reads only) through the same gates as a decoded wordline (NAND3, NOR2, two inverters)
* and the same load, so RBL starts to fall when a real wordline rises. RBL is a bitline's
* capacitance discharged by KR = 12 stacks of the cell's access and pull-down devices
* (a cell reads with 3 stacks): RBL falls 4x faster than a read bitline, so when it crosses
* the trip inverter (~0.45 VDD down) the read bitline has split by ~0.2 V, at every corner,
* since both are the same devices (design review R6, R8). RDONE goes high at the trip.
.subckt replica RBL WLEN PRE_B RDONE VDDP VSS
* replica wordline path, as row_decoder's gates
XP1 n1 WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 n1 VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 n1 VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 n1 WLEN m1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 m1 VDDP m2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 m2 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP4 m3 n1 VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP5 n2 VSS m3 VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 n2 VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 n3 n2 VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN6 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 RWL n3 VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN7 RWL n3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RWL load: a wordline is ~90 fF (16 cells x 6 access gates and the metal); the 12 stacks
* below bring ~9 fF of it, this estimate the rest
Crwl RWL VSS 80f
* RBL precharge, as a column's pull-up
XP8 RBL PRE_B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RBL load: a bitline is ~35 fF (48 access drains, 56 um of metal at 0.2 fF/um, the column's
* precharge, write driver and sense amplifier); the stacks below bring ~5 fF of it
Crbl RBL VSS 30f
* 12 read stacks: access 0.42/0.3 as the cell's N7..N12, pull-down 0.42/0.5 as its N1..N6, gate held on
XA1 RBL RWL s1 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 s1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 RBL RWL s2 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 s2 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 RBL RWL s3 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 s3 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA4 RBL RWL s4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4 s4 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA5 RBL RWL s5 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5 s5 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA6 RBL RWL s6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB6 s6 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA7 RBL RWL s7 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB7 s7 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA8 RBL RWL s8 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB8 s8 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA9 RBL RWL s9 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB9 s9 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA10 RBL RWL s10 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB10 s10 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA11 RBL RWL s11 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB11 s11 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA12 RBL RWL s12 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB12 s12 VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip inverter: PMOS at 2x NMOS puts the trip near VDD/2
XP9 RDONE RBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
