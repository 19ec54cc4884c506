// =============================================================================
// dalsteer_logic.sv -- input format, decoder, input register and sleep register
// =============================================================================

module dalsteer_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  D,
    input  logic        SIGNED,
    input  logic        SLEEP,
    output logic [31:1] T,
    output logic [2:0]  B,
    output logic        SLEEP_Q
);

  // ---------------------------------------------------------------------------
  // Input format
  // ---------------------------------------------------------------------------

  // Two's complement differs from offset binary in D7 alone, so code 0 of a
  // signed input is midscale, 128, as the reset code is in both formats.
  logic [7:0] code;

  assign code = {D[7] ^ SIGNED, D[6:0]};

  // ---------------------------------------------------------------------------
  // Decoder
  // ---------------------------------------------------------------------------

  logic [4:0]  coarse;
  logic [31:1] thermometer;

  assign coarse = code[7:3];

  always_comb
    for (int i = 1; i <= 31; i++)
      thermometer[i] = coarse >= i;

  // ---------------------------------------------------------------------------
  // Sleep register
  // ---------------------------------------------------------------------------

  // The only flip-flop that keeps its clock while asleep. Reset wakes the
  // converter at once, so a reset with SLEEP high still loads the code
  // register, and a simulation that starts in reset starts awake.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      SLEEP_Q <= 1'b0;
    else
      SLEEP_Q <= SLEEP;

  // ---------------------------------------------------------------------------
  // Register
  // ---------------------------------------------------------------------------

  // The gate samples the same SLEEP as the sleep register, so the code
  // register stops at the edge that puts the converter to sleep and clocks
  // again at the edge that wakes it.
  logic register_clk;

  dalsteer_clock_gate register_gate (
      .CLK(CLK),
      .GATE(~SLEEP | ~RST_N),
      .GCLK(register_clk)
  );

  // reset loads mid-scale, code 128
  always_ff @(posedge register_clk)
    if (!RST_N) begin
      T <= {15'b0, 16'hffff};
      B <= 3'b000;
    end else begin
      T <= thermometer;
      B <= code[2:0];
    end

endmodule
