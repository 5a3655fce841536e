* ------------------------------------------------------------------------------
* row_decoder: 4-to-16 wordline decoder (VDDP domain)
* ------------------------------------------------------------------------------
* WLEN enters at the row driver, not at the predecoder, so a wordline ends two stages
* after WLEN falls: a read's wordline closes with sense enable, not a decoder delay later.
* Budget WLEN to WL 1.0 ns at ss (0.64 ns in the write bench). A wordline carries 16 cells
* x 6 access gates, ~96 um of metal and its clamp, ~76 fF.
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* address complements
Xi0 A0 a0b VDDP VSS dec_inv
Xi1 A1 a1b VDDP VSS dec_inv
Xi2 A2 a2b VDDP VSS dec_inv
Xi3 A3 a3b VDDP VSS dec_inv

* low predecoder, active low: pa[j] = !(A1A0 == j)
Xpa0 a1b a0b pa0 VDDP VSS dec_nand2
Xpa1 a1b A0 pa1 VDDP VSS dec_nand2
Xpa2 A1 a0b pa2 VDDP VSS dec_nand2
Xpa3 A1 A0 pa3 VDDP VSS dec_nand2

* high predecoder, active low: pb[k] = !(A3A2 == k)
Xpb0 a3b a2b pb0 VDDP VSS dec_nand2
Xpb1 a3b A2 pb1 VDDP VSS dec_nand2
Xpb2 A3 a2b pb2 VDDP VSS dec_nand2
Xpb3 A3 A2 pb3 VDDP VSS dec_nand2

* rows: WL[i] = (pa[i mod 4] NOR pb[i div 4]) AND WLEN
Xr0 pa0 pb0 WLEN WL0 VDDP VSS dec_row
Xr1 pa1 pb0 WLEN WL1 VDDP VSS dec_row
Xr2 pa2 pb0 WLEN WL2 VDDP VSS dec_row
Xr3 pa3 pb0 WLEN WL3 VDDP VSS dec_row
Xr4 pa0 pb1 WLEN WL4 VDDP VSS dec_row
Xr5 pa1 pb1 WLEN WL5 VDDP VSS dec_row
Xr6 pa2 pb1 WLEN WL6 VDDP VSS dec_row
Xr7 pa3 pb1 WLEN WL7 VDDP VSS dec_row
Xr8 pa0 pb2 WLEN WL8 VDDP VSS dec_row
Xr9 pa1 pb2 WLEN WL9 VDDP VSS dec_row
Xr10 pa2 pb2 WLEN WL10 VDDP VSS dec_row
Xr11 pa3 pb2 WLEN WL11 VDDP VSS dec_row
Xr12 pa0 pb3 WLEN WL12 VDDP VSS dec_row
Xr13 pa1 pb3 WLEN WL13 VDDP VSS dec_row
Xr14 pa2 pb3 WLEN WL14 VDDP VSS dec_row
Xr15 pa3 pb3 WLEN WL15 VDDP VSS dec_row
.ends row_decoder

* ---- gates of row_decoder -------------------------------------------------------

* one row: SEL = PA NOR PB, W = SEL NAND WLEN, WL = !W
.subckt dec_row PA PB WLEN WL VDDP VSS
XP1 m PA VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 sel PB m VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 sel PA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 sel PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WLEN gate: 16 rows load WLEN, so both its devices stay at 0.84 um. XP4 at 1.26 um
* closed the row faster but slowed WLEN's rise, and the split at ff fell to 111 mV
XP3 W sel VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 W WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 W sel n3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 n3 WLEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline driver: PMOS 2 um rises the wordline in ~0.2 ns at ss, and the clamp (3 um) still
* beats it. NMOS 4 um ends a read's wordline ~70 ps after sense enable at tt, because
* the cells keep discharging the bitline until WL is below their threshold (3 um left the
* low bitline ~90 mV lower)
XP5 WL W VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 WL W VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dec_row

.subckt dec_inv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dec_inv

* predecode gates drive four row NORs each (~8 fF)
.subckt dec_nand2 A B Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dec_nand2
