// =============================================================================
// logic_rtl_tb.sv -- code, format, sleep and reset test of dalsteer_logic
// =============================================================================

`timescale 1ns / 1ps

module logic_rtl_tb;

  localparam int RANDOM_CYCLES = 4000;
  localparam int SHOWN         = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  data = 8'd0;
  logic        signed_format = 1'b0;
  logic        sleep = 1'b0;
  logic [31:1] thermometer;
  logic [2:0]  binary;
  logic        sleep_q;
  int          errors = 0;
  int          checks = 0;

  dalsteer_logic dut (
      .CLK(clk),
      .RST_N(rst_n),
      .D(data),
      .SIGNED(signed_format),
      .SLEEP(sleep),
      .T(thermometer),
      .B(binary),
      .SLEEP_Q(sleep_q)
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Power-up copies
  // ---------------------------------------------------------------------------

  // One copy for each setting of SLEEP and SIGNED, held from time zero, so
  // that each one leaves an unknown state through its first reset. The sleep
  // register's reset is asynchronous, so only the code register is sure to
  // read unknown before the first edge.
  logic [31:1] power_up_thermometer [4];
  logic [2:0]  power_up_binary      [4];
  logic        power_up_sleep_q     [4];

  for (genvar setting = 0; setting < 4; setting++) begin : power_up
    dalsteer_logic copy (
        .CLK(clk),
        .RST_N(rst_n),
        .D(data),
        .SIGNED(1'(setting % 2)),
        .SLEEP(1'(setting / 2)),
        .T(power_up_thermometer[setting]),
        .B(power_up_binary[setting]),
        .SLEEP_Q(power_up_sleep_q[setting])
    );
  end

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  // code and sleep state that the outputs must show after the last edge
  logic [7:0] held_code;
  logic       held_sleep;
  logic       held_known = 1'b0;

  function automatic logic [7:0] converted(input logic [7:0] value, input logic format);
    return {value[7] ^ format, value[6:0]};
  endfunction

  function automatic logic [31:1] levels(input logic [7:0] value);
    for (int i = 1; i <= 31; i++)
      levels[i] = value[7:3] >= i;
  endfunction

  // Each vector is compared on its own, since Icarus 13 can read a
  // concatenation of known vectors as unknown.
  task automatic compare(input string what, input logic [31:1] seen_thermometer,
                         input logic [2:0] seen_binary, input logic seen_sleep_q,
                         input logic [7:0] code, input logic asleep);
    checks++;
    if (seen_thermometer !== levels(code) || seen_binary !== code[2:0]
        || seen_sleep_q !== asleep) begin
      errors++;
      if (errors <= SHOWN)
        $display("mismatch at %.1f ns, %0s: T=%b B=%b SLEEP_Q=%b, expected code %0d SLEEP_Q=%b",
                 $realtime, what, seen_thermometer, seen_binary, seen_sleep_q, code, asleep);
    end
  endtask

  task automatic expect_outputs(input string what, input logic [7:0] code, input logic asleep);
    compare(what, thermometer, binary, sleep_q, code, asleep);
  endtask

  // ---------------------------------------------------------------------------
  // Cycle
  // ---------------------------------------------------------------------------

  // Inputs change on the falling edge. The outputs must still show the last
  // state 1 ns later, ahead of the rising edge, and the new one 1 ns after it.
  task automatic cycle(input logic [7:0] value, input logic format, input logic asleep,
                       input logic reset);
    @(negedge clk);
    data          = value;
    signed_format = format;
    sleep         = asleep;
    rst_n         = ~reset;
    // reset clears the sleep register at once, the code register at the edge
    if (reset)
      held_sleep = 1'b0;
    #1;
    if (held_known)
      expect_outputs("ahead of the edge", held_code, held_sleep);

    @(posedge clk);
    if (reset) begin
      held_code  = 8'd128;
      held_sleep = 1'b0;
    end else begin
      if (!asleep)
        held_code = converted(value, format);
      held_sleep = asleep;
    end
    held_known = 1'b1;
    #1;
    expect_outputs("after the edge", held_code, held_sleep);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int   seed     = 20261;
  int   run_left = 0;
  logic random_format;
  logic random_sleep;

  initial begin
    // power-up reset with the code unknown
    data = 8'bx;
    #1;
    for (int setting = 0; setting < 4; setting++) begin
      checks++;
      if (!$isunknown(power_up_thermometer[setting]) || !$isunknown(power_up_binary[setting])) begin
        errors++;
        $display("power-up copy %0d reads known before reset, so it cannot show an unknown after",
                 setting);
      end
    end
    @(posedge clk);
    #1;
    for (int setting = 0; setting < 4; setting++)
      compare($sformatf("power-up reset, SIGNED %0d SLEEP %0d", setting % 2, setting / 2),
              power_up_thermometer[setting], power_up_binary[setting],
              power_up_sleep_q[setting], 8'd128, 1'b0);

    // reset against the codes
    cycle(8'd0, 1'b0, 1'b0, 1'b1);
    cycle(8'd255, 1'b0, 1'b0, 1'b1);

    // every code in both formats
    for (int format = 0; format < 2; format++)
      for (int value = 0; value < 256; value++)
        cycle(value[7:0], format[0], 1'b0, 1'b0);

    for (int value = 0; value < 256; value += 17)
      cycle(value[7:0], 1'b0, 1'b0, 1'b1);
    cycle(8'd37, 1'b0, 1'b0, 1'b0);
    cycle(8'd200, 1'b0, 1'b0, 1'b1);
    cycle(8'd200, 1'b0, 1'b0, 1'b0);

    // signed midscale and extremes
    cycle(8'h00, 1'b1, 1'b0, 1'b0);
    expect_outputs("signed zero", 8'd128, 1'b0);
    cycle(8'h7f, 1'b1, 1'b0, 1'b0);
    expect_outputs("signed 127", 8'd255, 1'b0);
    cycle(8'h80, 1'b1, 1'b0, 1'b0);
    expect_outputs("signed -128", 8'd0, 1'b0);

    // Sleep and wake, with a new code at every edge. The edge that registers
    // SLEEP high must not load its code, and the waking edge must.
    for (int format = 0; format < 2; format++) begin
      cycle(8'd11, format[0], 1'b0, 1'b0);
      expect_outputs("awake", converted(8'd11, format[0]), 1'b0);
      cycle(8'd23, format[0], 1'b1, 1'b0);
      expect_outputs("edge into sleep", converted(8'd11, format[0]), 1'b1);
      for (int edge_count = 0; edge_count < 4; edge_count++) begin
        cycle(8'(60 + 41 * edge_count), format[0], 1'b1, 1'b0);
        expect_outputs("asleep", converted(8'd11, format[0]), 1'b1);
      end
      cycle(8'd241, format[0], 1'b0, 1'b0);
      expect_outputs("waking edge", converted(8'd241, format[0]), 1'b0);
      cycle(8'd130, format[0], 1'b0, 1'b0);
      expect_outputs("after waking", converted(8'd130, format[0]), 1'b0);
    end

    // a sleep of one edge, and one more straight after waking
    cycle(8'd90, 1'b0, 1'b0, 1'b0);
    cycle(8'd91, 1'b0, 1'b1, 1'b0);
    expect_outputs("one edge asleep", 8'd90, 1'b1);
    cycle(8'd92, 1'b0, 1'b0, 1'b0);
    expect_outputs("woken after one edge", 8'd92, 1'b0);
    cycle(8'd93, 1'b0, 1'b1, 1'b0);
    expect_outputs("asleep again", 8'd92, 1'b1);
    cycle(8'd94, 1'b0, 1'b0, 1'b0);
    expect_outputs("woken again", 8'd94, 1'b0);

    // Reset with SLEEP and SIGNED at each value, from an awake and from a
    // sleeping converter, then released with both held.
    for (int setting = 0; setting < 4; setting++)
      for (int from_sleep = 0; from_sleep < 2; from_sleep++) begin
        cycle(8'd200, 1'b0, 1'b0, 1'b0);
        if (from_sleep) begin
          cycle(8'd17, 1'b0, 1'b1, 1'b0);
          expect_outputs("asleep ahead of reset", 8'd200, 1'b1);
        end
        cycle(8'd45, 1'(setting % 2), 1'(setting / 2), 1'b1);
        expect_outputs($sformatf("reset, SIGNED %0d SLEEP %0d", setting % 2, setting / 2),
                       8'd128, 1'b0);
        cycle(8'd45, 1'(setting % 2), 1'(setting / 2), 1'b1);
        expect_outputs("reset held", 8'd128, 1'b0);
        cycle(8'd99, 1'(setting % 2), 1'(setting / 2), 1'b0);
        if (setting / 2)
          expect_outputs("released asleep", 8'd128, 1'b1);
        else
          expect_outputs("released awake", converted(8'd99, 1'(setting % 2)), 1'b0);
      end

    // random codes, formats, sleeps and resets, in runs of a few edges
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      if (run_left == 0) begin
        run_left      = 1 + $unsigned($random(seed)) % 6;
        random_format = $random(seed);
        random_sleep  = $unsigned($random(seed)) % 3 == 0;
      end
      run_left--;
      cycle($random(seed), random_format, random_sleep, $unsigned($random(seed)) % 40 == 0);
    end

    $display("logic_rtl_tb: %0d checks, %0d errors", checks, errors);
    $display("%0d passed, %0d failed", checks - errors, errors);
    if (errors != 0)
      $fatal(1, "dalsteer_logic RTL test failed");
    $finish;
  end

endmodule
