// Ideal oscillator on the counter, printing each frame's first-edge delay and count.
`timescale 1ps/1ps
module ideal_osc_tb;

  localparam int REF_HALF_PS = 25000;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        osc = 1'b0;
  logic [11:0] count;
  logic        done;
  logic        clk_test;
  logic        site_sel;
  logic        count_site;

  int      half_ps;
  int      start_ps;
  int      frames;
  int      reported = 0;
  realtime rise_time = 0;
  int      delay_ps = -1;
  int      frame_delay_ps = -1;
  logic    waiting = 1'b0;

  snaptherm_counter #(.WINDOW(100)) dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .test_force(1'b0), .test_clkout(1'b0),
    .site(1'b0), .alternate(1'b0), .osc(osc), .count(count), .done(done),
    .clk_test(clk_test), .site_sel(site_sel), .count_site(count_site)
  );

  // STIMULUS
  // An odd start and an even period keep every oscillator edge off the
  // reference edges, so no sample in the testbench is a race.
  initial begin
    if (!$value$plusargs("half_ps=%d", half_ps)) $fatal(1, "missing +half_ps");
    if (!$value$plusargs("start_ps=%d", start_ps)) $fatal(1, "missing +start_ps");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "missing +frames");
    #(start_ps);
    forever #(half_ps) osc = ~osc;
  end

  always #(REF_HALF_PS) clk_ref = ~clk_ref;

  initial #(4 * REF_HALF_PS + 1000) rst_n = 1'b1;

  // FIRST EDGE AFTER THE GATE RISES
  always @(posedge dut.gate) begin
    frame_delay_ps = delay_ps;
    rise_time = $realtime;
    waiting = 1'b1;
  end

  always @(posedge osc)
    if (waiting) begin
      delay_ps = int'($realtime - rise_time);
      waiting = 1'b0;
    end

  // REPORT
  always @(posedge clk_ref)
    if (done) begin
      $display("frame delay_ps=%0d count=%0d", frame_delay_ps, count);
      reported++;
      if (reported == frames) $finish;
    end

endmodule
