# ============================================================================
# precharge.tcl: bitline pull-ups and equaliser, one column
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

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
