// Self-checking testbench of the conversion counter against its model, with the reset test.
`timescale 1ps/1ps

// Free-running oscillator whose half period and run state the sequence sets.
module test_oscillator (
  output logic osc
);

  longint half_ps = 25907;
  bit     running = 1'b0;

  initial osc = 1'b0;

  always begin
    wait (running);
    #(half_ps);
    if (running) osc = ~osc;
  end

  // The wait lets the half period in progress lapse, so a start soon after
  // a stop cannot toggle osc at the old phase.
  task automatic stop(input bit level);
    if (osc !== level) @(osc);
    running = 1'b0;
    #(half_ps + 1);
  endtask

endmodule

// Fresh counter taken through one reset from its unknown power-up state.
module reset_case #(
  parameter longint OSC_HALF_PS = 0,  // 0 leaves osc flat
  parameter bit     OSC_LEVEL = 1'b0,
  parameter bit     TEST_FORCE = 1'b0,
  parameter bit     TEST_CLKOUT = 1'b0,
  parameter bit     SITE = 1'b0,
  parameter bit     ALTERNATE = 1'b0
) (
  input logic clk_ref
);

  logic        rst_n = 1'b1;
  logic        osc = OSC_LEVEL;
  logic [11:0] count;
  logic        done;
  logic        clk_test;
  logic        site_sel;
  logic        count_site;
  bit          running = 1'b0;
  int          unknown_in_reset = -1;
  int          high_in_reset = -1;
  int          unknown_after_reset = -1;
  bit          finished = 1'b0;

  snaptherm_counter dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .test_force(TEST_FORCE), .test_clkout(TEST_CLKOUT),
    .site(SITE), .alternate(ALTERNATE), .osc(osc), .count(count), .done(done),
    .clk_test(clk_test), .site_sel(site_sel), .count_site(count_site)
  );

  always begin
    wait (running);
    #(OSC_HALF_PS);
    if (running) osc = ~osc;
  end

  function automatic int unknown_bits();
    int bits = 0;
    for (int i = 0; i < 12; i++) bits += $isunknown(count[i]);
    bits += $isunknown(done);
    bits += $isunknown(clk_test);
    bits += $isunknown(site_sel);
    bits += $isunknown(count_site);
    return bits;
  endfunction

  function automatic int high_bits();
    int bits = 0;
    for (int i = 0; i < 12; i++) bits += count[i] === 1'b1;
    bits += done === 1'b1;
    bits += clk_test === 1'b1;
    bits += site_sel === 1'b1;
    bits += count_site === 1'b1;
    return bits;
  endfunction

  initial begin
    running = OSC_HALF_PS > 0;
    #(20_003);
    rst_n = 1'b0;
    #(230_000);
    unknown_in_reset = unknown_bits();
    high_in_reset = high_bits();
    rst_n = 1'b1;

    // ten clk_ref cycles, and about ten osc cycles where it runs
    repeat (10) @(posedge clk_ref);
    #(10_000);
    unknown_after_reset = unknown_bits();
    running = 1'b0;
    finished = 1'b1;
  end

endmodule

module counter_tb;

  localparam longint REF_HALF_PS = 25_000;
  localparam longint REF_PERIOD_PS = 2 * REF_HALF_PS;
  localparam longint US = 1_000_000;
  localparam longint TIME_LIMIT_PS = 25_000 * US;
  localparam int     WINDOW = 2000;
  localparam int     GAP = 32;
  localparam int     FRAME = WINDOW + GAP;
  localparam int     SHORT_WINDOW = 100;
  localparam int     FULL_SCALE = 4095;

  // REFERENCE CLOCK
  logic clk_ref = 1'b0;
  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  // COUNTER UNDER TEST, 100 US WINDOW
  logic        rst_n = 1'b1;
  logic        test_force = 1'b0;
  logic        test_clkout = 1'b0;
  logic        site = 1'b0;
  logic        alternate = 1'b0;
  logic        osc;
  logic [11:0] count;
  logic        done;
  logic        clk_test;
  logic        site_sel;
  logic        count_site;

  test_oscillator main_osc (.osc(osc));

  snaptherm_counter #(.WINDOW(WINDOW), .GAP(GAP)) dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .test_force(test_force), .test_clkout(test_clkout),
    .site(site), .alternate(alternate), .osc(osc), .count(count), .done(done),
    .clk_test(clk_test), .site_sel(site_sel), .count_site(count_site)
  );

  counter_model #(.WINDOW(WINDOW), .GAP(GAP), .NAME("counter")) model (
    .clk_ref(clk_ref), .rst_n(rst_n), .test_force(test_force), .test_clkout(test_clkout),
    .site(site), .alternate(alternate), .osc(osc), .count(count), .done(done),
    .clk_test(clk_test), .site_sel(site_sel), .count_site(count_site)
  );

  // A site whose line is grounded stops the oscillator about 60 ns after
  // site_sel rises, and the local core restarts it once site_sel falls.
  bit stop_on_site = 1'b0;

  always @(site_sel)
    if (stop_on_site && site_sel === 1'b1) begin
      #(60_000);
      main_osc.running = 1'b0;
    end else if (stop_on_site && site_sel === 1'b0) begin
      #(150_000);
      main_osc.running = 1'b1;
    end

  // COUNTER WITH THE 5 US WINDOW OF THE TRANSISTOR BENCHES
  logic        short_rst_n = 1'b1;
  logic        short_osc;
  logic [11:0] short_count;
  logic        short_done;
  logic        short_clk_test;
  logic        short_site_sel;
  logic        short_count_site;

  test_oscillator short_source (.osc(short_osc));

  snaptherm_counter #(.WINDOW(SHORT_WINDOW), .GAP(GAP)) short_dut (
    .clk_ref(clk_ref), .rst_n(short_rst_n), .test_force(1'b0), .test_clkout(1'b0),
    .site(1'b0), .alternate(1'b0), .osc(short_osc), .count(short_count), .done(short_done),
    .clk_test(short_clk_test), .site_sel(short_site_sel), .count_site(short_count_site)
  );

  counter_model #(.WINDOW(SHORT_WINDOW), .GAP(GAP), .NAME("short_window")) short_model (
    .clk_ref(clk_ref), .rst_n(short_rst_n), .test_force(1'b0), .test_clkout(1'b0),
    .site(1'b0), .alternate(1'b0), .osc(short_osc), .count(short_count), .done(short_done),
    .clk_test(short_clk_test), .site_sel(short_site_sel), .count_site(short_count_site)
  );

  // RESET CASES
  reset_case #(.OSC_HALF_PS(25_907), .TEST_CLKOUT(1'b1), .SITE(1'b1)) reset_running (.clk_ref(clk_ref));
  reset_case #(.OSC_LEVEL(1'b0), .TEST_FORCE(1'b1), .TEST_CLKOUT(1'b1), .SITE(1'b1), .ALTERNATE(1'b1))
    reset_osc_low (.clk_ref(clk_ref));
  reset_case #(.OSC_LEVEL(1'b1), .ALTERNATE(1'b1)) reset_osc_high (.clk_ref(clk_ref));

  // DIRECT CHECKS
  string section = "start";
  int    bench_failures = 0;

  task automatic check(input bit ok, input string message);
    if (!ok) begin
      bench_failures++;
      $display("FAIL bench %s at %0.3f us: %s", section, $realtime / 1e6, message);
    end
  endtask

  task automatic expect_zero(input string why);
    @(model.converted);
    check(model.converted_count === 12'd0,
          $sformatf("count %0d, expected 0 (%s)", model.converted_count, why));
  endtask

  task automatic expect_valid(input string why);
    @(model.converted);
    check(model.converted_count !== 12'd0 && !$isunknown(model.converted_count),
          $sformatf("count %0d, expected a valid count (%s)", model.converted_count, why));
  endtask

  task automatic expect_site(input bit expected, input string why);
    check(model.converted_site === expected,
          $sformatf("count_site %b, expected %b (%s)", model.converted_site, expected, why));
  endtask

  // The frame cut by a change may still end with its own done first, when
  // the change comes in its last few cycles.
  int restarts = 0;

  task automatic expect_restart(input string why);
    restarts++;
    @(model.converted);
    if (!model.converted_discarded) @(model.converted);
    check(model.converted_discarded, $sformatf("no conversion discarded (%s)", why));
    check(model.converted_count === 12'd0,
          $sformatf("count %0d, expected 0 (%s)", model.converted_count, why));
  endtask

  task automatic conversions(input int number);
    repeat (number) @(model.converted);
  endtask

  // STIMULUS HELPERS
  // Each helper is called just after a conversion, so the window that opened
  // with its done is the one in progress.
  task automatic at_window_time(input longint offset_ps);
    if (model.frame_begin_ps + offset_ps <= $time) @(model.frame_begin);
    #(model.frame_begin_ps + offset_ps - $time);
  endtask

  task automatic in_next_gap(input longint half_ps);
    at_window_time(WINDOW * REF_PERIOD_PS + 200_000);
    main_osc.half_ps = half_ps;
  endtask

  int resets = 0;

  task automatic reset_counter(input bit site_level = 1'b0, input bit alternate_level = 1'b0);
    resets++;
    #(7_013);
    rst_n = 1'b0;
    #(REF_PERIOD_PS);
    site = site_level;
    alternate = alternate_level;
    #(3 * REF_PERIOD_PS + 1_000);
    rst_n = 1'b1;
  endtask

  // SECTION RECORDS
  int mark_conversions;
  int mark_valid;
  int mark_failures;
  int mark_toggles;

  task automatic begin_section(input string name);
    section = name;
    model.section = name;
    mark_conversions = model.conversions;
    mark_valid = model.valid_conversions;
    mark_failures = model.failures + bench_failures;
    mark_toggles = model.clk_test_toggles;
  endtask

  task automatic end_section();
    $display("counter_tb: %-12s %3d conversions, %3d valid, %0d failed checks", section,
             model.conversions - mark_conversions, model.valid_conversions - mark_valid,
             model.failures + bench_failures - mark_failures);
  endtask

  // MAIN SEQUENCE
  bit main_finished = 1'b0;
  int slow_valid = 0;
  int slow_zero = 0;
  int clear_edges_worst = 0;
  int falls_while_high = 0;

  longint normal_half_ps[6] = '{41_667, 31_847, 25_907, 20_921, 17_483, 14_286};
  longint stop_half_ps[3] = '{41_667, 25_907, 14_286};

  initial begin : main_sequence
    int formula_before;
    int clear_edges;
    int held_edges;
    int rises;
    logic previous;
    logic high_at_fall;
    int restarts_seen;
    int ambiguous_before;

    // NORMAL CONVERSIONS, 12 TO 35 MHZ
    begin_section("normal");
    formula_before = model.formula_checks;
    main_osc.half_ps = normal_half_ps[0];
    #(3_331);
    main_osc.running = 1'b1;
    reset_counter();
    foreach (normal_half_ps[i]) begin
      if (i > 0) in_next_gap(normal_half_ps[i]);
      conversions(3);
    end
    check(model.valid_conversions - mark_valid >= 15,
          $sformatf("only %0d valid conversions", model.valid_conversions - mark_valid));
    check(model.formula_checks - formula_before >= 10,
          $sformatf("only %0d conversions held against floor(f Tw - phase)",
                    model.formula_checks - formula_before));
    end_section();

    // OSCILLATOR STOPPING 40 US INTO A WINDOW
    begin_section("stop_40us");
    main_osc.half_ps = 25_907;
    reset_counter();
    conversions(1);
    expect_valid("19.3 MHz running");
    at_window_time(40 * US);
    main_osc.stop(1'b0);
    expect_zero("osc stopped 40 us into the window");
    expect_zero("osc stopped");
    expect_zero("osc stopped");
    at_window_time(50 * US + 4_321);
    main_osc.running = 1'b1;
    expect_zero("osc restarted 50 us into the window");
    expect_valid("osc running again");
    expect_valid("osc running again");
    end_section();

    // OSCILLATOR STOPPING 99 US INTO A WINDOW
    begin_section("stop_99us");
    reset_counter();
    conversions(1);
    expect_valid("19.3 MHz running");
    at_window_time(99 * US);
    main_osc.stop(1'b1);
    expect_zero("osc stopped 99 us into the window");
    expect_zero("osc stopped");
    at_window_time(20 * US + 7_777);
    main_osc.running = 1'b1;
    expect_zero("osc restarted 20 us into the window");
    expect_valid("osc running again");
    end_section();

    // SLOW OSCILLATOR
    // At 3 MHz the 12-cycle limit on the synchronised gate's round trip is
    // met at some phases and missed at others, so each conversion must be
    // 0 or exactly the model's count, and both must occur. Below 1.82 MHz
    // it is missed at every phase.
    begin_section("osc_3mhz");
    main_osc.half_ps = 166_667;
    reset_counter();
    conversions(1);
    repeat (10) begin
      @(model.converted);
      if (model.converted_count === 12'd0) slow_zero++;
      else slow_valid++;
    end
    check(slow_valid > 0 && slow_zero > 0,
          $sformatf("3 MHz gave %0d valid and %0d zero conversions, both must occur",
                    slow_valid, slow_zero));
    in_next_gap(333_333);
    conversions(1);
    repeat (3) expect_zero("1.5 MHz");
    end_section();

    // AVDD ARRIVING INSIDE A WINDOW
    begin_section("late_supply");
    main_osc.stop(1'b0);
    main_osc.half_ps = 20_921;
    reset_counter();
    conversions(1);
    expect_zero("osc flat");
    at_window_time(30 * US + 1_234);
    main_osc.running = 1'b1;
    expect_zero("osc started 30 us into the window");
    expect_valid("osc running");
    expect_valid("osc running");
    end_section();

    // TEST_FORCE CHANGING
    begin_section("test_force");
    restarts_seen = model.discarded_conversions;
    main_osc.half_ps = 25_907;
    reset_counter();
    conversions(1);
    expect_valid("no change");
    at_window_time(37 * US + 300_013);
    test_force = 1'b1;
    expect_restart("test_force rose 37.3 us into the window");
    expect_valid("after the restart");
    expect_valid("after the restart");
    at_window_time(300_007);
    test_force = 1'b0;
    expect_restart("test_force fell 0.3 us into the window");
    expect_valid("after the restart");
    at_window_time(WINDOW * REF_PERIOD_PS + 250_011);
    test_force = 1'b1;
    expect_restart("test_force rose 5 cycles into the gap");
    expect_valid("after the restart");
    at_window_time(62 * US + 17);
    test_force = 1'b0;
    expect_restart("test_force fell 62 us into the window");
    expect_valid("after the restart");
    at_window_time((FRAME - 3) * REF_PERIOD_PS + REF_HALF_PS);
    test_force = 1'b1;
    expect_restart("test_force rose 2.5 cycles before the frame's end");
    expect_valid("after the restart");
    at_window_time((FRAME - 2) * REF_PERIOD_PS + REF_HALF_PS);
    test_force = 1'b0;
    expect_restart("test_force fell 1.5 cycles before the frame's end");
    expect_valid("after the restart");
    check(model.discarded_conversions - restarts_seen == 7,
          $sformatf("%0d discarded conversions, expected one after reset and six restarts",
                    model.discarded_conversions - restarts_seen));
    end_section();

    // SITE PIN OUTSIDE ALTERNATE MODE
    begin_section("site_pin");
    restarts_seen = model.discarded_conversions;
    reset_counter();
    conversions(1);
    expect_valid("local");
    expect_site(1'b0, "local");
    at_window_time(41 * US + 17);
    site = 1'b1;
    expect_restart("site rose 41 us into the window");
    expect_site(1'b1, "first conversion at the site");
    repeat (2) begin
      expect_valid("at the site");
      expect_site(1'b1, "site");
    end
    at_window_time((WINDOW + 8) * REF_PERIOD_PS + 13_013);
    site = 1'b0;
    expect_restart("site fell 8 cycles into the gap");
    expect_site(1'b0, "first conversion back at the local core");
    expect_valid("local");
    expect_site(1'b0, "local");
    at_window_time((FRAME - 3) * REF_PERIOD_PS + REF_HALF_PS);
    site = 1'b1;
    expect_restart("site rose 2.5 cycles before the frame's end");
    expect_valid("at the site");
    expect_site(1'b1, "site");
    at_window_time(250_009);
    site = 1'b0;
    expect_restart("site fell 0.25 us into the window");
    expect_valid("local");
    expect_site(1'b0, "local");
    check(model.discarded_conversions - restarts_seen == 5,
          $sformatf("%0d discarded conversions, expected one after reset and four restarts",
                    model.discarded_conversions - restarts_seen));
    end_section();

    // ALTERNATE MODE
    // The site pin is ignored, so its changes here restart nothing.
    begin_section("alternate");
    restarts_seen = model.discarded_conversions;
    reset_counter(1'b1, 1'b1);
    conversions(1);
    expect_site(1'b0, "first conversion after reset");
    for (int i = 0; i < 8; i++) begin
      if (i == 2) at_window_time(33 * US + 5_011);
      if (i == 2) site = 1'b0;
      if (i == 4) at_window_time((WINDOW + 3) * REF_PERIOD_PS + 7_007);
      if (i == 4) site = 1'b1;
      if (i == 6) at_window_time((FRAME - 2) * REF_PERIOD_PS + REF_HALF_PS);
      if (i == 6) site = 1'b0;
      expect_valid("alternate mode");
      expect_site(i % 2 == 0, "alternate mode, site after local");
    end
    check(model.discarded_conversions - restarts_seen == 1,
          $sformatf("%0d discarded conversions, expected only the one after reset",
                    model.discarded_conversions - restarts_seen));
    end_section();

    // ALTERNATE CHANGING
    begin_section("alternate_on");
    restarts_seen = model.discarded_conversions;
    reset_counter(1'b1, 1'b0);
    conversions(1);
    expect_valid("at the site");
    expect_site(1'b1, "site pin high");
    at_window_time(52 * US + 3_003);
    alternate = 1'b1;
    expect_restart("alternate rose 52 us into the window");
    expect_site(1'b0, "local first after alternate rose");
    expect_valid("alternate mode");
    expect_site(1'b1, "site after local");
    expect_valid("alternate mode");
    expect_site(1'b0, "local after site");
    at_window_time((WINDOW + 20) * REF_PERIOD_PS + 3_001);
    alternate = 1'b0;
    expect_restart("alternate fell 20 cycles into the gap");
    expect_site(1'b1, "site pin high after alternate fell");
    expect_valid("at the site");
    expect_site(1'b1, "site pin high");
    at_window_time((WINDOW + 1) * REF_PERIOD_PS + 9_009);
    alternate = 1'b1;
    expect_restart("alternate rose a cycle into the gap");
    expect_site(1'b0, "local first after alternate rose");
    expect_valid("alternate mode");
    expect_site(1'b1, "site after local");
    at_window_time((FRAME - 2) * REF_PERIOD_PS + REF_HALF_PS);
    alternate = 1'b0;
    expect_restart("alternate fell 1.5 cycles before the frame's end");
    expect_valid("at the site");
    expect_site(1'b1, "site pin high");
    check(model.discarded_conversions - restarts_seen == 5,
          $sformatf("%0d discarded conversions, expected one after reset and four restarts",
                    model.discarded_conversions - restarts_seen));
    end_section();

    // SITE STOPPING THE OSCILLATOR
    // With the site line grounded every site conversion reads 0, and every
    // local one must still be valid and exactly the model's count.
    begin_section("site_stops");
    stop_on_site = 1'b1;
    foreach (stop_half_ps[i]) begin
      main_osc.half_ps = stop_half_ps[i];
      reset_counter(1'b0, 1'b1);
      conversions(1);
      expect_site(1'b0, "first conversion after reset");
      repeat (3) begin
        expect_zero("site conversion with the oscillator stopped");
        expect_site(1'b1, "site after local");
        expect_valid("local conversion after the site's");
        expect_site(1'b0, "local after site");
      end
    end
    stop_on_site = 1'b0;
    main_osc.running = 1'b1;
    end_section();

    // TEST CLOCK OUTPUT
    // test_clkout falls once in each of the four states of the divider, two
    // with clk_test high and two with it low.
    begin_section("clk_test");
    test_clkout = 1'b1;
    reset_counter();
    conversions(1);
    expect_valid("test_clkout high");
    for (int state = 0; state < 4; state++) begin
      test_clkout = 1'b1;
      rises = 0;
      for (int i = 0; i < 400; i++) begin
        previous = clk_test;
        @(posedge osc);
        #1;
        if (previous === 1'b0 && clk_test === 1'b1) rises++;
      end
      check(rises == 100, $sformatf("%0d clk_test rises in 400 osc cycles", rises));

      previous = clk_test;
      for (int i = 0; i < 8 && !(previous === 1'b0 && clk_test === 1'b1); i++) begin
        previous = clk_test;
        @(posedge osc);
        #1;
      end
      check(previous === 1'b0 && clk_test === 1'b1, "no clk_test rise found");
      repeat (state) @(posedge osc);
      #(3_000);
      high_at_fall = clk_test;
      test_clkout = 1'b0;

      // clk_test may still change on the two edges that synchronise the fall
      clear_edges = (high_at_fall === 1'b1) ? 1 : 0;
      for (int i = 1; i <= 3; i++) begin
        @(posedge osc);
        #1;
        if (clk_test !== 1'b0) clear_edges = i + 1;
      end
      check(clear_edges <= 3,
            "clk_test still high 3 osc edges after test_clkout fell");
      if (high_at_fall === 1'b1) falls_while_high++;
      if (clear_edges > clear_edges_worst) clear_edges_worst = clear_edges;
      held_edges = 0;
      while (clk_test === 1'b0 && held_edges < 200) begin
        @(posedge osc);
        #1;
        held_edges++;
      end
      check(held_edges == 200,
            $sformatf("clk_test rose again %0d osc edges after it cleared", held_edges));
    end
    check(falls_while_high == 2,
          $sformatf("test_clkout fell %0d times with clk_test high, expected 2", falls_while_high));
    expect_valid("after the test_clkout changes");
    check(model.clk_test_toggles - mark_toggles > 1000,
          $sformatf("only %0d clk_test edges seen", model.clk_test_toggles - mark_toggles));
    end_section();

    // OSCILLATOR LOCKED TO THE REFERENCE
    // Every osc edge falls on a clk_ref edge, then 5 ps after one, so each
    // window opens and closes with an edge inside the aperture.
    begin_section("locked_20mhz");
    ambiguous_before = model.ambiguous_conversions;
    main_osc.stop(1'b0);
    main_osc.half_ps = REF_HALF_PS;
    #(REF_PERIOD_PS - $time % REF_PERIOD_PS);
    main_osc.running = 1'b1;
    reset_counter();
    conversions(1);
    repeat (2) expect_valid("20 MHz in phase with clk_ref");
    main_osc.stop(1'b0);
    #(REF_PERIOD_PS - $time % REF_PERIOD_PS + 5);
    main_osc.running = 1'b1;
    conversions(1);
    repeat (2) expect_valid("20 MHz, 5 ps after clk_ref");
    check(model.ambiguous_conversions - ambiguous_before >= 4,
          $sformatf("only %0d conversions with an osc edge inside the aperture",
                    model.ambiguous_conversions - ambiguous_before));
    end_section();

    // SATURATION
    begin_section("saturation");
    main_osc.half_ps = 11_111;
    reset_counter();
    conversions(1);
    repeat (2) begin
      @(model.converted);
      check(model.converted_count === 12'(FULL_SCALE),
            $sformatf("count %0d at 45 MHz, expected %0d", model.converted_count, FULL_SCALE));
    end
    in_next_gap(12_216);
    conversions(1);
    repeat (2) begin
      @(model.converted);
      check(model.converted_count >= 4090 && model.converted_count < FULL_SCALE,
            $sformatf("count %0d at 40.93 MHz, expected 4091 or 4092", model.converted_count));
    end
    in_next_gap(12_204);
    conversions(1);
    repeat (2) begin
      @(model.converted);
      check(model.converted_count === 12'(FULL_SCALE),
            $sformatf("count %0d at 40.97 MHz, expected %0d", model.converted_count, FULL_SCALE));
    end
    end_section();

    // FIRST CONVERSION AFTER RESET AND DONE
    // Every section began with a reset and every check above ran the model's
    // done and count checks on each clk_ref cycle.
    section = "after_reset";
    check(model.discarded_conversions == resets + restarts,
          $sformatf("%0d discarded conversions for %0d resets and %0d restarts",
                    model.discarded_conversions, resets, restarts));
    $display("counter_tb: %-12s %3d resets and %0d restarts, %0d discarded conversions", section, resets,
             restarts, model.discarded_conversions);
    $display("counter_tb: %-12s %0d clk_ref cycles checked, %0d conversions", "done",
             model.cycle_checks, model.conversions);

    main_osc.stop(1'b0);
    main_finished = 1'b1;
  end

  // SHORT WINDOW SEQUENCE
  bit short_finished = 1'b0;
  int short_slow_valid = 0;
  int short_slow_zero = 0;
  int short_conversions = 0;
  int short_valid = 0;

  initial begin : short_sequence
    short_model.section = "short_window";
    short_source.half_ps = 25_907;
    #(1_717);
    short_source.running = 1'b1;
    #(10 * REF_PERIOD_PS + 9_000);
    short_rst_n = 1'b0;
    #(3 * REF_PERIOD_PS);
    short_rst_n = 1'b1;
    repeat (8) @(short_model.converted);
    short_source.half_ps = 160_001;
    repeat (2) @(short_model.converted);
    repeat (16) begin
      @(short_model.converted);
      if (short_model.converted_count === 12'd0) short_slow_zero++;
      else short_slow_valid++;
    end
    short_source.stop(1'b0);
    short_conversions = short_model.conversions;
    short_valid = short_model.valid_conversions;
    short_finished = 1'b1;
  end

  // WATCHDOG
  initial begin
    #(TIME_LIMIT_PS);
    $fatal(1, "counter_tb: simulated time limit of %0d us reached", TIME_LIMIT_PS / US);
  end

  // RESULTS
  initial begin : results
    int failures;
    int unknown_outputs;

    wait (main_finished && short_finished && reset_running.finished && reset_osc_low.finished
          && reset_osc_high.finished);

    section = "short_window";
    check(short_valid >= 6, $sformatf("only %0d valid conversions", short_valid));
    check(short_slow_valid > 0 && short_slow_zero > 0,
          $sformatf("3.12 MHz gave %0d valid and %0d zero conversions, both must occur",
                    short_slow_valid, short_slow_zero));
    $display("counter_tb: %-12s %3d conversions, %3d valid, %0d failed checks", section,
             short_conversions, short_valid, short_model.failures);

    section = "reset";
    check(reset_running.unknown_in_reset == 0, "outputs unknown in reset, osc running");
    check(reset_osc_low.unknown_in_reset == 0, "outputs unknown in reset, osc flat low");
    check(reset_osc_high.unknown_in_reset == 0, "outputs unknown in reset, osc flat high");
    check(reset_running.high_in_reset == 0, "outputs high in reset, osc running");
    check(reset_osc_low.high_in_reset == 0, "outputs high in reset, osc flat low");
    check(reset_osc_high.high_in_reset == 0, "outputs high in reset, osc flat high");
    unknown_outputs = reset_running.unknown_after_reset + reset_osc_low.unknown_after_reset
                      + reset_osc_high.unknown_after_reset;
    $display("counter_tb: reset        unknown output bits after release %0d (osc running), %0d (osc flat low), %0d (osc flat high)",
             reset_running.unknown_after_reset, reset_osc_low.unknown_after_reset,
             reset_osc_high.unknown_after_reset);

    $display("counter_tb: 3 MHz gave %0d valid and %0d zero conversions, 3.12 MHz with the short window %0d and %0d",
             slow_valid, slow_zero, short_slow_valid, short_slow_zero);
    $display("counter_tb: site_sel turned %0d to %0d cycles after the gate fell in %0d frames of alternate mode",
             model.turn_earliest, model.turn_latest, model.turn_checks);
    $display("counter_tb: clk_test low for good from osc edge %0d at the latest after test_clkout fell, then held low for 200",
             clear_edges_worst);
    $display("counter_tb: %0d conversions with an osc edge inside the %0d ps aperture, %0d held against floor(f Tw - phase)",
             model.ambiguous_conversions + short_model.ambiguous_conversions, model.APERTURE_PS,
             model.formula_checks + short_model.formula_checks);

    failures = model.failures + short_model.failures + bench_failures;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
