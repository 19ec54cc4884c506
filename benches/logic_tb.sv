// =============================================================================
// logic_tb.sv -- codes, modes, latency and outputs of the model with its logic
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
  localparam int  MAX_ENTRIES       = 1024;
  localparam int  SHOWN             = 20;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic [7:0] data   = 8'd0;
  logic [2:0] gain   = 3'd7;
  logic       sleep  = 1'b0;
  logic       format = 1'b0;
  logic [7:0] code;
  real        outp_current;
  real        outn_current;
  real        outp_sink;
  real        outn_sink;
  real        outp_voltage;
  real        outn_voltage;

  int         checks   = 0;
  int         failures = 0;
  bit         ready    = 1'b0;

  dalsteer_model dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
      .GAIN(gain),
      .SLEEP(sleep),
      .SIGNED(format),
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

  int         entries = 0;
  logic [7:0] entry_data   [MAX_ENTRIES];
  logic       entry_reset  [MAX_ENTRIES];
  logic       entry_signed [MAX_ENTRIES];
  logic       entry_sleep  [MAX_ENTRIES];
  logic [2:0] entry_gain   [MAX_ENTRIES];

  // code of the register and SLEEP_Q from the rising edge that registers
  // entry k, then code that the cells hold from falling edge k + 1 and the
  // time of the edge that last retimed them (ns)
  int         entry_held   [MAX_ENTRIES];
  logic       entry_asleep [MAX_ENTRIES];
  int         entry_code   [MAX_ENTRIES];
  real        entry_edge   [MAX_ENTRIES];

  function automatic void add(input int value, input bit reset = 1'b0, input bit signed_format = 1'b0,
                              input bit sleeping = 1'b0, input int gain_code = 7);
    entry_data[entries]   = 8'(value);
    entry_reset[entries]  = reset;
    entry_signed[entries] = signed_format;
    entry_sleep[entries]  = sleeping;
    entry_gain[entries]   = 3'(gain_code);
    entries++;
  endfunction

  // Reference of the register, the sleep register and the retiming. The
  // register loads under reset or while SLEEP is low, reset clears SLEEP_Q
  // as soon as it is applied, and the cells skip every falling edge while
  // SLEEP_Q is high.
  function automatic void expect_codes();
    int  held;
    int  cells;
    real retimed;
    held    = RESET_CODE;
    cells   = -1;
    retimed = -1.0;
    for (int k = 0; k < entries; k++) begin
      if (entry_reset[k])
        held = RESET_CODE;
      else if (!entry_sleep[k])
        held = int'({entry_data[k][7] ^ entry_signed[k], entry_data[k][6:0]});
      entry_held[k]   = held;
      entry_asleep[k] = entry_sleep[k] & ~entry_reset[k];
      if (!entry_asleep[k]) begin
        cells   = held;
        retimed = (k + 1) * PERIOD;
      end
      entry_code[k] = cells;
      entry_edge[k] = retimed;
    end
  endfunction

  initial begin
    // two reset entries with D at both ends, every code once in a stride of
    // 97 so that each step moves many cells, then a reset in mid-stream
    add(0, 1'b1);
    add(255, 1'b1);
    for (int k = 0; k < CODES; k++)
      add((k * 97) % CODES);
    add(37, 1'b1);
    add(200);
    add(200, 1'b1);
    add(255);

    // two's complement, every code once and a reset
    for (int k = 0; k < CODES; k++)
      add((k * 97 + 13) % CODES, 1'b0, 1'b1);
    add(200, 1'b1, 1'b1);
    add(0, 1'b0, 1'b1);

    // Sleep over four entries while D moves, a sleep of one entry, a sleep
    // across a change of format and gain, and a reset in the middle of a sleep
    add(10);
    add(250);
    add(60, 1'b0, 1'b0, 1'b1);
    add(70, 1'b0, 1'b0, 1'b1);
    add(80, 1'b0, 1'b0, 1'b1);
    add(90, 1'b0, 1'b0, 1'b1);
    add(100);
    add(110);
    add(120);
    add(130, 1'b0, 1'b0, 1'b1);
    add(140);
    add(5, 1'b0, 1'b1);
    add(6, 1'b0, 1'b1, 1'b1, 2);
    add(7, 1'b0, 1'b1, 1'b1, 4);
    add(8, 1'b0, 1'b1, 1'b0, 4);
    add(9, 1'b0, 1'b1, 1'b0, 4);
    add(33, 1'b0, 1'b0, 1'b1);
    add(44, 1'b0, 1'b0, 1'b1);
    add(55, 1'b1, 1'b0, 1'b1);
    add(66, 1'b0, 1'b0, 1'b1);
    add(77);
    add(88);

    // every gain code at both ends of the scale and in between
    for (int g = 0; g <= 7; g++) begin
      add(255, 1'b0, 1'b0, 1'b0, g);
      add(0, 1'b0, 1'b0, 1'b0, g);
      add((37 * g + 11) % CODES, 1'b0, 1'b0, 1'b0, g);
    end
    add(128);

    expect_codes();
    ready = 1'b1;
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

  initial begin
    wait (ready);
    for (int k = 0; k < entries; k++) begin
      #(k * PERIOD - $realtime);
      data   = entry_data[k];
      rst_n  = ~entry_reset[k];
      format = entry_signed[k];
      sleep  = entry_sleep[k];
      gain   = entry_gain[k];
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  task automatic miss(input string what, input int entry, input int expected, input real scale);
    failures++;
    if (failures <= SHOWN)
      $display("miss at %.2f ns, %0s, entry %0d (code %0d, scale %.3f): code %b, sinks %.6e %.6e A, static %.6e %.6e A, outputs %.6f %.6f V",
               $realtime, what, entry, expected, scale, code, outp_sink, outn_sink,
               outp_current, outn_current, outp_voltage, outn_voltage);
  endtask

  function automatic logic [31:1] thermometer(input int value);
    logic [31:1] levels;
    for (int i = 1; i <= 31; i++)
      levels[i] = value / 8 >= i;
    return levels;
  endfunction

  // The cells carry (GAIN + 1)/8 of their current while SLEEP_Q is low and
  // nothing while it is high. Entry is the one retimed last, inputs the one
  // on the inputs and registered the one registered last. The register is
  // read at the logic's outputs, because its code while asleep shows on no
  // port, and the model's static currents follow it while awake. So is the
  // model's last retiming edge, because an edge skipped while asleep would
  // retime the same code. The voltages are read only before the retiming
  // edge, 23 time constants or more after the last change.
  task automatic check(input string what, input int entry, input int inputs, input int registered,
                       input bit settled);
    int  expected;
    real scale;
    real outp_target;
    real outn_target;
    expected    = entry_code[entry];
    // reset on the inputs clears SLEEP_Q at once, ahead of the edge
    scale       = entry_asleep[registered] && !entry_reset[inputs] ? 0.0
                                                                   : (entry_gain[inputs] + 1) / 8.0;
    outp_target = scale * expected * UNIT;
    outn_target = scale * (255 - expected) * UNIT;
    checks++;
    if ($isunknown(code) || code != expected)
      miss({what, ", code"}, entry, expected, scale);
    if (!near(dut.last_edge * 1.0e9, entry_edge[entry], 1.0e-6))
      miss({what, ", retiming edge"}, entry, expected, scale);
    if (!near(outp_sink, outp_target, CURRENT_TOLERANCE)
        || !near(outn_sink, outn_target, CURRENT_TOLERANCE))
      miss({what, ", sinks"}, entry, expected, scale);
    if (dut.T !== thermometer(entry_held[registered]) || dut.B !== 3'(entry_held[registered]))
      miss({what, ", register"}, entry, expected, scale);
    if (!near(outp_current, scale * entry_held[registered] * UNIT, CURRENT_TOLERANCE)
        || !near(outn_current, scale * (255 - entry_held[registered]) * UNIT, CURRENT_TOLERANCE))
      miss({what, ", static currents"}, entry, expected, scale);
    if (settled
        && (!near(outp_voltage, VDD - LOAD * outp_target, VOLTAGE_TOLERANCE)
            || !near(outn_voltage, VDD - LOAD * outn_target, VOLTAGE_TOLERANCE)))
      miss({what, ", outputs"}, entry, expected, scale);
  endtask

  // Falling edge n retimes entry n - 1 unless SLEEP_Q is high. Just before it
  // the outputs must still hold the cells' code after edge n - 1 at the gain
  // and sleep of entry n - 1, and just after it the code after edge n at the
  // gain of entry n. The last entry stays on the inputs.
  initial begin
    wait (ready);
    for (int n = 1; n <= entries + 1; n++) begin
      if (n >= 2) begin
        #(n * PERIOD - MARGIN - $realtime);
        check("before edge", n - 2, n <= entries ? n - 1 : n - 2, n <= entries ? n - 1 : n - 2, 1'b1);
      end
      if (n <= entries) begin
        #(n * PERIOD + MARGIN - $realtime);
        check("after edge", n - 1, n < entries ? n : n - 1, n - 1, 1'b0);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
