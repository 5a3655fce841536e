* ============================================================================
* column_slice: four SCCS cells with their column's periphery
* ============================================================================
* The drawn slice (layout/column_slice.tcl). BL and BLN are ports so that the
* column adds its other twelve cells to the same bitlines.
.subckt column_slice WL0 WL1 WL2 WL3 PRE_B WDEN SAE D Q BL BLN VDD VDDP VSS

* ---- cells ------------------------------------------------------------------
Xc0 BL BLN WL0 VDD VSS c0_i1 c0_i2 c0_i3 c0_i4 c0_i5 c0_i6 sccs_cell
Xc1 BL BLN WL1 VDD VSS c1_i1 c1_i2 c1_i3 c1_i4 c1_i5 c1_i6 sccs_cell
Xc2 BL BLN WL2 VDD VSS c2_i1 c2_i2 c2_i3 c2_i4 c2_i5 c2_i6 sccs_cell
Xc3 BL BLN WL3 VDD VSS c3_i1 c3_i2 c3_i3 c3_i4 c3_i5 c3_i6 sccs_cell

* ---- periphery --------------------------------------------------------------
Xpre BL BLN PRE_B VDDP precharge
Xwd  BL BLN D WDEN VDDP VSS write_driver
Xsa  BL BLN SAE Q VDDP VSS sense_amp
.ends column_slice
