* row_decoder: 4-to-16 wordline decoder of sccs_sram16x16 (VDDP domain)
* 2x (2-to-4 NAND predecode) + NOR2 + two inverters a row (the last is the wordline driver).
* WLEN enters the low predecoder (NAND3), so no wordline can rise while WLEN is low.
* Budget: WLEN to WL 1.0 ns at ss. A wordline carries 16 cells x 6 access gates plus
* ~96 um of metal: ~90 fF.
.subckt row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS
* address complements
Xi0 A0 a0b VDDP VSS dec_inv
Xi1 A1 a1b VDDP VSS dec_inv
Xi2 A2 a2b VDDP VSS dec_inv
Xi3 A3 a3b VDDP VSS dec_inv
* low predecoder, active low: pa[j] = !(WLEN & A1A0 == j)
Xpa0 WLEN a1b a0b pa0 VDDP VSS dec_nand3
Xpa1 WLEN a1b A0 pa1 VDDP VSS dec_nand3
Xpa2 WLEN A1 a0b pa2 VDDP VSS dec_nand3
Xpa3 WLEN A1 A0 pa3 VDDP VSS dec_nand3
* high predecoder, active low: pb[k] = !(A3A2 == k)
Xpb0 a3b a2b pb0 VDDP VSS dec_nand2
Xpb1 a3b A2 pb1 VDDP VSS dec_nand2
Xpb2 A3 a2b pb2 VDDP VSS dec_nand2
Xpb3 A3 A2 pb3 VDDP VSS dec_nand2
* rows: WL[i] = pa[i mod 4] NOR pb[i div 4], buffered twice
Xr0 pa0 pb0 wlb0 w0 WL0 VDDP VSS dec_row
Xr1 pa1 pb0 wlb1 w1 WL1 VDDP VSS dec_row
Xr2 pa2 pb0 wlb2 w2 WL2 VDDP VSS dec_row
Xr3 pa3 pb0 wlb3 w3 WL3 VDDP VSS dec_row
Xr4 pa0 pb1 wlb4 w4 WL4 VDDP VSS dec_row
Xr5 pa1 pb1 wlb5 w5 WL5 VDDP VSS dec_row
Xr6 pa2 pb1 wlb6 w6 WL6 VDDP VSS dec_row
Xr7 pa3 pb1 wlb7 w7 WL7 VDDP VSS dec_row
Xr8 pa0 pb2 wlb8 w8 WL8 VDDP VSS dec_row
Xr9 pa1 pb2 wlb9 w9 WL9 VDDP VSS dec_row
Xr10 pa2 pb2 wlb10 w10 WL10 VDDP VSS dec_row
Xr11 pa3 pb2 wlb11 w11 WL11 VDDP VSS dec_row
Xr12 pa0 pb3 wlb12 w12 WL12 VDDP VSS dec_row
Xr13 pa1 pb3 wlb13 w13 WL13 VDDP VSS dec_row
Xr14 pa2 pb3 wlb14 w14 WL14 VDDP VSS dec_row
Xr15 pa3 pb3 wlb15 w15 WL15 VDDP VSS dec_row
.ends

* one row: NOR2, inverter, wordline driver
.subckt dec_row PA PB WLB W WL VDDP VSS
XP1 m PA VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 WLB PB m VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 WLB PA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 WLB PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* (WLB is the NOR output, active high; W its complement)
XP3 W WLB VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 W WLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver into ~90 fF: PMOS 2 um gives a ~0.2 ns rise at ss; the clamp beats it when on
XP4 WL W VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 WL W VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt dec_inv A Y VDDP VSS
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
* predecode gates drive four row NORs each (~8 fF)
.subckt dec_nand2 A B Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
.subckt dec_nand3 A B C Y VDDP VSS
XP1 Y A VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 Y C VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 Y A m1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 m1 B m2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 m2 C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends
