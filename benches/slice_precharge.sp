* slice_precharge: precharge restoring a written bitline pair
* BL starts at 0 V and BLN at VDDP, as after a write, each line carrying 60 fF (16 drawn
* cells at 3.10 fF by cell_loads, and the column's write driver and sense amplifier).
* A kit inverter drives PRE_B low at 1 ns; fifteen more precharge cells on the
* same PRE_B stand for the row's other columns. The restore ends when both
* lines are within 50 mV of VDDP.
Vdd vddp 0 {vdd}
Vin pre 0 pwl(0 0 1n 0 1.05n {vdd})
Xdrv pre 0 0 vddp vddp pre_b sky130_fd_sc_hd__inv_4

Xdut bl bln pre_b vddp precharge
Cbl bl 0 60f
Cbln bln 0 60f
.ic v(bl)=0 v(bln)={vdd} v(pre_b)={vdd}

* the row's other columns, their bitlines already high
Xo1 blo blno pre_b vddp precharge
Xo2 blo blno pre_b vddp precharge
Xo3 blo blno pre_b vddp precharge
Xo4 blo blno pre_b vddp precharge
Xo5 blo blno pre_b vddp precharge
Xo6 blo blno pre_b vddp precharge
Xo7 blo blno pre_b vddp precharge
Xo8 blo blno pre_b vddp precharge
Xo9 blo blno pre_b vddp precharge
Xo10 blo blno pre_b vddp precharge
Xo11 blo blno pre_b vddp precharge
Xo12 blo blno pre_b vddp precharge
Xo13 blo blno pre_b vddp precharge
Xo14 blo blno pre_b vddp precharge
Xo15 blo blno pre_b vddp precharge
Cblo blo 0 900f
Cblno blno 0 900f
.ic v(blo)={vdd} v(blno)={vdd}

.tran 2p 5n
.meas tran t_bl trig v(pre_b) val='vdd/2' fall=1 targ v(bl) val='vdd-0.05' rise=1
.meas tran t_restore_ns param='t_bl*1e9'
.meas tran bln_min min v(bln) from=1n to=5n
.meas tran bln_dip_mv param='(vdd-bln_min)*1e3'
.end
