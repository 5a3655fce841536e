`timescale 1ns / 1ps
// -----------------------------------------------------------------------------
// model_read_tb: the read bench's sequence on the real-number model
// -----------------------------------------------------------------------------
// Word 15 holds 0x5555 and word 0 0xaaaa, as the read bench's cells; the bench wakes the
// macro, reads word 0 and then word 15, so every Q moves, and times CLK to the last Q.
module model_read_tb;
  logic        CLK = 1'b0, PD = 1'b1, WE = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  logic        READY;

  sccs_sram16x16 dut (.*);

  always #10 CLK = ~CLK;

  realtime t_edge, t_q;
  int      failures = 0;

  initial begin
    dut.memory[0]  = 16'haaaa;
    dut.memory[15] = 16'h5555;

    // reset and wake: PD high for two rises, low from the third
    repeat (2) @(posedge CLK);
    #15 PD = 1'b0;
    @(posedge CLK);
    @(posedge CLK);
    #1 if (READY !== 1'b1) failures++;

    // read word 0, then word 15
    #14 A = 4'd0;
    @(posedge CLK);
    #15 A = 4'd15;
    @(posedge CLK);
    t_edge = $realtime;
    // a Q that never moves (a read of X over X) is a failure, not a hang
    fork : wait_for_q
      @(Q);
      #20 failures++;
    join_any
    disable wait_for_q;
    t_q = $realtime;
    #5;
    if (Q !== 16'h5555) failures++;

    $display("t_access_ns = %0.4f", t_q - t_edge);
    $display("split_mv = %0.2f", dut.split_mv);
    $display("margin_mv = %0.2f", dut.margin_mv);
    $display("t_sa_ns = %0.4f", dut.t_sa_ns);
    $display("t_write_ns = %0.4f", dut.t_write_ns);
    $display("model_failures = %0d", failures);
    $display("used T_CLK_WL_START_NS %g", dut.T_CLK_WL_START_NS);
    $display("used T_CLK_SAE_NS %g", dut.T_CLK_SAE_NS);
    $display("used T_CLK_WL_WRITE_NS %g", dut.T_CLK_WL_WRITE_NS);
    $display("used I_CELL_UA %g", dut.I_CELL_UA);
    $display("used C_BL_FF %g", dut.C_BL_FF);
    $display("used T_SA_REF_NS %g", dut.T_SA_REF_NS);
    $display("used TAU_SA_NS %g", dut.TAU_SA_NS);
    $display("used SPLIT_REF_MV %g", dut.SPLIT_REF_MV);
    $display("used OFFSET_MEAN_MV %g", dut.OFFSET_MEAN_MV);
    $display("used OFFSET_SIGMA_MV %g", dut.OFFSET_SIGMA_MV);
    $display("used T_CELL_WRITE_NS %g", dut.T_CELL_WRITE_NS);
    $display("used T_VDDP_NS %g", dut.T_VDDP_NS);
    $display("used I_PD_UA %g", dut.I_PD_UA);
    $display("used VDD_V %g", dut.VDD_V);
    $finish;
  end
endmodule
