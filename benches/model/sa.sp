* model block: sense amplifier resolve at a given split on bitlines of C_BL
* Reads of 0, 1 and 0 at 1, 4 and 7 ns, higher input at VDD; the first sets Q. The inputs are set
* through switches that open 50 ps before SAE rises, so the latch's kickback moves them.
* The precharge and write driver are loads, as in a read; their own capacitance is also
* inside C_BL (a few fF of ~60), which the model accepts.
Vdd vdd 0 {vdd}
Vsae sae 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 4n 0 4.05n {vdd} 5.5n {vdd} 5.55n 0 7n 0 7.05n {vdd} 8.5n {vdd} 8.55n 0)
Vbl bl_set 0 pwl(0 {vdd-split} 3n {vdd-split} 3.1n {vdd} 6n {vdd} 6.1n {vdd-split})
Vbln bln_set 0 pwl(0 {vdd} 3n {vdd} 3.1n {vdd-split} 6n {vdd-split} 6.1n {vdd})

* bench switches: open from 50 ps before each SAE rise until it has fallen
Vclosed closed 0 pwl(0 1 0.95n 1 0.96n 0 2.6n 0 2.61n 1 3.95n 1 3.96n 0 5.6n 0 5.61n 1 6.95n 1 6.96n 0 8.6n 0 8.61n 1)
Sbl bl_set bl closed 0 setter
Sbln bln_set bln closed 0 setter
.model setter sw vt=0.5 vh=0.1 ron=10 roff=1e12

Vload vload 0 {vdd}
Cbl bl 0 {c_bl}
Cbln bln 0 {c_bl}
Xpre bl bln vload vload precharge
Xwd bl bln 0 0 vload 0 write_driver
Xsa bl bln sae q vdd 0 sense_amp
Cq q 0 10f

.save v(sae) v(q)
.tran 2p 9n
.meas tran t1 trig v(sae) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1 td=4n
.meas tran t0 trig v(sae) val='vdd/2' rise=3 targ v(q) val='vdd/2' fall=1 td=7n
.meas tran t_sa_ns param='max(t1, t0)*1e9'
.end
