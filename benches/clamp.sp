wl_clamp: wordline held low against a driver that is on (design-review R4)
* The wordline driver's output stage (PMOS W=2 L=0.15, NMOS W=1 L=0.15) sits on VDDP
* at full VDD with its input low, i.e. driving WL high, as a phantom access would
* while VDDP ramps. CLAMP is high from the always-on VDD. WL carries ~100 fF
* (16 cells' access gates and the metal line). After CLAMP falls at 10 ns the
* driver takes WL up: t_wl_rise_ps shows what the clamp leaves of a normal edge.
.param vdd=1.8
vsup vdd 0 {vdd}
vdrvin din 0 0
xp wl din vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn wl din 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwl wl 0 100f
vclamp clamp 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xdut wl clamp 0 wl_clamp
.save v(wl) v(clamp)
.tran 5p 15n
.meas tran v_wl_max max v(wl) from=1n to=10n
.meas tran v_wl_mv param='v_wl_max*1e3'
.meas tran t_clamp_off when v(clamp)='vdd/2' fall=1
.meas tran t_wl_up when v(wl)='0.9*vdd' rise=1
.meas tran t_wl_rise_ps param='(t_wl_up-t_clamp_off)*1e12'
.end
