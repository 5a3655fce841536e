* ------------------------------------------------------------------------------
* dec_row_gate: a wordline's select gate and taper (VDDP domain)
* ------------------------------------------------------------------------------
* SEL = PA NOR PB, W = SEL NAND WLEN, WLB = W through two inverters. The replica copies
* this gate, so its wordline follows WLEN's edges as the rows' do
.subckt dec_row_gate PA PB WLEN WLB VDDP VSS
XP1 m PA VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 sel PB m VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 sel PA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 sel PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WLEN gate: 17 gates load WLEN (16 rows and the replica), so both its devices stay at
* 0.84 um; the taper below, not this gate, drives the wordline driver. XP4 at 1.26 um
* slowed WLEN's rise and cost split at ff
XP3 W sel VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 W WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 W sel n3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 n3 WLEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* taper: fan-out about 3 a stage into the driver's 18 um of gate. Driven straight from
* the NAND, a 2 um driver took 0.87 ns 10-90% on the wordline. XN6 and XP7 are skewed for
* the wordline's fall, which ends a read: with the 7 um driver, WLEN to WL fall took 191 ps
* at tt with XN6 at 1.26 um and XP7 at 5 um against 230 ps at 0.64 and 3.36 um, for 35 ps
* more on the rise, which the replica tracks
XP6 x W VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN6 x W VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP7 WLB x VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XN7 WLB x VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends dec_row_gate
