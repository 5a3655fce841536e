* slice_read: wordline to Q through the drawn column slice, both values
* Cell 0 of the slice holds 1 and cell 1 holds 0 (set by .ic), then three reads
* (cell 1, cell 0, cell 1) make Q fall, rise and fall. Twelve more cells on BL and
* BLN, wordlines low, make the column's sixteen. Kit inverters drive the wordlines,
* PRE_B, WDEN, SAE and D; WDEN stays low. SAE's input follows the wordline's by
* 200 ps, and the wordline ends as SAE rises.
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* ---- drivers ------------------------------------------------------------------
* inputs are active low: each inverter's output is the named signal
Vwl0 wl0_in 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 3.7n 0 3.75n {vdd})
Vwl1 wl1_in 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0 1.2n 0 1.25n {vdd} 6.0n {vdd} 6.05n 0 6.2n 0 6.25n {vdd})
Vwden wden_in 0 {vdd}
Vsae sae_in 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 2.1n 0 2.15n {vdd} 3.7n {vdd} 3.75n 0 4.6n 0 4.65n {vdd} 6.2n {vdd} 6.25n 0 7.1n 0 7.15n {vdd})
Vpre_b pre_b_in 0 pwl(0 {vdd} 0.7n {vdd} 0.75n 0 2.2n 0 2.25n {vdd} 3.1n {vdd} 3.15n 0 4.7n 0 4.75n {vdd} 5.6n {vdd} 5.65n 0)
Vd d_in 0 0
Xdrv_wl0 wl0_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__inv_4
Xdrv_wl1 wl1_in 0 0 vdd vdd wl1 sky130_fd_sc_hd__inv_4
Xdrv_wden wden_in 0 0 vddp vddp wden sky130_fd_sc_hd__inv_4
Xdrv_sae sae_in 0 0 vddp vddp sae sky130_fd_sc_hd__inv_4
Xdrv_pre_b pre_b_in 0 0 vddp vddp pre_b sky130_fd_sc_hd__inv_4
Xdrv_d d_in 0 0 vddp vddp d sky130_fd_sc_hd__inv_2

* ---- column ------------------------------------------------------------------
Xs wl0 wl1 0 0 pre_b wden sae d q bl bln vdd vddp 0 column_slice
Cq q 0 10f
Xl0 bl bln 0 vdd 0 l0_i1 l0_i2 l0_i3 l0_i4 l0_i5 l0_i6 sccs_cell
Xl1 bl bln 0 vdd 0 l1_i1 l1_i2 l1_i3 l1_i4 l1_i5 l1_i6 sccs_cell
Xl2 bl bln 0 vdd 0 l2_i1 l2_i2 l2_i3 l2_i4 l2_i5 l2_i6 sccs_cell
Xl3 bl bln 0 vdd 0 l3_i1 l3_i2 l3_i3 l3_i4 l3_i5 l3_i6 sccs_cell
Xl4 bl bln 0 vdd 0 l4_i1 l4_i2 l4_i3 l4_i4 l4_i5 l4_i6 sccs_cell
Xl5 bl bln 0 vdd 0 l5_i1 l5_i2 l5_i3 l5_i4 l5_i5 l5_i6 sccs_cell
Xl6 bl bln 0 vdd 0 l6_i1 l6_i2 l6_i3 l6_i4 l6_i5 l6_i6 sccs_cell
Xl7 bl bln 0 vdd 0 l7_i1 l7_i2 l7_i3 l7_i4 l7_i5 l7_i6 sccs_cell
Xl8 bl bln 0 vdd 0 l8_i1 l8_i2 l8_i3 l8_i4 l8_i5 l8_i6 sccs_cell
Xl9 bl bln 0 vdd 0 l9_i1 l9_i2 l9_i3 l9_i4 l9_i5 l9_i6 sccs_cell
Xl10 bl bln 0 vdd 0 l10_i1 l10_i2 l10_i3 l10_i4 l10_i5 l10_i6 sccs_cell
Xl11 bl bln 0 vdd 0 l11_i1 l11_i2 l11_i3 l11_i4 l11_i5 l11_i6 sccs_cell
* the slice's cells: 1 in cells 0 and 2, 0 in cells 1 and 3
.ic v(xs.c0_i1)={vdd} v(xs.c0_i2)=0 v(xs.c0_i3)={vdd} v(xs.c0_i4)=0 v(xs.c0_i5)={vdd} v(xs.c0_i6)=0
+ v(xs.c1_i1)=0 v(xs.c1_i2)={vdd} v(xs.c1_i3)=0 v(xs.c1_i4)={vdd} v(xs.c1_i5)=0 v(xs.c1_i6)={vdd}
+ v(xs.c2_i1)={vdd} v(xs.c2_i2)=0 v(xs.c2_i3)={vdd} v(xs.c2_i4)=0 v(xs.c2_i5)={vdd} v(xs.c2_i6)=0
+ v(xs.c3_i1)=0 v(xs.c3_i2)={vdd} v(xs.c3_i3)=0 v(xs.c3_i4)={vdd} v(xs.c3_i5)=0 v(xs.c3_i6)={vdd}
* cells that stay closed: half store 1, half store 0
.ic v(l0_i1)={vdd} v(l0_i2)=0 v(l0_i3)={vdd} v(l0_i4)=0 v(l0_i5)={vdd} v(l0_i6)=0
+ v(l1_i1)=0 v(l1_i2)={vdd} v(l1_i3)=0 v(l1_i4)={vdd} v(l1_i5)=0 v(l1_i6)={vdd}
+ v(l2_i1)={vdd} v(l2_i2)=0 v(l2_i3)={vdd} v(l2_i4)=0 v(l2_i5)={vdd} v(l2_i6)=0
+ v(l3_i1)=0 v(l3_i2)={vdd} v(l3_i3)=0 v(l3_i4)={vdd} v(l3_i5)=0 v(l3_i6)={vdd}
+ v(l4_i1)={vdd} v(l4_i2)=0 v(l4_i3)={vdd} v(l4_i4)=0 v(l4_i5)={vdd} v(l4_i6)=0
+ v(l5_i1)=0 v(l5_i2)={vdd} v(l5_i3)=0 v(l5_i4)={vdd} v(l5_i5)=0 v(l5_i6)={vdd}
+ v(l6_i1)={vdd} v(l6_i2)=0 v(l6_i3)={vdd} v(l6_i4)=0 v(l6_i5)={vdd} v(l6_i6)=0
+ v(l7_i1)=0 v(l7_i2)={vdd} v(l7_i3)=0 v(l7_i4)={vdd} v(l7_i5)=0 v(l7_i6)={vdd}
+ v(l8_i1)={vdd} v(l8_i2)=0 v(l8_i3)={vdd} v(l8_i4)=0 v(l8_i5)={vdd} v(l8_i6)=0
+ v(l9_i1)=0 v(l9_i2)={vdd} v(l9_i3)=0 v(l9_i4)={vdd} v(l9_i5)=0 v(l9_i6)={vdd}
+ v(l10_i1)={vdd} v(l10_i2)=0 v(l10_i3)={vdd} v(l10_i4)=0 v(l10_i5)={vdd} v(l10_i6)=0
+ v(l11_i1)=0 v(l11_i2)={vdd} v(l11_i3)=0 v(l11_i4)={vdd} v(l11_i5)=0 v(l11_i6)={vdd}
.ic v(bl)={vdd} v(bln)={vdd}

.tran 2p 7.5n
* read 0 then read 1: wordline 50% to Q 50%
.meas tran t1 trig v(wl0) val='vdd/2' rise=1 targ v(q) val='vdd/2' rise=1 td=3.4n
.meas tran t0 trig v(wl1) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1 td=5.9n
.meas tran t_wl_q1_ns param='t1*1e9'
.meas tran t_wl_q0_ns param='t0*1e9'
.meas tran t_wl_q_ns param='max(t1,t0)*1e9'
* bitline split as SAE crosses 50% in the two timed reads
.meas tran bl1 find v(bl) when v(sae)='vdd/2' rise=2
.meas tran bln1 find v(bln) when v(sae)='vdd/2' rise=2
.meas tran bl0 find v(bl) when v(sae)='vdd/2' rise=3
.meas tran bln0 find v(bln) when v(sae)='vdd/2' rise=3
.meas tran split_mv param='min(bl1-bln1,bln0-bl0)*1e3'
.end
