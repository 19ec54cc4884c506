// =============================================================================
// logic_tb.sv -- codes, latency and outputs of the model with its logic
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

  localparam real UNIT              = 62.75e-6 / 8.0;
  localparam real VDD               = 1.8;
  localparam real LOAD              = 50.0;
  localparam real PERIOD            = 5.0;
  localparam real MARGIN            = 0.1;
  localparam real CURRENT_TOLERANCE = 1.0e-9;
  localparam real VOLTAGE_TOLERANCE = 1.0e-6;
  localparam int  RESET_CODE        = 128;
  localparam int  CODES             = 256;
  localparam int  ENTRIES           = CODES + 6;
  localparam int  SHOWN             = 20;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] data  = 8'd0;
  logic [7:0] code;
  real        outp_current;
  real        outn_current;
  real        outp_sink;
  real        outn_sink;
  real        outp_voltage;
  real        outn_voltage;

  int         checks   = 0;
  int         failures = 0;

  dalsteer_model dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
      .code(code),
      .outp_current(outp_current),
      .outn_current(outn_current),
      .outp_sink(outp_sink),
      .outn_sink(outn_sink),
      .outp_voltage(outp_voltage),
      .outn_voltage(outn_voltage)
  );

  // ---------------------------------------------------------------------------
  // Entries
  // ---------------------------------------------------------------------------

  logic [7:0] entry_data  [ENTRIES];
  logic       entry_reset [ENTRIES];
  int         entry_code  [ENTRIES];

  // Two reset entries with D at both ends, every code once in a stride of 97
  // so that each step moves many cells, then a reset in mid-stream.
  initial begin
    for (int k = 0; k < ENTRIES; k++) begin
      entry_reset[k] = 1'b0;
      entry_data[k]  = 8'd0;
    end
    entry_reset[0] = 1'b1;
    entry_reset[1] = 1'b1;
    entry_data[1]  = 8'd255;
    for (int k = 0; k < CODES; k++)
      entry_data[k + 2] = 8'((k * 97) % CODES);
    entry_reset[CODES + 2] = 1'b1;
    entry_data[CODES + 2]  = 8'd37;
    entry_data[CODES + 3]  = 8'd200;
    entry_reset[CODES + 4] = 1'b1;
    entry_data[CODES + 4]  = 8'd200;
    entry_data[CODES + 5]  = 8'd255;
    for (int k = 0; k < ENTRIES; k++)
      entry_code[k] = entry_reset[k] ? RESET_CODE : int'(entry_data[k]);
  end

  // ---------------------------------------------------------------------------
  // Clock and inputs
  // ---------------------------------------------------------------------------

  // Entry k is applied at k periods, on the falling edge and half a period
  // ahead of the rising edge that registers it.
  initial
    forever begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end

  initial
    for (int k = 0; k < ENTRIES; k++) begin
      #(k * PERIOD - $realtime);
      data  = entry_data[k];
      rst_n = ~entry_reset[k];
    end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  task automatic miss(input string what, input int entry, input int expected);
    failures++;
    if (failures <= SHOWN)
      $display("miss at %.2f ns, %0s, entry %0d (code %0d): code %b, sinks %.6e %.6e A, outputs %.6f %.6f V",
               $realtime, what, entry, expected, code, outp_sink, outn_sink,
               outp_voltage, outn_voltage);
  endtask

  // The voltages are read only before the retiming edge, 47 time constants
  // after the last one.
  task automatic check(input string what, input int entry, input bit settled);
    int  expected;
    real outp_target;
    real outn_target;
    expected    = entry_code[entry];
    outp_target = expected * UNIT;
    outn_target = (255 - expected) * UNIT;
    checks++;
    if ($isunknown(code) || code != expected)
      miss({what, ", code"}, entry, expected);
    if (!near(outp_sink, outp_target, CURRENT_TOLERANCE)
        || !near(outn_sink, outn_target, CURRENT_TOLERANCE))
      miss({what, ", sinks"}, entry, expected);
    if (settled
        && (!near(outp_voltage, VDD - LOAD * outp_target, VOLTAGE_TOLERANCE)
            || !near(outn_voltage, VDD - LOAD * outn_target, VOLTAGE_TOLERANCE)))
      miss({what, ", outputs"}, entry, expected);
  endtask

  // Falling edge n retimes entry n - 1. Just before it the outputs must still
  // hold entry n - 2, and just after it they must hold entry n - 1.
  initial begin
    for (int n = 1; n <= ENTRIES + 1; n++) begin
      if (n >= 2) begin
        #(n * PERIOD - MARGIN - $realtime);
        check("before edge", n - 2, 1'b1);
      end
      if (n <= ENTRIES) begin
        #(n * PERIOD + MARGIN - $realtime);
        check("after edge", n - 1, 1'b0);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
