// Untimed model of the conversion counter, checked against an instance on every clk_ref cycle.
`timescale 1ps/1ps
module counter_model #(
  parameter int WINDOW = 2000,
  parameter int GAP = 32,
  parameter int ACK_LIMIT = 12,
  parameter int FULL_SCALE = 4095,
  parameter longint APERTURE_PS = 10,  // either outcome allowed this close to a sampling edge
  parameter string NAME = "counter"
) (
  input logic        clk_ref,
  input logic        rst_n,
  input logic        test_force,
  input logic        test_clkout,
  input logic        site,
  input logic        alternate,
  input logic        osc,
  input logic [11:0] count,
  input logic        done,
  input logic        clk_test,
  input logic        site_sel,
  input logic        count_site
);

  localparam int FRAME = WINDOW + GAP;
  localparam int PRINT_LIMIT = 40;

  // The reset and test_force synchronisers are not part of the behaviour,
  // so the first done after either is accepted within a few cycles of a
  // whole frame, and the schedule is taken up from there.
  localparam int RESET_EARLY = 4;
  localparam int RESET_LATE = 4;
  localparam int RESTART_LATE = 4;

  // Bits of the choice mask: a gate boundary with an osc edge inside the
  // aperture, gate older than the previous window, and the two ack limits.
  localparam int BOUNDARIES = 5;
  localparam int OLDER_BIT = 5;
  localparam int RISE_LIMIT_BIT = 6;
  localparam int FALL_LIMIT_BIT = 7;

  typedef enum {NEVER_RESET, IN_RESET, ALIGNING, RUNNING} mode_t;

  // SECTION NAME AND RESULTS
  string section = "start";
  int failures = 0;
  int printed = 0;
  int conversions = 0;
  int valid_conversions = 0;
  int zero_conversions = 0;
  int saturated_conversions = 0;
  int discarded_conversions = 0;
  int ambiguous_conversions = 0;
  int formula_checks = 0;
  int clk_test_toggles = 0;
  int cycle_checks = 0;
  int turn_checks = 0;
  int turn_earliest = -1;         // cycles from the gate's fall to the site's turn
  int turn_latest = -1;

  event           converted;        // after every expected done
  event           frame_begin;      // when a window opens
  longint         frame_begin_ps;
  logic [11:0]    converted_count;
  bit             converted_discarded;
  bit             converted_site;

  task automatic fail(input string message);
    failures++;
    if (printed < PRINT_LIMIT)
      $display("FAIL %s %s at %0.3f us: %s", NAME, section, $realtime / 1e6, message);
    else if (printed == PRINT_LIMIT)
      $display("FAIL %s: further failures counted but not printed", NAME);
    printed++;
  endtask

  // EDGE RECORDS
  longint ref_edges[$];
  longint osc_edges[$];
  int     edge_index = -1;
  int     first_osc_edge = 0;

  always @(posedge osc) osc_edges.push_back($time);

  function automatic int first_osc_at(longint t);
    int low = 0;
    int high = osc_edges.size();
    while (low < high) begin
      int middle = (low + high) / 2;
      if (osc_edges[middle] < t) low = middle + 1;
      else high = middle;
    end
    return low;
  endfunction

  // PREDICTED COUNT OF ONE FRAME
  longint boundary[0:BOUNDARIES-1];   // previous rise, previous fall, rise, fall, next rise
  bit     level_after[0:BOUNDARIES-1];
  longint rise_limit;
  longint fall_limit;
  int     consulted;

  initial begin
    level_after[0] = 1'b1;
    level_after[1] = 1'b0;
    level_after[2] = 1'b1;
    level_after[3] = 1'b0;
    level_after[4] = 1'b1;
  end

  // Gate level that an osc edge at t takes into the oscillator domain.
  function automatic bit seen(longint t, int mask);
    for (int b = BOUNDARIES - 1; b >= 0; b--) begin
      if (t > boundary[b] + APERTURE_PS) return level_after[b];
      if (t >= boundary[b] - APERTURE_PS) begin
        consulted |= 1 << b;
        return mask[b] ? level_after[b] : !level_after[b];
      end
    end
    consulted |= 1 << OLDER_BIT;
    return mask[OLDER_BIT];
  endfunction

  // Whether a change at t reaches the reference flop that samples at limit.
  function automatic bit in_time(longint t, longint limit, int bit_number, int mask);
    if (t < limit - APERTURE_PS) return 1'b1;
    if (t > limit + APERTURE_PS) return 1'b0;
    consulted |= 1 << bit_number;
    return mask[bit_number];
  endfunction

  // gate reaches the oscillator domain through two flops, so its synchronised
  // copy rises at the second osc edge that sees it high and falls at the
  // second that sees it low. The count clears at the first edge after that
  // rise and adds one at every later edge up to the fall, and ack is the
  // synchronised gate two clk_ref edges later.
  task automatic frame_count(input int mask, output int value, output bit valid,
                             output int first_edge, output int last_edge);
    int count_edges = osc_edges.size();
    int first;
    int second;
    int low_first;
    int low_second;

    value = 0;
    valid = 1'b0;
    first_edge = -1;
    last_edge = -1;

    first = first_osc_at(boundary[2] - APERTURE_PS);
    while (first < count_edges && osc_edges[first] <= boundary[2] + APERTURE_PS
           && !seen(osc_edges[first], mask))
      first++;
    if (first >= count_edges || !seen(osc_edges[first], mask)) return;

    // synchronised gate still high from an earlier window: no ack rise
    if (first - 1 >= first_osc_edge && seen(osc_edges[first - 1], mask)) return;

    second = first + 1;
    if (second >= count_edges || !in_time(osc_edges[second], rise_limit, RISE_LIMIT_BIT, mask))
      return;

    low_first = first_osc_at(boundary[3] - APERTURE_PS);
    if (low_first <= second) low_first = second + 1;
    while (low_first < count_edges && osc_edges[low_first] <= fall_limit + APERTURE_PS
           && seen(osc_edges[low_first], mask))
      low_first++;
    if (low_first >= count_edges || osc_edges[low_first] > fall_limit + APERTURE_PS) return;

    low_second = low_first + 1;
    if (low_second >= count_edges || !in_time(osc_edges[low_second], fall_limit, FALL_LIMIT_BIT, mask))
      return;

    valid = 1'b1;
    first_edge = first;
    last_edge = low_first;
    value = (low_second - second - 1 > FULL_SCALE) ? FULL_SCALE : low_second - second - 1;
  endtask

  int allowed[$];

  function automatic void add_allowed(int value);
    foreach (allowed[i])
      if (allowed[i] == value) return;
    allowed.push_back(value);
  endfunction

  task automatic set_boundaries(int start);
    boundary[0] = ref_edges[(start >= FRAME) ? start - FRAME : 0];
    boundary[1] = ref_edges[(start >= GAP) ? start - GAP : 0];
    boundary[2] = ref_edges[start];
    boundary[3] = ref_edges[start + WINDOW];
    boundary[4] = ref_edges[start + FRAME];
    rise_limit = ref_edges[start + ACK_LIMIT - 1];
    fall_limit = ref_edges[start + WINDOW + ACK_LIMIT - 1];
  endtask

  task automatic predict(int start);
    int live = 0;
    int explored;
    int value;
    bit valid;
    int first_edge;
    int last_edge;
    int steady_first = -1;
    int steady_last = -1;

    set_boundaries(start);
    allowed.delete();

    // Every choice at an edge inside the aperture is tried, until no new
    // choice turns up.
    do begin
      explored = live;
      for (int mask = 0; mask < (1 << (FALL_LIMIT_BIT + 1)); mask++) begin
        if ((mask & ~explored) != 0) continue;
        consulted = 0;
        frame_count(mask, value, valid, first_edge, last_edge);
        live |= consulted;
        add_allowed(valid ? value : 0);
        if (mask == 0 && valid) begin
          steady_first = first_edge;
          steady_last = last_edge;
        end
      end
    end while (live != explored);

    if (allowed.size() > 1) ambiguous_conversions++;
    else if (steady_first >= 0) check_formula(start, steady_first, steady_last);
  endtask

  // For an osc of steady period P, counts.py states the count as
  // floor(f Tw - phase), where phase is the delay from the gate's rise to
  // the next osc edge in periods. It is checked against the edge count above wherever
  // the osc edges around the window are evenly spaced.
  task automatic check_formula(int start, int first, int last);
    longint period;
    longint delay;
    longint window_ps;
    longint formula;

    if (first < 1 || last + 1 >= osc_edges.size()) return;
    period = osc_edges[first + 1] - osc_edges[first];
    delay = osc_edges[first] - ref_edges[start];
    window_ps = ref_edges[start + WINDOW] - ref_edges[start];
    if (osc_edges[last + 1] - osc_edges[first - 1] != (last - first + 2) * period) return;
    if (osc_edges[first] - osc_edges[first - 1] != period) return;
    if (osc_edges[last + 1] - osc_edges[last] != period) return;

    formula = (window_ps - delay) / period;
    if (formula > FULL_SCALE) formula = FULL_SCALE;
    formula_checks++;
    if (formula != allowed[0])
      fail($sformatf("edge count %0d differs from floor(f Tw - phase) of %0d", allowed[0], formula));
  endtask

  // PREDICTED TURN OF THE SITE IN ALTERNATE MODE
  // site_sel turns on the clk_ref edge at which the synchronised ack falls,
  // the one after the first edge to sample the synchronised gate low, or at
  // WINDOW + ACK_LIMIT if that edge comes later or ack never falls.
  int allowed_turns[$];

  function automatic void add_turn(int edge_number);
    foreach (allowed_turns[i])
      if (allowed_turns[i] == edge_number) return;
    allowed_turns.push_back(edge_number);
  endfunction

  task automatic frame_turn(input int start, input int mask);
    int latest = start + WINDOW + ACK_LIMIT;
    int count_edges = osc_edges.size();
    int low_first;
    int sample;
    longint fall;

    low_first = first_osc_at(boundary[3] - APERTURE_PS);
    if (low_first < first_osc_edge) low_first = first_osc_edge;
    while (low_first < count_edges && osc_edges[low_first] <= fall_limit + APERTURE_PS
           && seen(osc_edges[low_first], mask))
      low_first++;

    // the synchronised gate must still be high before its fall
    if (low_first + 1 >= count_edges || osc_edges[low_first + 1] > fall_limit + APERTURE_PS
        || low_first - 1 < first_osc_edge || !seen(osc_edges[low_first - 1], mask)) begin
      add_turn(latest);
      return;
    end

    fall = osc_edges[low_first + 1];
    sample = start + WINDOW;
    while (ref_edges[sample] < fall - APERTURE_PS) sample++;
    add_turn((sample + 1 < latest) ? sample + 1 : latest);
    if (ref_edges[sample] <= fall + APERTURE_PS)
      add_turn((sample + 2 < latest) ? sample + 2 : latest);
  endtask

  task automatic predict_turn(int start);
    int live = 0;
    int explored;

    set_boundaries(start);
    allowed_turns.delete();
    do begin
      explored = live;
      for (int mask = 0; mask < (1 << (OLDER_BIT + 1)); mask++) begin
        if ((mask & ~explored) != 0) continue;
        consulted = 0;
        frame_turn(start, mask);
        live |= consulted;
      end
    end while (live != explored);
  endtask

  function automatic string allowed_text();
    string text = "";
    foreach (allowed[i]) text = {text, (i == 0) ? "" : " or ", $sformatf("%0d", allowed[i])};
    return text;
  endfunction

  // SCHEDULE
  mode_t       mode = NEVER_RESET;
  int          frame_start = 0;
  int          align_low = 0;
  int          align_high = 0;
  bit          discard = 1'b0;
  bit          done_due = 1'b0;
  logic [11:0] shown = '0;
  string       align_cause = "";
  bit          match;

  // A frame due to end before the change can act still ends with done. One
  // due to end while the change passes the synchroniser may end either way.
  int interrupted_end = -1;
  int change_edge = 0;
  bit interrupted_discard;

  // SITE SCHEDULE
  // Every frame has one site. In alternate mode it turns once in each gap,
  // local first after a reset or restart, and otherwise it is the site pin.
  bit   alternate_mode = 1'b0;
  bit   frame_site = 1'b0;
  bit   restart_site = 1'b0;
  bit   interrupted_site;
  int   site_settled = 0;         // edge from which site_sel must show restart_site
  int   site_changes = 0;
  int   site_change_edge = -1;
  logic site_last = 1'b0;
  logic shown_site = 1'b0;

  task automatic begin_alignment(input string cause);
    alternate_mode = alternate === 1'b1;
    restart_site = !alternate_mode && site === 1'b1;
    align_cause = cause;
    discard = 1'b1;
  endtask

  always @(negedge rst_n) mode = IN_RESET;

  always @(posedge rst_n)
    if (mode == IN_RESET) begin
      mode = ALIGNING;
      begin_alignment("reset");
      interrupted_end = -1;
      align_low = ref_edges.size() + FRAME - RESET_EARLY;
      align_high = ref_edges.size() + FRAME + RESET_LATE;
      site_settled = ref_edges.size() + RESET_LATE + 1;
      first_osc_edge = osc_edges.size();
      shown = '0;
      shown_site = 1'b0;
    end

  task automatic restart_frame(input string cause);
    if (rst_n === 1'b1 && (mode == RUNNING || mode == ALIGNING)) begin
      interrupted_end = (mode == RUNNING) ? frame_start + FRAME : -1;
      interrupted_discard = discard;
      interrupted_site = frame_site;
      change_edge = ref_edges.size();
      mode = ALIGNING;
      begin_alignment(cause);
      align_low = change_edge + FRAME;
      align_high = change_edge + FRAME + RESTART_LATE;
      site_settled = change_edge + RESTART_LATE;
    end
  endtask

  always @(test_force) restart_frame("change of test_force");
  always @(alternate) restart_frame("change of alternate");
  always @(site) if (alternate !== 1'b1) restart_frame("change of site");

  always @(posedge clk_ref) begin
    ref_edges.push_back($time);
    edge_index = ref_edges.size() - 1;
    done_due = 1'b0;
    if (mode == RUNNING && edge_index == frame_start + FRAME) begin
      done_due = 1'b1;
      if (discard) begin
        allowed.delete();
        allowed.push_back(0);
      end else begin
        predict(frame_start);
      end
      if (alternate_mode) predict_turn(frame_start);
      frame_start = edge_index;
      frame_begin_ps = $time;
      -> frame_begin;
    end else if (mode == ALIGNING && edge_index == interrupted_end) begin
      done_due = 1'b1;
      if (interrupted_discard) begin
        allowed.delete();
        allowed.push_back(0);
      end else begin
        predict(frame_start);
      end
    end
  end

  // CHECKS ON EVERY CLK_REF CYCLE
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");

  task automatic finish_conversion(input bit was_discarded);
    if (trace && was_discarded)
      $display("%s %s %0.3f us: count %0d at site %b, discarded", NAME, section, $realtime / 1e6,
               count, count_site);
    else if (trace)
      $display("%s %s %0.3f us: count %0d at site %b, model %s", NAME, section, $realtime / 1e6,
               count, count_site, allowed_text());
    conversions++;
    converted_count = count;
    converted_discarded = was_discarded;
    converted_site = count_site;
    if (was_discarded) discarded_conversions++;
    if (count === 12'd0) zero_conversions++;
    else if (count === 12'(FULL_SCALE)) saturated_conversions++;
    if (count !== 12'd0 && !$isunknown(count)) valid_conversions++;
    shown = count;
    shown_site = count_site;
    -> converted;
  endtask

  task automatic check_count();
    match = 1'b0;
    foreach (allowed[i])
      if (count === 12'(allowed[i])) match = 1'b1;
    if (!match) fail($sformatf("count %0d where the model allows %s", count, allowed_text()));
  endtask

  task automatic check_count_site(input bit expected);
    if (count_site !== expected)
      fail($sformatf("count_site %b with a count of site %b", count_site, expected));
  endtask

  task automatic check_unchanged();
    if (count !== shown) fail($sformatf("count moved from %0d to %0d without done", shown, count));
    if (count_site !== shown_site)
      fail($sformatf("count_site moved from %b to %b without done", shown_site, count_site));
  endtask

  // The frame that ends at this edge turned its site once, at an edge the
  // model allows. The first frame after a restart may also have changed it
  // at the restart, so only its last change is checked.
  task automatic check_turn(input int start, input bit first);
    string text = "";

    if (!first && site_changes != 1) begin
      fail($sformatf("site_sel changed %0d times in a frame of alternate mode", site_changes));
      return;
    end
    turn_checks++;
    foreach (allowed_turns[i]) begin
      if (allowed_turns[i] == site_change_edge) begin
        if (turn_earliest < 0 || site_change_edge - start - WINDOW < turn_earliest)
          turn_earliest = site_change_edge - start - WINDOW;
        if (site_change_edge - start - WINDOW > turn_latest)
          turn_latest = site_change_edge - start - WINDOW;
        return;
      end
      text = {text, (i == 0) ? "" : " or ", $sformatf("%0d", allowed_turns[i] - start - WINDOW)};
    end
    fail($sformatf("site_sel turned %0d cycles after the gate fell where the model allows %s",
                   site_change_edge - start - WINDOW, text));
  endtask

  // first frame after a reset or restart, whose conversion was discarded
  task automatic first_frame();
    check_count_site(restart_site);
    if (alternate_mode) begin
      predict_turn(edge_index - FRAME);
      check_turn(edge_index - FRAME, 1'b1);
    end
    mode = RUNNING;
    frame_start = edge_index;
    discard = 1'b0;
    frame_site = restart_site ^ alternate_mode;
    site_changes = 0;
    if (site_sel !== frame_site)
      fail($sformatf("site_sel %b where the frame after the first has site %b", site_sel, frame_site));
    frame_begin_ps = ref_edges[edge_index];
    -> frame_begin;
    finish_conversion(1'b1);
  endtask

  always @(negedge clk_ref) begin
    if (mode != NEVER_RESET) cycle_checks++;

    if (mode == ALIGNING || mode == RUNNING) begin
      if ($isunknown(site_sel)) fail("site_sel is unknown");
      if (site_sel !== site_last) begin
        site_changes++;
        site_change_edge = edge_index;
      end
    end
    site_last = site_sel;

    case (mode)
      IN_RESET:
        if (rst_n === 1'b0 && (done !== 1'b0 || count !== 12'd0 || site_sel !== 1'b0
                               || count_site !== 1'b0))
          fail($sformatf("done %b, count %0d, site_sel %b and count_site %b while rst_n is low",
                         done, count, site_sel, count_site));

      RUNNING:
        if (done_due) begin
          if (done !== 1'b1) fail($sformatf("done is %b at the end of a conversion", done));
          check_count();
          check_count_site(frame_site);
          if (alternate_mode) check_turn(frame_start - FRAME, 1'b0);
          finish_conversion(discard);
          frame_site ^= alternate_mode;
          site_changes = 0;
        end else begin
          if (done !== 1'b0) fail($sformatf("done is %b inside a conversion", done));
          check_unchanged();
          if (!alternate_mode && site_sel !== frame_site)
            fail($sformatf("site_sel %b in a frame of site %b outside alternate mode",
                           site_sel, frame_site));
        end

      ALIGNING:
        if (done_due && done === 1'b1) begin
          check_count();
          check_count_site(interrupted_site);
          finish_conversion(interrupted_discard);
        end else if (done_due && edge_index <= change_edge) begin
          fail($sformatf("done is %b at the end of a conversion before the %s", done, align_cause));
        end else if (done === 1'b1 && edge_index >= align_low && edge_index <= align_high) begin
          if (count !== 12'd0)
            fail($sformatf("count %0d from the first conversion after a %s, which must read 0",
                           count, align_cause));
          first_frame();
        end else begin
          if (done !== 1'b0)
            fail($sformatf("done is %b %0d cycles before the first conversion after a %s could end",
                           done, align_low - edge_index, align_cause));
          check_unchanged();

          // site_sel may turn from WINDOW cycles after the restart
          if (edge_index >= site_settled && (!alternate_mode || edge_index < align_low - GAP)
              && site_sel !== restart_site)
            fail($sformatf("site_sel %b after a %s, expected %b", site_sel, align_cause,
                           restart_site));

          if (edge_index >= align_high) begin
            fail($sformatf("no done within %0d cycles of a whole frame after a %s",
                           RESET_LATE, align_cause));
            first_frame();
          end
        end

      default: ;
    endcase
  end

  // TEST CLOCK
  // clk_test may take three osc edges to clear: two to synchronise
  // test_clkout and one to clear the divider.
  int   low_edges = 0;
  int   high_edges = 0;
  int   since_toggle = 0;
  int   run_toggles = 0;
  logic clk_test_last = 1'b0;

  always @(posedge osc)
    if (rst_n !== 1'b1) begin
      low_edges = 0;
      high_edges = 0;
    end else if (test_clkout === 1'b1) begin
      high_edges++;
      low_edges = 0;
    end else begin
      low_edges++;
      high_edges = 0;
      run_toggles = 0;
    end

  always @(negedge osc)
    if (mode != NEVER_RESET && rst_n === 1'b1) begin
      since_toggle++;
      if ($isunknown(clk_test)) fail("clk_test is unknown");
      else if (low_edges >= 3 && clk_test !== 1'b0)
        fail($sformatf("clk_test high %0d osc edges after test_clkout fell", low_edges));
      else if (clk_test !== clk_test_last) begin
        if (high_edges > 0 && run_toggles > 0 && since_toggle != 2)
          fail($sformatf("clk_test changed after %0d osc edges where osc / 4 changes every 2",
                         since_toggle));
        if (high_edges > 0) begin
          run_toggles++;
          clk_test_toggles++;
        end
        since_toggle = 0;
      end else if (high_edges >= 8 && since_toggle > 2)
        fail($sformatf("clk_test held for %0d osc edges with test_clkout high", since_toggle));
      clk_test_last = clk_test;
    end

endmodule
