`timescale 1ns / 1ps
// -----------------------------------------------------------------------------
// seq_sim_tb: sleep and wake of the macro, self-checking, on the model
// -----------------------------------------------------------------------------
// A scoreboard written from the interface's rules (not from wake_seq's equations) predicts
// at every edge whether the macro accesses, what READY shows and what Q reads.
module seq_sim_tb;
  logic        CLK = 1'b0, PD = 1'b1, WE = 1'b0;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0000;
  logic [15:0] Q;
  logic        READY;

  sccs_sram16x16 dut (.*);

  int failures = 0, checks = 0;

  task automatic expect_equal(string what, logic [31:0] seen, logic [31:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20) $display("FAIL %s at %0t: %h, expected %h", what, $time, seen, wanted);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Clock, stopped on request while asleep
  // ---------------------------------------------------------------------------
  logic clock_run = 1'b1;
  always begin
    #10;
    if (clock_run) CLK = ~CLK;
  end

  // ---------------------------------------------------------------------------
  // Scoreboard
  // ---------------------------------------------------------------------------
  // An edge accesses when the edge before it sampled PD low; READY is high after an edge
  // when that edge and the one before it both sampled PD low. Q is checked 8 ns after the
  // edge, before the CLK fall at which a sleep edge's read gives way to Q low.
  logic [15:0] words[16];
  logic [15:0] q_expected = 16'h0000;
  logic        pd_last = 1'b1, pd_now = 1'b1;
  logic        reads_pending = 1'b0;
  logic        asleep = 1'b1;
  logic        armed = 1'b0;

  always @(posedge CLK) begin
    pd_last = pd_now;
    pd_now  = PD;
    if (armed) begin
      if (!pd_last) begin
        if (WE) words[A] = D;
        else begin
          q_expected    = words[A];
          reads_pending = 1'b1;
        end
      end
      #3;
      expect_equal("READY", READY, !pd_now && !pd_last);
      #5;
      if (reads_pending) expect_equal("Q", Q, q_expected);
      reads_pending = 1'b0;
    end
  end

  // Q floats low from the CLK fall after the sleep edge until the first read after wake.
  always @(negedge CLK) begin
    if (pd_now && !asleep) begin
      asleep = 1'b1;
      #5 expect_equal("Q asleep", Q, 16'h0000);
      q_expected = 16'h0000;
    end
    if (!pd_now) asleep = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Stimulus: inputs move 5 ns after a fall, 5 ns before the next rise
  // ---------------------------------------------------------------------------
  task automatic cycle(input logic pd, input logic we, input logic [3:0] address,
                       input logic [15:0] data);
    @(negedge CLK);
    #5;
    PD = pd;
    WE = we;
    A  = address;
    D  = data;
  endtask

  function automatic logic [15:0] pattern(input int index, input int pass);
    return 16'(index * 16'h1111 ^ (pass * 16'h5a5a));
  endfunction

  int unsigned seed = 11;

  initial begin
    // reset test: PD high over two rises and a fall from unknown flops
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #1;
    checks++;
    if ($isunknown(Q) || $isunknown(READY) || $isunknown(dut.en) || $isunknown(dut.clamp) || $isunknown(dut.sleep)) begin
      failures++;
      $display("FAIL reset at %0t: unknown output after two cycles of PD high: Q=%b READY=%b EN=%b CLAMP=%b SLEEP=%b", $time,
               Q, READY, dut.en, dut.clamp, dut.sleep);
    end
    for (int i = 0; i < 16; i++) words[i] = 16'hxxxx;
    armed = 1'b1;

    // wake: the edge that samples PD low does not access, the next one does
    cycle(1'b0, 1'b1, 4'd1, 16'hdead);
    cycle(1'b0, 1'b1, 4'd0, pattern(0, 0));
    for (int i = 1; i < 16; i++) cycle(1'b0, 1'b1, 4'(i), pattern(i, 0));
    for (int i = 0; i < 8; i++) cycle(1'b0, 1'b0, 4'(i), 16'h0000);

    // sleep mid-pattern: the edge that samples PD high still writes; the ones after it
    // must not, and the clock stops for 200 ns
    cycle(1'b1, 1'b1, 4'd8, 16'hbeef);
    cycle(1'b1, 1'b1, 4'd9, 16'h0bad);
    cycle(1'b1, 1'b1, 4'd10, 16'h0bad);
    @(negedge CLK);
    clock_run = 1'b0;
    #200;
    clock_run = 1'b1;
    cycle(1'b1, 1'b0, 4'd0, 16'h0000);

    // wake into a read at edge k + 1, then read every word
    cycle(1'b0, 1'b1, 4'd11, 16'h0bad);
    cycle(1'b0, 1'b0, 4'd8, 16'h0000);
    for (int i = 0; i < 16; i++) cycle(1'b0, 1'b0, 4'(i), 16'h0000);

    // a one-cycle sleep request, then writes and reads of a second pattern
    cycle(1'b1, 1'b0, 4'd3, 16'h0000);
    cycle(1'b0, 1'b1, 4'd3, 16'h0bad);
    for (int i = 0; i < 16; i++) cycle(1'b0, 1'b1, 4'(i), pattern(i, 1));
    for (int i = 15; i >= 0; i--) cycle(1'b0, 1'b0, 4'(i), 16'h0000);

    // seeded random requests, writes and reads
    void'($urandom(seed));
    repeat (300) cycle($urandom % 5 == 0, $urandom % 2, 4'($urandom), 16'($urandom));
    cycle(1'b0, 1'b0, 4'd0, 16'h0000);
    repeat (2) @(posedge CLK);
    #15;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
