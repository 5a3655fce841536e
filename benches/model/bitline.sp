* model block: bitline and wordline capacitance of the live column
* The live column as in a read (the drawn slice and twelve cells), precharge off, every
* wordline low. A source ramps BL down 0.4 V in 1 ns and its charge gives C_BL; a second
* ramp on WL0 gives one cell's wordline load.
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vpre pre_b 0 {vdd}
Vbl bl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.4})
Vbln bln 0 {vdd}
Vwl wl0 0 pwl(0 0 3n 0 4n {vdd})

Xslice 0 0 0 0 pre_b 0 0 0 q bl bln vdd vddp 0 column_slice
Xc0 bl bln wl0 vdd 0 c0_i1 c0_i2 c0_i3 c0_i4 c0_i5 c0_i6 sccs_cell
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

.save i(vbl) i(vwl)
.tran 5p 5n
.meas tran qbl integ i(vbl) from=1n to=2n
.meas tran ibl0 avg i(vbl) from=0.5n to=1n
.meas tran c_bl_ff param='abs(qbl - ibl0*1n)/0.4*1e15'
.meas tran qwl integ i(vwl) from=3n to=4n
.meas tran c_wl_ff param='abs(qwl)/vdd*1e15'
.end
