* model block: one cell's read current and its standby leakage
* The wordline is the access path's own on a read, from its 10% point (moved to 1 ns) to
* SAE's 50% point, t_window later (wordline.spice, written by the model bench). The read
* current is the charge the cell draws from the low-side bitline over that window, divided
* by it; both bitlines are held by sources, at VDD and at VDD - 0.3 V (the split's range),
* and the model uses the mean.
Vdd vdd 0 {vdd}
.include wordline.spice

* read at the precharge level
Vbl0 vdd bl0 0
Vbln0 vdd bln0 0
Xhi bl0 bln0 wl vdd 0 h1 h2 h3 h4 h5 h6 sccs_cell
.ic v(h1)=0 v(h2)={vdd} v(h3)=0 v(h4)={vdd} v(h5)=0 v(h6)={vdd}

* read at 0.3 V under it
Vlow low 0 {vdd-0.3}
Vbl1 low bl1 0
Vbln1 low bln1 0
Xlo bl1 bln1 wl vdd 0 l1 l2 l3 l4 l5 l6 sccs_cell
.ic v(l1)=0 v(l2)={vdd} v(l3)=0 v(l4)={vdd} v(l5)=0 v(l6)={vdd}

* standby: wordline low, bitlines discharged as in sleep
Vsb vsb 0 {vdd}
Xsb 0 0 0 vsb 0 s1 s2 s3 s4 s5 s6 sccs_cell
.ic v(s1)=0 v(s2)={vdd} v(s3)=0 v(s4)={vdd} v(s5)=0 v(s6)={vdd}

.save i(vbl0) i(vbln0) i(vbl1) i(vbln1) i(vsb)
.tran 5p 3n uic
.meas tran qbl0 integ i(vbl0) from=1n to={1n + t_window}
.meas tran qbln0 integ i(vbln0) from=1n to={1n + t_window}
.meas tran qbl1 integ i(vbl1) from=1n to={1n + t_window}
.meas tran qbln1 integ i(vbln1) from=1n to={1n + t_window}
.meas tran i_cell_ua param='(max(abs(qbl0), abs(qbln0)) + max(abs(qbl1), abs(qbln1)))/2/t_window*1e6'
.meas tran isb avg i(vsb) from=2.5n to=3n
.meas tran i_cell_leak_pa param='abs(isb)*1e12'
.end
