// =============================================================================
// dalsteer_sine_tb.sv -- model run of a code sequence into the loads
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_sine_tb;

  localparam real PERIOD = 5.0;
  localparam real EDGE   = 0.1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = 8'd128;
  logic [7:0]  retimed;
  real         outp_current;
  real         outn_current;
  real         outp_sink;
  real         outn_sink;
  real         outp_voltage;
  real         outn_voltage;

  dalsteer_model dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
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

  // As on the transistor benches: CLK rises at 2.5 ns and falls at 5 ns,
  // entry k of the sequence is on D from k x 5 ns, and RST_N is low across
  // the first rising edge.
  always begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  initial #(PERIOD) rst_n = 1'b1;

  int codes [$];
  int wave;

  initial begin
    string path;
    int    file;
    int    value;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "no +parameters=FILE");
    if (!dut.load(path))
      $fatal(1, "%0s: not a parameter file of 34 cells", path);
    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "no +codes=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %0s", path);
    while ($fscanf(file, "%d", value) == 1) begin
      if (value < 0 || value > 255)
        $fatal(1, "%0s: code %0d out of range", path, value);
      codes.push_back(value);
    end
    $fclose(file);
    if (codes.size() < 2)
      $fatal(1, "%0s: fewer than two codes", path);

    for (int k = 0; k < codes.size(); k++) begin
      value = codes[k];
      data  = value[7:0];
      #(PERIOD);
    end
    // the last code's whole period, with room for the output delay
    #(2.0 * PERIOD);
    $fclose(wave);
    $display("done");
    $finish(0);
  end

  // ---------------------------------------------------------------------------
  // Waveform
  // ---------------------------------------------------------------------------

  // Same columns as the transistor benches' wrdata: time, v(outn) - v(outp)
  // and the CLK pin, whose edges are drawn as the bench's 100 ps ramps
  // centred on the model's own edges.

  function automatic real clock_level(input real time_ns);
    real phase;
    phase = time_ns - PERIOD * $floor(time_ns / PERIOD);
    if (phase < PERIOD / 2.0 - EDGE / 2.0)
      return phase < EDGE / 2.0 && time_ns >= PERIOD ? dut.vdd * (0.5 - phase / EDGE) : 0.0;
    if (phase < PERIOD / 2.0 + EDGE / 2.0)
      return dut.vdd * (0.5 + (phase - PERIOD / 2.0) / EDGE);
    if (phase > PERIOD - EDGE / 2.0)
      return dut.vdd * (0.5 - (phase - PERIOD) / EDGE);
    return dut.vdd;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("wave=%s", path))
      $fatal(1, "no +wave=FILE");
    wave = $fopen(path, "w");
    if (wave == 0)
      $fatal(1, "cannot write %0s", path);
    $fdisplay(wave, " time vd clk");
    #0.001;
    forever begin
      $fdisplay(wave, " %.10e %.10e %.10e", $realtime * 1.0e-9, outn_voltage - outp_voltage,
                clock_level($realtime));
      #(dut.STEP * 1.0e9);
    end
  end

endmodule
