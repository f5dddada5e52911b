// SADIE sequencer bench around the front-end model
`timescale 1ns / 1ps

module sadie_seq_bench;

  localparam realtime PERIOD = 10_000.0;
  localparam realtime DECISION_DELAY = 20.0;
  localparam real     I_REF = 600e-9;
  localparam real     C_INT = 40e-12;
  localparam int      SETTLE_FLOOR = 13;
  localparam int      READY_MARGIN = 64;
  localparam int      SLEEP_CLOCKS = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [15:0] settle;
  logic [12:0] window;
  logic        bit_out;
  wire         bit_in;
  logic [12:0] count;
  logic        ready, pd, hold, cmp_clk;
  real         i_in = 0.0;
  real         i_noise = 0.0;
  real         v_int;
  int          seed = 1;

  sadie_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .settle  (settle),
    .window  (window),
    .bit_in  (bit_in),
    .count   (count),
    .ready   (ready),
    .pd      (pd),
    .hold    (hold),
    .cmp_clk (cmp_clk)
  );

  sadie_model front_end (
    .pd      (pd),
    .hold    (hold),
    .cmp_clk (cmp_clk),
    .i_in    (i_in),
    .i_src   (I_REF),
    .i_snk   (I_REF),
    .i_os    (0.0),
    .c_int   (C_INT),
    .g_leak  (0.0),
    .v_cmp   (0.0),
    .i_noise (i_noise),
    .seed    (seed),
    .bit_out (bit_out),
    .v_int   (v_int)
  );

  // Delay the decision as the comparator and level shifter do, so that the model's bit never
  // races the flip-flop that samples it on the same clock edge.
  assign #(DECISION_DELAY) bit_in = bit_out;

  always #(PERIOD / 2) clk = ~clk;

  // Monitors
  logic    watching = 1'b0;
  int      conversions, hold_clocks, sleep_edges, hold_edges, count_edges, reference_ones;
  int      order_errors, ready_rises, ready_errors;
  realtime pd_fall, pd_rise, hold_fall, hold_rise;
  real     v_release;

  task automatic clear_monitors();
    conversions    = 0;
    hold_clocks    = 0;
    sleep_edges    = 0;
    hold_edges     = 0;
    count_edges    = 0;
    reference_ones = 0;
    order_errors   = 0;
    ready_rises    = 0;
    ready_errors   = 0;
    v_release      = 0.0;
  endtask

  always @(negedge pd) begin
    pd_fall = $realtime;
    if (watching) conversions++;
    #1;
    if (watching && ready !== 1'b0) ready_errors++;
  end

  always @(posedge hold) hold_rise = $realtime;

  always @(posedge ready) if (watching) ready_rises++;

  always @(negedge hold) begin
    hold_fall = $realtime;
    #1;
    v_release = v_int;
    if (watching && !(pd === 1'b0 && pd_fall < hold_fall)) begin
      order_errors++;
      $display("%0t: hold fell with pd not low before it", $time);
    end
  end

  always @(posedge pd) begin
    pd_rise = $realtime;
    #1;
    if (watching && !(hold === 1'b1 && hold_rise <= pd_rise)) begin
      order_errors++;
      $display("%0t: pd rose before hold", $time);
    end
  end

  // Sort the comparator clock edges by state and keep the model's own ones count
  always @(posedge cmp_clk) if (watching) begin
    if (pd !== 1'b0) sleep_edges++;
    else if (hold !== 1'b0) hold_edges++;
    else begin
      count_edges++;
      #1;
      if (bit_out) reference_ones++;
    end
  end

  // Count the clocks spent awake in hold
  always @(posedge clk) if (watching) begin
    #1;
    if (pd === 1'b0 && hold === 1'b1) hold_clocks++;
  end

  // Case bookkeeping
  int    failures = 0;
  string misses[$];
  string case_name;
  int    case_failures;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    clear_monitors();
  endtask

  task automatic check(input bit condition, input string detail);
    if (!condition) begin
      case_failures++;
      $display("  %s: %s", case_name, detail);
    end
  endtask

  task automatic end_case(input string summary = "");
    string tail = "";
    if (summary != "") tail = {", ", summary};
    if (case_failures == 0) begin
      $display("case %s: pass%s", case_name, tail);
    end else begin
      failures++;
      misses.push_back(case_name);
      $display("case %s: MISS (%0d checks)%s", case_name, case_failures, tail);
    end
  endtask

  // Stimulus helpers
  task automatic set_inputs(input int settle_value, input int window_value, input real current);
    settle = 16'(settle_value);
    window = 13'(window_value);
    i_in   = current;
  endtask

  task automatic pulse_start(input realtime length, input realtime phase);
    @(posedge clk);
    #(phase);
    start = 1'b1;
    #(length);
    start = 1'b0;
  endtask

  task automatic wait_ready(input int clocks);
    int waited = 0;
    while (ready_rises == 0 && waited < clocks) begin
      @(posedge clk);
      waited++;
    end
    #1;
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) @(posedge clk);
    #1;
  endtask

  function automatic int settle_target(input int settle_value);
    return settle_value < SETTLE_FLOOR ? SETTLE_FLOOR : settle_value;
  endfunction

  function automatic int window_target(input int window_value);
    return window_value == 0 ? 1 : window_value;
  endfunction

  function automatic int conversion_clocks(input int settle_value, input int window_value);
    return settle_target(settle_value) + window_target(window_value) + 1;
  endfunction

  // Check one finished conversion against the sequence in the datasheet
  task automatic check_conversion(input int settle_value, input int window_value);
    int settle_cycles = settle_target(settle_value);
    int decisions = window_target(window_value);
    int awake = $rtoi((pd_rise - pd_fall) / PERIOD + 0.5);
    check(conversions == 1, $sformatf("%0d conversions, expected 1", conversions));
    check(ready === 1'b1 && ready_rises == 1, $sformatf("READY %b after %0d rises", ready, ready_rises));
    check(pd === 1'b1 && hold === 1'b1, $sformatf("pd %b hold %b after READY", pd, hold));
    check(hold_clocks == settle_cycles,
          $sformatf("%0d hold clocks, expected %0d", hold_clocks, settle_cycles));
    check(count_edges == decisions,
          $sformatf("%0d cmp_clk edges while counting, expected %0d", count_edges, decisions));
    check(sleep_edges == 0, $sformatf("%0d cmp_clk edges in sleep", sleep_edges));
    check(hold_edges == 0, $sformatf("%0d cmp_clk edges in hold", hold_edges));
    check(order_errors == 0, $sformatf("%0d pd and hold order errors", order_errors));
    check(ready_errors == 0, "READY still high after pd fell");
    check(awake == settle_cycles + decisions + 1,
          $sformatf("pd low for %0d clocks, expected %0d", awake, settle_cycles + decisions + 1));
    check(count == 13'(reference_ones),
          $sformatf("COUNT %0d, the model decided %0d ones", count, reference_ones));
  endtask

  // Hold COUNT against the density that the model should settle to. A first-order loop leaves
  // less than one count in its final integrator state, and starting from zero with the sink
  // steered in the first cycle stays inside that count. Noise adds 4 sigma of its sum.
  task automatic check_density(input int window_value, output string summary);
    int  decisions = window_target(window_value);
    real density = (i_in + I_REF) / (2.0 * I_REF);
    real expected = density * decisions;
    real tolerance = 1.0 + 4.0 * $sqrt(decisions) * i_noise / (2.0 * I_REF);
    real error = count - expected;
    summary = $sformatf("COUNT %0d, expected %.2f", count, expected);
    check(error <= tolerance && error >= -tolerance,
          $sformatf("COUNT %0d against %.2f is off by %.2f, beyond %.2f (v_int %.3f V at hold release)",
                    count, expected, error, tolerance, v_release));
  endtask

  // One conversion from a three-clock START, checked in full
  task automatic convert(input string name, input int settle_value, input int window_value,
                         input real current, input bit density);
    string summary = "";
    begin_case(name);
    set_inputs(settle_value, window_value, current);
    pulse_start(3 * PERIOD, 0.3 * PERIOD);
    wait_ready(conversion_clocks(settle_value, window_value) + READY_MARGIN);
    idle(4);
    check_conversion(settle_value, window_value);
    if (density) check_density(window_value, summary);
    else summary = $sformatf("%0d hold clocks, %0d decisions, COUNT %0d",
                             hold_clocks, count_edges, count);
    end_case(summary);
  endtask

  // A START that should start nothing leaves the macro asleep
  task automatic check_asleep();
    check(conversions == 0, $sformatf("%0d conversions, expected none", conversions));
    check(pd === 1'b1 && hold === 1'b1, $sformatf("pd %b hold %b", pd, hold));
    check(sleep_edges + hold_edges + count_edges == 0,
          $sformatf("%0d cmp_clk edges", sleep_edges + hold_edges + count_edges));
  endtask

  initial begin
    real currents[6];
    int  settles[5];
    real phases[3];
    int ones;

    currents = '{-500e-9, -250e-9, 0.0, 137e-9, 250e-9, 500e-9};
    settles  = '{0, 12, 13, 14, 1141};
    phases   = '{0.1, 0.5, 0.9};
    $timeformat(-6, 2, " us", 0);
    void'($value$plusargs("seed=%d", seed));
    $display("sequencer bench, seed %0d", seed);

    // Reset
    rst_n = 1'b0;
    start = 1'b0;
    set_inputs(12, 200, 0.0);
    idle(4);
    @(negedge clk);
    rst_n = 1'b1;
    watching = 1'b1;

    // Sleep after reset
    begin_case("sleep");
    idle(SLEEP_CLOCKS);
    check_asleep();
    check(ready === 1'b0 && count === 13'd0, $sformatf("READY %b COUNT %0d", ready, count));
    end_case();

    // Density at known currents
    foreach (currents[k])
      convert($sformatf("density_%0dna", $rtoi(currents[k] * 1e9 + (currents[k] < 0 ? -0.5 : 0.5))),
              12, 200, currents[k], 1'b1);

    // Density with seeded noise
    i_noise = 2e-9;
    convert("density_noise_2na", 12, 200, 100e-9, 1'b1);
    i_noise = 0.0;

    // Window ends
    convert("window_1", 12, 1, 250e-9, 1'b1);
    convert("window_4096", 12, 4096, 250e-9, 1'b1);
    convert("window_0_raised", 12, 0, 250e-9, 1'b1);

    // Settle floor and long settles
    foreach (settles[k]) convert($sformatf("settle_%0d", settles[k]), settles[k], 20, 0.0, 1'b0);

    // COUNT and READY held through sleep
    begin_case("count_held");
    ones = count;
    idle(50);
    check(ready === 1'b1 && count == 13'(ones), $sformatf("READY %b COUNT %0d, was %0d", ready, count, ones));
    check_asleep();
    end_case();

    // START held high past READY
    begin_case("start_held");
    set_inputs(12, 100, -100e-9);
    @(posedge clk);
    #(0.3 * PERIOD);
    start = 1'b1;
    wait_ready(conversion_clocks(12, 100) + READY_MARGIN);
    idle(30);
    check_conversion(12, 100);
    start = 1'b0;
    idle(SLEEP_CLOCKS);
    check(conversions == 1, $sformatf("%0d conversions after START fell", conversions));
    end_case($sformatf("%0d conversion", conversions));

    // START of exactly two clocks at several phases
    foreach (phases[k]) begin
      begin_case($sformatf("start_two_clocks_phase_%0d", $rtoi(phases[k] * 10)));
      set_inputs(12, 20, 0.0);
      pulse_start(2 * PERIOD, phases[k] * PERIOD);
      wait_ready(conversion_clocks(12, 20) + READY_MARGIN);
      idle(4);
      check_conversion(12, 20);
      end_case();
    end

    // START glitch that no clock edge samples
    begin_case("start_glitch");
    @(posedge clk);
    #(0.55 * PERIOD);
    start = 1'b1;
    #(0.4 * PERIOD);
    start = 1'b0;
    idle(SLEEP_CLOCKS);
    check_asleep();
    end_case();

    // START of one and a half clocks, below the two that the datasheet asks for. Either outcome
    // is allowed, but never two conversions and never a stuck sequencer.
    begin_case("start_short");
    pulse_start(1.5 * PERIOD, 0.3 * PERIOD);
    wait_ready(conversion_clocks(12, 20) + READY_MARGIN);
    idle(4);
    check(conversions <= 1, $sformatf("%0d conversions from one START", conversions));
    if (conversions == 1) check_conversion(12, 20);
    else check_asleep();
    end_case($sformatf("%0d conversion", conversions));

    // START during SETTLE and during the count
    begin_case("start_during_conversion");
    set_inputs(40, 200, 250e-9);
    pulse_start(3 * PERIOD, 0.3 * PERIOD);
    idle(10);
    pulse_start(3 * PERIOD, 0.5 * PERIOD);
    idle(100);
    pulse_start(3 * PERIOD, 0.5 * PERIOD);
    wait_ready(conversion_clocks(40, 200) + READY_MARGIN);
    idle(SLEEP_CLOCKS);
    check_conversion(40, 200);
    end_case();

    // Reset in the middle of the count
    begin_case("reset_mid_conversion");
    set_inputs(12, 200, 250e-9);
    pulse_start(3 * PERIOD, 0.3 * PERIOD);
    idle(3 + 12 + 50);
    check(pd === 1'b0 && hold === 1'b0 && count_edges > 0, "not counting before reset");
    @(negedge clk);
    #(0.1 * PERIOD);
    rst_n = 1'b0;
    #1;
    check(pd === 1'b1 && hold === 1'b1 && ready === 1'b0 && count === 13'd0 && cmp_clk === 1'b0,
          $sformatf("in reset pd %b hold %b READY %b COUNT %0d cmp_clk %b",
                    pd, hold, ready, count, cmp_clk));
    clear_monitors();
    idle(3);
    @(negedge clk);
    rst_n = 1'b1;
    idle(SLEEP_CLOCKS);
    check_asleep();
    check((^{count, ready, pd, hold, cmp_clk}) !== 1'bx,
          $sformatf("outputs after reset: COUNT %b READY %b pd %b hold %b cmp_clk %b",
                    count, ready, pd, hold, cmp_clk));
    end_case();
    convert("after_reset", 12, 200, 250e-9, 1'b1);

    // Summary
    foreach (misses[k]) $display("listed miss: %s", misses[k]);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that never ends
  initial begin
    #(20_000 * PERIOD);
    $fatal(1, "sequencer bench timed out");
  end

endmodule
