* column_stub: a column of sccs_sram16x16 for the pattern, wake, leak and power benches:
* the cell of row 15 (the live row) is transistors, the other 15 cells are their loads:
* on each bitline 3 access drains a cell, on each wordline 6 access gates a cell
* (design review R10: live row and live column as transistors, other cells as capacitance).
* The load values are the drawn cell's, extracted with its metal, from the bench cell_loads
* at tt (2.86 fF on BL and 2.87 fF on BLN for a 0.3 V swing, 7.10 fF on the wordline for a
* full edge; ss and ff within 4%): signoff sim signoff/sram.toml cell_loads --corner tt.
* The lone cell carries its whole bitline contact, which mirrored rows share, so the
* bitline loads here are slightly high.
.subckt column_stub WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDEN SAE D Q VDD VDDP VSS
.param c_bl_cell=2.87f c_wl_cell=7.10f
Xc15 BL BLN WL15 VDD VSS c15_i1 c15_i2 c15_i3 c15_i4 c15_i5 c15_i6 sccs_cell
Cbl BL VSS {15*c_bl_cell}
Cbln BLN VSS {15*c_bl_cell}
Cwl0 WL0 VSS {c_wl_cell}
Cwl1 WL1 VSS {c_wl_cell}
Cwl2 WL2 VSS {c_wl_cell}
Cwl3 WL3 VSS {c_wl_cell}
Cwl4 WL4 VSS {c_wl_cell}
Cwl5 WL5 VSS {c_wl_cell}
Cwl6 WL6 VSS {c_wl_cell}
Cwl7 WL7 VSS {c_wl_cell}
Cwl8 WL8 VSS {c_wl_cell}
Cwl9 WL9 VSS {c_wl_cell}
Cwl10 WL10 VSS {c_wl_cell}
Cwl11 WL11 VSS {c_wl_cell}
Cwl12 WL12 VSS {c_wl_cell}
Cwl13 WL13 VSS {c_wl_cell}
Cwl14 WL14 VSS {c_wl_cell}
Xpre BL BLN PRE_B VDDP precharge
Xwd BL BLN D WDEN VDDP VSS write_driver
Xsa BL BLN SAE Q VDDP VSS sense_amp
.ends
