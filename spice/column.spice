* ============================================================================
* column: one bit of sccs_sram16x16, 16 SCCS cells and their periphery
* ============================================================================
* Rows 12-15 and the periphery are the drawn slice (column_slice), rows 0-11 drawn
* cells on the same bitlines. The cells sit on VDD (always on), the periphery on VDDP.
* Row k's storage nodes are ck_i1 .. ck_i6 for k < 12 and xslice.c(k-12)_i1 .. above
* (probe as v(x...xcolN.ck_i1) or v(x...xcolN.xslice.c3_i1)). Every wire is in the
* drawn cells: no estimated bitline metal.
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDEN SAE D Q VDD VDDP VSS

* ---- rows 12-15 and the periphery -------------------------------------------
Xslice WL12 WL13 WL14 WL15 PRE_B WDEN SAE D Q BL BLN VDD VDDP VSS column_slice

* ---- rows 0-11 ----------------------------------------------------------------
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
.ends column
