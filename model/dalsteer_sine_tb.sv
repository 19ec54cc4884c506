// =============================================================================
// dalsteer_sine_tb.sv -- model run of a code sequence into the loads
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_sine_tb #(
    parameter real MODEL_STEP = 0.0
);

  localparam real PERIOD = 5.0;
  localparam real EDGE   = 0.1;
  localparam real PERIOD_SECONDS = PERIOD * 1.0e-9;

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

  // The testbench reads the model's state itself, so the outputs need no
  // refresh between edges unless MODEL_STEP asks for one.
  dalsteer_model #(.STEP(MODEL_STEP)) dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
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
  int lead   = 0;
  int points = 0;
  int wave   = 0;
  real step  = 10.0e-12;

  real samples [$];
  real delay = -1.0;
  real given_delay = -1.0;

  initial begin
    string path;
    int    file;
    int    value;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "no +parameters=FILE");
    if (dut.load(path) == 0)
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
    if ($value$plusargs("lead=%d", lead) != $value$plusargs("points=%d", points))
      $fatal(1, "+lead and +points go together");
    if ($value$plusargs("delay=%f", given_delay) && !(given_delay >= 0.0 && given_delay < 5.0e-9))
      $fatal(1, "+delay outside one period");
    if (points > 0 && (lead < 2 || codes.size() < lead + points))
      $fatal(1, "%0d codes cannot hold a lead-in of %0d and %0d points", codes.size(), lead,
             points);

    for (int k = 0; k < codes.size(); k++) begin
      value = codes[k];
      data  = value[7:0];
      #(PERIOD);
    end
    // the last code's whole period, with room for the output delay
    #(2.0 * PERIOD);

    if (points > 0) begin
      if (samples.size() != points)
        $fatal(1, "%0d samples of %0d", samples.size(), points);
      $display("delay %.17e", delay);
      for (int i = 0; i < points; i++)
        $display("sample %0d %.17e", i, samples[i]);
    end
    if (wave != 0)
      $fclose(wave);
    $display("done");
    $finish(0);
  end

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------

  // Levels, delay and period means are taken as tools/spectrum.tcl takes
  // them from a transistor waveform, but from the model's exact integrals
  // and crossings. Edge k retimes entry k. Each lead-in edge gives the level
  // over the last 40 % of its period and the time from the edge at which the
  // output reaches 10 % of the step from the level before. A delay given
  // with +delay places the windows instead.
  real levels  [$];
  real reached [$];
  real tail;

  function automatic real lead_delay();
    real code_mean, level_mean, covariance, variance, lsb;
    code_mean  = 0.0;
    level_mean = 0.0;
    for (int k = 0; k < lead; k++) begin
      code_mean  += codes[k];
      level_mean += levels[k];
    end
    code_mean  /= lead;
    level_mean /= lead;
    covariance = 0.0;
    variance   = 0.0;
    for (int k = 0; k < lead; k++) begin
      covariance += (codes[k] - code_mean) * (levels[k] - level_mean);
      variance   += (codes[k] - code_mean) * (codes[k] - code_mean);
    end
    if (!(variance > 0.0))
      $fatal(1, "lead-in holds fewer than two different codes");
    lsb = covariance / variance;
    if (!(lsb > 0.0))
      $fatal(1, "output does not rise with the lead-in code");
    for (int k = 1; k < lead; k++)
      if (levels[k] - levels[k - 1] >= 128.0 * lsb || levels[k - 1] - levels[k] >= 128.0 * lsb) begin
        if (reached[k] < 0.0)
          $fatal(1, "output never reaches 10 %% of the step after edge %0d", k);
        return reached[k];
      end
    $fatal(1, "lead-in has no step of 128 LSB or more");
    return -1.0;
  endfunction

  task automatic measure(input int k);
    real edge_time, area, crossing, target;
    edge_time = dut.last_edge;
    if (k < lead) begin
      dut.integral(edge_time + 0.6 * PERIOD_SECONDS, edge_time + PERIOD_SECONDS, area);
      levels.push_back(area / (0.4 * PERIOD_SECONDS));
      crossing = -1.0;
      if (k >= 1) begin
        target = levels[k - 1] + 0.1 * (levels[k] - levels[k - 1]);
        dut.reach(edge_time, edge_time + PERIOD_SECONDS, target, levels[k] > levels[k - 1], crossing);
      end
      reached.push_back(crossing < 0.0 ? -1.0 : crossing - edge_time);
    end
    if (k == lead)
      delay = given_delay >= 0.0 ? given_delay : lead_delay();

    // sample i runs from edge lead + i plus the delay to the same point of the next period
    if (k > lead && k <= lead + points) begin
      dut.integral(edge_time, edge_time + delay, area);
      samples.push_back((tail + area) / PERIOD_SECONDS);
    end
    if (k >= lead && k < lead + points)
      dut.integral(edge_time + delay, edge_time + PERIOD_SECONDS, tail);
  endtask

  initial begin
    #(0.5 * PERIOD);
    if (points > 0)
      for (int k = 0; k <= lead + points; k++) begin
        @(dut.retimed);
        measure(k);
      end
  end

  // ---------------------------------------------------------------------------
  // Waveform
  // ---------------------------------------------------------------------------

  // Same columns as the transistor benches' wrdata: time, v(outn) - v(outp)
  // and the CLK pin, whose edges are drawn as the bench's 100 ps ramps
  // centred on the model's own edges. Rows sit +offset (1 ps) off the grid
  // of +step, clear of the edges. With MODEL_STEP the model's output ports
  // follow, as last refreshed.
  real offset = 1.0e-12;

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
    if ($value$plusargs("wave=%s", path)) begin
      if ($value$plusargs("step=%f", step) && !(step >= 1.0e-12))
        $fatal(1, "+step below the 1 ps time precision");
      if ($value$plusargs("offset=%f", offset) && !(offset >= 0.0 && offset < step))
        $fatal(1, "+offset outside the step");
      wave = $fopen(path, "w");
      if (wave == 0)
        $fatal(1, "cannot write %0s", path);
      if (MODEL_STEP > 0.0)
        $fdisplay(wave, " time vd clk outp outn");
      else
        $fdisplay(wave, " time vd clk");
      #(offset * 1.0e9);
      forever begin
        dut.advance(dut.seconds());
        if (MODEL_STEP > 0.0)
          $fdisplay(wave, " %.10e %.10e %.10e %.10e %.10e", dut.seconds(),
                    dut.voltage_n - dut.voltage_p, clock_level($realtime), outp_voltage, outn_voltage);
        else
          $fdisplay(wave, " %.10e %.10e %.10e", dut.seconds(), dut.voltage_n - dut.voltage_p,
                    clock_level($realtime));
        #(step * 1.0e9);
      end
    end
  end

endmodule
