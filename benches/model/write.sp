* model block: a cell's write through the live column
* The live column with its precharge off and WDEN raised with the wordline, as ctrl does;
* row 15 (the slice's top cell) holds the complement of D. The write time runs from WL 50%
* to the last of the six storage nodes past 50%.
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vpre pre_b 0 pwl(0 0 0.9n 0 0.95n {vdd})
Vwden wden 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)
Vwl wl3 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
Vd d 0 0

Xslice 0 0 0 wl3 pre_b wden 0 d q bl bln vdd vddp 0 column_slice
Xc0 bl bln 0 vdd 0 c0_i1 c0_i2 c0_i3 c0_i4 c0_i5 c0_i6 sccs_cell
Xc1 bl bln 0 vdd 0 c1_i1 c1_i2 c1_i3 c1_i4 c1_i5 c1_i6 sccs_cell
Xc2 bl bln 0 vdd 0 c2_i1 c2_i2 c2_i3 c2_i4 c2_i5 c2_i6 sccs_cell
Xc3 bl bln 0 vdd 0 c3_i1 c3_i2 c3_i3 c3_i4 c3_i5 c3_i6 sccs_cell
Xc4 bl bln 0 vdd 0 c4_i1 c4_i2 c4_i3 c4_i4 c4_i5 c4_i6 sccs_cell
Xc5 bl bln 0 vdd 0 c5_i1 c5_i2 c5_i3 c5_i4 c5_i5 c5_i6 sccs_cell
Xc6 bl bln 0 vdd 0 c6_i1 c6_i2 c6_i3 c6_i4 c6_i5 c6_i6 sccs_cell
Xc7 bl bln 0 vdd 0 c7_i1 c7_i2 c7_i3 c7_i4 c7_i5 c7_i6 sccs_cell
Xc8 bl bln 0 vdd 0 c8_i1 c8_i2 c8_i3 c8_i4 c8_i5 c8_i6 sccs_cell
Xc9 bl bln 0 vdd 0 c9_i1 c9_i2 c9_i3 c9_i4 c9_i5 c9_i6 sccs_cell
Xc10 bl bln 0 vdd 0 c10_i1 c10_i2 c10_i3 c10_i4 c10_i5 c10_i6 sccs_cell
Xc11 bl bln 0 vdd 0 c11_i1 c11_i2 c11_i3 c11_i4 c11_i5 c11_i6 sccs_cell
Cq q 0 10f
.ic v(xslice.c3_i1)={vdd} v(xslice.c3_i2)=0 v(xslice.c3_i3)={vdd} v(xslice.c3_i4)=0 v(xslice.c3_i5)={vdd} v(xslice.c3_i6)=0

.save v(wl3) v(xslice.c3_i1) v(xslice.c3_i2) v(xslice.c3_i3) v(xslice.c3_i4) v(xslice.c3_i5) v(xslice.c3_i6)
.tran 5p 4n
.meas tran t1 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i1) val='vdd/2' fall=1
.meas tran t2 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i2) val='vdd/2' rise=1
.meas tran t3 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i3) val='vdd/2' fall=1
.meas tran t4 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i4) val='vdd/2' rise=1
.meas tran t5 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i5) val='vdd/2' fall=1
.meas tran t6 trig v(wl3) val='vdd/2' rise=1 targ v(xslice.c3_i6) val='vdd/2' rise=1
.meas tran t_cell_write_ns param='max(t1, max(t2, max(t3, max(t4, max(t5, t6)))))*1e9'
.end
