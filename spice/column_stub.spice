* column_stub: a column of sccs_sram16x16 for the array benches (scripts/gen_benches.py):
* the cell of row 15 (the live row) is transistors, the other 15 cells are their loads:
* on each bitline 3 access drains a cell, on each wordline 6 access gates a cell
* (design review R10: live row and live column as transistors, other cells as capacitance).
* The load values are the drawn cell's, extracted with its metal, from the bench cell_loads
* at tt: signoff sim signoff/sram.toml cell_loads --corner tt (ss and ff below).
* A bitline's load a cell depends on its swing (the access junctions' capacitance grows as
* their reverse bias falls), so there are two, and each bench picks the one for its swing
* through the subcircuit parameter c_bl_cell (default: the read's):
* - c_bl_read_cell: 2.86 fF on BL and 2.87 fF on BLN from VDD to VDD - 0.3 V (a read's
*   swing; cell_loads c_bl_cell_ff, c_bln_cell_ff; ss 2.98, ff 2.76 fF on BLN);
* - c_bl_full_cell: 3.02 fF on BL and 3.03 fF on BLN from VDD to 0 (a write's swing;
*   cell_loads c_bl_full_cell_ff, c_bln_full_cell_ff; ss 3.14, ff 2.90 fF on BLN).
* The wordline load, 7.10 fF a cell, is for a full edge with the bitlines high, as in a read
* (cell_loads c_wl_cell_ff). A write turns on all six access devices and loads the wordline
* more (a row driver that rose 16 x 7.10 fF in 0.20 ns took 0.31 ns on the write bench's
* real row 15), so rows 0-14 are light in the pattern bench's writes.
* The lone cell carries its whole bitline contact, which mirrored rows share, so the
* bitline loads here are slightly high.
* Each kind of periphery is on its own 0 V source from VDDP (Vpre, Vwd, Vsa), so a bench
* can integrate its current, e.g. i(v.xtop.xcol0.vpre); they change nothing else.
.param c_bl_read_cell=2.87f c_bl_full_cell=3.03f
.subckt column_stub WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDEN SAE D Q VDD VDDP VSS params: c_bl_cell={c_bl_read_cell}
.param c_wl_cell=7.10f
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
Vpre VDDP vddp_pre 0
Vwd VDDP vddp_wd 0
Vsa VDDP vddp_sa 0
Xpre BL BLN PRE_B vddp_pre precharge
Xwd BL BLN D WDEN vddp_wd VSS write_driver
Xsa BL BLN SAE Q vddp_sa VSS sense_amp
.ends
