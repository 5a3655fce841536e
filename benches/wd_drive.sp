* wd_drive: write driver against a real column of SCCS cells
.include ../spice/column.spice

Vdd vdd 0 {vdd}

* WDEN high 1 to 4 ns with the precharge off; WL with WDEN (the harshest order, the
* cells pull the held line before the driver's pull-up engages) or 0.5 ns after it,
* about where the array's wordline follows WDEN
Vwe wden 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vwl wl 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vwld wld 0 pwl(0 0 1.5n 0 1.55n {vdd} 4n {vdd} 4.05n 0)
Vd0 d0 0 0
Vd1 d1 0 {vdd}

* columns: cell 0 selected and storing the complement of D, cells 1-15 unselected
* A: write 0, WL with WDEN
Xa wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wden 0 d0 qa vdd vdd 0 column
* B: write 1, WL with WDEN
Xb wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wden 0 d1 qb vdd vdd 0 column
* C: write 0, WL 0.5 ns after WDEN
Xc wld 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wden 0 d0 qc vdd vdd 0 column
* D: write 1, WL 0.5 ns after WDEN
Xd wld 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd wden 0 d1 qd vdd vdd 0 column

* E: idle driver, WDEN low, its lines on sources (BL at VDDP, BLN 0.3 V below as in a read):
* the current it draws from the bitlines
Vble vdd ble 0
Vblne vdd blne 0.3
XE ble blne d1 0 vdd 0 write_driver

* every cell stores the complement of D, the bitlines start precharged
.ic v(xa.c0_i1)={vdd} v(xa.c0_i2)=0 v(xa.c0_i3)={vdd} v(xa.c0_i4)=0 v(xa.c0_i5)={vdd} v(xa.c0_i6)=0
.ic v(xa.c1_i1)={vdd} v(xa.c1_i2)=0 v(xa.c1_i3)={vdd} v(xa.c1_i4)=0 v(xa.c1_i5)={vdd} v(xa.c1_i6)=0
.ic v(xa.c2_i1)={vdd} v(xa.c2_i2)=0 v(xa.c2_i3)={vdd} v(xa.c2_i4)=0 v(xa.c2_i5)={vdd} v(xa.c2_i6)=0
.ic v(xa.c3_i1)={vdd} v(xa.c3_i2)=0 v(xa.c3_i3)={vdd} v(xa.c3_i4)=0 v(xa.c3_i5)={vdd} v(xa.c3_i6)=0
.ic v(xa.c4_i1)={vdd} v(xa.c4_i2)=0 v(xa.c4_i3)={vdd} v(xa.c4_i4)=0 v(xa.c4_i5)={vdd} v(xa.c4_i6)=0
.ic v(xa.c5_i1)={vdd} v(xa.c5_i2)=0 v(xa.c5_i3)={vdd} v(xa.c5_i4)=0 v(xa.c5_i5)={vdd} v(xa.c5_i6)=0
.ic v(xa.c6_i1)={vdd} v(xa.c6_i2)=0 v(xa.c6_i3)={vdd} v(xa.c6_i4)=0 v(xa.c6_i5)={vdd} v(xa.c6_i6)=0
.ic v(xa.c7_i1)={vdd} v(xa.c7_i2)=0 v(xa.c7_i3)={vdd} v(xa.c7_i4)=0 v(xa.c7_i5)={vdd} v(xa.c7_i6)=0
.ic v(xa.c8_i1)={vdd} v(xa.c8_i2)=0 v(xa.c8_i3)={vdd} v(xa.c8_i4)=0 v(xa.c8_i5)={vdd} v(xa.c8_i6)=0
.ic v(xa.c9_i1)={vdd} v(xa.c9_i2)=0 v(xa.c9_i3)={vdd} v(xa.c9_i4)=0 v(xa.c9_i5)={vdd} v(xa.c9_i6)=0
.ic v(xa.c10_i1)={vdd} v(xa.c10_i2)=0 v(xa.c10_i3)={vdd} v(xa.c10_i4)=0 v(xa.c10_i5)={vdd} v(xa.c10_i6)=0
.ic v(xa.c11_i1)={vdd} v(xa.c11_i2)=0 v(xa.c11_i3)={vdd} v(xa.c11_i4)=0 v(xa.c11_i5)={vdd} v(xa.c11_i6)=0
.ic v(xa.xslice.c0_i1)={vdd} v(xa.xslice.c0_i2)=0 v(xa.xslice.c0_i3)={vdd} v(xa.xslice.c0_i4)=0 v(xa.xslice.c0_i5)={vdd} v(xa.xslice.c0_i6)=0
.ic v(xa.xslice.c1_i1)={vdd} v(xa.xslice.c1_i2)=0 v(xa.xslice.c1_i3)={vdd} v(xa.xslice.c1_i4)=0 v(xa.xslice.c1_i5)={vdd} v(xa.xslice.c1_i6)=0
.ic v(xa.xslice.c2_i1)={vdd} v(xa.xslice.c2_i2)=0 v(xa.xslice.c2_i3)={vdd} v(xa.xslice.c2_i4)=0 v(xa.xslice.c2_i5)={vdd} v(xa.xslice.c2_i6)=0
.ic v(xa.xslice.c3_i1)={vdd} v(xa.xslice.c3_i2)=0 v(xa.xslice.c3_i3)={vdd} v(xa.xslice.c3_i4)=0 v(xa.xslice.c3_i5)={vdd} v(xa.xslice.c3_i6)=0
.ic v(xa.bl)={vdd} v(xa.bln)={vdd}
.ic v(xb.c0_i1)=0 v(xb.c0_i2)={vdd} v(xb.c0_i3)=0 v(xb.c0_i4)={vdd} v(xb.c0_i5)=0 v(xb.c0_i6)={vdd}
.ic v(xb.c1_i1)=0 v(xb.c1_i2)={vdd} v(xb.c1_i3)=0 v(xb.c1_i4)={vdd} v(xb.c1_i5)=0 v(xb.c1_i6)={vdd}
.ic v(xb.c2_i1)=0 v(xb.c2_i2)={vdd} v(xb.c2_i3)=0 v(xb.c2_i4)={vdd} v(xb.c2_i5)=0 v(xb.c2_i6)={vdd}
.ic v(xb.c3_i1)=0 v(xb.c3_i2)={vdd} v(xb.c3_i3)=0 v(xb.c3_i4)={vdd} v(xb.c3_i5)=0 v(xb.c3_i6)={vdd}
.ic v(xb.c4_i1)=0 v(xb.c4_i2)={vdd} v(xb.c4_i3)=0 v(xb.c4_i4)={vdd} v(xb.c4_i5)=0 v(xb.c4_i6)={vdd}
.ic v(xb.c5_i1)=0 v(xb.c5_i2)={vdd} v(xb.c5_i3)=0 v(xb.c5_i4)={vdd} v(xb.c5_i5)=0 v(xb.c5_i6)={vdd}
.ic v(xb.c6_i1)=0 v(xb.c6_i2)={vdd} v(xb.c6_i3)=0 v(xb.c6_i4)={vdd} v(xb.c6_i5)=0 v(xb.c6_i6)={vdd}
.ic v(xb.c7_i1)=0 v(xb.c7_i2)={vdd} v(xb.c7_i3)=0 v(xb.c7_i4)={vdd} v(xb.c7_i5)=0 v(xb.c7_i6)={vdd}
.ic v(xb.c8_i1)=0 v(xb.c8_i2)={vdd} v(xb.c8_i3)=0 v(xb.c8_i4)={vdd} v(xb.c8_i5)=0 v(xb.c8_i6)={vdd}
.ic v(xb.c9_i1)=0 v(xb.c9_i2)={vdd} v(xb.c9_i3)=0 v(xb.c9_i4)={vdd} v(xb.c9_i5)=0 v(xb.c9_i6)={vdd}
.ic v(xb.c10_i1)=0 v(xb.c10_i2)={vdd} v(xb.c10_i3)=0 v(xb.c10_i4)={vdd} v(xb.c10_i5)=0 v(xb.c10_i6)={vdd}
.ic v(xb.c11_i1)=0 v(xb.c11_i2)={vdd} v(xb.c11_i3)=0 v(xb.c11_i4)={vdd} v(xb.c11_i5)=0 v(xb.c11_i6)={vdd}
.ic v(xb.xslice.c0_i1)=0 v(xb.xslice.c0_i2)={vdd} v(xb.xslice.c0_i3)=0 v(xb.xslice.c0_i4)={vdd} v(xb.xslice.c0_i5)=0 v(xb.xslice.c0_i6)={vdd}
.ic v(xb.xslice.c1_i1)=0 v(xb.xslice.c1_i2)={vdd} v(xb.xslice.c1_i3)=0 v(xb.xslice.c1_i4)={vdd} v(xb.xslice.c1_i5)=0 v(xb.xslice.c1_i6)={vdd}
.ic v(xb.xslice.c2_i1)=0 v(xb.xslice.c2_i2)={vdd} v(xb.xslice.c2_i3)=0 v(xb.xslice.c2_i4)={vdd} v(xb.xslice.c2_i5)=0 v(xb.xslice.c2_i6)={vdd}
.ic v(xb.xslice.c3_i1)=0 v(xb.xslice.c3_i2)={vdd} v(xb.xslice.c3_i3)=0 v(xb.xslice.c3_i4)={vdd} v(xb.xslice.c3_i5)=0 v(xb.xslice.c3_i6)={vdd}
.ic v(xb.bl)={vdd} v(xb.bln)={vdd}
.ic v(xc.c0_i1)={vdd} v(xc.c0_i2)=0 v(xc.c0_i3)={vdd} v(xc.c0_i4)=0 v(xc.c0_i5)={vdd} v(xc.c0_i6)=0
.ic v(xc.c1_i1)={vdd} v(xc.c1_i2)=0 v(xc.c1_i3)={vdd} v(xc.c1_i4)=0 v(xc.c1_i5)={vdd} v(xc.c1_i6)=0
.ic v(xc.c2_i1)={vdd} v(xc.c2_i2)=0 v(xc.c2_i3)={vdd} v(xc.c2_i4)=0 v(xc.c2_i5)={vdd} v(xc.c2_i6)=0
.ic v(xc.c3_i1)={vdd} v(xc.c3_i2)=0 v(xc.c3_i3)={vdd} v(xc.c3_i4)=0 v(xc.c3_i5)={vdd} v(xc.c3_i6)=0
.ic v(xc.c4_i1)={vdd} v(xc.c4_i2)=0 v(xc.c4_i3)={vdd} v(xc.c4_i4)=0 v(xc.c4_i5)={vdd} v(xc.c4_i6)=0
.ic v(xc.c5_i1)={vdd} v(xc.c5_i2)=0 v(xc.c5_i3)={vdd} v(xc.c5_i4)=0 v(xc.c5_i5)={vdd} v(xc.c5_i6)=0
.ic v(xc.c6_i1)={vdd} v(xc.c6_i2)=0 v(xc.c6_i3)={vdd} v(xc.c6_i4)=0 v(xc.c6_i5)={vdd} v(xc.c6_i6)=0
.ic v(xc.c7_i1)={vdd} v(xc.c7_i2)=0 v(xc.c7_i3)={vdd} v(xc.c7_i4)=0 v(xc.c7_i5)={vdd} v(xc.c7_i6)=0
.ic v(xc.c8_i1)={vdd} v(xc.c8_i2)=0 v(xc.c8_i3)={vdd} v(xc.c8_i4)=0 v(xc.c8_i5)={vdd} v(xc.c8_i6)=0
.ic v(xc.c9_i1)={vdd} v(xc.c9_i2)=0 v(xc.c9_i3)={vdd} v(xc.c9_i4)=0 v(xc.c9_i5)={vdd} v(xc.c9_i6)=0
.ic v(xc.c10_i1)={vdd} v(xc.c10_i2)=0 v(xc.c10_i3)={vdd} v(xc.c10_i4)=0 v(xc.c10_i5)={vdd} v(xc.c10_i6)=0
.ic v(xc.c11_i1)={vdd} v(xc.c11_i2)=0 v(xc.c11_i3)={vdd} v(xc.c11_i4)=0 v(xc.c11_i5)={vdd} v(xc.c11_i6)=0
.ic v(xc.xslice.c0_i1)={vdd} v(xc.xslice.c0_i2)=0 v(xc.xslice.c0_i3)={vdd} v(xc.xslice.c0_i4)=0 v(xc.xslice.c0_i5)={vdd} v(xc.xslice.c0_i6)=0
.ic v(xc.xslice.c1_i1)={vdd} v(xc.xslice.c1_i2)=0 v(xc.xslice.c1_i3)={vdd} v(xc.xslice.c1_i4)=0 v(xc.xslice.c1_i5)={vdd} v(xc.xslice.c1_i6)=0
.ic v(xc.xslice.c2_i1)={vdd} v(xc.xslice.c2_i2)=0 v(xc.xslice.c2_i3)={vdd} v(xc.xslice.c2_i4)=0 v(xc.xslice.c2_i5)={vdd} v(xc.xslice.c2_i6)=0
.ic v(xc.xslice.c3_i1)={vdd} v(xc.xslice.c3_i2)=0 v(xc.xslice.c3_i3)={vdd} v(xc.xslice.c3_i4)=0 v(xc.xslice.c3_i5)={vdd} v(xc.xslice.c3_i6)=0
.ic v(xc.bl)={vdd} v(xc.bln)={vdd}
.ic v(xd.c0_i1)=0 v(xd.c0_i2)={vdd} v(xd.c0_i3)=0 v(xd.c0_i4)={vdd} v(xd.c0_i5)=0 v(xd.c0_i6)={vdd}
.ic v(xd.c1_i1)=0 v(xd.c1_i2)={vdd} v(xd.c1_i3)=0 v(xd.c1_i4)={vdd} v(xd.c1_i5)=0 v(xd.c1_i6)={vdd}
.ic v(xd.c2_i1)=0 v(xd.c2_i2)={vdd} v(xd.c2_i3)=0 v(xd.c2_i4)={vdd} v(xd.c2_i5)=0 v(xd.c2_i6)={vdd}
.ic v(xd.c3_i1)=0 v(xd.c3_i2)={vdd} v(xd.c3_i3)=0 v(xd.c3_i4)={vdd} v(xd.c3_i5)=0 v(xd.c3_i6)={vdd}
.ic v(xd.c4_i1)=0 v(xd.c4_i2)={vdd} v(xd.c4_i3)=0 v(xd.c4_i4)={vdd} v(xd.c4_i5)=0 v(xd.c4_i6)={vdd}
.ic v(xd.c5_i1)=0 v(xd.c5_i2)={vdd} v(xd.c5_i3)=0 v(xd.c5_i4)={vdd} v(xd.c5_i5)=0 v(xd.c5_i6)={vdd}
.ic v(xd.c6_i1)=0 v(xd.c6_i2)={vdd} v(xd.c6_i3)=0 v(xd.c6_i4)={vdd} v(xd.c6_i5)=0 v(xd.c6_i6)={vdd}
.ic v(xd.c7_i1)=0 v(xd.c7_i2)={vdd} v(xd.c7_i3)=0 v(xd.c7_i4)={vdd} v(xd.c7_i5)=0 v(xd.c7_i6)={vdd}
.ic v(xd.c8_i1)=0 v(xd.c8_i2)={vdd} v(xd.c8_i3)=0 v(xd.c8_i4)={vdd} v(xd.c8_i5)=0 v(xd.c8_i6)={vdd}
.ic v(xd.c9_i1)=0 v(xd.c9_i2)={vdd} v(xd.c9_i3)=0 v(xd.c9_i4)={vdd} v(xd.c9_i5)=0 v(xd.c9_i6)={vdd}
.ic v(xd.c10_i1)=0 v(xd.c10_i2)={vdd} v(xd.c10_i3)=0 v(xd.c10_i4)={vdd} v(xd.c10_i5)=0 v(xd.c10_i6)={vdd}
.ic v(xd.c11_i1)=0 v(xd.c11_i2)={vdd} v(xd.c11_i3)=0 v(xd.c11_i4)={vdd} v(xd.c11_i5)=0 v(xd.c11_i6)={vdd}
.ic v(xd.xslice.c0_i1)=0 v(xd.xslice.c0_i2)={vdd} v(xd.xslice.c0_i3)=0 v(xd.xslice.c0_i4)={vdd} v(xd.xslice.c0_i5)=0 v(xd.xslice.c0_i6)={vdd}
.ic v(xd.xslice.c1_i1)=0 v(xd.xslice.c1_i2)={vdd} v(xd.xslice.c1_i3)=0 v(xd.xslice.c1_i4)={vdd} v(xd.xslice.c1_i5)=0 v(xd.xslice.c1_i6)={vdd}
.ic v(xd.xslice.c2_i1)=0 v(xd.xslice.c2_i2)={vdd} v(xd.xslice.c2_i3)=0 v(xd.xslice.c2_i4)={vdd} v(xd.xslice.c2_i5)=0 v(xd.xslice.c2_i6)={vdd}
.ic v(xd.xslice.c3_i1)=0 v(xd.xslice.c3_i2)={vdd} v(xd.xslice.c3_i3)=0 v(xd.xslice.c3_i4)={vdd} v(xd.xslice.c3_i5)=0 v(xd.xslice.c3_i6)={vdd}
.ic v(xd.bl)={vdd} v(xd.bln)={vdd}
.tran 2p 5n

* fall: WDEN 50% to the pulled line at 10% of VDDP
.meas tran tfa trig v(wden) val='vdd/2' rise=1 targ v(xa.bl) val='0.1*vdd' fall=1
.meas tran tfb trig v(wden) val='vdd/2' rise=1 targ v(xb.bln) val='0.1*vdd' fall=1
.meas tran tfc trig v(wden) val='vdd/2' rise=1 targ v(xc.bl) val='0.1*vdd' fall=1
.meas tran tfd trig v(wden) val='vdd/2' rise=1 targ v(xd.bln) val='0.1*vdd' fall=1
.meas tran t_fall_ps param='max(max(tfa, tfb), max(tfc, tfd))*1e12'
* held line: its lowest point during the pulse (v_droop_mv in the array's order, WL after
* WDEN), and its level at the end
.meas tran vha min v(xa.bln) from=1n to=3.95n
.meas tran vea find v(xa.bln) at=3.95n
.meas tran vhb min v(xb.bl) from=1n to=3.95n
.meas tran veb find v(xb.bl) at=3.95n
.meas tran vhc min v(xc.bln) from=1n to=3.95n
.meas tran vec find v(xc.bln) at=3.95n
.meas tran vhd min v(xd.bl) from=1n to=3.95n
.meas tran ved find v(xd.bl) at=3.95n
.meas tran v_droop_mv param='(vdd - min(vhc, vhd))*1e3'
.meas tran v_droop_wl_first_mv param='(vdd - min(vha, vhb))*1e3'
.meas tran v_high_drop_mv param='(vdd - min(min(vea, veb), min(vec, ved)))*1e3'
* cells written (of 4): I1 of the selected cell on the written side
.meas tran wa find v(xa.c0_i1) at=3.95n
.meas tran wb find v(xb.c0_i1) at=3.95n
.meas tran wc find v(xc.c0_i1) at=3.95n
.meas tran wd find v(xd.c0_i1) at=3.95n
.meas tran cells_written param='(wa < vdd/2 ? 1 : 0) + (wb > vdd/2 ? 1 : 0) + (wc < vdd/2 ? 1 : 0) + (wd > vdd/2 ? 1 : 0)'
* current drawn from the bitlines with WDEN low
.meas tran ible avg i(vble) from=4.5n to=5n
.meas tran iblne avg i(vblne) from=4.5n to=5n
.meas tran i_off_na param='(abs(ible)+abs(iblne))*1e9'
.end
