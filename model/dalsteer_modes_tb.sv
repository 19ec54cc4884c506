// =============================================================================
// dalsteer_modes_tb.sv -- model run through gain, format and sleep changes
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_modes_tb;

  localparam real PERIOD = 5.0;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic [7:0] data   = 8'd128;
  logic [2:0] gain   = 3'd7;
  logic       sleep  = 1'b0;
  logic       format = 1'b0;
  logic [7:0] retimed;
  real        outp_current;
  real        outn_current;
  real        outp_sink;
  real        outn_sink;
  real        outp_voltage;
  real        outn_voltage;

  // The probes refresh the model themselves.
  dalsteer_model #(.STEP(0.0)) dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
      .GAIN(gain),
      .SLEEP(sleep),
      .SIGNED(format),
      .code(retimed),
      .outp_current(outp_current),
      .outn_current(outn_current),
      .outp_sink(outp_sink),
      .outn_sink(outn_sink),
      .outp_voltage(outp_voltage),
      .outn_voltage(outn_voltage)
  );

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // As in the sine testbench: CLK rises at 2.5 ns and falls at 5 ns, entry k
  // is on the inputs from k x 5 ns, and RST_N is low across the first rising
  // edge. An entry holds D, SIGNED, SLEEP and GAIN.
  always begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  initial #(PERIOD) rst_n = 1'b1;

  int  entry_data   [$];
  int  entry_format [$];
  int  entry_sleep  [$];
  int  entry_gain   [$];
  real probes       [$];

  task automatic read_entries(input string path);
    int file;
    int count;
    int value, format_bit, sleep_bit, gain_code;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %0s", path);
    forever begin
      count = $fscanf(file, "%d %d %d %d", value, format_bit, sleep_bit, gain_code);
      if (count != 4)
        break;
      if (value < 0 || value > 255 || format_bit < 0 || format_bit > 1 || sleep_bit < 0
          || sleep_bit > 1 || gain_code < 0 || gain_code > 7)
        $fatal(1, "%0s: entry %0d out of range", path, entry_data.size());
      entry_data.push_back(value);
      entry_format.push_back(format_bit);
      entry_sleep.push_back(sleep_bit);
      entry_gain.push_back(gain_code);
    end
    if (count > 0 || !$feof(file))
      $fatal(1, "%0s: entry %0d is not four numbers", path, entry_data.size());
    $fclose(file);
  endtask

  task automatic read_probes(input string path);
    int  file;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %0s", path);
    while ($fscanf(file, "%f", value) == 1) begin
      if (probes.size() > 0 && !(value > probes[probes.size() - 1]))
        $fatal(1, "%0s: probe times must rise", path);
      probes.push_back(value);
    end
    if (!$feof(file))
      $fatal(1, "%0s: probe %0d is not a time", path, probes.size());
    $fclose(file);
  endtask

  task automatic apply();
    int value;
    for (int k = 0; k < entry_data.size(); k++) begin
      if (k * PERIOD > $realtime)
        #(k * PERIOD - $realtime);
      value  = entry_data[k];
      data   = value[7:0];
      format = entry_format[k] != 0;
      sleep  = entry_sleep[k] != 0;
      value  = entry_gain[k];
      gain   = value[2:0];
    end
  endtask

  // ---------------------------------------------------------------------------
  // Probes
  // ---------------------------------------------------------------------------

  // Probe times are given in seconds and land on the 1 ps grid. The time
  // of the last retiming edge shows the edges that a sleep skips, which
  // leave the code as it was. No wait is zero, as the Verilator builds
  // assume.
  task automatic probe();
    for (int i = 0; i < probes.size(); i++) begin
      if (probes[i] * 1.0e9 > $realtime + 0.0005)
        #(probes[i] * 1.0e9 - $realtime);
      dut.refresh(dut.seconds());
      $display("probe %0d %.17e %0d %.17e %.17e %.17e %.17e %.17e", i, dut.seconds(), retimed,
               outp_sink, outn_sink, outp_current, outn_current, dut.last_edge);
    end
  endtask

  initial begin
    string path;
    if ($value$plusargs("parameters=%s", path) && dut.load(path) == 0)
      $fatal(1, "%0s: not a parameter file of 34 cells", path);
    if (!$value$plusargs("entries=%s", path))
      $fatal(1, "no +entries=FILE");
    read_entries(path);
    if (!$value$plusargs("probes=%s", path))
      $fatal(1, "no +probes=FILE");
    read_probes(path);
    if (entry_data.size() == 0 || probes.size() == 0)
      $fatal(1, "no entries or no probes");
    if (probes[probes.size() - 1] >= entry_data.size() * PERIOD * 1.0e-9)
      $fatal(1, "last probe after the last entry's period");

    fork
      apply();
      probe();
    join
    $display("done");
    $finish(0);
  end

endmodule
