* wd_drive: write_driver writing a precharged 60 fF bitline pair against a cell
* A, B: the fall against the cell's pull-ups, as a fixed worst case. The SCCS
* cell ties three nodes to each bitline; the line to be pulled low carries three
* stored-1 nodes, each a pfet W 0.84 (the widest planned) held on, through an nfet
* access W 0.42 with WL high from the start. A writes 0 (BL low), B writes 1.
* C, D: the write as it happens. Each line pair carries three 6T stand-ins for the
* SCCS node pairs (pfet 0.84, nfet 0.42, access 0.42), storing the complement of D,
* so while they flip their 0-nodes pull on the line held high. C opens WL with
* WDEN (the harshest order), D opens it 0.5 ns later (WDEN with WLEN, WL a decoder
* delay behind). Each must flip all three cells and end with the high line near VDDP.
* E: WDEN low, its lines on sources (BL at VDDP, BLN 0.3 V below as in a read):
* the current the idle driver draws from the bitlines.

.subckt wdcell_one BLX VDDA WLX
* a stored-1 node held on: cell PMOS through the access device
XP n 0 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XA BLX WLX n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends
.subckt wdcell_6t BLX BLNX VDDA WLX N1 N2
* a node pair of the cell as a 6T latch: N1 on BLX, N2 on BLNX
XP1 N1 N2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XN1 N1 N2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XA1 BLX WLX N1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XP2 N2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
XN2 N2 N1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
XA2 BLNX WLX N2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends

Vdd vdd 0 {vdd}
* WDEN high 1 to 4 ns, precharge off: the bitlines start at VDDP
Vwe wden 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vwl wl 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vwld wld 0 pwl(0 0 1.5n 0 1.55n {vdd} 4n {vdd} 4.05n 0)
Vd0 d0 0 0
Vd1 d1 0 {vdd}

* A: write 0 against three stored-1 nodes on BL
XA bla blna d0 wden vdd 0 write_driver
Cbla bla 0 60f
Cblna blna 0 60f
XA1 bla vdd vdd wdcell_one
XA2 bla vdd vdd wdcell_one
XA3 bla vdd vdd wdcell_one
* B: write 1 against three stored-1 nodes on BLN
XB blb blnb d1 wden vdd 0 write_driver
Cblb blb 0 60f
Cblnb blnb 0 60f
XB1 blnb vdd vdd wdcell_one
XB2 blnb vdd vdd wdcell_one
XB3 blnb vdd vdd wdcell_one
* C: write 0 into three stand-ins storing 1, WL with WDEN
XC blc blnc d0 wden vdd 0 write_driver
Cblc blc 0 60f
Cblnc blnc 0 60f
XC1 blc blnc vdd wl c1a c1b wdcell_6t
XC2 blc blnc vdd wl c2a c2b wdcell_6t
XC3 blc blnc vdd wl c3a c3b wdcell_6t
* D: write 1 into three stand-ins storing 0, WL 0.5 ns after WDEN
XD bld blnd d1 wden vdd 0 write_driver
Cbld bld 0 60f
Cblnd blnd 0 60f
XD1 bld blnd vdd wld d1a d1b wdcell_6t
XD2 bld blnd vdd wld d2a d2b wdcell_6t
XD3 bld blnd vdd wld d3a d3b wdcell_6t
* E: idle driver
Vble vdd ble 0
Vblne vdd blne 0.3
XE ble blne d1 0 vdd 0 write_driver

.ic v(bla)={vdd} v(blna)={vdd} v(blb)={vdd} v(blnb)={vdd} v(blc)={vdd} v(blnc)={vdd} v(bld)={vdd} v(blnd)={vdd}
+ v(c1a)={vdd} v(c2a)={vdd} v(c3a)={vdd} v(c1b)=0 v(c2b)=0 v(c3b)=0
+ v(d1a)=0 v(d2a)=0 v(d3a)=0 v(d1b)={vdd} v(d2b)={vdd} v(d3b)={vdd}
.tran 2p 5n
* fall: WDEN 50% to the pulled line at 10% of VDDP
.meas tran tfa trig v(wden) val='vdd/2' rise=1 targ v(bla) val='0.1*vdd' fall=1
.meas tran tfb trig v(wden) val='vdd/2' rise=1 targ v(blnb) val='0.1*vdd' fall=1
.meas tran t_fall0_ps param='tfa*1e12'
.meas tran t_fall1_ps param='tfb*1e12'
.meas tran t_fall_ps param='max(tfa,tfb)*1e12'
* the low line at the end of the pulse, against the pull-ups held on
.meas tran vla find v(bla) at=3.95n
.meas tran vlb find v(blnb) at=3.95n
.meas tran v_low_mv param='max(vla,vlb)*1e3'
* real write: the lowest point of the held line (D: WL after WDEN; C: WL with
* WDEN), its level at the end, and the number of stand-ins written (of 6)
.meas tran vhcmin min v(blnc) from=1n to=3.95n
.meas tran vhdmin min v(bld) from=1n to=3.95n
.meas tran v_droop_mv param='(vdd-vhdmin)*1e3'
.meas tran v_droop_wl_first_mv param='(vdd-vhcmin)*1e3'
.meas tran vhc find v(blnc) at=3.95n
.meas tran vhd find v(bld) at=3.95n
.meas tran v_high_drop_mv param='(vdd-min(vhc,vhd))*1e3'
.meas tran c1 find v(c1b) at=3.95n
.meas tran c2 find v(c2b) at=3.95n
.meas tran c3 find v(c3b) at=3.95n
.meas tran e1 find v(d1a) at=3.95n
.meas tran e2 find v(d2a) at=3.95n
.meas tran e3 find v(d3a) at=3.95n
.meas tran cells_written param='(c1 > vdd/2 ? 1 : 0)+(c2 > vdd/2 ? 1 : 0)+(c3 > vdd/2 ? 1 : 0)+(e1 > vdd/2 ? 1 : 0)+(e2 > vdd/2 ? 1 : 0)+(e3 > vdd/2 ? 1 : 0)'
* current drawn from the bitlines with WDEN low
.meas tran ible avg i(vble) from=4.5n to=5n
.meas tran iblne avg i(vblne) from=4.5n to=5n
.meas tran i_off_na param='(abs(ible)+abs(iblne))*1e9'
.end
