# ============================================================================
# pitch.tcl: column pitch and bitline tracks shared by the column's cells
# ============================================================================
# Every cell of the column is this wide; BL and BLN run through it on metal2
# at these centres, so cells and periphery abut with no jog.
set column_pitch  8.0
set bl_x          0.6
set bln_x         7.4
set bitline_width 0.3
