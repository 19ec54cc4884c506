// =============================================================================
// dalsteer_clock_gate.sv -- clock gate of the code register, for simulation
// =============================================================================

// The behaviour of the kit's latch-based clock gate: GATE passes while CLK is
// low and is held while it is high, so GCLK carries only whole high phases.
// Simulations of the RTL and the model compile this file; synthesis and the
// flow compile rtl/dalsteer_clock_gate_kit.sv, which places the kit's cell.

module dalsteer_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK)
      enable = GATE;

  assign GCLK = CLK & enable;

endmodule
