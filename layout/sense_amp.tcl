# ============================================================================
# sense_amp.tcl: StrongARM latch and SR output latch driving Q
# ============================================================================
source [file join [file dirname [info script]] pitch.tcl]
source [file join [file dirname [info script]] devices.tcl]

# ---- rails, wells and through wires ------------------------------------------
# D passes through on metal2 to the write driver above. Q leaves at the bottom
# edge on metal3 at the column's centre, where it couples to R1B and R0B alike.
# VSS runs at both edges, joined by a metal2 strap.
set height 13.65
set half [expr {$bitline_width / 2}]
set x_d 1.1
set x_q 4.0
set x_strap 1.55
set y_vddp 8.09
set y_vss_top 13.14
rect nwell 0 6.35 $column_pitch 10.15
rect metal1 0 0.25 $column_pitch 0.73
rect metal1 0 [expr {$y_vddp - 0.24}] $column_pitch [expr {$y_vddp + 0.24}]
rect metal1 0 [expr {$y_vss_top - 0.24}] $column_pitch [expr {$y_vss_top + 0.24}]
rect metal2 [expr {$bl_x - $half}] 0 [expr {$bl_x + $half}] $height
rect metal2 [expr {$bln_x - $half}] 0 [expr {$bln_x + $half}] $height
rect metal2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] $height
rect metal2 [expr {$x_strap - 0.15}] 0.49 [expr {$x_strap + 0.15}] $y_vss_top
via1 $x_strap 0.49
via1 $x_strap $y_vss_top
tap psubdiff 2.0 0.49
tap psubdiff 6.8 $y_vss_top
tap nsubdiff 2.3 $y_vddp

# ---- SAE line ----------------------------------------------------------------
set y_sae 2.05
rect metal1 0 [expr {$y_sae - 0.15}] $column_pitch [expr {$y_sae + 0.15}]

# ---- StrongARM: tail ---------------------------------------------------------
# The 2 um tail is two 1 um fingers on either side of the TAIL contact.
lassign [strip ndiff 3.4 1.0 1.0 {c 0.15 c 0.15 c}] t_vss1 t_g1 t_tail t_g2 t_vss2
rect poly [expr {$t_g1 - 0.075}] 2.1 5.0 2.27
pcon 5.0 2.2
mcon 5.0 2.2
foreach x [list $t_vss1 $t_vss2] {
    rect locali [expr {$x - 0.085}] 0.49 [expr {$x + 0.085}] 1.2
    mcon $x 0.49
}

# ---- StrongARM: input pair ---------------------------------------------------
# Matching: M1 and M2 are two 1 um fingers each, one finger of each current
# direction, mirrored about the shared TAIL contact at the column's centre, so
# each device has one finger at a diffusion end and the pair's surroundings
# are mirror images.
set y_pair 2.9
lassign [strip ndiff 2.35 $y_pair 1.0 {c 0.3 c 0.3 c0.9 0.3 c 0.3 c}] \
    in_tail1 in_g1 in_di1 in_g2 in_tail2 in_g3 in_di2 in_g4 in_tail3
rect poly 1.98 2.6 [expr {$in_g2 + 0.15}] 2.77
rect poly [expr {$in_g3 - 0.15}] 2.6 6.02 2.77
set y_in_gate 2.68
foreach x {2.05 5.95} {
    pcon $x $y_in_gate
    mcon $x $y_in_gate
}
rect metal1 $bl_x [expr {$y_in_gate - 0.15}] 2.05 [expr {$y_in_gate + 0.15}]
rect metal1 5.95 [expr {$y_in_gate - 0.15}] $bln_x [expr {$y_in_gate + 0.15}]
via1 $bl_x $y_in_gate
via1 $bln_x $y_in_gate
rect locali [expr {$t_tail - 0.085}] 1.9 [expr {$t_tail + 0.085}] 3.0
foreach x [list $in_tail1 $in_tail2 $in_tail3] {
    mcon $x 3.15
}
rect metal1 [expr {$in_tail1 - 0.145}] 3.0 [expr {$in_tail3 + 0.145}] 3.3

# Latch balance. A VSS shield keeps R1B's bar from TAIL's and runs close
# beside it, which adds the VSS capacitance that R0B gets from Q's wiring in
# the output latch. Each 0.1 fF between R1B and R0B moves the offset's mean by
# about 2.5 mV at ss. Two VSS stubs on metal2 mirror the VSS strap and D over
# R1B's gate contact, as they pass over R0B's.
set y_shield 4.36
set x_stub_strap [expr {$column_pitch - $x_strap}]
set x_stub_d [expr {$column_pitch - $x_d}]
rect metal1 $x_strap [expr {$y_shield - 0.1}] $x_stub_strap [expr {$y_shield + 0.1}]
via1 $x_strap $y_shield
foreach x [list $x_stub_strap $x_stub_d] {
    rect metal2 [expr {$x - 0.15}] 0.49 [expr {$x + 0.15}] 8.0
    via1 $x 0.49
}

# ---- StrongARM: latch NMOS ---------------------------------------------------
# Matching: M3 and M4 are four 1.5 um fingers each, mirrored about the
# column's centre. DI takes the three outer and middle contacts and the latch
# node the two between, so R1B and R0B carry the least diffusion.
set y_latch 4.5
lassign [strip ndiff 1.55 $y_latch 1.5 {c 0.15 c 0.15 c 0.15 c 0.15 c}] \
    m3_di1 m3_g1 m3_r1b1 m3_g2 m3_di2 m3_g3 m3_r1b2 m3_g4 m3_di3
lassign [strip ndiff 4.35 $y_latch 1.5 {c 0.15 c 0.15 c 0.15 c 0.15 c}] \
    m4_di1 m4_g1 m4_r0b1 m4_g2 m4_di2 m4_g3 m4_r0b2 m4_g4 m4_di3

# DI1 and DI2 join their contacts below the strips on local interconnect
rect locali [expr {$m3_di1 - 0.085}] 4.09 [expr {$m3_di3 + 0.085}] 4.26
rect locali [expr {$m4_di1 - 0.085}] 4.09 [expr {$m4_di3 + 0.085}] 4.26
foreach x [list $m3_di1 $m3_di2 $m3_di3 $m4_di1 $m4_di2 $m4_di3] {
    rect locali [expr {$x - 0.085}] 4.09 [expr {$x + 0.085}] $y_latch
}
foreach x [list $in_di1 $in_di2] {
    rect locali [expr {$x - 0.085}] 3.9 [expr {$x + 0.085}] 4.26
}

# Gates on poly bars above the strips, which also reach the latch PMOS gates.
# R0B's bar (M3 and M5) is contacted at the left, R1B's (M4 and M6) at the
# right, each at the height of its own metal1 bar.
set y_r1b_bar 4.75
set y_r0b_bar 5.75
set x_r0b_gate 1.25
set x_r1b_gate [expr {$column_pitch - $x_r0b_gate}]
rect poly [expr {$x_r0b_gate - 0.135}] 6.1 3.85 6.27
rect poly [expr {$x_r0b_gate - 0.135}] $y_r0b_bar [expr {$x_r0b_gate + 0.135}] 6.27
pcon $x_r0b_gate $y_r0b_bar
mcon $x_r0b_gate $y_r0b_bar
rect poly 4.15 6.1 [expr {$x_r1b_gate + 0.135}] 6.27
rect poly [expr {$x_r1b_gate - 0.135}] $y_r1b_bar [expr {$x_r1b_gate + 0.135}] 6.27
pcon $x_r1b_gate $y_r1b_bar
mcon $x_r1b_gate $y_r1b_bar

# Cross-coupling on metal1: each bar runs over both strips, R1B's low and
# R0B's high, so each crosses the other device's contacts once.
foreach x [list $m3_r1b1 $m3_r1b2] {
    mcon $x $y_r1b_bar
}
rect metal1 [expr {$m3_r1b1 - 0.145}] [expr {$y_r1b_bar - 0.15}] \
    [expr {$x_r1b_gate + 0.145}] [expr {$y_r1b_bar + 0.15}]
foreach x [list $m4_r0b1 $m4_r0b2] {
    mcon $x $y_r0b_bar
}
rect metal1 [expr {$x_r0b_gate - 0.145}] [expr {$y_r0b_bar - 0.15}] \
    [expr {$m4_r0b2 + 0.145}] [expr {$y_r0b_bar + 0.15}]

# ---- StrongARM: PMOS row -----------------------------------------------------
# Mirrored about the centre: M9 M7 M5 | M6 M8 M10, VDDP contacts shared.
set y_prow 6.65
lassign [strip pdiff 2.5 $y_prow 0.42 {c 0.15 c 0.15 c 0.15 c 0.15 c 0.15 c 0.15 c}] \
    p_di1 p_g9 p_vddp1 p_g7 p_r1b p_g5 p_vddp2 p_g6 p_r0b p_g8 p_vddp3 p_g10 p_di2
rect poly [expr {$p_g5 - 0.075}] 6.1 [expr {$p_g5 + 0.075}] $y_prow
rect poly [expr {$p_g6 - 0.075}] 6.1 [expr {$p_g6 + 0.075}] $y_prow
foreach xg [list $p_g9 $p_g7 $p_g8 $p_g10] {
    rect poly [expr {$xg - 0.075}] 7.15 [expr {$xg + 0.075}] 7.58
}
rect poly [expr {$p_g9 - 0.075}] 7.41 5.835 7.58
pcon 5.7 7.5
mcon 5.7 7.5
foreach x [list $p_vddp1 $p_vddp2 $p_vddp3] {
    rect locali [expr {$x - 0.085}] 6.85 [expr {$x + 0.085}] $y_vddp
    mcon $x $y_vddp
}

# drains down to the NMOS: DI straight down, the latch nodes with a jog
set y_top_n [expr {$y_latch + 1.5}]
foreach {xn xp} [list $m3_di2 $p_di1 $m4_di2 $p_di2] {
    rect locali [expr {min($xn, $xp) - 0.085}] $y_top_n [expr {max($xn, $xp) + 0.085}] 6.67
}
foreach {xn xp} [list $m3_r1b2 $p_r1b $m4_r0b1 $p_r0b] {
    rect locali [expr {$xn - 0.085}] $y_top_n [expr {$xn + 0.085}] 6.42
    rect locali [expr {min($xn, $xp) - 0.085}] 6.25 [expr {max($xn, $xp) + 0.085}] 6.42
    rect locali [expr {$xp - 0.085}] 6.25 [expr {$xp + 0.085}] 6.67
}

# SAE up from its line on metal2
set x_sae 5.7
rect metal2 [expr {$x_sae - 0.15}] $y_sae [expr {$x_sae + 0.15}] 7.5
via1 $x_sae $y_sae
via1 $x_sae 7.5

# SAE's riser passes over both bars at the right, so a stub of SAE at the
# mirror position passes over them at the left (dummy, open at its top).
set x_sae_twin [expr {$column_pitch - $x_sae}]
rect metal2 [expr {$x_sae_twin - 0.15}] $y_sae [expr {$x_sae_twin + 0.15}] 8.05
via1 $x_sae_twin $y_sae

# ---- output latch: rows ------------------------------------------------------
# PMOS strips hang from y_ptop, NMOS strips stand on y_nbot; gates shared by
# both rows cross the gap on one poly line (left edges aligned).
set y_ptop 9.9
set y_nbot 11.95
proc pstrip {x w pieces} {
    return [strip pdiff $x [expr {$::y_ptop - $w}] $w $pieces]
}
proc nstrip {x w pieces} {
    return [strip ndiff $x $::y_nbot $w $pieces]
}

# S0 = not R0B
lassign [pstrip 0.3 0.84 {c 0.18 c}] i0p_vddp i0p_g i0p_s0
lassign [nstrip 0.3 0.42 {c 0.15 c}] i0n_vss i0n_g i0n_s0

# Q = not (S0 or QBI), pulled up by R1B; QBI the mirror. Where a strip's
# width steps, one strip draws the shared contact, and the step sits 0.1 um
# clear of the narrower gate (poly.4) and 0.25 um or more from the wider one
# (poly.7). The keeper NMOS of each node stands in series with a release
# device on that side's latch node, sharing one VSS contact in the middle.
lassign [pstrip 1.38 0.42 {c 0.25 d0.3 0.25 d0.45}] lp_vddp1 lp_gs0 - lp_gqbi -
lassign [pstrip 2.58 1.26 {c0.35 0.18 c 0.18 c0.35}] lp_q lp_gr1b lp_vddp2 lp_gr0b lp_qbi
lassign [pstrip 3.59 0.42 {d0.45 0.25 d0.3 0.25 c}] - lp_gq - lp_gs1 lp_vddp3
lassign [nstrip 1.38 0.84 {c 0.15 d0.3}] ln_vss1 ln_gs0 -
lassign [nstrip 1.83 0.42 {c0.4 0.15 d0.55 0.15 c0.33 0.15 d0.48 0.15 c0.4}] \
    ln_q ln_gqbi - ln_gr1b ln_vss2 ln_gr0b - ln_gq ln_qbi
lassign [nstrip 4.29 0.84 {d0.3 0.15 c}] - ln_gs1 ln_vss4

# S1 = not R1B
lassign [pstrip 5.44 0.84 {c 0.18 c}] i1p_s1 i1p_g i1p_vddp
lassign [nstrip 5.44 0.42 {c 0.15 c}] i1n_s1 i1n_g i1n_vss

# Across the gap each line keeps the PMOS gate's length, so contacts on it
# leave no notch.
set y_gap_top [expr {$y_ptop + 0.05}]
set y_gap_bot [expr {$y_nbot - 0.2}]
foreach {xg length} [list $i0n_g 0.18 $ln_gs0 0.25 $ln_gqbi 0.25 $ln_gr1b 0.18 \
                         $ln_gr0b 0.18 $ln_gq 0.25 $ln_gs1 0.25 $i1n_g 0.18] {
    rect poly [expr {$xg - 0.075}] $y_gap_top [expr {$xg - 0.075 + $length}] $y_gap_bot
    rect poly [expr {$xg - 0.075}] $y_gap_bot [expr {$xg + 0.075}] [expr {$y_nbot - 0.05}]
}

# ---- output latch: supplies --------------------------------------------------
foreach x [list $i0p_vddp $lp_vddp1 $lp_vddp2 $lp_vddp3 $i1p_vddp] {
    rect locali [expr {$x - 0.085}] $y_vddp [expr {$x + 0.085}] [expr {$y_ptop - 0.25}]
    mcon $x $y_vddp
}
foreach x [list $i0n_vss $ln_vss1 $ln_vss2 $ln_vss4 $i1n_vss] {
    rect locali [expr {$x - 0.085}] [expr {$y_nbot + 0.2}] [expr {$x + 0.085}] $y_vss_top
    mcon $x $y_vss_top
}

# ---- output latch: gate inputs -----------------------------------------------
set y_qbi [expr {$y_ptop + 0.37}]
set y_r1b [expr {$y_ptop + 0.81}]
set y_q   [expr {$y_ptop + 1.25}]
set y_r0b [expr {$y_ptop + 1.69}]
rect poly 0.4 [expr {$y_r0b - 0.165}] [expr {$i0n_g + 0.075}] [expr {$y_r0b + 0.165}]
rect poly [expr {$i1n_g - 0.075}] [expr {$y_r1b - 0.165}] 6.0 [expr {$y_r1b + 0.165}]
foreach {x y} [list $ln_gqbi $y_qbi $lp_gr1b $y_r1b 6.0 $y_r1b \
                   $ln_gq $y_q 0.4 $y_r0b $lp_gr0b $y_r0b] {
    pcon $x $y
    mcon $x $y
}
pcon $ln_gs0 $y_r1b
pcon $ln_gs1 $y_r1b
rect metal1 $ln_gqbi [expr {$y_qbi - 0.145}] $lp_qbi [expr {$y_qbi + 0.145}]
rect metal1 $lp_gr1b [expr {$y_r1b - 0.145}] 6.145 [expr {$y_r1b + 0.145}]
rect metal1 $lp_q [expr {$y_q - 0.145}] $ln_gq [expr {$y_q + 0.145}]
rect metal1 0.4 [expr {$y_r0b - 0.145}] $lp_gr0b [expr {$y_r0b + 0.145}]

# S0 and S1 stay on local interconnect
set y_s_top [expr {$y_ptop - 0.35}]
set y_s_bot [expr {$y_nbot + 0.2}]
rect locali [expr {$i0n_s0 - 0.085}] $y_s_top [expr {$i0p_s0 + 0.085}] $y_s_bot
rect locali $i0n_s0 [expr {$y_r1b - 0.085}] $ln_gs0 [expr {$y_r1b + 0.085}]
rect locali [expr {$i1n_s1 - 0.085}] $y_s_top [expr {$i1n_s1 + 0.085}] $y_s_bot
rect locali $ln_gs1 [expr {$y_r1b - 0.085}] $i1n_s1 [expr {$y_r1b + 0.085}]

# R0B and R1B up from the StrongARM on metal2, clear of the slice's VDDP
# strap at x 5.0
set x_r0b_riser 3.25
set x_r1b_riser 4.5
rect metal2 [expr {$x_r0b_riser - 0.15}] $y_r0b_bar [expr {$x_r0b_riser + 0.15}] $y_r0b
via1 $x_r0b_riser $y_r0b_bar
via1 $x_r0b_riser $y_r0b
rect metal2 [expr {$x_r1b_riser - 0.15}] $y_r1b_bar [expr {$x_r1b_riser + 0.15}] $y_r1b
via1 $x_r1b_riser $y_r1b_bar
via1 $x_r1b_riser $y_r1b

# ---- output latch: Q and QBI on metal2, Q down on metal3 ---------------------
set yp_via [expr {$y_ptop - 0.23}]
set yn_via [expr {$y_nbot + 0.22}]
# Q's jog runs over the NMOS row, clear of R0B's metal1 line at y_r0b
foreach {xp xn y_jog} [list $lp_q $ln_q $yn_via $lp_qbi $ln_qbi [expr {$y_q + 0.5}]] {
    mcon $xp $yp_via
    via1 $xp $yp_via
    mcon $xn $yn_via
    via1 $xn $yn_via
    rect metal2 [expr {min($xp, $xn) - 0.15}] [expr {$y_jog - 0.15}] [expr {max($xp, $xn) + 0.15}] [expr {$y_jog + 0.15}]
    rect metal2 [expr {$xp - 0.15}] $yp_via [expr {$xp + 0.15}] [expr {$y_jog + 0.15}]
    rect metal2 [expr {$xn - 0.15}] [expr {$y_jog - 0.15}] [expr {$xn + 0.15}] $yn_via
}
via1 $lp_q $y_q
via1 $lp_qbi $y_qbi

set y_q_via2 [expr {$y_ptop + 0.45}]
cut m3contact $lp_q $y_q_via2 0.28
rect metal2 [expr {$lp_q - 0.185}] [expr {$y_q_via2 - 0.185}] [expr {$lp_q + 0.185}] [expr {$y_q_via2 + 0.185}]
rect metal3 [expr {$lp_q - 0.165}] [expr {$y_q_via2 - 0.165}] [expr {$x_q + 0.15}] [expr {$y_q_via2 + 0.165}]
rect metal3 [expr {$x_q - 0.15}] 0 [expr {$x_q + 0.15}] [expr {$y_q_via2 + 0.165}]

# ---- ports -------------------------------------------------------------------
pin BL   metal2 [expr {$bl_x - $half}] [expr {$height - 0.3}] [expr {$bl_x + $half}] $height 1
pin BLN  metal2 [expr {$bln_x - $half}] [expr {$height - 0.3}] [expr {$bln_x + $half}] $height 2
pin SAE  metal1 0 [expr {$y_sae - 0.15}] 0.3 [expr {$y_sae + 0.15}] 3
pin Q    metal3 [expr {$x_q - 0.15}] 0 [expr {$x_q + 0.15}] 0.3 4
pin VDDP metal1 0 [expr {$y_vddp - 0.24}] 0.3 [expr {$y_vddp + 0.24}] 5
pin VSS  metal1 0 0.25 0.3 0.73 6

# ---- save --------------------------------------------------------------------
writeall force
gds write sense_amp
