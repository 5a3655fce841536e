wake_seq: transistor-level self-check of the synthesised netlist through sleep and wake
* The yosys netlist of kit cells (build/wake_seq/wake_seq.spice) at 50 MHz, with its
* real loads: SLEEP drives pd_header (VDDP with 2.8 pF), CLAMP drives the macro's buf_8
* and through it 16 wl_clamp gates, EN and READY 10 fF each. No reset pin: PD is high
* over the first two edges, as the power-up sequence asks.
* CLK rises at 10 + 20n ns (edges e1..e15), falls 10 ns later. PD (set 5 ns
* after a fall): 1 to 35 ns; 0 (wake at e3 = 50 ns); 1 from 115 (sleep at e7 =
* 130); 0 from 175 (wake at e10 = 190); 1 from 235 to 255 (one-cycle pulse: sleep
* at e13 = 250, wake at e14 = 270).
* Expected (from the architecture's text), as ideal 0/1 sources:
*   READY: 1 in [e4, e7), [e11, e13), [e15, ...)
*   EN:    1 in [e3, e7), [e10, e13), [e14, ...)
*   CLAMP: 1 in [f1, f3), [f7, f10), [f13, f14)     (fn = en + 10 ns)
*   SLEEP: 1 in [f1, e3), [f7, e10), [f13, e14)
* A strobe 8-9 ns after every CLK edge (settled, just before the next edge) from
* 28 ns on (28 windows) counts windows where an output is on the wrong side of
* vdd/2: seq_errors sums them over the four outputs and adds timing checks: CLAMP
* before SLEEP, EN before the CLK fall, SLEEP fully up (90%) before the next CLK
* rise. SLEEP drives ~0.35 pF of header gate from and2_1: slow on purpose (a softer
* VDDP start, see pd_header), so its settling is checked, not its speed.
* The run starts asleep: the flops' latches and VDDP (0 V, the settled level's harsh
* bound) are set by .ic, so SLEEP is high from the start and the wake at e3 ramps VDDP
* from 0 V. Nothing else holds VDDP: in the later sleeps it falls through rleak, and
* those wakes start from a partly collapsed rail.
.param vdd=1.8
.param tper=20n
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n {tper})
vpd pd 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 115n 0 115.05n {vdd} 175n {vdd} 175.05n 0
+ 235n 0 235.05n {vdd} 255n {vdd} 255.05n 0)
xdut clk pd ready en clamp_seq sleep vdd 0 wake_seq
* CLAMP through the macro's buffer to its loads; the checks below read the buffered net
xclamp_buf clamp_seq 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_8
* loads
cready ready 0 10f
cen en 0 10f
cclamp clamp 0 10f
xhdr vdd vddp sleep pd_header
cper vddp 0 2.8p
rleak vddp 0 100k
* asleep at the start: p1 = 1 and READY = 0 in their flops' slave latches, CLAMP's flop
* (clocked by !CLK) holding p1 = 1 in its master
.ic v(xdut.x_6_.a_891_413#)={vdd} v(xdut.x_6_.a_1059_315#)=0
.ic v(xdut.x_7_.a_891_413#)=0 v(xdut.x_7_.a_1059_315#)={vdd}
.ic v(xdut.x_8_.a_634_159#)={vdd} v(xdut.x_8_.a_466_413#)=0
.ic v(vddp)=0
xcl1 wl1 clamp 0 wl_clamp
xcl2 wl2 clamp 0 wl_clamp
xcl3 wl3 clamp 0 wl_clamp
xcl4 wl4 clamp 0 wl_clamp
xcl5 wl5 clamp 0 wl_clamp
xcl6 wl6 clamp 0 wl_clamp
xcl7 wl7 clamp 0 wl_clamp
xcl8 wl8 clamp 0 wl_clamp
xcl9 wl9 clamp 0 wl_clamp
xcl10 wl10 clamp 0 wl_clamp
xcl11 wl11 clamp 0 wl_clamp
xcl12 wl12 clamp 0 wl_clamp
xcl13 wl13 clamp 0 wl_clamp
xcl14 wl14 clamp 0 wl_clamp
xcl15 wl15 clamp 0 wl_clamp
xcl16 wl16 clamp 0 wl_clamp
cwl1 wl1 0 100f
cwl2 wl2 0 100f
cwl3 wl3 0 100f
cwl4 wl4 0 100f
cwl5 wl5 0 100f
cwl6 wl6 0 100f
cwl7 wl7 0 100f
cwl8 wl8 0 100f
cwl9 wl9 0 100f
cwl10 wl10 0 100f
cwl11 wl11 0 100f
cwl12 wl12 0 100f
cwl13 wl13 0 100f
cwl14 wl14 0 100f
cwl15 wl15 0 100f
cwl16 wl16 0 100f
* expected outputs (1 V = logic 1), edges placed 1 ns after the causing CLK edge
vxready xready 0 pwl(0 0 71n 0 71.01n 1 131n 1 131.01n 0 211n 0 211.01n 1 251n 1 251.01n 0 291n 0 291.01n 1)
vxen xen 0 pwl(0 0 51n 0 51.01n 1 131n 1 131.01n 0 191n 0 191.01n 1 251n 1 251.01n 0 271n 0 271.01n 1)
vxclamp xclamp 0 pwl(0 0 21n 0 21.01n 1 61n 1 61.01n 0 141n 0 141.01n 1 201n 1 201.01n 0
+ 261n 0 261.01n 1 281n 1 281.01n 0)
vxsleep xsleep 0 pwl(0 0 21n 0 21.01n 1 51n 1 51.01n 0 141n 0 141.01n 1 191n 1 191.01n 0
+ 261n 0 261.01n 1 271n 1 271.01n 0)
* strobe: 1 ns windows 8 ns after each CLK edge, 28 ns to 299 ns
vstb stb 0 pulse(0 1 28n 1p 1p 1n 10n 28)
* mismatch indicators (1 while strobed and wrong)
bready eready 0 v=v(stb)*((v(ready)>{vdd/2}) != (v(xready)>0.5) ? 1 : 0)
ben een 0 v=v(stb)*((v(en)>{vdd/2}) != (v(xen)>0.5) ? 1 : 0)
bclamp eclamp 0 v=v(stb)*((v(clamp)>{vdd/2}) != (v(xclamp)>0.5) ? 1 : 0)
bsleep esleep 0 v=v(stb)*((v(sleep)>{vdd/2}) != (v(xsleep)>0.5) ? 1 : 0)
.save v(clk) v(pd) v(ready) v(en) v(clamp) v(sleep) v(vddp) v(eready) v(een) v(eclamp) v(esleep)
.tran 10p 300n
* wrong windows per output (integral over 1 ns windows)
.meas tran w_ready integ v(eready) from=20n to=300n
.meas tran w_en integ v(een) from=20n to=300n
.meas tran w_clamp integ v(eclamp) from=20n to=300n
.meas tran w_sleep integ v(esleep) from=20n to=300n
.meas tran ready_errors param='floor(w_ready*1e9+0.5)'
.meas tran en_errors param='floor(w_en*1e9+0.5)'
.meas tran clamp_errors param='floor(w_clamp*1e9+0.5)'
.meas tran sleep_errors param='floor(w_sleep*1e9+0.5)'
* order at the sleep (e7 = 130 ns, f7 = 140 ns): CLAMP rises, then SLEEP
.meas tran t_clamp_up when v(clamp)='vdd/2' rise=1 td=135n
.meas tran t_sleep_up when v(sleep)='vdd/2' rise=1 td=135n
.meas tran t_clamp_to_sleep_ps param='(t_sleep_up-t_clamp_up)*1e12'
.meas tran t_sleep_90 when v(sleep)='0.9*vdd' rise=1 td=135n
.meas tran t_sleep_margin_ns param='(150.025n-t_sleep_90)*1e9'
* wake at e10 = 190 ns: SLEEP falls at once, EN rises before the CLK fall (200 ns)
.meas tran t_sleep_dn when v(sleep)='vdd/2' fall=1 td=185n
.meas tran t_clk_to_sleep_ps param='(t_sleep_dn-190.025n)*1e12'
.meas tran t_en_up when v(en)='vdd/2' rise=1 td=185n
.meas tran t_en_margin_ns param='(200.025n-t_en_up)*1e9'
* VDDP from 0 V: CLK edge e3 to 95 % of VDD, against the 8 ns budget
.meas tran t_v95 when v(vddp)='0.95*vdd' rise=1 td=45n
.meas tran t_wake_vddp95_ns param='(t_v95-50.025n)*1e9'
.meas tran seq_errors param='ready_errors+en_errors+clamp_errors+sleep_errors+(t_clamp_to_sleep_ps<=0)+(t_en_margin_ns<=0)+(t_sleep_margin_ns<=0)'
.end
