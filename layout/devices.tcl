# ============================================================================
# devices.tcl: drawing procedures shared by the cell scripts
# ============================================================================
# Coordinates are in um (wrap.tcl sets units microns).

# ---- shapes and cuts -----------------------------------------------------------
# Coordinates are rounded to 1 nm, so sums such as 2.35 + 0.15 land on the grid.
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
    paint $layer
}

# A contact centred on x y, 0.17 um unless given (Magic draws via1 at 0.26).
proc cut {layer x y {size 0.17}} {
    set h [expr {$size / 2}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contact with local interconnect 0.08 past it above and below
proc li_cut {layer x y} {
    cut $layer $x $y
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# ---- contacts ------------------------------------------------------------------
proc pcon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    li_cut polycont $x $y
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut viali $x $y
}

# Metal1 runs wide along x and metal2 along y, as tracks and bars do.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    cut m2contact $x $y 0.26
}

# Metal1 to metal3 on a rail: the metal1 pad stays inside a 0.28 um rail.
proc stack {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    cut m2contact $x $y 0.26
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    cut m3contact $x $y 0.28
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# substrate or well tap (psubdiff, nsubdiff) up to metal1
proc tap {type x y} {
    rect $type [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    li_cut ${type}cont $x $y
    mcon $x $y
}

# ---- devices -------------------------------------------------------------------
# Diffusion strip along x from x0. A piece is a contact region ("c", or
# "c0.33" for a given length), bare diffusion ("d0.3") or a gate length.
# Returns the centre of every piece.
proc strip {type x0 y w pieces} {
    set x $x0
    set centres {}
    foreach piece $pieces {
        set kind [string index $piece 0]
        if {$kind eq "c" || $kind eq "d"} {
            set length [expr {$piece eq "c" ? 0.3 : [string range $piece 1 end]}]
        } else {
            set length $piece
        }
        set xc [expr {$x + $length / 2}]
        if {$kind eq "c"} {
            rect ${type}c [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
            rect locali [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $w + 0.02}]
        } elseif {$kind ne "d"} {
            rect poly $x [expr {$y - 0.13}] [expr {$x + $length}] [expr {$y + $w + 0.13}]
        }
        lappend centres $xc
        set x [expr {$x + $length}]
    }
    rect $type $x0 $y $x [expr {$y + $w}]
    return $centres
}

# ---- hierarchy and ports -------------------------------------------------------
proc place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# A port is labelled on metal that the box covers; the metal is painted too.
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

# A plain label for an inner net, so extraction names the net.
proc name_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}
