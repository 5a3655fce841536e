* column: one bit of sccs_sram16x16: 16 SCCS cells on a bitline pair, with its precharge,
* write driver and sense amplifier. The cells sit on VDD (always on); the periphery on VDDP.
* Cell k's storage nodes are ck_i1 .. ck_i6 (probe as v(x...xcolN.ck_i1)).
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDEN SAE D Q VDD VDDP VSS
Xc0 BL BLN WL0 VDD VSS c0_i1 c0_i2 c0_i3 c0_i4 c0_i5 c0_i6 sccs_cell
Xc1 BL BLN WL1 VDD VSS c1_i1 c1_i2 c1_i3 c1_i4 c1_i5 c1_i6 sccs_cell
Xc2 BL BLN WL2 VDD VSS c2_i1 c2_i2 c2_i3 c2_i4 c2_i5 c2_i6 sccs_cell
Xc3 BL BLN WL3 VDD VSS c3_i1 c3_i2 c3_i3 c3_i4 c3_i5 c3_i6 sccs_cell
Xc4 BL BLN WL4 VDD VSS c4_i1 c4_i2 c4_i3 c4_i4 c4_i5 c4_i6 sccs_cell
Xc5 BL BLN WL5 VDD VSS c5_i1 c5_i2 c5_i3 c5_i4 c5_i5 c5_i6 sccs_cell
Xc6 BL BLN WL6 VDD VSS c6_i1 c6_i2 c6_i3 c6_i4 c6_i5 c6_i6 sccs_cell
Xc7 BL BLN WL7 VDD VSS c7_i1 c7_i2 c7_i3 c7_i4 c7_i5 c7_i6 sccs_cell
Xc8 BL BLN WL8 VDD VSS c8_i1 c8_i2 c8_i3 c8_i4 c8_i5 c8_i6 sccs_cell
Xc9 BL BLN WL9 VDD VSS c9_i1 c9_i2 c9_i3 c9_i4 c9_i5 c9_i6 sccs_cell
Xc10 BL BLN WL10 VDD VSS c10_i1 c10_i2 c10_i3 c10_i4 c10_i5 c10_i6 sccs_cell
Xc11 BL BLN WL11 VDD VSS c11_i1 c11_i2 c11_i3 c11_i4 c11_i5 c11_i6 sccs_cell
Xc12 BL BLN WL12 VDD VSS c12_i1 c12_i2 c12_i3 c12_i4 c12_i5 c12_i6 sccs_cell
Xc13 BL BLN WL13 VDD VSS c13_i1 c13_i2 c13_i3 c13_i4 c13_i5 c13_i6 sccs_cell
Xc14 BL BLN WL14 VDD VSS c14_i1 c14_i2 c14_i3 c14_i4 c14_i5 c14_i6 sccs_cell
Xc15 BL BLN WL15 VDD VSS c15_i1 c15_i2 c15_i3 c15_i4 c15_i5 c15_i6 sccs_cell
Xpre BL BLN PRE_B VDDP precharge
Xwd BL BLN D WDEN VDDP VSS write_driver
Xsa BL BLN SAE Q VDDP VSS sense_amp
* bitline metal until the column is drawn: 16 cells x 3.5 um pitch x 0.2 fF/um
Cwbl BL VSS 11f
Cwbln BLN VSS 11f
.ends
