# ============================================================================
# sccs_cell.tcl: the 18-transistor SCCS storage cell
# ============================================================================
# The cell is three columns, one for each exempt pair (I1/I2, I3/I4, I5/I6).
# A column's NMOS is split into two vertical strips: BL|N7|I1|N1|VSS from the
# bottom edge and VSS|N2|I2|N8|BLN down from the top edge, with the PMOS pair
# I1|P1|VDD|P2|I2 between them in the n-well. The top half is the bottom half
# turned 180 degrees about the cell's centre, so the BL contacts sit on the
# bottom edge and the BLN contacts on the top edge, each centred on the edge.
# Rows are mirrored about the horizontal axis (row 2j+1 is row 2j flipped),
# so vertical neighbours share their bitline contacts and connectors.
#
# The wordline runs on metal3, two tracks symmetric about mid-height: the
# lower one is tapped from both access-gate poly lines (WL), the upper one
# carries the partner row's wordline in the array. Only the exempt pairs
# recover from a double-node strike for both stored values, so the nodes of
# different columns never share a diffusion island, and their diffusions
# stay apart by at least the distance in scripts/cell_pairs.py (checked by
# scripts/separation.py).
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- floorplan -----------------------------------------------------------------
set height       $cell_height
set mid          [expr {$height / 2}]
set spacing      2.6      ;# column centres; sets the 1.35 um between PMOS strips
set columns      [list [expr {$column_pitch / 2 - $spacing}] [expr {$column_pitch / 2}] [expr {$column_pitch / 2 + $spacing}]]
set wire_dx      0.5      ;# node wires and PMOS drains, either side of a column
set gate_dx      0.25     ;# PMOS gates, either side of the VDD source
set escape_dx    0.86     ;# PMOS gate contacts, clear of the node wires
set access_w     0.55
set pulldown_w   0.42
set pmos_w       2.0

# bottom NMOS strip, from the BL contact on the edge: contact centres and gate spans
set strip_bottom -0.15
set strip_top    2.2
set bl_y         0
set node_y       0.54
set jog_y        0.64     ;# the access width reaches 0.25 past its gate
set vss_y        2.055
set rail_y       $cell_vss_y    ;# the VSS rail, 0.14 below the lowest node track
set n7_y         {0.14 0.39}
set n1_y         {0.715 1.915}
set n1_con_y     [expr {([lindex $n1_y 0] + [lindex $n1_y 1]) / 2}]

# PMOS: n+ to n-well 0.34, well around p+ 0.18
set pmos_bottom  [expr {$strip_top + 0.52}]
set escape_y     [expr {$pmos_bottom - 0.275}]

# wordline tap on a poly branch, away from the BL connector
set branch_x     2.8
set branch_y     0.95

# metal3 wordline tracks: keep them midway between the VSS and VDD rails, clear
# of the metal3 pads that the slice's supply straps land on the rails
set tap_y        $cell_wl_y
set partner_y    [expr {$height - $tap_y}]
set track_w      0.33

# metal1 node tracks: three levels below the VDD rail, two above
set levels       [list $escape_y 2.885 3.325 4.555 [expr {$height - $escape_y}]]
set node_level   [dict create 4 0 2 1 6 2 1 3 3 4 5 4]
set gated_pmos   [dict create 4 1 3 2 6 3 5 4 2 5 1 6]

# ---- turned drawing ------------------------------------------------------------
# Shapes are given in the bottom half's coordinates; with turn set they are
# drawn turned 180 degrees about the cell's centre, as the top half.
set turn 0
proc at {x y} {
    global turn column_pitch height
    if {!$turn} { return [list $x $y] }
    list [expr {$column_pitch - $x}] [expr {$height - $y}]
}
proc draw {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a b
    lassign [at $x2 $y2] c d
    rect $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
}

# ---- halves --------------------------------------------------------------------
set first [lindex $columns 0]
set last  [lindex $columns end]
foreach turn {0 1} {

    # VSS rail, bitline connector and the access-gate poly line
    draw metal1 0 [expr {$rail_y - 0.14}] $column_pitch [expr {$rail_y + 0.14}]
    draw metal1 [expr {$bl_x - 0.16}] [expr {$bl_y - 0.115}] [expr {$last + 0.145}] [expr {$bl_y + 0.115}]
    via1 {*}[at $bl_x $bl_y]
    draw poly [expr {$first - $access_w / 2 - 0.13}] [lindex $n7_y 0] \
        [expr {$last + $access_w / 2 + 0.13}] [lindex $n7_y 1]

    # wordline tap: poly branch up to a contact, stacked to metal2
    draw poly [expr {$branch_x - 0.135}] [lindex $n7_y 0] [expr {$branch_x + 0.135}] $branch_y
    pcon {*}[at $branch_x $branch_y]
    mcon {*}[at $branch_x $branch_y]
    via1 {*}[at $branch_x $branch_y]

    # body ties between two columns
    set tie_x [expr {$first + $spacing / 2}]
    lassign [at [expr {$tie_x - 0.4}] $rail_y] x y
    rect psubdiff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    li_cut psubdiffcont $x $y
    cut viali $x $y
    lassign [at $tie_x $mid] x y
    rect nsubdiff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    li_cut nsubdiffcont $x $y
    cut viali $x $y

    foreach c $columns {
        set left  [expr {$c - $wire_dx}]
        set right [expr {$c + $wire_dx}]

        # NMOS strip: access width up to the node contact, then the pull-down's
        draw ndiff [expr {$c - $access_w / 2}] $strip_bottom [expr {$c + $access_w / 2}] $jog_y
        draw ndiff [expr {$c - $pulldown_w / 2}] $jog_y [expr {$c + $pulldown_w / 2}] $strip_top
        foreach y [list $bl_y $node_y $vss_y] {
            li_cut ndiffc {*}[at $c $y]
        }
        cut viali {*}[at $c $bl_y]
        cut viali {*}[at $c $vss_y]
        draw locali [expr {$left - 0.085}] [expr {$node_y - 0.085}] $c [expr {$node_y + 0.085}]

        # pull-down gate, contacted on the far node's wire
        draw poly [expr {$c - $pulldown_w / 2 - 0.13}] [lindex $n1_y 0] [expr {$right + 0.135}] [lindex $n1_y 1]
        pcon {*}[at $right $n1_con_y]

        # PMOS lower half: drains on the node wires, VDD source in the middle
        draw pdiff [expr {$left - 0.125}] $pmos_bottom [expr {$right + 0.125}] $mid
        foreach x [list $left $c $right] {
            draw pdiffc [expr {$x - 0.085}] [expr {$pmos_bottom + 0.06}] [expr {$x + 0.085}] $mid
            draw locali [expr {$x - 0.085}] [expr {$pmos_bottom - 0.02}] [expr {$x + 0.085}] $mid
        }
        cut viali {*}[at $c $mid]

        # PMOS gates: the near one leaves below the drain wire to its contact
        draw poly [expr {$c - $gate_dx - 0.1}] [expr {$escape_y - 0.035}] [expr {$c - $gate_dx + 0.1}] $mid
        draw poly [expr {$c + $gate_dx - 0.1}] [expr {$pmos_bottom - 0.13}] [expr {$c + $gate_dx + 0.1}] $mid
        draw poly [expr {$c - $escape_dx}] [expr {$escape_y - 0.035}] [expr {$c - $gate_dx}] [expr {$escape_y + 0.165}]
        pcon {*}[at [expr {$c - $escape_dx}] $escape_y]

        # node wires: the near node from its contact, the far one from the pull-down gate
        draw locali [expr {$left - 0.085}] [expr {$node_y - 0.085}] [expr {$left + 0.085}] $mid
        draw locali [expr {$right - 0.085}] [expr {$n1_con_y - 0.165}] [expr {$right + 0.085}] $mid
    }
}
set turn 0

# ---- well, rails, straps and bitlines ------------------------------------------
rect nwell 0 [expr {$strip_top + 0.34}] $column_pitch [expr {$height - $strip_top - 0.34}]
rect metal1 0 [expr {$mid - 0.14}] $column_pitch [expr {$mid + 0.14}]
foreach x [list $bl_x $bln_x] {
    rect metal2 [expr {$x - $bitline_width / 2}] 0 [expr {$x + $bitline_width / 2}] $height
}

# The two VSS rails are joined on metal2 under the slice's VSS strap.
set strap_x [expr {$column_pitch / 2}]
rect metal2 [expr {$strap_x - 0.145}] [expr {$rail_y - 0.16}] [expr {$strap_x + 0.145}] [expr {$height - $rail_y + 0.16}]
foreach y [list $rail_y [expr {$height - $rail_y}]] {
    cut m2contact $strap_x $y 0.26
}

# ---- wordline tracks -----------------------------------------------------------
# Both risers land on the lower track. The upper track is left unlabelled: the
# slice joins it to the partner row's wordline.
foreach y [list $tap_y $partner_y] {
    rect metal3 0 [expr {$y - $track_w / 2}] $column_pitch [expr {$y + $track_w / 2}]
}
foreach {x y} [list $branch_x $branch_y [expr {$column_pitch - $branch_x}] [expr {$height - $branch_y}]] {
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $tap_y)}] [expr {$x + 0.1}] [expr {max($y, $tap_y)}]
    rect metal2 [expr {$x - 0.185}] [expr {$tap_y - 0.185}] [expr {$x + 0.185}] [expr {$tap_y + 0.185}]
    cut m3contact $x $tap_y 0.28
}

# ---- node tracks ---------------------------------------------------------------
# Each node runs on metal1 from its own wire to the PMOS gate it drives; a
# gate contact off its track's level reaches it on local interconnect.
proc node_x {node} {
    global columns wire_dx
    set c [lindex $columns [expr {($node - 1) / 2}]]
    expr {$node % 2 ? $c - $wire_dx : $c + $wire_dx}
}
proc gate_at {pmos} {
    global columns escape_dx escape_y height
    set c [lindex $columns [expr {($pmos - 1) / 2}]]
    if {$pmos % 2} { return [list [expr {$c - $escape_dx}] $escape_y] }
    list [expr {$c + $escape_dx}] [expr {$height - $escape_y}]
}
foreach node {1 2 3 4 5 6} {
    set y  [lindex $levels [dict get $node_level $node]]
    set x1 [node_x $node]
    lassign [gate_at [dict get $gated_pmos $node]] x2 y2
    rect locali [expr {$x2 - 0.085}] [expr {min($y, $y2) - 0.085}] [expr {$x2 + 0.085}] [expr {max($y, $y2) + 0.085}]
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
    WL  [list metal3 0 [expr {$tap_y - $track_w / 2}] $column_pitch [expr {$tap_y + $track_w / 2}]] \
    VDD [list metal1 0 [expr {$mid - 0.14}] $column_pitch [expr {$mid + 0.14}]] \
    VSS [list metal1 0 [expr {$rail_y - 0.14}] $column_pitch [expr {$rail_y + 0.14}]]]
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
