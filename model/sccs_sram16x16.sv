`timescale 1ns / 1ps
// -----------------------------------------------------------------------------
// sccs_sram16x16: real-number model of the SCCS 16 x 16 macro
// -----------------------------------------------------------------------------
// The defaults are the block figures at tt (1.8 V, 27 C) from the model bench at commit
// af723cb (signoff sim); the bench overrides every one of them at the corner where it runs.
module sccs_sram16x16 #(
    parameter real VDD_V             = 1.8,
    // access path: CLK at the pin to the selected wordline (10% on a read, where the
    // cell starts to draw, and 50% on a write) and to sense enable
    parameter real T_CLK_WL_START_NS = 0.655,
    parameter real T_CLK_SAE_NS      = 0.887,
    parameter real T_CLK_WL_WRITE_NS = 0.737,
    // bitline: one cell's mean read current over the wordline's rise into C_BL
    parameter real I_CELL_UA         = 113.1,
    parameter real C_BL_FF           = 61.19,
    // sense amplifier: t_sa = T_SA_REF + TAU_SA * ln(SPLIT_REF / split)
    parameter real T_SA_REF_NS       = 0.297,
    parameter real TAU_SA_NS         = 0.0285,
    parameter real SPLIT_REF_MV      = 100.0,
    parameter real OFFSET_MEAN_MV    = 0.79,
    parameter real OFFSET_SIGMA_MV   = 19.58,
    // write: wordline 50% to the last storage node past 50%
    parameter real T_CELL_WRITE_NS   = 0.352,
    // wake and sleep
    parameter real T_VDDP_NS         = 0.781,
    parameter real I_PD_UA           = 0.00498,
    // interface
    parameter real T_SETUP_NS        = 1.0,
    parameter real T_HOLD_NS         = 0.5
) (
    input  logic        CLK,
    input  logic        PD,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        READY
);

  // ---------------------------------------------------------------------------
  // Read equations
  // ---------------------------------------------------------------------------
  // split at SAE = I_cell * t(WL to SAE) / C_BL, clipped at VDD
  // margin      = split - (abs(mean) + 4 sigma)
  // t_access    = t(CLK to SAE) + t_sa(split)
  real split_mv, margin_mv, t_sa_ns, t_access_ns, t_write_ns;
  real i_vdd_sleep_ua;

  function automatic real clip(input real value, input real ceiling);
    return value > ceiling ? ceiling : value;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    split_mv    = clip(I_CELL_UA * (T_CLK_SAE_NS - T_CLK_WL_START_NS) / C_BL_FF * 1.0e3, VDD_V * 1.0e3);
    margin_mv   = split_mv - (abs_real(OFFSET_MEAN_MV) + 4.0 * OFFSET_SIGMA_MV);
    t_sa_ns     = T_SA_REF_NS + TAU_SA_NS * $ln(SPLIT_REF_MV / split_mv);
    t_access_ns = T_CLK_SAE_NS + t_sa_ns;
    t_write_ns  = T_CLK_WL_WRITE_NS + T_CELL_WRITE_NS;
  end

  // ---------------------------------------------------------------------------
  // Wake-up sequencer (the RTL itself) and the periphery supply
  // ---------------------------------------------------------------------------
  logic en, clamp, sleep;
  wake_seq u_wake_seq (.CLK, .PD, .READY, .EN(en), .CLAMP(clamp), .SLEEP(sleep));

  // VDDP collapses while the header is off and is usable T_VDDP after it turns on
  logic vddp_good = 1'b0;
  always @(sleep) begin
    if (sleep === 1'b0) vddp_good <= #(T_VDDP_NS) 1'b1;
    else vddp_good = 1'b0;
  end

  always @(sleep) i_vdd_sleep_ua = (sleep === 1'b1) ? I_PD_UA : 0.0;

  // ---------------------------------------------------------------------------
  // Interface timing
  // ---------------------------------------------------------------------------
  // The input latches close at CLK rise: a change within T_SETUP before it or T_HOLD
  // after it corrupts that access.
  realtime last_input_change = -1.0e9, last_rise = -1.0e9;
  logic    last_rise_accessed = 1'b0;
  logic    hold_broken = 1'b0;

  always @(WE or A or D) begin
    last_input_change = $realtime;
    if (last_rise_accessed && $realtime - last_rise < T_HOLD_NS) hold_broken = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Array and access
  // ---------------------------------------------------------------------------
  // The array sits on the always-on supply, so sleep never touches it.
  logic [15:0] memory[16];
  logic [15:0] q_value = '0;
  realtime     period_ns = 20.0;
  integer      access_id = 0;

  always @(posedge CLK) begin
    if (last_rise > 0.0) period_ns = $realtime - last_rise;
    // ctrl's clock gate passes this edge when EN was latched high and CLAMP is low
    last_rise_accessed = (en === 1'b1) && (clamp === 1'b0);
    hold_broken        = 1'b0;
    if (last_rise_accessed) begin
      access_id = access_id + 1;
      complete(A, D, WE, access_id, $realtime - last_input_change < T_SETUP_NS || !vddp_good);
    end
    last_rise = $realtime;
  end

  // One access runs on beside the next edge's sampling: it lands its write or its Q
  // after the model's own delay, and the hold check has closed by then.
  task automatic complete(input logic [3:0] address, input logic [15:0] data,
                          input logic write, input integer id, input logic broken);
    fork
      if (write === 1'b1) begin
        #(t_write_ns);
        if (broken || hold_broken || t_write_ns > period_ns / 2.0 || $isunknown(address) || $isunknown(data))
          memory[address] = 'x;
        else
          memory[address] = data;
      end else if (write === 1'b0) begin
        #(t_access_ns);
        if (id == access_id) begin
          // a broken access, or a split that does not clear abs(mean) + 4 sigma, reads X
          if (broken || hold_broken || $isunknown(address) || margin_mv <= 0.0) q_value = 'x;
          else q_value = memory[address];
        end
      end else begin
        if (!$isunknown(address)) memory[address] = 'x;
        q_value = 'x;
      end
    join_none
  endtask

  // Q holds its last read while VDDP is up and floats low in sleep.
  always_comb Q = (sleep === 1'b1) ? '0 : q_value;

  // The sense amplifiers power up with Q low.
  always @(posedge sleep) q_value = '0;

endmodule
