* cell_loads: capacitance one sccs_cell puts on a bitline and on its wordline
* (the values that column_stub carries for the cells it holds as loads). Charge drawn
* from the line's source over a ramp, divided by the ramp: C = Q / dV. The cell holds a
* stored 1. Bitline: ramped from VDD to VDD - 0.3 V with the wordline off (a read's
* swing). Wordline: ramped from 0 to VDD with the bitlines at VDD (a wordline's edge).
Vdd VDD 0 {vdd}
Vbl BL 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.3})
Vbln BLN 0 {vdd}
Vwl WL 0 0
X1 BL BLN WL VDD 0 a1 a2 a3 a4 a5 a6 sccs_cell
Vbl2 BL2 0 {vdd}
Vbln2 BLN2 0 {vdd}
Vwl2 WL2 0 pwl(0 0 1n 0 2n {vdd})
X2 BL2 BLN2 WL2 VDD 0 b1 b2 b3 b4 b5 b6 sccs_cell
.ic v(a1)={vdd} v(a2)=0 v(a3)={vdd} v(a4)=0 v(a5)={vdd} v(a6)=0
.ic v(b1)={vdd} v(b2)=0 v(b3)={vdd} v(b4)=0 v(b5)={vdd} v(b6)=0
.tran 2p 2n
.meas tran qbl integ i(Vbl) from=1n to=2n
.meas tran qwl integ i(Vwl2) from=1n to=2n
.meas tran c_bl_cell_ff param='abs(qbl)/0.3*1e15'
.meas tran c_wl_cell_ff param='abs(qwl)/vdd*1e15'
.end
