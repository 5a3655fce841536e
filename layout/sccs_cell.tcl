# ============================================================================
# sccs_cell.tcl: the 18-transistor SCCS storage cell
# ============================================================================
# The cell is three columns, one for each exempt pair (I1/I2, I3/I4, I5/I6):
# a vertical NMOS strip BL|N7|I1|N1|VSS|N2|I2|N8|BLN below a PMOS strip
# I1|P1|VDD|P2|I2 in the n-well. Only these pairs recover from a double-node
# strike for both stored values, so the nodes of different columns never
# share a diffusion island, and their diffusions stay apart by at least the
# distance in scripts/cell_pairs.py (checked by scripts/separation.py).
# Cells stack in a column by translation, with no mirroring.
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- floorplan -----------------------------------------------------------------
set height     9.45
set spacing    2.7      ;# column centres; sets the 1.17 um between PMOS strips
set columns    [list [expr {$column_pitch / 2 - $spacing}] [expr {$column_pitch / 2}] [expr {$column_pitch / 2 + $spacing}]]
set wire_dx    0.62     ;# node wires and PMOS drains, either side of a column
set gate_dx    0.26     ;# PMOS gates, either side of the VDD source
set nmos_w     0.42     ;# every NMOS, the strip's width
set pmos_w     2.7

# NMOS strip, bottom to top: contact centres and gate spans
set nmos_bottom  0.605
set nmos_top     3.815
set contact_y    [dict create bl 0.75 a 1.38 vss 2.21 b 3.04 bln 3.67]
set n7_y         {0.94 1.19}
set n1_y         {1.545 2.045}
set n2_y         {2.375 2.875}
set n8_y         {3.23 3.48}

set pmos_bottom  4.4
set pmos_top     [expr {$pmos_bottom + $pmos_w}]
set gate_cut_y   7.45

# rails and tracks: centres, 0.28 um tall rails
set wl_y         0.24
set vss_y        [dict get $contact_y vss]
set vdd_y        5.75
set track_y      [list 7.75 8.12 8.49 8.86 9.23]

# the track of each node, and the PMOS it gates (P1 gated by I4 and so on)
set node_track   [dict create 3 0 5 0 4 1 6 2 1 3 2 4]
set gated_pmos   [dict create 4 1 3 2 6 3 5 4 2 5 1 6]

# ---- rails and bitlines --------------------------------------------------------
foreach y [list $wl_y $vss_y $vdd_y] {
    rect metal1 0 [expr {$y - 0.14}] $column_pitch [expr {$y + 0.14}]
}
foreach x [list $bl_x $bln_x] {
    rect metal2 [expr {$x - $bitline_width / 2}] 0 [expr {$x + $bitline_width / 2}] $height
}

# bitline connectors on metal1, to the metal2 stripes
set first [lindex $columns 0]
set last  [lindex $columns end]
rect metal1 [expr {$bl_x - 0.16}] [expr {[dict get $contact_y bl] - 0.15}] \
    [expr {$last + 0.115}] [expr {[dict get $contact_y bl] + 0.15}]
rect metal1 [expr {$first - 0.115}] [expr {[dict get $contact_y bln] - 0.15}] \
    [expr {$bln_x + 0.16}] [expr {[dict get $contact_y bln] + 0.15}]
cut via1 $bl_x  [dict get $contact_y bl] 0.26
cut via1 $bln_x [dict get $contact_y bln] 0.26

# ---- wordline poly -------------------------------------------------------------
# N7, N9, N11 and N8, N10, N12 each share one poly line across the columns,
# joined at the left edge and tied to the metal1 wordline there.
set wl_x 0.21
rect poly [expr {$wl_x - 0.09}] [expr {$wl_y - 0.165}] [expr {$wl_x + 0.09}] [lindex $n8_y 1]
foreach span [list $n7_y $n8_y] {
    rect poly [expr {$wl_x - 0.09}] [lindex $span 0] [expr {$last + 0.34}] [lindex $span 1]
}
pcon $wl_x $wl_y
cut viali $wl_x $wl_y

# ---- body ties -----------------------------------------------------------------
set tie_x [expr {([lindex $columns 0] + [lindex $columns 1]) / 2}]
rect psubdiff [expr {$tie_x - 0.205}] [expr {$vss_y - 0.205}] [expr {$tie_x + 0.205}] [expr {$vss_y + 0.205}]
li_cut psubdiffcont $tie_x $vss_y
cut viali $tie_x $vss_y
rect nwell 0 [expr {$pmos_bottom - 0.2}] $column_pitch [expr {$pmos_top + 0.3}]
rect nsubdiff [expr {$tie_x - 0.205}] [expr {$vdd_y - 0.205}] [expr {$tie_x + 0.205}] [expr {$vdd_y + 0.205}]
li_cut nsubdiffcont $tie_x $vdd_y
cut viali $tie_x $vdd_y

# ---- columns -------------------------------------------------------------------
set k 0
foreach c $columns {
    incr k
    set a [expr {2 * $k - 1}]
    set b [expr {2 * $k}]
    set left  [expr {$c - $wire_dx}]
    set right [expr {$c + $wire_dx}]

    # NMOS strip
    rect ndiff [expr {$c - $nmos_w / 2}] $nmos_bottom [expr {$c + $nmos_w / 2}] $nmos_top
    dict for {name y} $contact_y {
        cut ndiffc $c $y
        rect locali [expr {$c - 0.165}] [expr {$y - 0.085}] [expr {$c + 0.165}] [expr {$y + 0.085}]
    }
    foreach name {bl vss bln} { cut viali $c [dict get $contact_y $name] }

    # pull-downs, cross-coupled on local interconnect
    rect poly [expr {$c - 0.34}] [lindex $n1_y 0] [expr {$right + 0.135}] [lindex $n1_y 1]
    pcon $right [expr {([lindex $n1_y 0] + [lindex $n1_y 1]) / 2}]
    rect poly [expr {$left - 0.135}] [lindex $n2_y 0] [expr {$c + 0.34}] [lindex $n2_y 1]
    pcon $left [expr {([lindex $n2_y 0] + [lindex $n2_y 1]) / 2}]
    set ya [dict get $contact_y a]
    set yb [dict get $contact_y b]
    rect locali [expr {$left - 0.085}] [expr {$ya - 0.085}] $c [expr {$ya + 0.085}]
    rect locali $c [expr {$yb - 0.085}] [expr {$right + 0.085}] [expr {$yb + 0.085}]

    # PMOS strip: drains on the node wires, VDD source in the middle
    rect pdiff [expr {$c - $wire_dx - 0.145}] $pmos_bottom [expr {$c + $wire_dx + 0.145}] $pmos_top
    foreach x [list $left $right] {
        rect pdiffc [expr {$x - 0.085}] [expr {$pmos_bottom + 0.06}] [expr {$x + 0.085}] [expr {$pmos_top - 0.06}]
    }
    rect pdiffc [expr {$c - 0.085}] [expr {$pmos_bottom + 0.06}] [expr {$c + 0.085}] [expr {$vdd_y + 0.6}]
    rect locali [expr {$c - 0.085}] [expr {$pmos_bottom - 0.02}] [expr {$c + 0.085}] [expr {$vdd_y + 0.68}]
    cut viali $c $vdd_y
    foreach x [list [expr {$c - $gate_dx}] [expr {$c + $gate_dx}]] {
        rect poly [expr {$x - 0.1}] [expr {$pmos_bottom - 0.13}] [expr {$x + 0.1}] $gate_cut_y
        pcon $x $gate_cut_y
    }

    # node wires from the NMOS contacts up through the PMOS drains to the tracks
    rect locali [expr {$left - 0.085}] [expr {$ya - 0.085}] [expr {$left + 0.085}] \
        [expr {[lindex $track_y [dict get $node_track $a]] + 0.085}]
    rect locali [expr {$right - 0.085}] [expr {[lindex $n1_y 0] + 0.085}] [expr {$right + 0.085}] \
        [expr {[lindex $track_y [dict get $node_track $b]] + 0.085}]
}

# ---- node tracks ---------------------------------------------------------------
# Each node runs on metal1 from its own wire to the PMOS gate it drives.
proc node_x {node} {
    global columns wire_dx
    set c [lindex $columns [expr {($node - 1) / 2}]]
    expr {$node % 2 ? $c - $wire_dx : $c + $wire_dx}
}
proc gate_x {pmos} {
    global columns gate_dx
    set c [lindex $columns [expr {($pmos - 1) / 2}]]
    expr {$pmos % 2 ? $c - $gate_dx : $c + $gate_dx}
}
foreach node {1 2 3 4 5 6} {
    set y  [lindex $track_y [dict get $node_track $node]]
    set x1 [node_x $node]
    set x2 [gate_x [dict get $gated_pmos $node]]
    rect locali [expr {$x2 - 0.085}] $gate_cut_y [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    cut viali $x1 $y
    cut viali $x2 $y
    set track [list [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]]
    rect metal1 {*}$track
    dict set node_tracks I$node [list metal1 {*}$track]
}

# ---- ports ---------------------------------------------------------------------
set ports [list \
    BL  [list metal2 [expr {$bl_x - $bitline_width / 2}] 0 [expr {$bl_x + $bitline_width / 2}] $height] \
    BLN [list metal2 [expr {$bln_x - $bitline_width / 2}] 0 [expr {$bln_x + $bitline_width / 2}] $height] \
    WL  [list metal1 0 [expr {$wl_y - 0.14}] $column_pitch [expr {$wl_y + 0.14}]] \
    VDD [list metal1 0 [expr {$vdd_y - 0.14}] $column_pitch [expr {$vdd_y + 0.14}]] \
    VSS [list metal1 0 [expr {$vss_y - 0.14}] $column_pitch [expr {$vss_y + 0.14}]]]
lappend ports {*}$node_tracks
set order 0
foreach {name shape} $ports {
    incr order
    lassign $shape layer x1 y1 x2 y2
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $order
}

# ---- checks and output -----------------------------------------------------------
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc_errors = [drc listall count total]"
foreach item [drc listall why] { puts "drc: $item" }
writeall force sccs_cell
gds write sccs_cell
