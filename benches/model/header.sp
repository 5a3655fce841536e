* model block: VDDP ramp at wake, and the always-on leakage in sleep
* The header wakes into the periphery's capacitance on VDDP (2.8 pF, as the header bench);
* SLEEP comes from a kit and2_1, as from wake_seq. A second header stays off against a
* discharged VDDP, and wake_seq holds its sleep state with PD high and CLK low.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Xdrv a vdd 0 0 vdd vdd sleep sky130_fd_sc_hd__and2_1
Xhdr vdd vddp sleep pd_header
Cper vddp 0 2.8p
.ic v(vddp)=0

Vhoff vhoff 0 {vdd}
Xoff vhoff vddp_off vhoff pd_header
Cper_off vddp_off 0 2.8p
.ic v(vddp_off)=0

Vseq vseq 0 {vdd}
Xseq 0 vseq ready en clamp sleep_s vseq 0 wake_seq

.save v(sleep) v(vddp) i(vhoff) i(vseq)
.tran 10p 40n
.meas tran t_sleep_fall when v(sleep)='vdd/2' fall=1
.meas tran t_vddp95 when v(vddp)='0.95*vdd' rise=1
.meas tran t_vddp_ns param='(t_vddp95 - t_sleep_fall)*1e9'
.meas tran ihoff avg i(vhoff) from=30n to=40n
.meas tran iseq avg i(vseq) from=30n to=40n
.meas tran i_off_pa param='abs(ihoff)*1e12'
.meas tran i_seq_pa param='abs(iseq)*1e12'
.end
