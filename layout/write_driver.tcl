# ============================================================================
# write_driver.tcl: bitline pull-downs, keepers and data gating, one column
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- well, rails and bitlines ------------------------------------------------
# The n-well reaches the top edge, so it merges with the precharge's.
set height 11.0
set half [expr {$bitline_width / 2}]
rect nwell 0 7.0 $column_pitch $height
rect metal1 0 0.25 $column_pitch 0.73
rect metal1 0 10.3 $column_pitch 10.78
rect metal2 [expr {$bl_x - $half}] 0 [expr {$bl_x + $half}] $height
rect metal2 [expr {$bln_x - $half}] 0 [expr {$bln_x + $half}] $height
tap psubdiff 5.5 0.49
tap nsubdiff 5.6 10.54

# ---- bitline pull-downs ------------------------------------------------------
# Each 4 um pull-down is drawn as two 2 um fingers around its bitline
# contact; MNL and MNR mirror about the column's centre.
lassign [strip ndiff 2.95 1.0 2.0 {c 0.15 c 0.15 c 0.15 c 0.15 c}] \
    pd_vss1 pd_g1 pd_bl pd_g2 pd_vss2 pd_g3 pd_bln pd_g4 pd_vss3
foreach {xa xb xc} [list $pd_g1 $pd_g2 $pd_bl $pd_g3 $pd_g4 $pd_bln] {
    rect poly [expr {$xa - 0.075}] 3.1 [expr {$xb + 0.075}] 3.27
    pcon $xc 3.38
    mcon $xc 3.38
    via1 $xc 3.38
}
foreach x [list $pd_vss1 $pd_vss2 $pd_vss3] {
    rect locali [expr {$x - 0.085}] 0.49 [expr {$x + 0.085}] 2.2
    mcon $x 0.49
}
mcon $pd_bl 2.0
mcon $pd_bln 2.0
rect metal1 $bl_x 1.85 $pd_bl 2.15
rect metal1 $pd_bln 1.85 $bln_x 2.15
via1 $bl_x 2.0
via1 $bln_x 2.0

# ---- logic rows --------------------------------------------------------------
# NMOS and PMOS gates share one poly line across the gap; NOR1 and NOR2
# mirror about the column's centre, the inverters D to DB and WDEN to WENB
# share their supply contacts. The wider inverter's diffusion steps 0.1 um
# clear of the narrow one's gate, to keep poly.4 on the step.
set yn 3.9
set yp 7.3
lassign [strip ndiff 0.95 $yn 0.42 {c 0.15 c0.33 0.15 c}] n1_vss1 n1_gw n1_gbl n1_gd n1_vss2
lassign [strip pdiff 0.95 $yp 2.0 {c 0.18 d0.3 0.18 c}] p1_vddp p1_gw p1_g1 p1_gd p1_gbl
lassign [strip ndiff 5.82 $yn 0.42 {c 0.15 c0.33 0.15 c}] n2_vss1 n2_gdb n2_gbln n2_gw n2_vss2
lassign [strip pdiff 5.79 $yp 2.0 {c 0.18 d0.3 0.18 c}] p2_gbln p2_gdb p2_g2 p2_gw p2_vddp
lassign [strip ndiff 2.51 $yn 0.42 {c 0.15 c0.48}] ni_db ni_gd ni_vss
lassign [strip ndiff 3.06 $yn 0.84 {c0.38 0.15 c}] - ni_gwden ni_wenb
lassign [strip pdiff 2.51 $yp 0.84 {c 0.18 c0.45}] pi_db pi_gd pi_vddp
lassign [strip pdiff 3.09 $yp 1.68 {c0.35 0.18 c}] - pi_gwden pi_wenb

# poly across the gap: NOR1 and the inverters align left edges, NOR2 right edges
foreach xg [list $n1_gw $n1_gd $ni_gd $ni_gwden] {
    rect poly [expr {$xg - 0.075}] 4.4 [expr {$xg + 0.075}] 7.2
}
foreach xg [list $n2_gdb $n2_gw] {
    rect poly [expr {$xg - 0.075}] 4.4 [expr {$xg + 0.075}] 7.2
}

# ---- keepers -----------------------------------------------------------------
# The BLN drain sits left and the BL drain right, so each gate faces its own
# bitline stripe.
lassign [strip pdiff 4.22 $yp 1.5 {c 0.15 c 0.15 c}] k_bln k_gbl k_vddp k_gbln k_bl
rect poly [expr {$k_gbl - 0.075}] 6.8 [expr {$k_gbl + 0.075}] 7.2
rect poly [expr {$k_gbln - 0.075}] 6.8 [expr {$k_gbln + 0.075}] 7.2
set k_pbl [expr {$k_gbl - 0.065}]
set k_pbln [expr {$k_gbln + 0.065}]
pcon $k_pbl 6.85
pcon $k_pbln 6.85
mcon $k_pbl 6.85
mcon $k_pbln 6.85
rect metal1 $bl_x 6.7 $k_pbl 7.0
rect metal1 $k_pbln 6.7 $bln_x 7.0
via1 $bl_x 6.85
via1 $bln_x 6.85
rect locali [expr {$k_bln - 0.085}] 8.6 [expr {$k_bln + 0.085}] 9.45
rect locali [expr {$k_bl - 0.085}] 8.6 [expr {$k_bl + 0.085}] 9.9
mcon $k_bln 9.45
mcon $k_bl 9.9
rect metal1 $k_bln 9.3 $bln_x 9.6
rect metal1 $bl_x 9.75 $k_bl 10.05
via1 $bln_x 9.45
via1 $bl_x 9.9

# ---- supplies of the logic ---------------------------------------------------
foreach x [list $n1_vss1 $n1_vss2 $n2_vss1 $n2_vss2] {
    rect locali [expr {$x - 0.085}] 0.49 [expr {$x + 0.085}] 4.0
    mcon $x 0.49
}
rect locali [expr {$pd_vss1 - 0.085}] 2.6 [expr {$ni_vss + 0.085}] 3.1
rect locali [expr {$ni_vss - 0.085}] 2.6 [expr {$ni_vss + 0.085}] 4.0
foreach x [list $p1_vddp $pi_vddp $k_vddp $p2_vddp] {
    rect locali [expr {$x - 0.085}] 8.0 [expr {$x + 0.085}] 10.54
    mcon $x 10.54
}

# ---- gate inputs in the gap --------------------------------------------------
set y_wenb 5.05
set y_wden 5.5
set y_d    5.95
set y_db   6.4
foreach {x y} [list $ni_gwden $y_wden $n1_gd $y_d $ni_gd $y_d \
                   $n1_gw $y_wenb $n2_gw $y_wenb $n2_gdb $y_db] {
    pcon $x $y
    mcon $x $y
}
rect metal1 0 [expr {$y_wden - 0.145}] $column_pitch [expr {$y_wden + 0.145}]
set x_d 1.1
rect metal1 $x_d [expr {$y_d - 0.145}] $ni_gd [expr {$y_d + 0.145}]
rect metal1 $n1_gw [expr {$y_wenb - 0.145}] $n2_gw [expr {$y_wenb + 0.145}]
rect metal1 $ni_db [expr {$y_db - 0.145}] $n2_gdb [expr {$y_db + 0.145}]

# ---- gate outputs on metal2 --------------------------------------------------
set yn_via 4.11
set yp_via 7.6
foreach x [list $n1_gbl $ni_db $ni_wenb $n2_gbln] {
    mcon $x $yn_via
    via1 $x $yn_via
}
foreach x [list $p1_gbl $pi_db $pi_wenb $p2_gbln] {
    mcon $x $yp_via
    via1 $x $yp_via
}
# DB and WENB: straight bars with one via to their track
rect metal2 [expr {$ni_db - 0.15}] $yn_via [expr {$ni_db + 0.15}] $yp_via
via1 $ni_db $y_db
rect metal2 [expr {$ni_wenb - 0.15}] $yn_via [expr {$pi_wenb + 0.15}] $yp_via
via1 $ni_wenb $y_wenb
# GBL and GBLN: P drain down to the N drain, on to the pull-down gates
rect metal2 [expr {$p1_gbl - 0.15}] 4.55 [expr {$p1_gbl + 0.15}] $yp_via
rect metal2 [expr {$n1_gbl - 0.15}] 4.55 [expr {$p1_gbl + 0.15}] 4.85
rect metal2 [expr {$n1_gbl - 0.15}] 3.23 [expr {$n1_gbl + 0.15}] 4.85
rect metal2 [expr {$n1_gbl - 0.15}] 3.23 $pd_bl 3.53
rect metal2 [expr {$p2_gbln - 0.15}] 4.55 [expr {$p2_gbln + 0.15}] $yp_via
rect metal2 [expr {$p2_gbln - 0.15}] 4.55 [expr {$n2_gbln + 0.15}] 4.85
rect metal2 [expr {$n2_gbln - 0.15}] 3.23 [expr {$n2_gbln + 0.15}] 4.85
rect metal2 $pd_bln 3.23 [expr {$n2_gbln + 0.15}] 3.53

# ---- data input --------------------------------------------------------------
# D arrives from below on metal2 through the sense amplifier.
rect metal2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] $y_d
via1 $x_d $y_d

# ---- ports -------------------------------------------------------------------
pin BL    metal2 [expr {$bl_x - $half}] [expr {$height - 0.3}] [expr {$bl_x + $half}] $height 1
pin BLN   metal2 [expr {$bln_x - $half}] [expr {$height - 0.3}] [expr {$bln_x + $half}] $height 2
pin D     metal2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] 0.3 3
pin WDEN  metal1 0 [expr {$y_wden - 0.145}] 0.3 [expr {$y_wden + 0.145}] 4
pin VDDP  metal1 0 10.3 0.3 10.78 5
pin VSS   metal1 0 0.25 0.3 0.73 6

# ---- save --------------------------------------------------------------------
writeall force
gds write write_driver
