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
    input  logic [2:0] GAIN,
    input  logic       SLEEP,
    input  logic       SIGNED,
    output logic [7:0] code,
    output real        outp_current,
    output real        outn_current,
    output real        outp_sink,
    output real        outn_sink,
    output real        outp_voltage,
    output real        outn_voltage
);

  localparam int  CELLS  = 34;
  localparam int  BREAKS = 6 * CELLS;
  localparam int  FIELDS = 10;
  localparam real UNIT   = 62.75e-6 / 8.0;

  // node index of the arrays below
  localparam int  OUTP   = 0;
  localparam int  OUTN   = 1;

  // direction index of the gain step
  localparam int  DOWN   = 0;
  localparam int  UP     = 1;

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

  // full scale at each GAIN over full scale at gain 7, the wake's delay and
  // time constant at gain 0 (index 0) and gain 7 (index 1), and the gain
  // step's delay and time constant down from gain 7 to 0 and up from 0 to 7
  real gain_ratio [0:7];
  real wake_delay [0:1];
  real wake_tau   [0:1];
  real step_delay [DOWN:UP];
  real step_tau   [DOWN:UP];

  // The defaults must not overwrite a file that a testbench loads at time 0.
  bit  loaded = 1'b0;

  // multiplier of every cell's current at present, the gain mirror's and
  // the wake envelope's parts of it, and SLEEP_Q seen high
  real scale  = 1.0;
  real gain   = 1.0;
  real wake   = 1.0;
  bit  asleep = 1'b0;

  // GAIN changes, sleeps, wakes and loads, each of which ends the gain step
  // in progress at its next step
  int  gain_changes = 0;

  initial begin
    for (int k = 1; k <= CELLS; k++)
      units[k] = k <= 31 ? 8 : 1 << (k - 32);
    if (!loaded) begin
      for (int k = 1; k <= CELLS; k++) begin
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
      for (int g = 0; g <= 7; g++)
        gain_ratio[g] = (g + 1) / 8.0;
      for (int i = 0; i <= 1; i++) begin
        wake_delay[i] = 0.0;
        wake_tau[i]   = 0.0;
        step_delay[i] = 0.0;
        step_tau[i]   = 0.0;
      end
      restart(0.0);
    end
  end

  // Simulation time in seconds. Verilator 5.046 rounds $realtime to an
  // integer inside a product, so it is read into a real first.
  function automatic real seconds();
    real now;
    now = $realtime;
    return now * 1.0e-9;
  endfunction

  // Numbers of the last line read by fields()
  real field [0:FIELDS];

  function automatic bit numeric(input string token);
    byte c;
    for (int i = 0; i < token.len(); i++) begin
      c = token[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // Count of the numbers on a line, or -1 if a field is not a finite number
  function automatic int fields(input string line);
    int    count;
    int    first;
    byte   c;
    string token;
    real   value;
    count = 0;
    first = -1;
    for (int i = 0; i <= line.len(); i++) begin
      c = i < line.len() ? line[i] : 8'd32;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (first >= 0) begin
          token = line.substr(first, i - 1);
          if (!numeric(token) || $sscanf(token, "%f", value) != 1 || !(value == value)
              || value > 1.0e300 || value < -1.0e300 || count > FIELDS)
            return -1;
          field[count] = value;
          count++;
          first = -1;
        end
      end else if (first < 0) begin
        if (c == "#" && count == 0)
          return 0;
        first = i;
      end
    end
    return count;
  endfunction

  // The file holds numbers only, as tools/model.tcl writes them, and may
  // carry blank lines and lines starting with #. The first line gives VDD,
  // load resistance, load capacitance and the output level at which the cell
  // currents were taken, then one line for each of the 34 cells (T1 to T31,
  // B0, B1, B2) the ten arrays above, current to depart_charge, in their
  // order. The cell currents are those at gain 7. Three mode lines follow:
  // the eight gain ratios from gain 0 to 7, of which the last must be 1, the
  // wake's delay and time constant at gain 0, then at gain 7, and the gain
  // step's delay and time constant from GAIN 7 to 0, then from 0 to 7. A
  // short, long or garbled file is refused and changes nothing.
  localparam int ROWS = CELLS + 4;

  function automatic int row_fields(input int row);
    if (row == 0)
      return 4;
    if (row <= CELLS)
      return FIELDS;
    return row == CELLS + 1 ? 8 : 4;
  endfunction

  // first index of a mode line's numbers in modes[]
  function automatic int mode_index(input int row);
    return row == CELLS + 1 ? 0 : 4 * (row - CELLS);
  endfunction

  function automatic int load(input string path);
    int    file;
    int    row;
    int    count;
    string line;
    real   loads [0:3];
    real   cells [0:CELLS * FIELDS - 1];
    real   modes [0:15];
    bit    valid;
    file = $fopen(path, "r");
    if (file == 0)
      return 0;
    row = 0;
    while ($fgets(line, file) > 0) begin
      count = fields(line);
      if (count == 0)
        continue;
      if (row >= ROWS || count != row_fields(row)) begin
        $fclose(file);
        return 0;
      end
      for (int i = 0; i < count; i++)
        if (row == 0)
          loads[i] = field[i];
        else if (row <= CELLS)
          cells[(row - 1) * FIELDS + i] = field[i];
        else
          modes[mode_index(row) + i] = field[i];
      row++;
    end
    $fclose(file);
    if (row != ROWS || !(loads[0] > 0.0 && loads[1] > 0.0 && loads[2] > 0.0))
      return 0;

    // ratios positive with gain 7 at 1, wake and step times not negative
    valid = modes[7] > 1.0 - 1.0e-9 && modes[7] < 1.0 + 1.0e-9;
    for (int g = 0; g <= 7; g++)
      valid &= modes[g] > 0.0;
    for (int i = 8; i <= 15; i++)
      valid &= modes[i] >= 0.0;
    if (!valid)
      return 0;

    vdd              = loads[0];
    load_resistance  = loads[1];
    load_capacitance = loads[2];
    reference        = loads[3];
    for (int k = 1; k <= CELLS; k++) begin
      current[k]         = cells[(k - 1) * FIELDS + 0];
      conductance[k]     = cells[(k - 1) * FIELDS + 1];
      capacitance[k]     = cells[(k - 1) * FIELDS + 2];
      off_capacitance[k] = cells[(k - 1) * FIELDS + 3];
      arrive_delay[k]    = cells[(k - 1) * FIELDS + 4];
      depart_delay[k]    = cells[(k - 1) * FIELDS + 5];
      rise_time[k]       = cells[(k - 1) * FIELDS + 6];
      fall_time[k]       = cells[(k - 1) * FIELDS + 7];
      arrive_charge[k]   = cells[(k - 1) * FIELDS + 8];
      depart_charge[k]   = cells[(k - 1) * FIELDS + 9];
    end
    for (int g = 0; g <= 7; g++)
      gain_ratio[g] = modes[g];
    for (int i = 0; i <= 1; i++) begin
      wake_delay[i] = modes[8 + 2 * i];
      wake_tau[i]   = modes[9 + 2 * i];
      step_delay[i] = modes[12 + 2 * i];
      step_tau[i]   = modes[13 + 2 * i];
    end
    loaded = 1'b1;
    gain_changes++;
    restart(seconds());
    return 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Decoder and register
  // ---------------------------------------------------------------------------

  logic [31:1] T;
  logic [2:0]  B;
  logic        sleep_q;

  dalsteer_logic logic_block (
      .CLK(CLK),
      .RST_N(RST_N),
      .D(D),
      .SIGNED(SIGNED),
      .SLEEP(SLEEP),
      .T(T),
      .B(B),
      .SLEEP_Q(sleep_q)
  );

  // Cell k: T[k] at k = 1..31, then B0, B1 and B2 at 32, 33 and 34
  logic registered [1:CELLS];

  always_comb begin
    for (int k = 1; k <= 31; k++)
      registered[k] = T[k];
    for (int j = 0; j <= 2; j++)
      registered[32 + j] = B[j];
  end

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
    outp_current = scale * to_outp;
    outn_current = scale * to_outn;
  end

  // ---------------------------------------------------------------------------
  // Retiming
  // ---------------------------------------------------------------------------

  // Node voltages at state_time, which lies in segment state_segment
  real state_time    = 0.0;
  int  state_segment = 0;
  real voltage_p;
  real voltage_n;

  // side[k] is 1 while cell k steers to OUTP. Latches power up unknown.
  logic side      [1:CELLS];
  real  edge_time [1:CELLS];

  // Time of the last retiming edge, triggered after it is handled
  real  last_edge = -1.0;
  event retimed;

  // The clock driver holds its CLK-high state while asleep, so the cells
  // keep their code.
  always @(negedge CLK)
    if (!asleep) begin
      retime(seconds());
      -> retimed;
    end

  task automatic retime(input real now);
    advance(now);
    for (int k = 1; k <= CELLS; k++)
      if (registered[k] !== side[k]) begin
        side[k]      = registered[k];
        edge_time[k] = now;
      end
    lay_out(now);
    state_segment = 0;
    last_edge     = now;
    refresh(now);
  endtask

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
  // The coupled charge flows evenly across the ramp, and the cell's output
  // conductance and capacitance change sides at its centre.
  function automatic real ramp(input real x);
    return x <= -0.5 ? 0.0 : x >= 0.5 ? 1.0 : x + 0.5;
  endfunction

  function automatic real ramp_width(input real transition);
    return transition > 0.8e-15 ? transition / 0.8 : 1.0e-15;
  endfunction

  // whole widths of the ramps
  real arrive_width [1:CELLS];
  real depart_width [1:CELLS];

  function automatic bit inside_ramp(input real t, input real centre, input real whole);
    return t > centre - 0.5 * whole && t < centre + 0.5 * whole;
  endfunction

  // ---------------------------------------------------------------------------
  // Segments
  // ---------------------------------------------------------------------------

  // Between the starts, centres and ends of the ramps each output node obeys
  //
  //   C dV/dt = S + S' (t - t0) - G V
  //
  //   G = 1 / R_load + sum of on(k) g(k)
  //   C = C_load + sum of C_off(k) + on(k) (C_on(k) - C_off(k))
  //   S = VDD / R_load - sum of share(k) I(k) - on(k) g(k) V_ref + coupled(k)
  //
  // where share(k) is the part of cell k's current on that node, on(k) is 1
  // from the centre of the ramp onto the node to the centre of the ramp off
  // it, and coupled(k) is the coupled charge over the ramp's width. At each
  // retiming edge the segments up to the last break point are laid out.
  // Segment i starts at segment_start[i] with the source S, and the last
  // lasts until the next edge.
  int  segments = 0;
  real segment_start       [0:BREAKS];
  real segment_source      [0:1][0:BREAKS];
  real segment_slope       [0:1][0:BREAKS];
  real segment_conductance [0:1][0:BREAKS];
  real segment_capacitance [0:1][0:BREAKS];

  // The last segment's final voltages and sink currents, its G / C and the
  // cells' part of G
  real settled_p,           settled_n;
  real settled_sink_p,      settled_sink_n;
  real rate_p,              rate_n;
  real cells_conductance_p, cells_conductance_n;

  // Break point after now, in time order and equal times once
  function automatic void add_break(input real t, input real now);
    int at;
    if (t <= now)
      return;
    at = 1;
    while (at < segments && segment_start[at] < t)
      at++;
    if (at < segments && segment_start[at] == t)
      return;
    for (int i = segments; i > at; i--)
      segment_start[i] = segment_start[i - 1];
    segment_start[at] = t;
    segments++;
  endfunction

  function automatic int segment_at(input real t);
    int i;
    i = segments - 1;
    while (i > 0 && segment_start[i] > t)
      i--;
    return i;
  endfunction

  // Change on node j from segment i on, in the slope of cell k's share, its
  // coupled current and the share of its conductance on that node
  function automatic void add_change(input int i, input int j, input int k, input real slope,
                                     input real pulse, input real on);
    segment_conductance[j][i] += on * scale * conductance[k];
    segment_capacitance[j][i] += on * (capacitance[k] - off_capacitance[k]);
    segment_source[j][i]      += on * scale * conductance[k] * reference - pulse;
    segment_slope[j][i]       -= slope * scale * current[k];
  endfunction

  // Cell k on node j of segment 0, with its share at the segment's start
  function automatic void add_cell(input int j, input int k, input real share, input real slope,
                                   input real pulse, input real on);
    segment_capacitance[j][0] += off_capacitance[k];
    segment_source[j][0]      -= share * scale * current[k];
    add_change(0, j, k, slope, pulse, on);
  endfunction

  // Ramping cell k on segment 0, which starts at now and holds middle, and
  // the changes at its later break points
  function automatic void place(input int k, input real now, input real middle);
    real arrive, depart, rise, fall;
    int  gaining, losing;
    arrive  = edge_time[k] + arrive_delay[k];
    depart  = edge_time[k] + depart_delay[k];
    rise    = arrive_width[k];
    fall    = depart_width[k];
    gaining = side[k] ? OUTP : OUTN;
    losing  = 1 - gaining;

    if (inside_ramp(middle, arrive, rise))
      add_cell(gaining, k, ramp((now - arrive) / rise), 1.0 / rise, arrive_charge[k] / rise,
               middle > arrive ? 1.0 : 0.0);
    else
      add_cell(gaining, k, middle > arrive ? 1.0 : 0.0, 0.0, 0.0, middle > arrive ? 1.0 : 0.0);
    if (inside_ramp(middle, depart, fall))
      add_cell(losing, k, 1.0 - ramp((now - depart) / fall), -1.0 / fall, depart_charge[k] / fall,
               middle > depart ? 0.0 : 1.0);
    else
      add_cell(losing, k, middle > depart ? 0.0 : 1.0, 0.0, 0.0, middle > depart ? 0.0 : 1.0);

    // start, centre and end of each ramp
    if (arrive - 0.5 * rise > now)
      add_change(segment_at(arrive - 0.5 * rise), gaining, k, 1.0 / rise, arrive_charge[k] / rise, 0.0);
    if (arrive > now)
      add_change(segment_at(arrive), gaining, k, 0.0, 0.0, 1.0);
    if (arrive + 0.5 * rise > now)
      add_change(segment_at(arrive + 0.5 * rise), gaining, k, -1.0 / rise, -arrive_charge[k] / rise, 0.0);
    if (depart - 0.5 * fall > now)
      add_change(segment_at(depart - 0.5 * fall), losing, k, -1.0 / fall, depart_charge[k] / fall, 0.0);
    if (depart > now)
      add_change(segment_at(depart), losing, k, 0.0, 0.0, -1.0);
    if (depart + 0.5 * fall > now)
      add_change(segment_at(depart + 0.5 * fall), losing, k, 1.0 / fall, -depart_charge[k] / fall, 0.0);
  endfunction

  // Cell k settled on its side, or split while unknown
  function automatic void add_steady(input int k);
    int gaining;
    if (side[k] !== 1'b0 && side[k] !== 1'b1) begin
      add_cell(OUTP, k, 0.5, 0.0, 0.0, 0.5);
      add_cell(OUTN, k, 0.5, 0.0, 0.0, 0.5);
      return;
    end
    gaining = side[k] ? OUTP : OUTN;
    segment_conductance[gaining][0]     += scale * conductance[k];
    segment_capacitance[gaining][0]     += capacitance[k];
    segment_source[gaining][0]          -= scale * (current[k] - conductance[k] * reference);
    segment_capacitance[1 - gaining][0] += off_capacitance[k];
  endfunction

  function automatic void lay_out(input real now);
    bit  moving [1:CELLS];
    real arrive, depart, rise, fall;

    // break points after now, the same expressions as in place()
    segments         = 1;
    segment_start[0] = now;
    for (int k = 1; k <= CELLS; k++) begin
      arrive    = edge_time[k] + arrive_delay[k];
      depart    = edge_time[k] + depart_delay[k];
      rise      = arrive_width[k];
      fall      = depart_width[k];
      moving[k] = (side[k] === 1'b0 || side[k] === 1'b1)
                  && (arrive + 0.5 * rise > now || depart + 0.5 * fall > now);
      if (moving[k]) begin
        add_break(arrive - 0.5 * rise, now);
        add_break(arrive, now);
        add_break(arrive + 0.5 * rise, now);
        add_break(depart - 0.5 * fall, now);
        add_break(depart, now);
        add_break(depart + 0.5 * fall, now);
      end
    end

    // loads and cells on the first segment, changes on the others
    for (int i = 0; i < segments; i++)
      for (int j = OUTP; j <= OUTN; j++) begin
        segment_source[j][i]      = i == 0 ? vdd / load_resistance : 0.0;
        segment_slope[j][i]       = 0.0;
        segment_conductance[j][i] = i == 0 ? 1.0 / load_resistance : 0.0;
        segment_capacitance[j][i] = i == 0 ? load_capacitance : 0.0;
      end
    for (int k = 1; k <= CELLS; k++)
      if (moving[k])
        place(k, now, 0.5 * (now + segment_start[1]));
      else
        add_steady(k);

    // running sums, the source carried along its slope
    for (int i = 1; i < segments; i++)
      for (int j = OUTP; j <= OUTN; j++) begin
        segment_source[j][i]      += segment_source[j][i - 1]
                                   + segment_slope[j][i - 1] * (segment_start[i] - segment_start[i - 1]);
        segment_slope[j][i]       += segment_slope[j][i - 1];
        segment_conductance[j][i] += segment_conductance[j][i - 1];
        segment_capacitance[j][i] += segment_capacitance[j][i - 1];
      end
    settled_p = segment_source[OUTP][segments - 1] / segment_conductance[OUTP][segments - 1];
    settled_n = segment_source[OUTN][segments - 1] / segment_conductance[OUTN][segments - 1];
    rate_p    = segment_conductance[OUTP][segments - 1] / segment_capacitance[OUTP][segments - 1];
    rate_n    = segment_conductance[OUTN][segments - 1] / segment_capacitance[OUTN][segments - 1];
    cells_conductance_p = segment_conductance[OUTP][segments - 1] - 1.0 / load_resistance;
    cells_conductance_n = segment_conductance[OUTN][segments - 1] - 1.0 / load_resistance;
    settled_sink_p      = (vdd - settled_p) / load_resistance;
    settled_sink_n      = (vdd - settled_n) / load_resistance;
  endfunction

  // ---------------------------------------------------------------------------
  // Closed form
  // ---------------------------------------------------------------------------

  // From V(a) on segment i, with beta = S' / G and alpha = (S(a) - C beta) / G,
  //
  //   V(a + h) = alpha + beta h + (V(a) - alpha) exp(-h G / C)
  //
  // and its integral over h follows term by term.
  task automatic settle(input int j, input int i, input real from, input real to,
                        inout real voltage, inout real area);
    real span, beta, alpha, tau, decay;
    span  = to - from;
    beta  = segment_slope[j][i] / segment_conductance[j][i];
    alpha = (segment_source[j][i] + segment_slope[j][i] * (from - segment_start[i])
             - segment_capacitance[j][i] * beta) / segment_conductance[j][i];
    tau   = segment_capacitance[j][i] / segment_conductance[j][i];
    decay = $exp(-span / tau);
    area    = area + alpha * span + 0.5 * beta * span * span + (voltage - alpha) * tau * (1.0 - decay);
    voltage = alpha + beta * span + (voltage - alpha) * decay;
  endtask

  // Carries both nodes from time from on segment i (or a later one) to time
  // to, and adds the integral of v(outn) - v(outp) to difference.
  task automatic walk(input real from, input real to, inout int i, inout real node_p,
                      inout real node_n, inout real difference);
    real stop, area_p, area_n;
    while (i + 1 < segments && segment_start[i + 1] <= from)
      i++;
    while (from < to) begin
      stop = i + 1 < segments && segment_start[i + 1] < to ? segment_start[i + 1] : to;
      area_p = 0.0;
      area_n = 0.0;
      settle(OUTP, i, from, stop, node_p, area_p);
      settle(OUTN, i, from, stop, node_n, area_n);
      difference = difference + area_n - area_p;
      from = stop;
      while (i + 1 < segments && segment_start[i + 1] <= from)
        i++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // State and outputs
  // ---------------------------------------------------------------------------

  // Puts the gain at its ratio and both nodes at rest on the segments laid
  // out from now, as at time 0 and after load().
  function automatic void restart(input real now);
    gain  = gain_target();
    scale = present_scale();
    for (int k = 1; k <= CELLS; k++) begin
      arrive_width[k] = ramp_width(rise_time[k]);
      depart_width[k] = ramp_width(fall_time[k]);
    end
    state_time    = now;
    state_segment = 0;
    lay_out(now);
    voltage_p = segment_source[OUTP][0] / segment_conductance[OUTP][0];
    voltage_n = segment_source[OUTN][0] / segment_conductance[OUTN][0];
    outp_voltage = voltage_p;
    outn_voltage = voltage_n;
    outp_sink    = sink(OUTP, voltage_p, now);
    outn_sink    = sink(OUTN, voltage_n, now);
  endfunction

  task automatic advance(input real to);
    real ignored;
    ignored = 0.0;
    if (to > state_time) begin
      walk(state_time, to, state_segment, voltage_p, voltage_n, ignored);
      state_time = to;
    end
  endtask

  // Sink current of the cells on node j at time t of the present segment
  function automatic real sink(input int j, input real voltage, input real t);
    return vdd / load_resistance - segment_source[j][state_segment]
         - segment_slope[j][state_segment] * (t - segment_start[state_segment])
         + (segment_conductance[j][state_segment] - 1.0 / load_resistance) * voltage;
  endfunction

  // Past the last break point the sources are constant, so the nodes are
  // carried there by their exponential alone. This path holds the time of a
  // run with a short STEP.
  task automatic refresh(input real now);
    if (state_segment == segments - 1 && now > state_time) begin
      voltage_p  = settled_p + (voltage_p - settled_p) * $exp((state_time - now) * rate_p);
      voltage_n  = settled_n + (voltage_n - settled_n) * $exp((state_time - now) * rate_n);
      state_time = now;
      outp_sink  = settled_sink_p + cells_conductance_p * (voltage_p - settled_p);
      outn_sink  = settled_sink_n + cells_conductance_n * (voltage_n - settled_n);
    end else begin
      advance(now);
      outp_sink = sink(OUTP, voltage_p, now);
      outn_sink = sink(OUTN, voltage_n, now);
    end
    outp_voltage = voltage_p;
    outn_voltage = voltage_n;
  endtask

  // The outputs are exact at every STEP and at every retiming edge. STEP = 0
  // updates them at the edges only.
  initial
    if (STEP > 0.0) begin
      if (STEP < 1.0e-12)
        $fatal(1, "STEP of %g s is below the 1 ps time precision", STEP);
      forever begin
        #(STEP * 1.0e9);
        refresh(seconds());
      end
    end

  // ---------------------------------------------------------------------------
  // Modes
  // ---------------------------------------------------------------------------

  // The gain mirror and the wake envelope scale the cell's whole current law,
  // its output conductance with its current, so that a sleeping cell sinks
  // nothing at any output level. Capacitances and coupled charges keep their
  // gain 7 values. An unknown GAIN carries no current, so a floating pin
  // shows on the outputs.
  function automatic real present_scale();
    if (asleep || $isunknown(GAIN))
      return 0.0;
    return gain * wake;
  endfunction

  function automatic real gain_target();
    return $isunknown(GAIN) ? 0.0 : gain_ratio[GAIN];
  endfunction

  // Lays the segments out again from now with the present scale and keeps
  // the node voltages. At time 0 the nodes start at rest instead, whatever
  // the order in which the ports and the parameter file settle.
  task automatic rescale(input real now);
    if (now <= 0.0) begin
      restart(0.0);
      return;
    end
    advance(now);
    scale = present_scale();
    lay_out(now);
    state_segment = 0;
    refresh(now);
  endtask

  // ---------------------------------------------------------------------------
  // Staircases
  // ---------------------------------------------------------------------------

  // The wake envelope and the gain step approximate exp(-x / tau) by steps of
  // tau / 16, rounded to whole picoseconds (1 ps at least), each holding the
  // curve's mean over the step so that the step delivers the curve's own
  // charge. The last step ends after 10 tau, 45 ppm of the change away from
  // the curve. Every wait lasts 1 ps or more, as the Verilator builds assume.
  function automatic real stair_width(input real tau);
    real width;
    width = $floor(tau / 16.0 * 1.0e12 + 0.5) * 1.0e-12;
    return width < 1.0e-12 ? 1.0e-12 : width;
  endfunction

  function automatic int stair_count(input real tau, input real width);
    return int'($ceil(10.0 * tau / width));
  endfunction

  // mean of exp(-x / tau) over step n
  function automatic real stair_mean(input int n, input real width, input real tau);
    return tau / width * $exp(-n * width / tau) * (1.0 - $exp(-width / tau));
  endfunction

  task automatic wait_until(input real start);
    real ticks;
    ticks = $floor((start - seconds()) * 1.0e12 + 0.5);
    if (ticks >= 1.0)
      #(ticks * 1.0e-3);
  endtask

  // ---------------------------------------------------------------------------
  // Gain step
  // ---------------------------------------------------------------------------

  always @(GAIN)
    change_gain(seconds());

  // Awake and past the wake envelope, a GAIN change holds the present factor
  // r0 for the step's delay and then moves it to the new ratio r1 as
  //
  //   gain(t) = r1 + (r0 - r1) exp(-(t - t0 - delay) / tau)
  //
  // with the pair measured from gain 7 to 0 when the ratio falls and the
  // pair from 0 to 7 when it rises, whatever the two codes. Asleep, during
  // a wake and at time 0 the factor takes the new ratio at once, as it does
  // with a delay and tau of 0. An unknown GAIN sets it to 0 at once, so the
  // next valid code steps up from no current.
  task automatic change_gain(input real now);
    real from, to, delay, tau;
    int  direction, count;
    bit  settled;
    gain_changes++;
    count     = gain_changes;
    from      = gain;
    to        = gain_target();
    direction = to < from ? DOWN : UP;
    delay     = step_delay[direction];
    tau       = step_tau[direction];
    settled   = now > 0.0 && !asleep && wake == 1.0 && !$isunknown(GAIN);
    if (!settled || (delay == 0.0 && tau == 0.0)) begin
      gain = to;
      rescale(now);
    end else
      fork
        step_gain(count, from, to, now + delay, tau);
      join_none
  endtask

  task automatic step_gain(input int count, input real from, input real to, input real start,
                           input real tau);
    real width;
    wait_until(start);
    if (count != gain_changes)
      return;
    if (tau > 0.0) begin
      width = stair_width(tau);
      for (int n = 0; n < stair_count(tau, width); n++) begin
        gain = to + (from - to) * stair_mean(n, width, tau);
        rescale(seconds());
        #(width * 1.0e9);
        if (count != gain_changes)
          return;
      end
    end
    gain = to;
    rescale(seconds());
  endtask

  // A sleep or a wake ends a gain step at the new ratio, which the wake
  // envelope then scales.
  function automatic void end_gain_step();
    gain_changes++;
    gain = gain_target();
  endfunction

  // ---------------------------------------------------------------------------
  // Sleep and wake
  // ---------------------------------------------------------------------------

  int wakes = 0;

  always @(sleep_q)
    if (sleep_q === 1'b1 && !asleep) begin
      asleep = 1'b1;
      wakes++;
      end_gain_step();
      rescale(seconds());
    end else if (sleep_q !== 1'b1 && asleep) begin
      asleep = 1'b0;
      wakes++;
      end_gain_step();
      wake_up(wakes, seconds());
    end

  // The wake's delay and time constant at the present GAIN, interpolated
  // linearly between gain 0 and gain 7
  task automatic wake_up(input int count, input real now);
    real position, delay, tau;
    position = GAIN / 7.0;
    delay    = wake_delay[0] + position * (wake_delay[1] - wake_delay[0]);
    tau      = wake_tau[0] + position * (wake_tau[1] - wake_tau[0]);
    wake     = delay > 0.0 || tau > 0.0 ? 0.0 : 1.0;
    rescale(now);
    if (wake < 1.0)
      fork
        envelope(count, now + delay, tau);
      join_none
  endtask

  // The envelope 1 - exp(-x / tau) as a staircase that ends at 1. A new
  // sleep or wake ends it at its next step.
  task automatic envelope(input int count, input real start, input real tau);
    real width;
    wait_until(start);
    if (count != wakes)
      return;
    if (tau > 0.0) begin
      width = stair_width(tau);
      for (int n = 0; n < stair_count(tau, width); n++) begin
        wake = 1.0 - stair_mean(n, width, tau);
        rescale(seconds());
        #(width * 1.0e9);
        if (count != wakes)
          return;
      end
    end
    wake = 1.0;
    rescale(seconds());
  endtask

  // ---------------------------------------------------------------------------
  // Look-ahead
  // ---------------------------------------------------------------------------

  // Both tasks look at the outputs from the present state up to the next
  // retiming edge or change of GAIN, SLEEP_Q, the gain step or the wake
  // envelope, which the caller must not pass, and change nothing.

  // Integral of v(outn) - v(outp) over [from, to]
  task automatic integral(input real from, input real to, output real area);
    int  i;
    real node_p, node_n, ignored;
    if (from < state_time || to < from)
      $fatal(1, "integral over [%g, %g] s from the state at %g s", from, to, state_time);
    i       = state_segment;
    node_p  = voltage_p;
    node_n  = voltage_n;
    ignored = 0.0;
    area    = 0.0;
    walk(state_time, from, i, node_p, node_n, ignored);
    walk(from, to, i, node_p, node_n, area);
  endtask

  // First time in [from, to] at which v(outn) - v(outp) reaches target,
  // rising or falling, or -1 if it never does. Each segment is scanned in
  // 32 parts and the first part that reaches it is halved 64 times.
  task automatic reach(input real from, input real to, input real target, input bit rising,
                       output real reached);
    int  i, i_low;
    real node_p, node_n, low_p, low_n, ignored;
    real low, high, part, stop, middle, sign;
    if (from < state_time || to < from)
      $fatal(1, "reach over [%g, %g] s from the state at %g s", from, to, state_time);
    sign    = rising ? 1.0 : -1.0;
    i       = state_segment;
    node_p  = voltage_p;
    node_n  = voltage_n;
    ignored = 0.0;
    walk(state_time, from, i, node_p, node_n, ignored);
    reached = -1.0;
    if (sign * (node_n - node_p - target) >= 0.0) begin
      reached = from;
      return;
    end
    low = from;
    while (low < to && reached < 0.0) begin
      stop = i + 1 < segments && segment_start[i + 1] < to ? segment_start[i + 1] : to;
      part = (stop - low) / 32.0;
      for (int n = 1; n <= 32 && reached < 0.0; n++) begin
        high  = n == 32 ? stop : low + part;
        low_p = node_p;
        low_n = node_n;
        i_low = i;
        walk(low, high, i, node_p, node_n, ignored);
        if (sign * (node_n - node_p - target) >= 0.0) begin
          for (int halving = 0; halving < 64; halving++) begin
            middle = 0.5 * (low + high);
            node_p = low_p;
            node_n = low_n;
            i      = i_low;
            walk(low, middle, i, node_p, node_n, ignored);
            if (sign * (node_n - node_p - target) >= 0.0)
              high = middle;
            else begin
              low   = middle;
              low_p = node_p;
              low_n = node_n;
              i_low = i;
            end
          end
          reached = high;
        end else
          low = high;
      end
    end
  endtask

endmodule
