wl_clamp: wordline held low against the decoder's own row driving it (design-review R4, M3)
* row_decoder with A = 15 and WLEN high drives WL15 high, as a phantom access would while
* VDDP ramps. The wordline carries 16 drawn cells (extracted,
* bitlines at VDD) and the clamp, whose CLAMP is high from the always-on VDD. After CLAMP
* falls at 10 ns the driver takes WL up: t_wl_rise_ps is the wordline's 10-90% rise.
.param vdd=1.8
vsup vdd 0 {vdd}
xdec vdd vdd vdd vdd vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl
+ vdd 0 row_decoder
vclamp clamp 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xdut wl clamp 0 wl_clamp

* the row's cells, stored 1 and stored 0 in turn
xc0 vdd vdd wl vdd 0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 sccs_cell
xc1 vdd vdd wl vdd 0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 sccs_cell
xc2 vdd vdd wl vdd 0 c2_1 c2_2 c2_3 c2_4 c2_5 c2_6 sccs_cell
xc3 vdd vdd wl vdd 0 c3_1 c3_2 c3_3 c3_4 c3_5 c3_6 sccs_cell
xc4 vdd vdd wl vdd 0 c4_1 c4_2 c4_3 c4_4 c4_5 c4_6 sccs_cell
xc5 vdd vdd wl vdd 0 c5_1 c5_2 c5_3 c5_4 c5_5 c5_6 sccs_cell
xc6 vdd vdd wl vdd 0 c6_1 c6_2 c6_3 c6_4 c6_5 c6_6 sccs_cell
xc7 vdd vdd wl vdd 0 c7_1 c7_2 c7_3 c7_4 c7_5 c7_6 sccs_cell
xc8 vdd vdd wl vdd 0 c8_1 c8_2 c8_3 c8_4 c8_5 c8_6 sccs_cell
xc9 vdd vdd wl vdd 0 c9_1 c9_2 c9_3 c9_4 c9_5 c9_6 sccs_cell
xc10 vdd vdd wl vdd 0 c10_1 c10_2 c10_3 c10_4 c10_5 c10_6 sccs_cell
xc11 vdd vdd wl vdd 0 c11_1 c11_2 c11_3 c11_4 c11_5 c11_6 sccs_cell
xc12 vdd vdd wl vdd 0 c12_1 c12_2 c12_3 c12_4 c12_5 c12_6 sccs_cell
xc13 vdd vdd wl vdd 0 c13_1 c13_2 c13_3 c13_4 c13_5 c13_6 sccs_cell
xc14 vdd vdd wl vdd 0 c14_1 c14_2 c14_3 c14_4 c14_5 c14_6 sccs_cell
xc15 vdd vdd wl vdd 0 c15_1 c15_2 c15_3 c15_4 c15_5 c15_6 sccs_cell
.ic v(c0_1)={vdd} v(c0_2)=0 v(c0_3)={vdd} v(c0_4)=0 v(c0_5)={vdd} v(c0_6)=0
.ic v(c1_1)=0 v(c1_2)={vdd} v(c1_3)=0 v(c1_4)={vdd} v(c1_5)=0 v(c1_6)={vdd}
.ic v(c2_1)={vdd} v(c2_2)=0 v(c2_3)={vdd} v(c2_4)=0 v(c2_5)={vdd} v(c2_6)=0
.ic v(c3_1)=0 v(c3_2)={vdd} v(c3_3)=0 v(c3_4)={vdd} v(c3_5)=0 v(c3_6)={vdd}
.ic v(c4_1)={vdd} v(c4_2)=0 v(c4_3)={vdd} v(c4_4)=0 v(c4_5)={vdd} v(c4_6)=0
.ic v(c5_1)=0 v(c5_2)={vdd} v(c5_3)=0 v(c5_4)={vdd} v(c5_5)=0 v(c5_6)={vdd}
.ic v(c6_1)={vdd} v(c6_2)=0 v(c6_3)={vdd} v(c6_4)=0 v(c6_5)={vdd} v(c6_6)=0
.ic v(c7_1)=0 v(c7_2)={vdd} v(c7_3)=0 v(c7_4)={vdd} v(c7_5)=0 v(c7_6)={vdd}
.ic v(c8_1)={vdd} v(c8_2)=0 v(c8_3)={vdd} v(c8_4)=0 v(c8_5)={vdd} v(c8_6)=0
.ic v(c9_1)=0 v(c9_2)={vdd} v(c9_3)=0 v(c9_4)={vdd} v(c9_5)=0 v(c9_6)={vdd}
.ic v(c10_1)={vdd} v(c10_2)=0 v(c10_3)={vdd} v(c10_4)=0 v(c10_5)={vdd} v(c10_6)=0
.ic v(c11_1)=0 v(c11_2)={vdd} v(c11_3)=0 v(c11_4)={vdd} v(c11_5)=0 v(c11_6)={vdd}
.ic v(c12_1)={vdd} v(c12_2)=0 v(c12_3)={vdd} v(c12_4)=0 v(c12_5)={vdd} v(c12_6)=0
.ic v(c13_1)=0 v(c13_2)={vdd} v(c13_3)=0 v(c13_4)={vdd} v(c13_5)=0 v(c13_6)={vdd}
.ic v(c14_1)={vdd} v(c14_2)=0 v(c14_3)={vdd} v(c14_4)=0 v(c14_5)={vdd} v(c14_6)=0
.ic v(c15_1)=0 v(c15_2)={vdd} v(c15_3)=0 v(c15_4)={vdd} v(c15_5)=0 v(c15_6)={vdd}

.save v(wl) v(clamp)
.tran 5p 15n uic
.meas tran v_wl_max max v(wl) from=1n to=10n
.meas tran v_wl_mv param='v_wl_max*1e3'
.meas tran t_wl10 when v(wl)='0.1*vdd' rise=1 td=10n
.meas tran t_wl90 when v(wl)='0.9*vdd' rise=1 td=10n
.meas tran t_wl_rise_ps param='(t_wl90-t_wl10)*1e12'
.end
