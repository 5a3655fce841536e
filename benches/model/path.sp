* model block: the access path (clock to wordline and to sense enable)
* wake_seq, the header, ctrl, the row decoder, the replica and the 16 columns' periphery,
* with the selected row's 16 cells and the rest of the array as load: every other wordline
* carries 16 cells' wordline load and each bitline C_BL (both from the column block). CLK
* comes through a kit buf_4 as in the read bench. Word 15 is read at 25 ns, written at
* 45 ns and read at 65 ns; the last read's wordline is written out for the cell block.
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vclk clk_pwl 0 pwl(0 0 4.975n 0 5.025n {vdd} 14.975n {vdd} 15.025n 0 24.975n 0 25.025n {vdd} 34.975n {vdd} 35.025n 0 44.975n 0 45.025n {vdd} 54.975n {vdd} 55.025n 0 64.975n 0 65.025n {vdd} 74.975n {vdd} 75.025n 0)
Xclk_buffer clk_pwl 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_4
Vpd pd 0 0
Vwe we 0 pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
Va a 0 pwl(0 0 15n 0 15.1n {vdd})
Vd d 0 0

Xseq clk pd ready en clamp_seq sleep vdd 0 wake_seq
Xclamp_buf clamp_seq 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_8
Xhdr vdd vddp sleep pd_header
Xctrl clk en clamp we a a a a d d d d d d d d d d d d d d d d rdone pre_b wlen wel wden sae
+ al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vddp 0 ctrl
Xdec al0 al1 al2 al3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
Xrep rbl wlen wel pre_b rdone sae vddp 0 replica

* wordlines: clamp and 16 cells' load each, the selected one its own cells
Xcl0 wl0 clamp 0 wl_clamp
Cwl0 wl0 0 {16*c_wl}
Xcl1 wl1 clamp 0 wl_clamp
Cwl1 wl1 0 {16*c_wl}
Xcl2 wl2 clamp 0 wl_clamp
Cwl2 wl2 0 {16*c_wl}
Xcl3 wl3 clamp 0 wl_clamp
Cwl3 wl3 0 {16*c_wl}
Xcl4 wl4 clamp 0 wl_clamp
Cwl4 wl4 0 {16*c_wl}
Xcl5 wl5 clamp 0 wl_clamp
Cwl5 wl5 0 {16*c_wl}
Xcl6 wl6 clamp 0 wl_clamp
Cwl6 wl6 0 {16*c_wl}
Xcl7 wl7 clamp 0 wl_clamp
Cwl7 wl7 0 {16*c_wl}
Xcl8 wl8 clamp 0 wl_clamp
Cwl8 wl8 0 {16*c_wl}
Xcl9 wl9 clamp 0 wl_clamp
Cwl9 wl9 0 {16*c_wl}
Xcl10 wl10 clamp 0 wl_clamp
Cwl10 wl10 0 {16*c_wl}
Xcl11 wl11 clamp 0 wl_clamp
Cwl11 wl11 0 {16*c_wl}
Xcl12 wl12 clamp 0 wl_clamp
Cwl12 wl12 0 {16*c_wl}
Xcl13 wl13 clamp 0 wl_clamp
Cwl13 wl13 0 {16*c_wl}
Xcl14 wl14 clamp 0 wl_clamp
Cwl14 wl14 0 {16*c_wl}
Xcl15 wl15 clamp 0 wl_clamp

* column periphery, bitlines at C_BL
Xpre0 bl0 bln0 pre_b vddp precharge
Xwd0 bl0 bln0 dl0 wden vddp 0 write_driver
Xsa0 bl0 bln0 sae q0 vddp 0 sense_amp
Cbl0 bl0 0 {c_bl}
Cbln0 bln0 0 {c_bl}
Cq0 q0 0 10f
Xpre1 bl1 bln1 pre_b vddp precharge
Xwd1 bl1 bln1 dl1 wden vddp 0 write_driver
Xsa1 bl1 bln1 sae q1 vddp 0 sense_amp
Cbl1 bl1 0 {c_bl}
Cbln1 bln1 0 {c_bl}
Cq1 q1 0 10f
Xpre2 bl2 bln2 pre_b vddp precharge
Xwd2 bl2 bln2 dl2 wden vddp 0 write_driver
Xsa2 bl2 bln2 sae q2 vddp 0 sense_amp
Cbl2 bl2 0 {c_bl}
Cbln2 bln2 0 {c_bl}
Cq2 q2 0 10f
Xpre3 bl3 bln3 pre_b vddp precharge
Xwd3 bl3 bln3 dl3 wden vddp 0 write_driver
Xsa3 bl3 bln3 sae q3 vddp 0 sense_amp
Cbl3 bl3 0 {c_bl}
Cbln3 bln3 0 {c_bl}
Cq3 q3 0 10f
Xpre4 bl4 bln4 pre_b vddp precharge
Xwd4 bl4 bln4 dl4 wden vddp 0 write_driver
Xsa4 bl4 bln4 sae q4 vddp 0 sense_amp
Cbl4 bl4 0 {c_bl}
Cbln4 bln4 0 {c_bl}
Cq4 q4 0 10f
Xpre5 bl5 bln5 pre_b vddp precharge
Xwd5 bl5 bln5 dl5 wden vddp 0 write_driver
Xsa5 bl5 bln5 sae q5 vddp 0 sense_amp
Cbl5 bl5 0 {c_bl}
Cbln5 bln5 0 {c_bl}
Cq5 q5 0 10f
Xpre6 bl6 bln6 pre_b vddp precharge
Xwd6 bl6 bln6 dl6 wden vddp 0 write_driver
Xsa6 bl6 bln6 sae q6 vddp 0 sense_amp
Cbl6 bl6 0 {c_bl}
Cbln6 bln6 0 {c_bl}
Cq6 q6 0 10f
Xpre7 bl7 bln7 pre_b vddp precharge
Xwd7 bl7 bln7 dl7 wden vddp 0 write_driver
Xsa7 bl7 bln7 sae q7 vddp 0 sense_amp
Cbl7 bl7 0 {c_bl}
Cbln7 bln7 0 {c_bl}
Cq7 q7 0 10f
Xpre8 bl8 bln8 pre_b vddp precharge
Xwd8 bl8 bln8 dl8 wden vddp 0 write_driver
Xsa8 bl8 bln8 sae q8 vddp 0 sense_amp
Cbl8 bl8 0 {c_bl}
Cbln8 bln8 0 {c_bl}
Cq8 q8 0 10f
Xpre9 bl9 bln9 pre_b vddp precharge
Xwd9 bl9 bln9 dl9 wden vddp 0 write_driver
Xsa9 bl9 bln9 sae q9 vddp 0 sense_amp
Cbl9 bl9 0 {c_bl}
Cbln9 bln9 0 {c_bl}
Cq9 q9 0 10f
Xpre10 bl10 bln10 pre_b vddp precharge
Xwd10 bl10 bln10 dl10 wden vddp 0 write_driver
Xsa10 bl10 bln10 sae q10 vddp 0 sense_amp
Cbl10 bl10 0 {c_bl}
Cbln10 bln10 0 {c_bl}
Cq10 q10 0 10f
Xpre11 bl11 bln11 pre_b vddp precharge
Xwd11 bl11 bln11 dl11 wden vddp 0 write_driver
Xsa11 bl11 bln11 sae q11 vddp 0 sense_amp
Cbl11 bl11 0 {c_bl}
Cbln11 bln11 0 {c_bl}
Cq11 q11 0 10f
Xpre12 bl12 bln12 pre_b vddp precharge
Xwd12 bl12 bln12 dl12 wden vddp 0 write_driver
Xsa12 bl12 bln12 sae q12 vddp 0 sense_amp
Cbl12 bl12 0 {c_bl}
Cbln12 bln12 0 {c_bl}
Cq12 q12 0 10f
Xpre13 bl13 bln13 pre_b vddp precharge
Xwd13 bl13 bln13 dl13 wden vddp 0 write_driver
Xsa13 bl13 bln13 sae q13 vddp 0 sense_amp
Cbl13 bl13 0 {c_bl}
Cbln13 bln13 0 {c_bl}
Cq13 q13 0 10f
Xpre14 bl14 bln14 pre_b vddp precharge
Xwd14 bl14 bln14 dl14 wden vddp 0 write_driver
Xsa14 bl14 bln14 sae q14 vddp 0 sense_amp
Cbl14 bl14 0 {c_bl}
Cbln14 bln14 0 {c_bl}
Cq14 q14 0 10f
Xpre15 bl15 bln15 pre_b vddp precharge
Xwd15 bl15 bln15 dl15 wden vddp 0 write_driver
Xsa15 bl15 bln15 sae q15 vddp 0 sense_amp
Cbl15 bl15 0 {c_bl}
Cbln15 bln15 0 {c_bl}
Cq15 q15 0 10f

* the selected row, storing 0 in every column
Xrow0 bl0 bln0 wl15 vdd 0 r0_1 r0_2 r0_3 r0_4 r0_5 r0_6 sccs_cell
Xrow1 bl1 bln1 wl15 vdd 0 r1_1 r1_2 r1_3 r1_4 r1_5 r1_6 sccs_cell
Xrow2 bl2 bln2 wl15 vdd 0 r2_1 r2_2 r2_3 r2_4 r2_5 r2_6 sccs_cell
Xrow3 bl3 bln3 wl15 vdd 0 r3_1 r3_2 r3_3 r3_4 r3_5 r3_6 sccs_cell
Xrow4 bl4 bln4 wl15 vdd 0 r4_1 r4_2 r4_3 r4_4 r4_5 r4_6 sccs_cell
Xrow5 bl5 bln5 wl15 vdd 0 r5_1 r5_2 r5_3 r5_4 r5_5 r5_6 sccs_cell
Xrow6 bl6 bln6 wl15 vdd 0 r6_1 r6_2 r6_3 r6_4 r6_5 r6_6 sccs_cell
Xrow7 bl7 bln7 wl15 vdd 0 r7_1 r7_2 r7_3 r7_4 r7_5 r7_6 sccs_cell
Xrow8 bl8 bln8 wl15 vdd 0 r8_1 r8_2 r8_3 r8_4 r8_5 r8_6 sccs_cell
Xrow9 bl9 bln9 wl15 vdd 0 r9_1 r9_2 r9_3 r9_4 r9_5 r9_6 sccs_cell
Xrow10 bl10 bln10 wl15 vdd 0 r10_1 r10_2 r10_3 r10_4 r10_5 r10_6 sccs_cell
Xrow11 bl11 bln11 wl15 vdd 0 r11_1 r11_2 r11_3 r11_4 r11_5 r11_6 sccs_cell
Xrow12 bl12 bln12 wl15 vdd 0 r12_1 r12_2 r12_3 r12_4 r12_5 r12_6 sccs_cell
Xrow13 bl13 bln13 wl15 vdd 0 r13_1 r13_2 r13_3 r13_4 r13_5 r13_6 sccs_cell
Xrow14 bl14 bln14 wl15 vdd 0 r14_1 r14_2 r14_3 r14_4 r14_5 r14_6 sccs_cell
Xrow15 bl15 bln15 wl15 vdd 0 r15_1 r15_2 r15_3 r15_4 r15_5 r15_6 sccs_cell
.ic v(r0_1)=0 v(r0_2)={vdd} v(r0_3)=0 v(r0_4)={vdd} v(r0_5)=0 v(r0_6)={vdd}
.ic v(r1_1)=0 v(r1_2)={vdd} v(r1_3)=0 v(r1_4)={vdd} v(r1_5)=0 v(r1_6)={vdd}
.ic v(r2_1)=0 v(r2_2)={vdd} v(r2_3)=0 v(r2_4)={vdd} v(r2_5)=0 v(r2_6)={vdd}
.ic v(r3_1)=0 v(r3_2)={vdd} v(r3_3)=0 v(r3_4)={vdd} v(r3_5)=0 v(r3_6)={vdd}
.ic v(r4_1)=0 v(r4_2)={vdd} v(r4_3)=0 v(r4_4)={vdd} v(r4_5)=0 v(r4_6)={vdd}
.ic v(r5_1)=0 v(r5_2)={vdd} v(r5_3)=0 v(r5_4)={vdd} v(r5_5)=0 v(r5_6)={vdd}
.ic v(r6_1)=0 v(r6_2)={vdd} v(r6_3)=0 v(r6_4)={vdd} v(r6_5)=0 v(r6_6)={vdd}
.ic v(r7_1)=0 v(r7_2)={vdd} v(r7_3)=0 v(r7_4)={vdd} v(r7_5)=0 v(r7_6)={vdd}
.ic v(r8_1)=0 v(r8_2)={vdd} v(r8_3)=0 v(r8_4)={vdd} v(r8_5)=0 v(r8_6)={vdd}
.ic v(r9_1)=0 v(r9_2)={vdd} v(r9_3)=0 v(r9_4)={vdd} v(r9_5)=0 v(r9_6)={vdd}
.ic v(r10_1)=0 v(r10_2)={vdd} v(r10_3)=0 v(r10_4)={vdd} v(r10_5)=0 v(r10_6)={vdd}
.ic v(r11_1)=0 v(r11_2)={vdd} v(r11_3)=0 v(r11_4)={vdd} v(r11_5)=0 v(r11_6)={vdd}
.ic v(r12_1)=0 v(r12_2)={vdd} v(r12_3)=0 v(r12_4)={vdd} v(r12_5)=0 v(r12_6)={vdd}
.ic v(r13_1)=0 v(r13_2)={vdd} v(r13_3)=0 v(r13_4)={vdd} v(r13_5)=0 v(r13_6)={vdd}
.ic v(r14_1)=0 v(r14_2)={vdd} v(r14_3)=0 v(r14_4)={vdd} v(r14_5)=0 v(r14_6)={vdd}
.ic v(r15_1)=0 v(r15_2)={vdd} v(r15_3)=0 v(r15_4)={vdd} v(r15_5)=0 v(r15_6)={vdd}

.save v(clk) v(wl15) v(sae) v(ready)
.tran 20p 80n
.meas tran t_clk_wl trig v(clk) val='vdd/2' rise=1 td=64n targ v(wl15) val='vdd/2' rise=1 td=64n
.meas tran t_clk_wl10 trig v(clk) val='vdd/2' rise=1 td=64n targ v(wl15) val='0.1*vdd' rise=1 td=64n
.meas tran t_clk_sae trig v(clk) val='vdd/2' rise=1 td=64n targ v(sae) val='vdd/2' rise=1 td=64n
.meas tran t_clk_wlw trig v(clk) val='vdd/2' rise=1 td=44n targ v(wl15) val='vdd/2' rise=1 td=44n
.meas tran v_wl_sae find v(wl15) when v(sae)='vdd/2' rise=1 td=64n
.meas tran t_clk_wl_ns param='t_clk_wl*1e9'
.meas tran t_clk_wl_start_ns param='t_clk_wl10*1e9'
.meas tran t_clk_sae_ns param='t_clk_sae*1e9'
.meas tran t_clk_wl_write_ns param='t_clk_wlw*1e9'

* quit ends the run: ngspice -b would otherwise run the transient a second time
.control
run
wrdata path_waves.txt v(clk) v(wl15) v(sae)
quit
.endc
.end
