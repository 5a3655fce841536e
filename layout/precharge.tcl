# ============================================================================
# precharge.tcl: bitline pull-ups and equaliser, one column
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
units microns
# The kit's search path holds SRAM macro cells of the same names: read none.
path search .
# Start from an empty cell: load would read a previous run's precharge.mag.
file delete -force precharge.mag precharge.gds
load precharge

# ---- drawing helpers ---------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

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

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal1 runs wide along x and metal2 along y, as tracks and bars do.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pcon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tap {type x y} {
    rect $type [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    rect ${type}cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

# ---- well, rails and bitlines ------------------------------------------------
# The n-well reaches the bottom edge, so it merges with the write driver's.
set height 3.6
rect nwell 0 0 $column_pitch 2.6
rect metal1 0 0.25 $column_pitch 0.73
rect metal1 0 2.9 $column_pitch 3.2
set half [expr {$bitline_width / 2}]
rect metal2 [expr {$bl_x - $half}] 0 [expr {$bl_x + $half}] $height
rect metal2 [expr {$bln_x - $half}] 0 [expr {$bln_x + $half}] $height

# ---- n-tap -------------------------------------------------------------------
tap nsubdiff 1.5 0.49

# ---- pull-ups and equaliser --------------------------------------------------
# Pull-ups share their VDDP contact; the equaliser sits beside them with its
# BLN contact facing the pull-ups, so BL and BLN each see one end contact.
lassign [strip pdiff 2.6 1.4 0.84 {c 0.15 c 0.15 c}] pu_bl pu_g1 pu_vddp pu_g2 pu_bln
lassign [strip pdiff 4.4 1.4 0.42 {c 0.15 c}] eq_bln eq_g eq_bl

# ---- gates to PRE_B ----------------------------------------------------------
foreach xg [list $pu_g1 $pu_g2 $eq_g] {
    rect poly [expr {$xg - 0.075}] 1.8 [expr {$xg + 0.075}] 3.12
}
rect poly $pu_g1 2.95 $eq_g 3.12
pcon 3.9 3.05
mcon 3.9 3.05

# ---- VDDP --------------------------------------------------------------------
rect locali [expr {$pu_vddp - 0.085}] 0.49 [expr {$pu_vddp + 0.085}] 2.26
mcon $pu_vddp 0.49

# ---- BL and BLN tracks -------------------------------------------------------
foreach x [list $pu_bl $eq_bl] {
    rect locali [expr {$x - 0.085}] 1.38 [expr {$x + 0.085}] 2.6
    mcon $x 2.6
}
rect metal1 $bl_x 2.45 $eq_bl 2.75
via1 $bl_x 2.6
foreach x [list $pu_bln $eq_bln] {
    rect locali [expr {$x - 0.085}] 1.05 [expr {$x + 0.085}] 2.26
    mcon $x 1.05
}
rect metal1 $pu_bln 0.9 $bln_x 1.2
via1 $bln_x 1.05

# ---- ports -------------------------------------------------------------------
pin BL metal2 [expr {$bl_x - $half}] [expr {$height - 0.3}] [expr {$bl_x + $half}] $height 1
pin BLN metal2 [expr {$bln_x - $half}] [expr {$height - 0.3}] [expr {$bln_x + $half}] $height 2
pin PRE_B metal1 0 2.9 0.3 3.2 3
pin VDDP metal1 0 0.25 0.3 0.73 4

# ---- save --------------------------------------------------------------------
writeall force
gds write precharge
