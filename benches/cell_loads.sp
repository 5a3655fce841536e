* cell_loads: capacitance one sccs_cell puts on each bitline and on its wordline
* (the values that column_stub carries for the cells it holds as loads), and each
* bitline's coupling to the wordline. Charge drawn from the line's source over a ramp,
* divided by the ramp: C = Q / dV. Bitlines: ramped from VDD to VDD - 0.3 V with the
* wordline off (a read's swing), and from VDD to 0 (a write's swing, where the access
* junction's capacitance is larger at the lower reverse bias). Wordline: ramped from 0 to
* VDD with the bitlines held at VDD, whose sources then give each bitline's coupling. The coupling is taken on the
* bitline whose node stores 1, so no read current flows into it: BL with a stored 1, BLN
* with a stored 0.
Vdd VDD 0 {vdd}

* bitlines
Vbl BL 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.3})
Vbln BLN 0 {vdd}
X1 BL BLN 0 VDD 0 a1 a2 a3 a4 a5 a6 sccs_cell
Vbl3 BL3 0 {vdd}
Vbln3 BLN3 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.3})
X3 BL3 BLN3 0 VDD 0 c1 c2 c3 c4 c5 c6 sccs_cell

* bitlines, full swing (a write's): the same cells and stored value, each line to 0
Vbl5 BL5 0 pwl(0 {vdd} 1n {vdd} 2n 0)
Vbln5 BLN5 0 {vdd}
X5 BL5 BLN5 0 VDD 0 e1 e2 e3 e4 e5 e6 sccs_cell
Vbl6 BL6 0 {vdd}
Vbln6 BLN6 0 pwl(0 {vdd} 1n {vdd} 2n 0)
X6 BL6 BLN6 0 VDD 0 f1 f2 f3 f4 f5 f6 sccs_cell

* wordline, stored 1 and stored 0
Vbl2 BL2 0 {vdd}
Vbln2 BLN2 0 {vdd}
Vwl2 WL2 0 pwl(0 0 1n 0 2n {vdd})
X2 BL2 BLN2 WL2 VDD 0 b1 b2 b3 b4 b5 b6 sccs_cell
Vbl4 BL4 0 {vdd}
Vbln4 BLN4 0 {vdd}
Vwl4 WL4 0 pwl(0 0 1n 0 2n {vdd})
X4 BL4 BLN4 WL4 VDD 0 d1 d2 d3 d4 d5 d6 sccs_cell

.ic v(a1)={vdd} v(a2)=0 v(a3)={vdd} v(a4)=0 v(a5)={vdd} v(a6)=0
.ic v(c1)={vdd} v(c2)=0 v(c3)={vdd} v(c4)=0 v(c5)={vdd} v(c6)=0
.ic v(e1)={vdd} v(e2)=0 v(e3)={vdd} v(e4)=0 v(e5)={vdd} v(e6)=0
.ic v(f1)={vdd} v(f2)=0 v(f3)={vdd} v(f4)=0 v(f5)={vdd} v(f6)=0
.ic v(b1)={vdd} v(b2)=0 v(b3)={vdd} v(b4)=0 v(b5)={vdd} v(b6)=0
.ic v(d1)=0 v(d2)={vdd} v(d3)=0 v(d4)={vdd} v(d5)=0 v(d6)={vdd}
.tran 2p 2n
.meas tran qbl integ i(Vbl) from=1n to=2n
.meas tran qbln integ i(Vbln3) from=1n to=2n
.meas tran qblfull integ i(Vbl5) from=1n to=2n
.meas tran qblnfull integ i(Vbln6) from=1n to=2n
.meas tran qwl integ i(Vwl2) from=1n to=2n
.meas tran qblwl integ i(Vbl2) from=1n to=2n
.meas tran qblnwl integ i(Vbln4) from=1n to=2n
.meas tran c_bl_cell_ff param='abs(qbl)/0.3*1e15'
.meas tran c_bln_cell_ff param='abs(qbln)/0.3*1e15'
.meas tran c_bl_full_cell_ff param='abs(qblfull)/vdd*1e15'
.meas tran c_bln_full_cell_ff param='abs(qblnfull)/vdd*1e15'
.meas tran c_wl_cell_ff param='abs(qwl)/vdd*1e15'
.meas tran c_bl_wl_ff param='abs(qblwl)/vdd*1e15'
.meas tran c_bln_wl_ff param='abs(qblnwl)/vdd*1e15'
.end
