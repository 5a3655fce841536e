pd_header: VDDP ramp from 0 V, IR drop at DC loads, off leakage
* Driven as in the macro: SLEEP comes from wake_seq's output cell (and2_1), so the
* ramp includes that cell's slow edge into the header's ~0.3 pF gate.
* Phases: 0-5 ns off, VDDP free from 0 V (.ic), off leakage 1-5 ns with the full VDS
* of a collapsed periphery on the header; 5 ns SLEEP falls (ramp); 20 ns 0.5 mA load
* (2.5x the 0.19 mA of the 0.35 mW active ceiling); 40 ns 3 mA (an access peak held
* as DC, harsh); 60 ns load off.
.param vdd=1.8
.param cvddp=2.8p
vsup vdd 0 {vdd}
vhdr vdd vdd_h 0
* SLEEP driver: and2_1 as wake_seq maps SLEEP = p1 & CLAMP
va a 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xdrv a vdd 0 0 vdd vdd sleep sky130_fd_sc_hd__and2_1
xdut vdd_h vddp sleep pd_header
* periphery: its charge to bring up as a capacitor, its current as a source
cper vddp 0 {cvddp}
iload vddp 0 pwl(0 0 20n 0 20.1n 0.5m 40n 0.5m 40.1n 3m 60n 3m 60.1n 0)
.ic v(vddp)=0
.save v(vddp) v(sleep) v(a) i(vhdr)
.tran 10p 62n
.meas tran t_sleep_fall when v(sleep)='vdd/2' fall=1
.meas tran t_vddp95 when v(vddp)='0.95*vdd' rise=1
.meas tran t_vddp95_ns param='(t_vddp95-t_sleep_fall)*1e9'
.meas tran t_sleep_fall_ns param='(t_sleep_fall-5.025n)*1e9'
.meas tran i_inrush_max max i(vhdr) from=5n to=20n
.meas tran i_inrush_ma param='i_inrush_max*1e3'
.meas tran v_avg find v(vddp) at=35n
.meas tran ir_drop_mv param='(vdd-v_avg)*1e3'
.meas tran v_peak find v(vddp) at=55n
.meas tran ir_peak_mv param='(vdd-v_peak)*1e3'
.meas tran i_off avg i(vhdr) from=1n to=5n
.meas tran i_off_na param='i_off*1e9'
.end
