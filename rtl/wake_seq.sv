`timescale 1ns / 1ps
// wake_seq: wake-up sequencer of the SCCS 16 x 16 SRAM macro (always-on VDD).
//
// PD is a synchronous input, sampled only here, at CLK rise.
//   Sleep: the edge j that samples PD=1 still completes its own access (the
//   ICG latched EN=1 before it); right after it EN falls (no access at later
//   edges) and READY falls. At the CLK fall of cycle j CLAMP rises (wordlines
//   held low, ctrl reset), then SLEEP rises (1 = header off, design-review R1).
//   Wake: the edge k that samples PD=0 drops SLEEP at once (VDDP ramps); EN
//   rises right after edge k, so the ICG latches it while CLK is low; CLAMP
//   falls at the CLK fall of cycle k. READY is a status with a fixed one-cycle
//   wake latency: low through cycle k, high from edge k+1, already an access.
//
// Registers: p1 (PD at CLK rise), READY (at CLK rise), CLAMP (p1 at CLK fall).
//   EN    = !p1            (falls right after edge j, rises right after edge k)
//   SLEEP = p1 & CLAMP     (rises only after CLAMP is high; falls with p1)
// SLEEP is gated by CLAMP so the header never turns off before the clamps hold
// the wordlines, and falls straight from p1 so VDDP starts at once on wake.
//
// No reset pin: holding PD high for two CLK cycles puts every flop in a known
// state (p1 = 1 and READY = 0 at the first rise, CLAMP = 1 at the next fall),
// i.e. asleep: EN = 0, READY = 0, CLAMP = 1, SLEEP = 1. Until then the outputs
// are unknown; the macro's power-up sequence must hold PD high for two cycles.
module wake_seq (
    input  logic CLK,
    input  logic PD,     // power-down request, sampled at CLK rise
    output logic READY,  // status, high from edge k+1 on (edge k+1 is already an access)
    output logic EN,     // access enable to ctrl's ICG (latched while CLK low)
    output logic CLAMP,  // 1: wordlines clamped low, ctrl held in reset
    output logic SLEEP   // 1: periphery header off
);
  logic p1;  // PD as sampled at the last CLK rise

  always_ff @(posedge CLK) begin
    p1    <= PD;
    READY <= !PD && !p1;  // low at the sampling edge, high one edge after wake
  end

  always_ff @(negedge CLK) CLAMP <= p1;

  assign EN    = !p1;
  assign SLEEP = p1 && CLAMP;
endmodule
