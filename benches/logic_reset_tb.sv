// =============================================================================
// logic_reset_tb.sv -- unknowns left after reset in every mode, Icarus
// =============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD  = 5.0;
  localparam int  HELD    = 3;
  localparam int  ENTRIES = 16;
  localparam int  SHOWN   = 20;
  localparam int  CASES   = 32;
  localparam int  PROBES  = 3;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] data  = 8'bx;

  int         samples = 0;
  int         unknown = 0;
  int         fewest  = PROBES;

  // ---------------------------------------------------------------------------
  // Clock and inputs
  // ---------------------------------------------------------------------------

  initial
    forever begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end

  // D stays unknown while reset is held, as from an upstream block that has
  // not been reset yet. The synchronous reset must load mid-scale all the
  // same, asleep or not.
  initial
    for (int k = HELD; k < ENTRIES; k++) begin
      #(k * PERIOD - $realtime);
      rst_n = 1'b1;
      data  = 8'((k * 151 + 7) % 256);
    end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Case c holds SLEEP at c[0], SIGNED at c[1] and GAIN at c[4:2] from time 0,
  // each in a model of its own that powers up unknown.
  for (genvar c = 0; c < CASES; c++) begin : cases
    localparam logic       SLEEP_LEVEL  = c % 2;
    localparam logic       SIGNED_LEVEL = (c / 2) % 2;
    localparam logic [2:0] GAIN_LEVEL   = c / 4;

    logic [7:0] code;
    real        outp_current;
    real        outn_current;
    real        outp_sink;
    real        outn_sink;
    real        outp_voltage;
    real        outn_voltage;

    // The outputs are not integrated, only the registered and retimed codes
    // are read.
    dalsteer_model #(.STEP(0.0)) dut (
        .CLK(clk),
        .RST_N(rst_n),
        .D(data),
        .GAIN(GAIN_LEVEL),
        .SLEEP(SLEEP_LEVEL),
        .SIGNED(SIGNED_LEVEL),
        .code(code),
        .outp_current(outp_current),
        .outn_current(outn_current),
        .outp_sink(outp_sink),
        .outn_sink(outn_sink),
        .outp_voltage(outp_voltage),
        .outn_voltage(outn_voltage)
    );

    // Each vector is tested on its own, because Icarus 13 reports a
    // concatenation of known variables as unknown. The real outputs are not
    // probed since a real driven from X reads 0.0.
    function automatic int unknowns();
      return int'($isunknown(dut.logic_block.T)) + int'($isunknown(dut.logic_block.B))
           + int'($isunknown(code));
    endfunction

    task automatic sample(input string what);
      int count;
      count = unknowns();
      samples++;
      unknown += count;
      if (count > 0 && unknown <= SHOWN)
        $display("unknown at %.2f ns, %0s, SLEEP %b, SIGNED %b, GAIN %0d: T %b, B %b, code %b",
                 $realtime, what, SLEEP_LEVEL, SIGNED_LEVEL, GAIN_LEVEL, dut.logic_block.T,
                 dut.logic_block.B, code);
    endtask

    // The register is known from the first rising edge under reset and the
    // retimed code from the falling edge after it, so sampling starts there.
    initial begin
      int count;
      #1.0;
      count = unknowns();
      if (count < fewest)
        fewest = count;
      if (count < PROBES)
        $display("known before reset, SLEEP %b, SIGNED %b, GAIN %0d: T %b, B %b, code %b",
                 SLEEP_LEVEL, SIGNED_LEVEL, GAIN_LEVEL, dut.logic_block.T, dut.logic_block.B,
                 code);

      for (int n = 1; n <= ENTRIES; n++) begin
        #(n * PERIOD + 1.0 - $realtime);
        sample("after falling edge");
        #(n * PERIOD + PERIOD / 2.0 + 1.0 - $realtime);
        sample("after rising edge");
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Counts
  // ---------------------------------------------------------------------------

  // The fewest probes of any case that read unknown before reset, which
  // must be all of them, or the case could not see an unknown after it
  // either
  initial begin
    #((ENTRIES + 1) * PERIOD);
    $display("before_reset_unknown = %0d", fewest);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
