// =============================================================================
// logic_rtl_tb.sv -- exhaustive code and reset test of dalsteer_logic
// =============================================================================

`timescale 1ns / 1ps

module logic_rtl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [31:1] thermometer;
  logic [2:0]  binary;
  int          errors = 0;
  int          checks = 0;

  dalsteer_logic dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(code),
      .T(thermometer),
      .B(binary)
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  function automatic logic [33:0] expected(input logic [7:0] value, input logic reset);
    logic [31:1] levels;
    if (reset) value = 8'd128;
    for (int i = 1; i <= 31; i++)
      levels[i] = value[7:3] >= i;
    return {levels, value[2:0]};
  endfunction

  // Inputs change on the falling edge and outputs are checked just before the
  // next one, well clear of the rising edge in both directions.
  task automatic apply(input logic [7:0] value, input logic reset);
    @(negedge clk);
    code  = value;
    rst_n = ~reset;
    @(posedge clk);
    #1;
    checks++;
    if ({thermometer, binary} !== expected(value, reset)) begin
      errors++;
      $display("mismatch: code %0d reset %0b T=%b B=%b expected %b",
               value, reset, thermometer, binary, expected(value, reset));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    apply(8'd0, 1'b1);
    apply(8'd255, 1'b1);

    for (int value = 0; value < 256; value++)
      apply(value[7:0], 1'b0);

    for (int value = 0; value < 256; value += 17)
      apply(value[7:0], 1'b1);
    apply(8'd37, 1'b0);
    apply(8'd200, 1'b1);
    apply(8'd200, 1'b0);

    $display("logic_rtl_tb: %0d checks, %0d errors", checks, errors);
    $display("%0d passed, %0d failed", checks - errors, errors);
    if (errors != 0)
      $fatal(1, "dalsteer_logic RTL test failed");
    $finish;
  end

endmodule
