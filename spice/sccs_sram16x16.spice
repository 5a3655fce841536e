* sccs_sram16x16: the macro, 16 words x 16 bits of SCCS cells (256 cells, ~5,300 devices).
* Ports: CLK, PD (power-down, sampled at CLK rise), WE, A[3:0], D[15:0] in; Q[15:0], READY out.
* Too large for the corner benches (design review R10); sccs_sram16x16_live is the same
* macro with the live row and column as transistors, for them.
.subckt sccs_sram16x16 CLK PD WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY VDD VSS
* always-on: wake-up sequencer, header, wordline clamps (and the array, in the columns)
Xseq CLK PD READY en clamp_seq sleep VDD VSS wake_seq
* CLAMP's buffer: the 16 clamps carry 256 um of gate, which wake_seq's flop raised in 3.8 ns at ss
Xclamp_buf clamp_seq VSS VSS VDD VDD clamp sky130_fd_sc_hd__buf_8
Xhdr VDD vddp sleep pd_header
Xcl0 WL0 clamp VSS wl_clamp
Xcl1 WL1 clamp VSS wl_clamp
Xcl2 WL2 clamp VSS wl_clamp
Xcl3 WL3 clamp VSS wl_clamp
Xcl4 WL4 clamp VSS wl_clamp
Xcl5 WL5 clamp VSS wl_clamp
Xcl6 WL6 clamp VSS wl_clamp
Xcl7 WL7 clamp VSS wl_clamp
Xcl8 WL8 clamp VSS wl_clamp
Xcl9 WL9 clamp VSS wl_clamp
Xcl10 WL10 clamp VSS wl_clamp
Xcl11 WL11 clamp VSS wl_clamp
Xcl12 WL12 clamp VSS wl_clamp
Xcl13 WL13 clamp VSS wl_clamp
Xcl14 WL14 clamp VSS wl_clamp
Xcl15 WL15 clamp VSS wl_clamp
* gated periphery on vddp
Xctrl CLK en clamp WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 rdone pre_b wlen wel wden sae al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vddp VSS ctrl
Xdec al0 al1 al2 al3 wlen WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vddp VSS row_decoder
Xrep rbl wlen wel pre_b rdone sae vddp VSS replica
Xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl0 Q0 VDD vddp VSS column
Xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl1 Q1 VDD vddp VSS column
Xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl2 Q2 VDD vddp VSS column
Xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl3 Q3 VDD vddp VSS column
Xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl4 Q4 VDD vddp VSS column
Xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl5 Q5 VDD vddp VSS column
Xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl6 Q6 VDD vddp VSS column
Xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl7 Q7 VDD vddp VSS column
Xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl8 Q8 VDD vddp VSS column
Xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl9 Q9 VDD vddp VSS column
Xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl10 Q10 VDD vddp VSS column
Xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl11 Q11 VDD vddp VSS column
Xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl12 Q12 VDD vddp VSS column
Xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl13 Q13 VDD vddp VSS column
Xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl14 Q14 VDD vddp VSS column
Xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_b wden sae dl15 Q15 VDD vddp VSS column
.ends
