# ============================================================================
# pitch.tcl: column pitch, bitline tracks and the cell's row
# ============================================================================
# Every cell of the column is this wide; BL and BLN run through it on metal2
# at these centres, so cells and periphery abut with no jog.
set column_pitch  8.0
set bl_x          0.6
set bln_x         7.4
set bitline_width 0.3

# The cell's row, which the slice stacks and joins: its height, its lower VSS
# rail and its tapped wordline track. The upper rail and the partner track are
# their images about mid-height, where the VDD rail runs.
set cell_height   7.44   ;# two NMOS strips of 2.2, two n+ to p+ gaps of 0.52, the PMOS
set cell_vss_y    2.05
set cell_wl_y     2.885
