* Port lines only, in the kit's order (supplies in the middle), for the converter's test.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
