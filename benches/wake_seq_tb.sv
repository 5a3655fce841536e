`timescale 1ns / 1ps
// Self-checking Icarus bench of rtl/wake_seq.sv at 50 MHz.
// 1. Reset test: PD high for two cycles, then every output must be known (no X/Z).
// 2. A reference written from the architecture's text (not from the RTL's
//    equations) is checked at mid-phase of every half cycle, over a fixed sleep
//    and wake, a one-cycle PD pulse, and 200 cycles of seeded random PD.
// Prints "failures = N" (signoff figure seq_sim.failures).
module wake_seq_tb;
  logic CLK = 0, PD = 1;
  logic READY, EN, CLAMP, SLEEP;
  wake_seq dut (.*);

  always #10 CLK = ~CLK;  // 20 ns period, rises at 10, 30, ...

  // Reference, from the text: the edge that samples PD=1 ends accesses and drops
  // READY; CLAMP then SLEEP rise at the next CLK fall. The edge that samples PD=0
  // drops SLEEP and raises EN at once; CLAMP falls at the next CLK fall; READY
  // rises at the following edge if that edge samples PD=0 too.
  logic s_now = 1, s_prev = 1;     // PD as sampled at the last two rises
  logic r_ready = 0, r_en = 0, r_clamp = 1, r_sleep = 1;
  always @(posedge CLK) begin
    s_prev = s_now;
    s_now  = PD;
    if (s_now) begin r_ready = 0; r_en = 0; end
    else begin r_sleep = 0; r_en = 1; r_ready = !s_prev; end
  end
  always @(negedge CLK) begin
    r_clamp = s_now;
    r_sleep = s_now;
  end

  int failures = 0, checks = 0;
  task automatic check(string where);
    checks++;
    if ({READY, EN, CLAMP, SLEEP} !== {r_ready, r_en, r_clamp, r_sleep}) begin
      failures++;
      if (failures <= 10)
        $display("FAIL %s t=%0t PD=%b: READY EN CLAMP SLEEP = %b%b%b%b, expected %b%b%b%b",
                 where, $time, PD, READY, EN, CLAMP, SLEEP, r_ready, r_en, r_clamp, r_sleep);
    end
  endtask

  // Strobe 5 ns after every edge, once the first two cycles of PD high are over.
  logic armed = 0;
  always @(CLK) if (armed) #5 check(CLK ? "high" : "low");

  int unsigned seed = 7;
  initial begin
    // reset test: PD high over two rises and a fall, then nothing may be unknown
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #1;
    checks++;
    if ((^{READY, EN, CLAMP, SLEEP}) === 1'bx) begin
      failures++;
      $display("FAIL reset: outputs unknown after two cycles of PD high: %b%b%b%b", READY, EN, CLAMP, SLEEP);
    end
    armed = 1;
    // fixed sequence (PD changes 5 ns after a fall, 5 ns before a rise)
    #4 PD = 0;                 // wake
    repeat (4) @(posedge CLK); #15 PD = 1;  // sleep
    repeat (3) @(posedge CLK); #15 PD = 0;  // wake
    repeat (3) @(posedge CLK); #15 PD = 1;  // one-cycle pulse
    @(posedge CLK); #15 PD = 0;
    repeat (4) @(posedge CLK);
    // random PD, 200 cycles
    void'($urandom(seed));
    repeat (200) begin
      #15 PD = $urandom % 3 == 0;
      @(posedge CLK);
    end
    #12;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
