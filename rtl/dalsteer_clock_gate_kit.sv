// =============================================================================
// dalsteer_clock_gate_kit.sv -- clock gate of the code register, for synthesis
// =============================================================================

// The kit's latch-based clock gate, sky130_fd_sc_hd__dlclkp. Synthesis reads
// its cell from the Liberty file, and OpenROAD times the gating check.

module dalsteer_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  sky130_fd_sc_hd__dlclkp_1 kit_gate (
      .CLK(CLK),
      .GATE(GATE),
      .GCLK(GCLK)
  );

endmodule
