// =============================================================================
// dalsteer_model.sv -- real-number model of the Dalsteer converter
// =============================================================================

`timescale 1ns / 1ps

module dalsteer_model #(
    parameter real STEP = 10.0e-12
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] D,
    output logic [7:0] code,
    output real        outp_current,
    output real        outn_current,
    output real        outp_sink,
    output real        outn_sink,
    output real        outp_voltage,
    output real        outn_voltage
);

  localparam int  CELLS = 34;
  localparam real UNIT  = 62.75e-6 / 8.0;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // Ideal cells and the bench's loads until load() reads a parameter file
  real vdd              = 1.8;
  real load_resistance  = 50.0;
  real load_capacitance = 2.06e-12;
  real reference        = 1.7;

  int  units           [1:CELLS];
  real current         [1:CELLS];
  real conductance     [1:CELLS];
  real capacitance     [1:CELLS];
  real off_capacitance [1:CELLS];
  real arrive_delay    [1:CELLS];
  real depart_delay    [1:CELLS];
  real rise_time       [1:CELLS];
  real fall_time       [1:CELLS];
  real arrive_charge   [1:CELLS];
  real depart_charge   [1:CELLS];

  initial
    for (int k = 1; k <= CELLS; k++) begin
      units[k]           = k <= 31 ? 8 : 1 << (k - 32);
      current[k]         = units[k] * UNIT;
      conductance[k]     = 0.0;
      capacitance[k]     = 0.0;
      off_capacitance[k] = 0.0;
      arrive_delay[k]    = 0.0;
      depart_delay[k]    = 0.0;
      rise_time[k]       = 0.0;
      fall_time[k]       = 0.0;
      arrive_charge[k]   = 0.0;
      depart_charge[k]   = 0.0;
    end

  // The file holds numbers only, as tools/model.tcl writes them: first VDD,
  // load resistance, load capacitance and the output level at which the cell
  // currents were taken, then one line for each of the 34 cells with the
  // ten arrays above, current to depart_charge, in their order.
  function automatic int load(input string path);
    int  file;
    real field [0:9];
    file = $fopen(path, "r");
    if (file == 0)
      return 0;
    if ($fscanf(file, "%f %f %f %f", vdd, load_resistance, load_capacitance, reference) != 4) begin
      $fclose(file);
      return 0;
    end
    for (int k = 1; k <= CELLS; k++) begin
      if ($fscanf(file, "%f %f %f %f %f %f %f %f %f %f", field[0], field[1], field[2],
                  field[3], field[4], field[5], field[6], field[7], field[8], field[9]) != 10) begin
        $fclose(file);
        return 0;
      end
      current[k]         = field[0];
      conductance[k]     = field[1];
      capacitance[k]     = field[2];
      off_capacitance[k] = field[3];
      arrive_delay[k]    = field[4];
      depart_delay[k]    = field[5];
      rise_time[k]       = field[6];
      fall_time[k]       = field[7];
      arrive_charge[k]   = field[8];
      depart_charge[k]   = field[9];
    end
    $fclose(file);
    return 1;
  endfunction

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

  // Cell k: T[k] at k = 1..31, then B0, B1 and B2 at 32, 33 and 34
  logic [1:CELLS] registered;
  assign registered = {T[1], T[2], T[3], T[4], T[5], T[6], T[7], T[8], T[9], T[10],
                       T[11], T[12], T[13], T[14], T[15], T[16], T[17], T[18], T[19], T[20],
                       T[21], T[22], T[23], T[24], T[25], T[26], T[27], T[28], T[29], T[30],
                       T[31], B[0], B[1], B[2]};

  // Static transfer: I(OUTP) = sum of bit(k) I(k), I(OUTN) = the rest
  always @* begin
    real to_outp;
    real to_outn;
    to_outp = 0.0;
    to_outn = 0.0;
    for (int k = 1; k <= CELLS; k++)
      if (registered[k])
        to_outp += current[k];
      else
        to_outn += current[k];
    outp_current = to_outp;
    outn_current = to_outn;
  end

  // ---------------------------------------------------------------------------
  // Retiming
  // ---------------------------------------------------------------------------

  // side[k] is 1 while cell k steers to OUTP. Latches power up unknown.
  logic side      [1:CELLS];
  real  edge_time [1:CELLS];

  initial
    for (int k = 1; k <= CELLS; k++) begin
      side[k]      = 1'bx;
      edge_time[k] = -1.0;
    end

  always @(negedge CLK)
    for (int k = 1; k <= CELLS; k++)
      if (registered[k] !== side[k]) begin
        side[k]      = registered[k];
        edge_time[k] = $realtime * 1.0e-9;
      end

  always @* begin
    logic [7:0] total;
    total = 8'd0;
    for (int k = 1; k <= 31; k++)
      total = total + {4'd0, side[k], 3'd0};
    for (int j = 0; j <= 2; j++)
      total = total + ({7'd0, side[32 + j]} << j);
    code = total;
  end

  // ---------------------------------------------------------------------------
  // Edge shape
  // ---------------------------------------------------------------------------

  // The current moves as a linear ramp centred on its delay, whose 10 to 90 %
  // time is the measured transition time, so its whole width is that / 0.8.
  // ramp(x) is the moved share at x = (t - centre) / width, and its integral
  // gives the exact mean over a time step.
  function automatic real ramp(input real x);
    return x <= -0.5 ? 0.0 : x >= 0.5 ? 1.0 : x + 0.5;
  endfunction

  function automatic real ramp_integral(input real x);
    return x <= -0.5 ? 0.0 : x >= 0.5 ? x : 0.5 * (x + 0.5) * (x + 0.5);
  endfunction

  function automatic real width(input real transition);
    return transition > 0.8e-15 ? transition / 0.8 : 1.0e-15;
  endfunction

  // Mean moved share over [start, stop] of an edge at centre
  function automatic real moved(input real start, input real stop, input real centre,
                                input real span);
    real x1, x2;
    x1 = (start - centre) / span;
    x2 = (stop - centre) / span;
    return (ramp_integral(x2) - ramp_integral(x1)) / (x2 - x1);
  endfunction

  // Mean current over [start, stop] of a charge spread evenly across the ramp
  function automatic real coupled(input real start, input real stop, input real centre,
                                  input real span, input real charge);
    return charge * (ramp((stop - centre) / span) - ramp((start - centre) / span)) / (stop - start);
  endfunction

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Each output node: C dV/dt = (VDD - V) / R_load - sum over its cells of
  // share(k) (I(k) + g(k) (V - V_ref)) - coupled charge current, with
  // C = C_load + sum of C_off(k) + share(k) (C_on(k) - C_off(k)). Over one
  // step the shares and charges are taken at their means, and the node is
  // advanced by its exact exponential.
  real conductance_p, conductance_n;
  real source_p,      source_n;
  real node_cap_p,    node_cap_n;

  initial begin
    outp_voltage = vdd - 127.5 * UNIT * load_resistance;
    outn_voltage = outp_voltage;
    outp_sink    = 0.0;
    outn_sink    = 0.0;
  end

  // Time after its edge from which a cell's ramps and charges are over
  real quiet_after [1:CELLS];

  always @(negedge CLK)
    for (int k = 1; k <= CELLS; k++)
      quiet_after[k] = $max(arrive_delay[k] + width(rise_time[k]),
                            depart_delay[k] + width(fall_time[k]));

  task automatic add(inout real conductance_sum, inout real source, inout real node_cap,
                     input int k, input real share, input real pulse);
    conductance_sum += share * conductance[k];
    source          -= share * (current[k] - conductance[k] * reference) + pulse;
    node_cap        += off_capacitance[k] + share * (capacitance[k] - off_capacitance[k]);
  endtask

  task automatic node_sums(input real start, input real stop);
    real share_p, share_n, pulse_p, pulse_n;
    real arrive, depart, arrive_span, depart_span;
    conductance_p = 1.0 / load_resistance;
    conductance_n = conductance_p;
    source_p      = vdd / load_resistance;
    source_n      = source_p;
    node_cap_p    = load_capacitance;
    node_cap_n    = load_capacitance;
    for (int k = 1; k <= CELLS; k++) begin
      pulse_p = 0.0;
      pulse_n = 0.0;
      if (side[k] !== 1'b0 && side[k] !== 1'b1) begin
        share_p = 0.5;
        share_n = 0.5;
      end else if (start > edge_time[k] + quiet_after[k]) begin
        share_p = side[k] ? 1.0 : 0.0;
        share_n = 1.0 - share_p;
      end else begin
        arrive      = edge_time[k] + arrive_delay[k];
        depart      = edge_time[k] + depart_delay[k];
        arrive_span = width(rise_time[k]);
        depart_span = width(fall_time[k]);
        if (side[k]) begin
          share_p = moved(start, stop, arrive, arrive_span);
          share_n = 1.0 - moved(start, stop, depart, depart_span);
          pulse_p = coupled(start, stop, arrive, arrive_span, arrive_charge[k]);
          pulse_n = coupled(start, stop, depart, depart_span, depart_charge[k]);
        end else begin
          share_n = moved(start, stop, arrive, arrive_span);
          share_p = 1.0 - moved(start, stop, depart, depart_span);
          pulse_n = coupled(start, stop, arrive, arrive_span, arrive_charge[k]);
          pulse_p = coupled(start, stop, depart, depart_span, depart_charge[k]);
        end
      end
      add(conductance_p, source_p, node_cap_p, k, share_p, pulse_p);
      add(conductance_n, source_n, node_cap_n, k, share_n, pulse_n);
    end
  endtask

  function automatic real settle(input real voltage, input real conductance_sum,
                                 input real source, input real node_cap, input real step);
    real final_voltage;
    final_voltage = source / conductance_sum;
    return final_voltage + (voltage - final_voltage) * $exp(-conductance_sum * step / node_cap);
  endfunction

  // Sink current of the cells, from the same sums
  function automatic real sink(input real voltage, input real conductance_sum,
                               input real source);
    return vdd / load_resistance - source + (conductance_sum - 1.0 / load_resistance) * voltage;
  endfunction

  // STEP = 0 leaves the outputs alone, for the static transfer
  initial
    while (STEP > 0.0) begin
      real start, stop;
      start = $realtime * 1.0e-9;
      #(STEP * 1.0e9);
      stop = $realtime * 1.0e-9;
      node_sums(start, stop);
      outp_voltage = settle(outp_voltage, conductance_p, source_p, node_cap_p, stop - start);
      outn_voltage = settle(outn_voltage, conductance_n, source_n, node_cap_n, stop - start);
      outp_sink    = sink(outp_voltage, conductance_p, source_p);
      outn_sink    = sink(outn_voltage, conductance_n, source_n);
    end

endmodule
