# ============================================================================
# column_slice.tcl: four SCCS cells above their column's periphery
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- floorplan ---------------------------------------------------------------
# Bottom to top: sense amplifier, write driver, precharge, then the cells,
# each stacked by translation (sccs_cell is 9.45 um tall, not mirrored).
set y_sa   0
set y_wd   12.1
set y_pre  23.1
set y_cell 26.7
set cell_height 9.45
place sense_amp    xsa  0 $y_sa
place write_driver xwd  0 $y_wd
place precharge    xpre 0 $y_pre
for {set k 0} {$k < 4} {incr k} {
    place sccs_cell xc$k 0 [expr {$y_cell + $k * $cell_height}]
}
set top [expr {$y_cell + 4 * $cell_height}]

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
    set y0 [expr {$y_cell + $k * $cell_height}]
    foreach name $node_names {
        lassign [dict get $node_boxes $name] x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        name_net c${k}_[string tolower $name] metal1 \
            [expr {$xc - 0.1}] [expr {$y0 + $y1}] [expr {$xc + 0.1}] [expr {$y0 + $y2}]
    }
}

# ---- supply straps on metal3 -------------------------------------------------
# Every cell's VDD rail, every VSS rail of the cells, the write driver and the
# sense amplifier, and the three VDDP rails are each joined by one strap.
set x_vdd  3.0
set x_vss  4.0
set x_vddp 5.0
set vdd_rails {}
set vss_rails [list 11.59 [expr {$y_wd + 0.49}]]
for {set k 0} {$k < 4} {incr k} {
    set y0 [expr {$y_cell + $k * $cell_height}]
    lappend vdd_rails [expr {$y0 + 5.75}]
    lappend vss_rails [expr {$y0 + 2.21}]
}
set vddp_rails [list 6.54 [expr {$y_wd + 10.54}] [expr {$y_pre + 0.49}]]
foreach {x rails} [list $x_vdd $vdd_rails $x_vss $vss_rails $x_vddp $vddp_rails] {
    foreach y $rails {
        stack $x $y
    }
    rect metal3 [expr {$x - 0.165}] [lindex $rails 0] [expr {$x + 0.165}] [lindex $rails end]
}

# ---- ports -------------------------------------------------------------------
set half [expr {$bitline_width / 2}]
for {set k 0} {$k < 4} {incr k} {
    set y0 [expr {$y_cell + $k * $cell_height}]
    pin WL$k metal1 0 [expr {$y0 + 0.10}] 0.3 [expr {$y0 + 0.38}] [expr {$k + 1}]
}
pin PRE_B metal1 0 [expr {$y_pre + 2.9}] 0.3 [expr {$y_pre + 3.2}] 5
pin WDEN  metal1 0 [expr {$y_wd + 5.355}] 0.3 [expr {$y_wd + 5.645}] 6
pin SAE   metal1 0 1.55 0.3 1.85 7
pin D     metal2 0.95 0 1.25 0.3 8
pin Q     metal2 6.52 0 6.82 0.3 9
pin BL    metal2 [expr {$bl_x - $half}] [expr {$top - 0.3}] [expr {$bl_x + $half}] $top 10
pin BLN   metal2 [expr {$bln_x - $half}] [expr {$top - 0.3}] [expr {$bln_x + $half}] $top 11
pin VDD   metal1 0 [expr {$y_cell + 5.61}] 0.3 [expr {$y_cell + 5.89}] 12
pin VDDP  metal1 0 [expr {$y_pre + 0.25}] 0.3 [expr {$y_pre + 0.73}] 13
pin VSS   metal1 0 [expr {$y_wd + 0.25}] 0.3 [expr {$y_wd + 0.73}] 14

# ---- save --------------------------------------------------------------------
writeall force column_slice
gds write column_slice
