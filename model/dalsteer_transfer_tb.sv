// =============================================================================
// dalsteer_transfer_tb.sv -- static transfer of the model over 256 codes
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_transfer_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [7:0]  retimed;
  real         outp_current;
  real         outn_current;
  real         outp_sink;
  real         outn_sink;
  real         outp_voltage;
  real         outn_voltage;

  dalsteer_model #(.STEP(0.0)) dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(code),
      .GAIN(3'd7),
      .SLEEP(1'b0),
      .SIGNED(1'b0),
      .code(retimed),
      .outp_current(outp_current),
      .outn_current(outn_current),
      .outp_sink(outp_sink),
      .outn_sink(outn_sink),
      .outp_voltage(outp_voltage),
      .outn_voltage(outn_voltage)
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  // Codes change on the falling edge and the outputs are read 1 ns after the
  // rising edge that registers them.
  initial begin
    string path;
    // The parameter file is written by tools/model.tcl, which checks the
    // names and numbers first.
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "no +parameters=FILE");
    if (!dut.load(path))
      $fatal(1, "%0s: not a parameter file of 34 cells", path);

    @(negedge clk);
    rst_n = 1'b1;
    for (int value = 0; value < 256; value++) begin
      @(negedge clk);
      code = value[7:0];
      @(posedge clk);
      #1;
      // Each vector is tested on its own, because Icarus 13 reports a
      // concatenation of known variables as unknown.
      if ($isunknown(dut.T) || $isunknown(dut.B))
        $fatal(1, "registered code unknown at code %0d", value);
      $display("level %0d %.12e %.12e", value, outp_current, outn_current);
    end
    $display("done");
    $finish(0);
  end

endmodule
