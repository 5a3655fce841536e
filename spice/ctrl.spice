* ------------------------------------------------------------------------------
* ctrl: input latches, clock gate and self-timed access (VDDP domain)
* ------------------------------------------------------------------------------
* CLAMP (always-on, high in sleep and while VDDP ramps) is an asynchronous reset: the
* clock-gate latch is forced to 0, so GCLK, ACT, WLEN and WDEN are low and PRE_B is low
* (precharge on) whatever state the latches power up in; the precharged replica then
* holds SAE low.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt ctrl CLK EN CLAMP WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RDONE PRE_B WLEN WEL WDEN SAE AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ VDDP VSS

* latch clocks: CK follows CLK into the WE and A latches (~10 fF)
Xck1 CLK ckb VDDP VSS ctrl_inv2
Xck2 ckb ck VDDP VSS ctrl_inv2

* D latches' clock: transparent only while CLK is low and WE is high, so a read keeps
* DL and the write drivers' D inputs still whatever the bus does (DCKB = CK NOR !WE)
Xdwe WE web VDDP VSS ctrl_inv1
Xdck1 ck web dckb VDDP VSS ctrl_nor2
Xdck2 dckb dck VDDP VSS ctrl_inv2

* input latches, transparent while CLK is low
XlWE WE ck ckb WEL VDDP VSS ctrl_latch
XlA0 A0 ck ckb AL0 VDDP VSS ctrl_latch
XlA1 A1 ck ckb AL1 VDDP VSS ctrl_latch
XlA2 A2 ck ckb AL2 VDDP VSS ctrl_latch
XlA3 A3 ck ckb AL3 VDDP VSS ctrl_latch
XlD0 D0 dck dckb DL0 VDDP VSS ctrl_latch
XlD1 D1 dck dckb DL1 VDDP VSS ctrl_latch
XlD2 D2 dck dckb DL2 VDDP VSS ctrl_latch
XlD3 D3 dck dckb DL3 VDDP VSS ctrl_latch
XlD4 D4 dck dckb DL4 VDDP VSS ctrl_latch
XlD5 D5 dck dckb DL5 VDDP VSS ctrl_latch
XlD6 D6 dck dckb DL6 VDDP VSS ctrl_latch
XlD7 D7 dck dckb DL7 VDDP VSS ctrl_latch
XlD8 D8 dck dckb DL8 VDDP VSS ctrl_latch
XlD9 D9 dck dckb DL9 VDDP VSS ctrl_latch
XlD10 D10 dck dckb DL10 VDDP VSS ctrl_latch
XlD11 D11 dck dckb DL11 VDDP VSS ctrl_latch
XlD12 D12 dck dckb DL12 VDDP VSS ctrl_latch
XlD13 D13 dck dckb DL13 VDDP VSS ctrl_latch
XlD14 D14 dck dckb DL14 VDDP VSS ctrl_latch
XlD15 D15 dck dckb DL15 VDDP VSS ctrl_latch

* clock gate: enb -> X while CLK low; ENL = NOR(X, CLAMP) = EN & !CLAMP
Xen1 EN enb VDDP VSS ctrl_inv1
XgN1 enb ckb ix VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgP1 enb ck ix VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenl ix CLAMP enl VDDP VSS ctrl_nor2
Xenf enl ifb VDDP VSS ctrl_inv1
XgN2 ifb ck ix VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgP2 ifb ckb ix VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GCLKB = NAND(CLK, ENL)
Xgck CLK enl gclkb VDDP VSS ctrl_nand2

* DONEL: NOR SR latch, reset by GCLKB (GCLK low), set by DONE
Xdl1 gclkb donelb donel VDDP VSS ctrl_nor2
Xdl2 done donel donelb VDDP VSS ctrl_nor2
* ACT = GCLK & !DONEL = NOR(GCLKB, DONEL)
Xact gclkb donel act VDDP VSS ctrl_nor2

* PRE_B: 16 precharges (2.1 um of PMOS gate each) and the replica's, ~70 fF.
* It rises with ACT and falls two delay stages (~0.3 ns at tt) after it, once the row
* driver has taken the wordline down and WDEN is off: precharging while a write driver
* still pulls its bitline down, or while the row is still open, wasted ~0.2 pJ a column a
* write. Six stages were needed while the wordline closed through the whole decoder.
Xad1 act ad1 VDDP VSS ctrl_invd
Xad2 ad1 actd VDDP VSS ctrl_invd
Xpbn act actd pbn VDDP VSS ctrl_nor2
Xpb1 pbn pb1 VDDP VSS ctrl_inv2
Xpb2 pb1 pb2 VDDP VSS ctrl_inv4
Xpb3 pb2 PRE_B VDDP VSS ctrl_inv8

* ACTB = !ACT, for the enables below
Xacb act actb VDDP VSS ctrl_inv2

* WLEN = ACT & !RDONE: RDONE rises on reads only (the replica's row gate takes WEL), and
* the row gates take WLEN's fall, so every wordline and the replica's close together,
* five stages after RDONE
Xwl actb RDONE WLEN VDDP VSS ctrl_nor2x

* read DONE: SAE (from the replica) delayed by about the sense amplifier's resolve and
* latch time
Xrdd1 SAE rdd1 VDDP VSS ctrl_invd
Xrdd2 rdd1 rdd2 VDDP VSS ctrl_invd
Xrdd3 rdd2 rdd3 VDDP VSS ctrl_invd
Xrdd4 rdd3 doner VDDP VSS ctrl_invd

* write: WDEN = ACT & WE (16 write drivers, ~100 fF)
Xwa act WEL wab VDDP VSS ctrl_nand2
Xwd1 wab wd1 VDDP VSS ctrl_inv2
Xwd2 wd1 wd2 VDDP VSS ctrl_inv4
Xwd3 wd2 WDEN VDDP VSS ctrl_inv8
* write DONE: a chain of slow inverters, longer than the worst write (budget 1.5 ns
* for the cell, 3 ns locked from wordline rise) with the decoder's delay added
Xwc1 wd1 wc1 VDDP VSS ctrl_invd
Xwc2 wc1 wc2 VDDP VSS ctrl_invd
Xwc3 wc2 wc3 VDDP VSS ctrl_invd
Xwc4 wc3 wc4 VDDP VSS ctrl_invd
Xwc5 wc4 wc5 VDDP VSS ctrl_invd
Xwc6 wc5 wc6 VDDP VSS ctrl_invd
Xwc7 wc6 wc7 VDDP VSS ctrl_invd
Xwc8 wc7 wc8 VDDP VSS ctrl_invd
Xwc9 wc8 wc9 VDDP VSS ctrl_invd
Xwc10 wc9 wc10 VDDP VSS ctrl_invd
Xwc11 wc10 wc11 VDDP VSS ctrl_invd
Xwc12 wc11 donew VDDP VSS ctrl_invd
* DONE = doner | donew (both active high: an even number of inversions)
Xdn doner donew doneb VDDP VSS ctrl_nor2
Xdi doneb done VDDP VSS ctrl_inv1
.ends

* ---- gates of ctrl -----------------------------------------------------------
* minimum inverter: PMOS twice the NMOS for equal edges
.subckt ctrl_inv1 A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
.subckt ctrl_inv2 A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
.subckt ctrl_inv4 A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
* final drivers of PRE_B and WDEN: fan-out ~4 from inv4 into ~120 fF
.subckt ctrl_inv8 A Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XP2 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
* delay inverter: long channels (L = 0.5 um) set ~0.2 ns a stage with its own load;
* the delay tracks the logic's corner, as the write and sense timing need
.subckt ctrl_invd A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
* two-input NAND: series NMOS doubled
.subckt ctrl_nand2 A B Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
* two-input NOR: series PMOS at four times the NMOS
.subckt ctrl_nor2 A B Y VDDP VSS
XP1 m A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 Y B m VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
* WLEN's driver: 16 row gates and the replica's (~28 um of gate, ~50 fF). The 4 um NMOS
* take WLEN down at the trip: every 10 ps there costs ~25 mV of low-bitline swing. The
* series PMOS raise it with ACT
.subckt ctrl_nor2x A B Y VDDP VSS
XP1 m A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XP2 Y B m VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
* static latch, transparent while CK is low. The input D comes from the always-on side and
* must meet only a gate: on a transmission gate's diffusion it would forward-bias the PMOS
* drain into the n-well (VDDP) and back-power the collapsed periphery from the bus. So D
* enters through an inverter (dn = !D), then the TG, two inverters and the feedback TG;
* Q = !x = D.
.subckt ctrl_latch D CK CKB Q VDDP VSS
Xin D dn VDDP VSS ctrl_inv1
XN1 dn CKB x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 dn CK x VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1 x xb VDDP VSS ctrl_inv1
Xi2 xb f VDDP VSS ctrl_inv1
XN2 f CK x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 f CKB x VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo x Q VDDP VSS ctrl_inv1
.ends
