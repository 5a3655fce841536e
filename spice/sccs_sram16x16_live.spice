* sccs_sram16x16_live: sccs_sram16x16 for the corner benches (design review R10): column 15
* (the live column) is whole, columns 0-14 are column_stub, whose only transistor cell is on
* row 15 (the live row); the other cells are their capacitance. Same ports as the macro, and VDDP
* brought out so that a bench can collapse the gated rail as a long sleep would and
* measure its current.
* c_bl_cell: a stub cell's load on each bitline, passed to columns 0-14 (column_stub's
* c_bl_read_cell by default; a bench whose stub bitlines swing fully sets c_bl_full_cell).
* Supply pins: each block's is on its own 0 V source, so a bench can integrate the block's
* current, e.g. i(v.xtop.vctrl); the sources change nothing else. On VDD: Vcells (the cells
* of all 16 columns), Vseq (wake_seq), Vhdr (the header's VDD pin). Vhdrp carries the header's
* output onto VDDP, from which Vctrl, Vdec, Vrep and Vcol15 (the live column's slice
* periphery: precharge, write driver and sense amplifier on one pin) feed their blocks;
* columns 0-14 have theirs inside column_stub (Vpre, Vwd, Vsa).
.subckt sccs_sram16x16_live CLK PD WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VSS VDDP params: c_bl_cell={c_bl_read_cell}
* always-on: wake-up sequencer, header, wordline clamps (and the array, in the columns)
Vcells VDD vdd_cells 0
Vseq VDD vdd_seq 0
Vhdr VDD vdd_hdr 0
Vhdrp vddp_hdr VDDP 0
Xseq CLK PD READY en clamp_seq sleep vdd_seq VSS wake_seq
* CLAMP's buffer: the 16 clamps carry 256 um of gate, which wake_seq's flop raised in 3.8 ns at ss
Xclamp_buf clamp_seq VSS VSS vdd_seq vdd_seq clamp sky130_fd_sc_hd__buf_8
Xhdr vdd_hdr vddp_hdr sleep pd_header
Xcl0 WL0 clamp VSS wl_clamp
Xcl1 WL1 clamp VSS wl_clamp
Xcl2 WL2 clamp VSS wl_clamp
Xcl3 WL3 clamp VSS wl_clamp
Xcl4 WL4 clamp VSS wl_clamp
Xcl5 WL5 clamp VSS wl_clamp
Xcl6 WL6 clamp VSS wl_clamp
Xcl7 WL7 clamp VSS wl_clamp
Xcl8 WL8 clamp VSS wl_clamp
Xcl9 WL9 clamp VSS wl_clamp
Xcl10 WL10 clamp VSS wl_clamp
Xcl11 WL11 clamp VSS wl_clamp
Xcl12 WL12 clamp VSS wl_clamp
Xcl13 WL13 clamp VSS wl_clamp
Xcl14 WL14 clamp VSS wl_clamp
Xcl15 WL15 clamp VSS wl_clamp
* gated periphery on VDDP
Vctrl VDDP vddp_ctrl 0
Vdec VDDP vddp_dec 0
Vrep VDDP vddp_rep 0
Vcol15 VDDP vddp_col15 0
Xctrl CLK en clamp WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 rdone pre_b wlen wel wden sae al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vddp_ctrl VSS ctrl
Xdec al0 al1 al2 al3 wlen WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vddp_dec VSS row_decoder
Xrep rbl wlen wel pre_b rdone sae vddp_rep VSS replica
Xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl0 Q0 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl1 Q1 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl2 Q2 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl3 Q3 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl4 Q4 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl5 Q5 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl6 Q6 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl7 Q7 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl8 Q8 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl9 Q9 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl10 Q10 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl11 Q11 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl12 Q12 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl13 Q13 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl14 Q14 vdd_cells VDDP VSS column_stub c_bl_cell={c_bl_cell}
Xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl15 Q15 vdd_cells vddp_col15 VSS column
.ends
