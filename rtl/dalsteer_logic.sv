// =============================================================================
// dalsteer_logic.sv -- thermometer decoder and input register
// =============================================================================

module dalsteer_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  D,
    output logic [31:1] T,
    output logic [2:0]  B
);

  // ---------------------------------------------------------------------------
  // Decoder
  // ---------------------------------------------------------------------------

  logic [4:0]  coarse;
  logic [31:1] thermometer;

  assign coarse = D[7:3];

  always_comb
    for (int i = 1; i <= 31; i++)
      thermometer[i] = coarse >= i;

  // ---------------------------------------------------------------------------
  // Register
  // ---------------------------------------------------------------------------

  // reset loads mid-scale, code 128
  always_ff @(posedge CLK)
    if (!RST_N) begin
      T <= {15'b0, 16'hffff};
      B <= 3'b000;
    end else begin
      T <= thermometer;
      B <= D[2:0];
    end

endmodule
