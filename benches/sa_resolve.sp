* sa_resolve: sense_amp resolve time, hold between reads, idle current, power-up
* Three reads at a 100 mV split (higher bitline at VDD): 0, then 1, then 0, so Q
* moves both ways from a known state. Resolve = SAE 50% to Q 50%, Q loaded by 10 fF.
* Between reads the inputs swap while SAE is low: Q must not move. The inputs are
* the drawn column's bitlines (16 cells, precharge and write driver, about 60 fF), set through
* switches that open 50 ps before each SAE rise, so the latch's kickback moves them.
* A second instance sees VDDP ramp from 0 V with SAE low (as at wake); a third
* one, SAE low throughout, gives the leakage from VDDP.
.param split=0.1

Vdd vdd 0 {vdd}
* reads at 1, 4 and 7 ns; SAE high 1.5 ns (the 1-2 ns of a read)
Vsae sae 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 4n 0 4.05n {vdd} 5.5n {vdd} 5.55n 0 7n 0 7.05n {vdd} 8.5n {vdd} 8.55n 0)
* read 0: BLN high; read 1: BL high; read 0 again. Inputs swap at 3 and 6 ns, SAE low.
Vbl bl_set 0 pwl(0 {vdd-split} 3n {vdd-split} 3.1n {vdd} 6n {vdd} 6.1n {vdd-split})
Vbln bln_set 0 pwl(0 {vdd} 3n {vdd} 3.1n {vdd-split} 6n {vdd-split} 6.1n {vdd})

* bench switches, not part of the macro: open from 50 ps before SAE rises until it has fallen
Vclosed closed 0 pwl(0 1 0.95n 1 0.96n 0 2.6n 0 2.61n 1 3.95n 1 3.96n 0 5.6n 0 5.61n 1 6.95n 1 6.96n 0 8.6n 0 8.61n 1)
Sbl bl_set bl closed 0 setter
Sbln bln_set bln closed 0 setter
.model setter sw vt=0.5 vh=0.1 ron=10 roff=1e12

* bitline loads, the drawn column as the read sees it: its 16 cells (cell_loads' read-swing
* share a cell, c_bl_read_cell, whose home is column_stub) and the column's own precharge
* (off) and write driver (WDEN low), on their own supply so that they add no current to the
* sense amplifier's. With the sense amplifier's input this is the live column's C_BL, about
* 60 fF (the model bench's bitline block)
.include ../spice/column_stub.spice
Vload vload 0 {vdd}
Cbl bl 0 {16*c_bl_read_cell}
Cbln bln 0 {16*c_bl_read_cell}
Xpre bl bln vload vload precharge
Xwd bl bln 0 0 vload 0 write_driver

Xsa bl bln sae q vdd 0 sense_amp
Cq q 0 10f

* idle: SAE low throughout, inputs at VDD, Q = 0 held
Vid vddid 0 {vdd}
Xid vddid vddid 0 qid vddid 0 sense_amp
Cqid qid 0 10f
.ic v(qid)=0 v(xid.qbi)={vdd}

* power-up: VDDP from 0 V in 5 ns, bitlines following it (precharge on), SAE low
Vpu vddpu 0 pwl(0 0 1n 0 6n {vdd})
Xpu vddpu vddpu 0 qpu vddpu 0 sense_amp
Cqpu qpu 0 10f

.tran 2p 12n
.meas tran t1 trig v(sae) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1 td=4n
.meas tran t0 trig v(sae) val='vdd/2' rise=3 targ v(q) val='vdd/2' fall=1 td=7n
.meas tran t_res1_ps param='t1*1e12'
.meas tran t_res0_ps param='t0*1e12'
.meas tran t_resolve_ps param='max(t1,t0)*1e12'
* Q while SAE is low and the inputs swap (2.6-3.9 ns Q = 0, 5.6-6.9 ns Q = 1)
.meas tran q0max max v(q) from=2.7n to=3.95n
.meas tran q1min min v(q) from=5.7n to=6.95n
.meas tran q_hold_err_mv param='max(q0max, vdd-q1min)*1e3'
* VDDP leakage with SAE low: a third instance on its own supply, latch set by .ic
.meas tran iidle avg i(vid) from=1n to=12n
.meas tran i_idle_na param='abs(iidle)*1e9'
* energy per read from VDDP: read 1 (3.9-6.9 ns, Q rises) and read 0 (6.9-9.9 ns,
* Q falls), each window holding the evaluate, the reset after SAE falls, and the
* input swap; the mean of the two is one read with Q toggling (10 fF on Q)
.meas tran qr1 integ i(vdd) from=3.9n to=6.9n
.meas tran qr0 integ i(vdd) from=6.9n to=9.9n
.meas tran e_read_fj param='-vdd*(qr1+qr0)/2*1e15'
* power-up: Q after VDDP settles, and its highest value on the way
.meas tran qpu_end find v(qpu) at=12n
.meas tran q_powerup_v param='qpu_end'
.end
