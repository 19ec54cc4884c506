// =============================================================================
// dalsteer_model.sv -- real-number model of the Dalsteer converter
// =============================================================================

module dalsteer_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] D,
    input  real        thermometer_current [1:31],
    input  real        binary_current      [0:2],
    output real        outp_current,
    output real        outn_current
);

  localparam int CELLS = 34;

  // ---------------------------------------------------------------------------
  // Decoder and register
  // ---------------------------------------------------------------------------

  logic [31:1] T;
  logic [2:0]  B;

  dalsteer_logic logic_block (
      .CLK(CLK),
      .RST_N(RST_N),
      .D(D),
      .T(T),
      .B(B)
  );

  // ---------------------------------------------------------------------------
  // Cells
  // ---------------------------------------------------------------------------

  // Cell k: T[k] at k = 1..31, then B0, B1 and B2 at 32, 33 and 34
  logic steer         [1:CELLS];
  real  cell_current  [1:CELLS];

  always @* begin
    for (int k = 1; k <= 31; k++) begin
      steer[k]        = T[k];
      cell_current[k] = thermometer_current[k];
    end
    for (int j = 0; j <= 2; j++) begin
      steer[32 + j]        = B[j];
      cell_current[32 + j] = binary_current[j];
    end
  end

  // ---------------------------------------------------------------------------
  // Static transfer
  // ---------------------------------------------------------------------------

  // I(OUTP) = sum of steer[k] * I[k], I(OUTN) = sum of (1 - steer[k]) * I[k]
  always @* begin
    real to_outp;
    real to_outn;
    to_outp = 0.0;
    to_outn = 0.0;
    for (int k = 1; k <= CELLS; k++)
      if (steer[k])
        to_outp += cell_current[k];
      else
        to_outn += cell_current[k];
    outp_current = to_outp;
    outn_current = to_outn;
  end

endmodule
