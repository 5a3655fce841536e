# ============================================================================
# column_slice.tcl: four SCCS cells above their column's periphery
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- floorplan ---------------------------------------------------------------
# Bottom to top: sense amplifier, write driver, precharge, then the cells.
# Rows 1 and 3 are flipped about the horizontal axis, so each pair of rows
# shares its BLN contacts and rows 1 and 2 share their BL contacts.
set y_sa   0
set y_wd   13.65
set y_pre  24.65
set y_cell 28.25
place sense_amp    xsa  0 $y_sa
place write_driver xwd  0 $y_wd
place precharge    xpre 0 $y_pre
for {set k 0} {$k < 4} {incr k} {
    set y0 [expr {$y_cell + $k * $cell_height}]
    if {$k % 2} {
        box values 0 $y0 0 $y0
        getcell sccs_cell v child 0 0 parent 0 [expr {$y0 + $cell_height}]
        identify xc$k
    } else {
        place sccs_cell xc$k 0 $y0
    }
}
set top [expr {$y_cell + 4 * $cell_height}]

# A height in a cell's own frame, placed in row k (flipped in odd rows).
proc row_y {k y} {
    global y_cell cell_height
    set y0 [expr {$y_cell + $k * $cell_height}]
    expr {$k % 2 ? $y0 + $cell_height - $y : $y0 + $y}
}

# ---- storage nodes -----------------------------------------------------------
# A plain label on each cell's I1..I6 track names the node (c0_i1 .. c3_i6) in
# the extracted netlist, so a testbench can set it by .ic. The tracks are read
# from the port labels in sccs_cell.mag, because findlabel needs a window.
proc label_boxes {cell names} {
    set file [open $cell.mag]
    set lines [split [read $file] "\n"]
    close $file
    set scale 0.01
    set boxes {}
    foreach line $lines {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        }
        if {[lindex $line 0] eq "flabel" && [lindex $line end] in $names} {
            dict set boxes [lindex $line end] [lmap v [lrange $line 2 5] {expr {$v * $scale}}]
        }
    }
    return $boxes
}

set node_names {I1 I2 I3 I4 I5 I6}
set node_boxes [label_boxes sccs_cell $node_names]
for {set k 0} {$k < 4} {incr k} {
    foreach name $node_names {
        lassign [dict get $node_boxes $name] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set ya [row_y $k $y1]
        set yb [row_y $k $y2]
        name_net c${k}_[string tolower $name] metal1 \
            [expr {$xc - 0.1}] [expr {min($ya, $yb)}] [expr {$xc + 0.1}] [expr {max($ya, $yb)}]
    }
}

# ---- wordlines ---------------------------------------------------------------
# Each cell taps its lower metal3 track; the upper one carries the partner
# row's wordline. Metal4 jumpers join each wordline's two tracks, so no track
# floats. Heights below are in a cell's own frame.
set tap_y      $cell_wl_y
set partner_y  [expr {$cell_height - $cell_wl_y}]
set vdd_y      [expr {$cell_height / 2}]
set vss_y      [list $cell_vss_y [expr {$cell_height - $cell_vss_y}]]

# The metal3 pad is 0.5 um square, the least area of a lone pad (met3.6).
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 $x $y 0.32
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

foreach {k partner x} {0 1 0.6 1 0 1.4 2 3 0.6 3 2 1.4} {
    set y1 [row_y $k $tap_y]
    set y2 [row_y $partner $partner_y]
    via3 $x $y1
    via3 $x $y2
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# ---- supply straps on metal4 -------------------------------------------------
# Every cell's VDD rail, both VSS rails of every cell with those of the write
# driver and the sense amplifier, and the three VDDP rails are each joined by
# one strap. The straps run on metal4 to pass over the wordline tracks.
set x_vdd  3.0
set x_vss  4.0
set x_vddp 5.0
set vdd_rails {}
set vss_rails [list 13.14 [expr {$y_wd + 0.49}]]
for {set k 0} {$k < 4} {incr k} {
    lappend vdd_rails [row_y $k $vdd_y]
    lappend vss_rails {*}[lmap y $vss_y {row_y $k $y}]
}
set vss_rails [lsort -real $vss_rails]
set vddp_rails [list 8.09 [expr {$y_wd + 10.54}] [expr {$y_pre + 0.49}]]
foreach {x rails} [list $x_vdd $vdd_rails $x_vss $vss_rails $x_vddp $vddp_rails] {
    foreach y $rails {
        stack $x $y
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.2}] [lindex $rails 0] [expr {$x + 0.2}] [lindex $rails end]
}

# ---- ports -------------------------------------------------------------------
set half [expr {$bitline_width / 2}]
for {set k 0} {$k < 4} {incr k} {
    set y [row_y $k $tap_y]
    pin WL$k metal3 0 [expr {$y - 0.165}] 0.3 [expr {$y + 0.165}] [expr {$k + 1}]
}
pin PRE_B metal1 0 [expr {$y_pre + 2.9}] 0.3 [expr {$y_pre + 3.2}] 5
pin WDEN  metal1 0 [expr {$y_wd + 5.355}] 0.3 [expr {$y_wd + 5.645}] 6
pin SAE   metal1 0 1.9 0.3 2.2 7
pin D     metal2 0.95 0 1.25 0.3 8
pin Q     metal3 3.85 0 4.15 0.3 9
pin BL    metal2 [expr {$bl_x - $half}] [expr {$top - 0.3}] [expr {$bl_x + $half}] $top 10
pin BLN   metal2 [expr {$bln_x - $half}] [expr {$top - 0.3}] [expr {$bln_x + $half}] $top 11
pin VDD   metal1 0 [expr {$y_cell + $vdd_y - 0.14}] 0.3 [expr {$y_cell + $vdd_y + 0.14}] 12
pin VDDP  metal1 0 [expr {$y_pre + 0.25}] 0.3 [expr {$y_pre + 0.73}] 13
pin VSS   metal1 0 [expr {$y_wd + 0.25}] 0.3 [expr {$y_wd + 0.73}] 14

# ---- save --------------------------------------------------------------------
writeall force column_slice
gds write column_slice
