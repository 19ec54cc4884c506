// =============================================================================
// dalsteer_transfer_tb.sv -- static transfer of the model over 256 codes
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_transfer_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  code = 8'd0;
  real         thermometer_current [1:31];
  real         binary_current      [0:2];
  real         outp_current;
  real         outn_current;

  dalsteer_model dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(code),
      .thermometer_current(thermometer_current),
      .binary_current(binary_current),
      .outp_current(outp_current),
      .outn_current(outn_current)
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Cell currents
  // ---------------------------------------------------------------------------

  // One current in amperes a line, T1 to T31, then B0, B1 and B2. The file is
  // written by tools/model.tcl, which checks the names and numbers first.
  task automatic read_currents(input string path);
    int  file;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %0s", path);
    for (int k = 1; k <= 34; k++) begin
      if ($fscanf(file, "%f", value) != 1)
        $fatal(1, "%0s: no current for cell %0d", path, k);
      if (k <= 31)
        thermometer_current[k] = value;
      else
        binary_current[k - 32] = value;
    end
    $fclose(file);
  endtask

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  // Codes change on the falling edge and the outputs are read 1 ns after the
  // rising edge that registers them.
  initial begin
    string path;
    if (!$value$plusargs("currents=%s", path))
      $fatal(1, "no +currents=FILE");
    read_currents(path);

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
