* ------------------------------------------------------------------------------
* row_decoder: 4-to-16 wordline decoder (VDDP domain)
* ------------------------------------------------------------------------------
* WLEN enters at the row gate, not at the predecoder, so a wordline ends four stages
* after WLEN falls: a read's wordline closes with sense enable, not a decoder delay later.
* Budget WLEN to WL 1.0 ns at ss. A wordline carries 16 drawn cells (7.10 fF each by
* cell_loads) and its clamp's drain, ~120 fF.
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

* one row: the select gate and its taper, then the wordline driver
.subckt dec_row PA PB WLEN WL VDDP VSS
Xg PA PB WLEN wlb VDDP VSS dec_row_gate
Xd wlb WL VDDP VSS dec_wl_driver
.ends dec_row

* wordline driver: PMOS 12 um rises the drawn wordline in a write in 0.20 ns 10-90% at tt,
* where a sharp edge cuts the write's contention in the cells (7 um: 0.31 ns, 2 um: 0.87
* ns). A write turns on all six access devices of each of its 16 cells, so the wordline
* carries ~170 fF then, against the 7.10 fF a cell that cell_loads measures with the
* bitlines high. The clamp is sized against this PMOS at fs, 1.98 V, 105 C. NMOS 6 um ends
* a read's wordline soon after sense enable, because the cells keep discharging the
* bitline until WL is below their threshold (4 um: 113 ps 90-10% against 78 ps)
.subckt dec_wl_driver WLB WL VDDP VSS
XP5 WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN5 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dec_wl_driver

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
