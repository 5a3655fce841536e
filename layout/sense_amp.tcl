# ============================================================================
# sense_amp.tcl: StrongARM latch, SR output latch and Q buffer
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- rails, wells and through wires ------------------------------------------
# D passes through on metal2 to the write driver above; Q leaves at the
# bottom edge. VSS runs at both edges, joined by a metal2 strap.
set height 12.1
set half [expr {$bitline_width / 2}]
set x_d 1.1
set x_q 6.67
set x_strap 1.55
rect nwell 0 4.8 $column_pitch 8.6
rect metal1 0 0.25 $column_pitch 0.73
rect metal1 0 6.3 $column_pitch 6.78
rect metal1 0 11.35 $column_pitch 11.83
rect metal2 [expr {$bl_x - $half}] 0 [expr {$bl_x + $half}] $height
rect metal2 [expr {$bln_x - $half}] 0 [expr {$bln_x + $half}] $height
rect metal2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] $height
rect metal2 [expr {$x_strap - 0.15}] 0.49 [expr {$x_strap + 0.15}] 11.59
via1 $x_strap 0.49
via1 $x_strap 11.59
tap psubdiff 2.0 0.49
tap psubdiff 5.3 11.59
tap nsubdiff 2.3 6.54

# ---- SAE line ----------------------------------------------------------------
rect metal1 0 1.55 $column_pitch 1.85

# ---- StrongARM: tail ---------------------------------------------------------
# The 1 um tail is two 0.5 um fingers on either side of the TAIL contact.
lassign [strip ndiff 3.4 1.0 0.5 {c 0.15 c 0.15 c}] t_vss1 t_g1 t_tail t_g2 t_vss2
rect poly [expr {$t_g1 - 0.075}] 1.6 5.0 1.77
pcon 5.0 1.7
mcon 5.0 1.7
foreach x [list $t_vss1 $t_vss2] {
    rect locali [expr {$x - 0.085}] 0.49 [expr {$x + 0.085}] 1.2
    mcon $x 0.49
}

# ---- StrongARM: input pair ---------------------------------------------------
# Matching: M1 and M2 are two 0.5 um fingers each, one finger of each current
# direction, mirrored about the shared TAIL contact at the column's centre, so
# each device has one finger at a diffusion end and the pair's surroundings
# are mirror images. The long centre contact puts DI1 and DI2 under the latch
# pair's own DI contacts.
lassign [strip ndiff 2.35 2.6 0.5 {c 0.3 c 0.3 c0.9 0.3 c 0.3 c}] \
    in_tail1 in_g1 in_di1 in_g2 in_tail2 in_g3 in_di2 in_g4 in_tail3
rect poly 1.98 2.3 [expr {$in_g2 + 0.15}] 2.47
rect poly [expr {$in_g3 - 0.15}] 2.3 6.02 2.47
pcon 2.05 2.2
pcon 5.95 2.2
mcon 2.05 2.2
mcon 5.95 2.2
rect metal1 $bl_x 2.05 2.05 2.35
rect metal1 5.95 2.05 $bln_x 2.35
via1 $bl_x 2.2
via1 $bln_x 2.2
rect locali [expr {$t_tail - 0.085}] 1.2 [expr {$t_tail + 0.085}] 2.7
foreach x [list $in_tail1 $in_tail2 $in_tail3] {
    mcon $x 2.85
}
rect metal1 $in_tail1 2.7 $in_tail3 3.0

# ---- StrongARM: latch NMOS ---------------------------------------------------
# Matching: M3 and M4 are two 0.75 um fingers each around their DI contact,
# mirrored about the column's centre, with identical neighbours: the other
# device on the inner side and open field on the outer side.
lassign [strip ndiff 2.35 3.6 0.75 {c 0.3 c 0.3 c}] m3_r1b1 m3_g1 m3_di1 m3_g2 m3_r1b2
lassign [strip ndiff 4.15 3.6 0.75 {c 0.3 c 0.3 c}] m4_r0b1 m4_g1 m4_di2 m4_g2 m4_r0b2
foreach x [list $in_di1 $in_di2] {
    rect locali [expr {$x - 0.085}] 3.1 [expr {$x + 0.085}] 3.6
}

# R0B poly: M3's gates and M5's, contacted at the left
rect poly 1.98 4.45 3.85 4.62
rect poly 1.915 4.1 2.185 4.62
pcon 2.05 4.2
mcon 2.05 4.2
# R1B poly: M4's gates and M6's, contacted at the right
rect poly 4.15 4.45 6.025 4.62
rect poly 5.815 3.7 6.085 4.62
pcon 5.95 3.75
mcon 5.95 3.75

# Cross-coupling on metal1: R1B's bar runs over the pair, R0B's above the
# strips. The bars stay 0.7 um apart because every 0.1 fF between R1B and
# R0B adds about 9 ps to the resolve at ss.
set y_r1b_bar 3.75
set y_r0b_bar 4.85
foreach x [list $m3_r1b1 $m3_r1b2] {
    mcon $x $y_r1b_bar
}
rect metal1 [expr {$m3_r1b1 - 0.145}] [expr {$y_r1b_bar - 0.15}] 6.095 [expr {$y_r1b_bar + 0.15}]

# Latch balance. Keep R1B and R0B within 0.05 fF of each other, because each
# 0.1 fF of difference moves the offset's mean by about 7 mV at ss and 10 mV
# at tt. Their coupling to SAE and TAIL must match more closely still (about
# 2 mV for each 0.01 fF), so a VSS shield keeps R1B's bar from TAIL's. The
# dummy metal on R1B stays clear of SAE's riser and stub.
rect metal1 1.4 3.23 5.65 3.37
via1 $x_strap 3.2
rect metal1 [expr {$m3_r1b1 - 0.145}] [expr {$y_r1b_bar - 0.24}] 5.35 [expr {$y_r1b_bar - 0.15}]
rect metal1 6.095 3.36 7.0 [expr {$y_r1b_bar + 0.15}]
rect metal1 6.3 [expr {$y_r1b_bar + 0.15}] 7.0 4.4

foreach x [list 2.05 $m4_r0b2] {
    mcon $x 4.2
    rect metal1 [expr {$x - 0.145}] 4.055 [expr {$x + 0.145}] [expr {$y_r0b_bar + 0.15}]
}
mcon $m4_r0b1 4.785
rect metal1 1.905 [expr {$y_r0b_bar - 0.15}] [expr {$m4_r0b2 + 0.145}] [expr {$y_r0b_bar + 0.15}]

# ---- StrongARM: PMOS row -----------------------------------------------------
# Mirrored about the centre: M9 M7 M5 | M6 M8 M10, VDDP contacts shared.
lassign [strip pdiff 2.5 5.1 0.42 {c 0.15 c 0.15 c 0.15 c 0.15 c 0.15 c 0.15 c}] \
    p_di1 p_g9 p_vddp1 p_g7 p_r1b p_g5 p_vddp2 p_g6 p_r0b p_g8 p_vddp3 p_g10 p_di2
rect poly [expr {$p_g5 - 0.075}] 4.5 [expr {$p_g5 + 0.075}] 5.0
rect poly [expr {$p_g6 - 0.075}] 4.5 [expr {$p_g6 + 0.075}] 5.0
foreach xg [list $p_g9 $p_g7 $p_g8 $p_g10] {
    rect poly [expr {$xg - 0.075}] 5.6 [expr {$xg + 0.075}] 6.03
}
rect poly [expr {$p_g9 - 0.075}] 5.86 5.835 6.03
pcon 5.7 5.95
mcon 5.7 5.95
foreach x [list $p_vddp1 $p_vddp2 $p_vddp3] {
    rect locali [expr {$x - 0.085}] 5.3 [expr {$x + 0.085}] 6.54
    mcon $x 6.54
}

# drains down to the NMOS: DI and the latch nodes
rect locali [expr {$p_di1 - 0.085}] 4.7 [expr {$m3_di1 + 0.085}] 4.87
rect locali [expr {$p_di1 - 0.085}] 4.7 [expr {$p_di1 + 0.085}] 5.2
rect locali [expr {$m3_di1 - 0.085}] 4.3 [expr {$m3_di1 + 0.085}] 4.87
rect locali [expr {$m4_di2 - 0.085}] 4.7 [expr {$p_di2 + 0.085}] 4.87
rect locali [expr {$p_di2 - 0.085}] 4.7 [expr {$p_di2 + 0.085}] 5.2
rect locali [expr {$m4_di2 - 0.085}] 4.3 [expr {$m4_di2 + 0.085}] 4.87
rect locali [expr {$p_r1b - 0.085}] 4.7 [expr {$m3_r1b2 + 0.085}] 4.87
rect locali [expr {$p_r1b - 0.085}] 4.7 [expr {$p_r1b + 0.085}] 5.2
rect locali [expr {$m3_r1b2 - 0.085}] 4.3 [expr {$m3_r1b2 + 0.085}] 4.87
rect locali [expr {$m4_r0b1 - 0.085}] 4.7 [expr {$p_r0b + 0.085}] 4.87
rect locali [expr {$p_r0b - 0.085}] 4.7 [expr {$p_r0b + 0.085}] 5.2
rect locali [expr {$m4_r0b1 - 0.085}] 4.3 [expr {$m4_r0b1 + 0.085}] 4.87

# SAE up from its line on metal2
set x_sae 5.7
rect metal2 [expr {$x_sae - 0.15}] 1.7 [expr {$x_sae + 0.15}] 5.95
via1 $x_sae 1.7
via1 $x_sae 5.95

# SAE's riser passes over R1B's gate contact at the right, so a stub of SAE
# at the mirror position passes over R0B's at the left (dummy, open at its top).
set x_sae_twin [expr {$column_pitch - $x_sae}]
rect metal2 [expr {$x_sae_twin - 0.15}] 1.7 [expr {$x_sae_twin + 0.15}] 6.5
via1 $x_sae_twin 1.7

# ---- output latch and buffer: rows -------------------------------------------
# PMOS strips hang from y_ptop, NMOS strips stand on y_nbot; gates shared by
# both rows cross the gap on one poly line (left edges aligned).
set y_ptop 8.35
set y_nbot 10.4
proc pstrip {x w pieces} {
    return [strip pdiff $x [expr {$::y_ptop - $w}] $w $pieces]
}
proc nstrip {x w pieces} {
    return [strip ndiff $x $::y_nbot $w $pieces]
}

# S0 = not R0B
lassign [pstrip 0.3 0.84 {c 0.18 c}] i0p_vddp i0p_g i0p_s0
lassign [nstrip 0.3 0.42 {c 0.15 c}] i0n_vss i0n_g i0n_s0

# QI = not (S0 or QBI), pulled up by R1B; QBI the mirror. Where a strip's
# width steps, one strip draws the shared contact, and the step sits 0.1 um clear of the narrower gate (poly.4) and
# 0.25 um or more from the wider one (poly.7).
lassign [pstrip 1.38 0.42 {c 0.25 d0.3 0.25 d0.45}] lp_vddp1 lp_gs0 - lp_gqbi -
lassign [pstrip 2.58 0.65 {c0.35 0.18 c 0.18 c0.35}] lp_qi lp_gr1b lp_vddp2 lp_gr0b lp_qbi
lassign [pstrip 3.59 0.42 {d0.45 0.25 d0.3 0.25 c}] - lp_gqi - lp_gs1 lp_vddp3
lassign [nstrip 1.38 0.55 {c 0.15 d0.3}] ln_vss1 ln_gs0 -
lassign [nstrip 1.83 0.42 {c0.4 0.15 c}] ln_qi ln_gqbi ln_vss2
lassign [nstrip 3.74 0.42 {c 0.15 c0.4}] ln_vss3 ln_gqi ln_qbi
lassign [nstrip 4.29 0.55 {d0.3 0.15 c}] - ln_gs1 ln_vss4

# S1 = not R1B
lassign [pstrip 5.44 0.84 {c 0.18 c}] i1p_s1 i1p_g i1p_vddp
lassign [nstrip 5.44 0.42 {c 0.15 c}] i1n_s1 i1n_g i1n_vss

# Q = not QBI
lassign [pstrip 6.52 1.26 {c 0.18 c}] bp_q bp_g bp_vddp
lassign [nstrip 6.52 0.65 {c 0.15 c}] bn_q bn_g bn_vss

# Across the gap each line keeps the PMOS gate's length, so contacts on it
# leave no notch.
foreach {xg length} [list $i0n_g 0.18 $ln_gs0 0.25 $ln_gqbi 0.25 $ln_gqi 0.25 \
                         $ln_gs1 0.25 $i1n_g 0.18 $bn_g 0.18] {
    rect poly [expr {$xg - 0.075}] 8.4 [expr {$xg - 0.075 + $length}] 10.2
    rect poly [expr {$xg - 0.075}] 10.2 [expr {$xg + 0.075}] 10.35
}

# ---- output latch and buffer: supplies ---------------------------------------
foreach x [list $i0p_vddp $lp_vddp1 $lp_vddp2 $lp_vddp3 $i1p_vddp $bp_vddp] {
    rect locali [expr {$x - 0.085}] 6.54 [expr {$x + 0.085}] 8.1
    mcon $x 6.54
}
foreach x [list $i0n_vss $ln_vss1 $ln_vss2 $ln_vss3 $ln_vss4 $i1n_vss $bn_vss] {
    rect locali [expr {$x - 0.085}] 10.6 [expr {$x + 0.085}] 11.59
    mcon $x 11.59
}

# ---- output latch and buffer: gate inputs ------------------------------------
set y_qbi 8.72
set y_r1b 9.16
set y_qi  9.6
set y_r0b 10.04
rect poly [expr {$lp_gr1b - 0.09}] 8.3 [expr {$lp_gr1b + 0.09}] $y_r1b
rect poly [expr {$lp_gr0b - 0.09}] 8.3 [expr {$lp_gr0b + 0.09}] $y_r0b
rect poly 0.4 [expr {$y_r0b - 0.165}] [expr {$i0n_g + 0.075}] [expr {$y_r0b + 0.165}]
rect poly [expr {$i1n_g - 0.075}] [expr {$y_r1b - 0.165}] 6.0 [expr {$y_r1b + 0.165}]
rect poly [expr {$bn_g - 0.075}] [expr {$y_qbi - 0.165}] 7.15 [expr {$y_qbi + 0.165}]
foreach {x y} [list $ln_gqbi $y_qbi 7.15 $y_qbi $lp_gr1b $y_r1b 6.0 $y_r1b \
                   $ln_gqi $y_qi 0.4 $y_r0b $lp_gr0b $y_r0b] {
    pcon $x $y
    mcon $x $y
}
pcon $ln_gs0 $y_r1b
pcon $ln_gs1 $y_r1b
rect metal1 $ln_gqbi [expr {$y_qbi - 0.145}] 7.15 [expr {$y_qbi + 0.145}]
rect metal1 $lp_gr1b [expr {$y_r1b - 0.145}] 6.145 [expr {$y_r1b + 0.145}]
rect metal1 $lp_qi [expr {$y_qi - 0.145}] $ln_gqi [expr {$y_qi + 0.145}]
rect metal1 0.4 [expr {$y_r0b - 0.145}] $lp_gr0b [expr {$y_r0b + 0.145}]

# S0 and S1 stay on local interconnect
rect locali [expr {$i0n_s0 - 0.085}] 8.0 [expr {$i0p_s0 + 0.085}] 10.6
rect locali $i0n_s0 [expr {$y_r1b - 0.085}] $ln_gs0 [expr {$y_r1b + 0.085}]
rect locali [expr {$i1n_s1 - 0.085}] 8.0 [expr {$i1n_s1 + 0.085}] 10.6
rect locali $ln_gs1 [expr {$y_r1b - 0.085}] $i1n_s1 [expr {$y_r1b + 0.085}]

# R0B and R1B up from the StrongARM on metal2, clear of Q's riser and of the
# slice's VDDP strap at x 5.0
set x_r0b_riser 3.25
set x_r1b_riser 4.5
rect metal2 [expr {$x_r0b_riser - 0.15}] $y_r0b_bar [expr {$x_r0b_riser + 0.15}] $y_r0b
via1 $x_r0b_riser $y_r0b_bar
via1 $x_r0b_riser $y_r0b
rect metal2 [expr {$x_r1b_riser - 0.15}] $y_r1b_bar [expr {$x_r1b_riser + 0.15}] $y_r1b
via1 $x_r1b_riser $y_r1b_bar
via1 $x_r1b_riser $y_r1b

# ---- output latch and buffer: outputs on metal2 ------------------------------
set yp_via 8.12
set yn_via 10.62
foreach {xp xn} [list $lp_qi $ln_qi $lp_qbi $ln_qbi $x_q $x_q] {
    mcon $xp $yp_via
    via1 $xp $yp_via
    mcon $xn $yn_via
    via1 $xn $yn_via
}
rect metal2 [expr {$ln_qi - 0.15}] 9.95 [expr {$lp_qi + 0.15}] 10.25
rect metal2 [expr {$lp_qi - 0.15}] $yp_via [expr {$lp_qi + 0.15}] 10.25
rect metal2 [expr {$ln_qi - 0.15}] 9.95 [expr {$ln_qi + 0.15}] $yn_via
via1 $lp_qi $y_qi
rect metal2 [expr {$lp_qbi - 0.15}] 9.95 [expr {$ln_qbi + 0.15}] 10.25
rect metal2 [expr {$lp_qbi - 0.15}] $yp_via [expr {$lp_qbi + 0.15}] 10.25
rect metal2 [expr {$ln_qbi - 0.15}] 9.95 [expr {$ln_qbi + 0.15}] $yn_via
via1 $lp_qbi $y_qbi
rect metal2 [expr {$x_q - 0.15}] 0 [expr {$x_q + 0.15}] $yn_via

# ---- ports -------------------------------------------------------------------
pin BL   metal2 [expr {$bl_x - $half}] [expr {$height - 0.3}] [expr {$bl_x + $half}] $height 1
pin BLN  metal2 [expr {$bln_x - $half}] [expr {$height - 0.3}] [expr {$bln_x + $half}] $height 2
pin SAE  metal1 0 1.55 0.3 1.85 3
pin Q    metal2 [expr {$x_q - 0.15}] 0 [expr {$x_q + 0.15}] 0.3 4
pin VDDP metal1 0 6.3 0.3 6.78 5
pin VSS  metal1 0 0.25 0.3 0.73 6

# ---- save --------------------------------------------------------------------
writeall force
gds write sense_amp
