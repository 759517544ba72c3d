// Conversion counter: counts oscillator edges over a gate window of the reference clock.
module snaptherm_counter #(
  parameter int WINDOW = 2000,   // gate-high cycles of clk_ref
  parameter int GAP = 32,        // gate-low cycles between windows
  parameter int ACK_LIMIT = 12   // clk_ref cycles allowed for the gate's round trip
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        test_force,
  input  logic        test_clkout,
  input  logic        site,
  input  logic        alternate,
  input  logic        osc,
  output logic [11:0] count,
  output logic        done,
  output logic        clk_test,
  output logic        site_sel,     // 0 local PTAT core, 1 remote site
  output logic        count_site
);

  localparam int FRAME = WINDOW + GAP;
  localparam int PHASE_BITS = $clog2(FRAME);

  // RESET SYNCHRONISERS
  logic [1:0] rst_ref_pipe;
  logic [1:0] rst_osc_pipe;
  logic       rst_ref_n;
  logic       rst_osc_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_ref_pipe <= '0;
    else        rst_ref_pipe <= {rst_ref_pipe[0], 1'b1};

  always_ff @(posedge osc or negedge rst_n)
    if (!rst_n) rst_osc_pipe <= '0;
    else        rst_osc_pipe <= {rst_osc_pipe[0], 1'b1};

  assign rst_ref_n = rst_ref_pipe[1];
  assign rst_osc_n = rst_osc_pipe[1];

  // REFERENCE DOMAIN: FRAME SEQUENCER
  logic [PHASE_BITS-1:0] phase;
  logic                  gate;
  logic [1:0]            force_sync;
  logic [1:0]            site_sync;
  logic [1:0]            alternate_sync;
  logic                  force_seen;
  logic                  alternate_seen;
  logic                  restart;
  logic                  last;
  logic                  turn;
  logic                  turned;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      force_sync     <= '0;
      site_sync      <= '0;
      alternate_sync <= '0;
      force_seen     <= 1'b0;
      alternate_seen <= 1'b0;
    end else begin
      force_sync     <= {force_sync[0], test_force};
      site_sync      <= {site_sync[0], site};
      alternate_sync <= {alternate_sync[0], alternate};
      force_seen     <= force_sync[1];
      alternate_seen <= alternate_sync[1];
    end

  // Outside alternate mode site_sel follows the synchronised site pin, so
  // a difference between them is a change of site.
  assign restart = force_sync[1] != force_seen || alternate_sync[1] != alternate_seen
                   || (!alternate_sync[1] && site_sync[1] != site_sel);
  assign last = phase == PHASE_BITS'(FRAME - 1);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      phase <= '0;
      gate  <= 1'b0;
    end else if (restart || last) begin
      phase <= '0;
      gate  <= 1'b1;
    end else begin
      phase <= phase + 1'b1;
      gate  <= (phase + 1'b1) < PHASE_BITS'(WINDOW);
    end

  // OSCILLATOR DOMAIN: GATED COUNT
  logic [2:0]  gate_pipe;
  logic [11:0] edges;
  logic        gate_osc;

  always_ff @(posedge osc or negedge rst_osc_n)
    if (!rst_osc_n) gate_pipe <= '0;
    else            gate_pipe <= {gate_pipe[1:0], gate};

  assign gate_osc = gate_pipe[1];

  always_ff @(posedge osc or negedge rst_osc_n)
    if (!rst_osc_n)
      edges <= '0;
    else if (gate_osc && !gate_pipe[2])
      edges <= '0;
    else if (gate_osc && edges != 12'hfff)
      edges <= edges + 1'b1;

  // REFERENCE DOMAIN: ACKNOWLEDGE AND RESULT
  // The count is taken when ack falls, two clk_ref edges after the oscillator
  // domain stopped counting, so every bit of edges is settled by then.
  logic [2:0]  ack_pipe;
  logic        ack_rise;
  logic        ack_fall;
  logic        rise_ok;
  logic        fall_ok;
  logic        discard;
  logic [11:0] captured;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ack_pipe <= '0;
    else            ack_pipe <= {ack_pipe[1:0], gate_osc};

  assign ack_rise = ack_pipe[1] && !ack_pipe[2];
  assign ack_fall = !ack_pipe[1] && ack_pipe[2];

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rise_ok    <= 1'b0;
      fall_ok    <= 1'b0;
      discard    <= 1'b1;
      captured   <= '0;
      count      <= '0;
      count_site <= 1'b0;
      done       <= 1'b0;
    end else if (restart) begin
      rise_ok <= 1'b0;
      fall_ok <= 1'b0;
      discard <= 1'b1;
      done    <= 1'b0;
    end else begin
      done <= last;

      if (ack_rise && phase <= PHASE_BITS'(ACK_LIMIT))
        rise_ok <= 1'b1;

      if (ack_fall && rise_ok && phase >= PHASE_BITS'(WINDOW)
          && phase <= PHASE_BITS'(WINDOW + ACK_LIMIT)) begin
        fall_ok  <= 1'b1;
        captured <= edges;
      end

      // In alternate mode site_sel has already turned to the next site.
      if (last) begin
        count      <= (rise_ok && fall_ok && !discard) ? captured : '0;
        count_site <= site_sel ^ turned;
        rise_ok    <= 1'b0;
        fall_ok    <= 1'b0;
        discard    <= 1'b0;
      end
    end

  // SITE SELECT
  // In alternate mode the site turns on the clk_ref edge at which the
  // synchronised ack falls, so that a site which stops the oscillator cannot
  // hold the local window's ack high and void its count. Without an ack fall it
  // turns on the edge that starts phase WINDOW + ACK_LIMIT, which leaves
  // GAP - ACK_LIMIT cycles for the input to settle. Both terms of turn look
  // one edge ahead, because site_sel is a register.
  assign turn = alternate_sync[1] && !turned && phase >= PHASE_BITS'(WINDOW)
                && ((ack_pipe[1] && !ack_pipe[0]) || phase == PHASE_BITS'(WINDOW + ACK_LIMIT - 1));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      site_sel <= 1'b0;
      turned   <= 1'b0;
    end else if (restart) begin
      site_sel <= !alternate_sync[1] && site_sync[1];
      turned   <= 1'b0;
    end else if (last) begin
      turned <= 1'b0;
    end else if (turn) begin
      site_sel <= !site_sel;
      turned   <= 1'b1;
    end

  // TEST CLOCK OUTPUT
  logic [1:0] clkout_sync;
  logic [1:0] divider;

  always_ff @(posedge osc or negedge rst_osc_n)
    if (!rst_osc_n) clkout_sync <= '0;
    else            clkout_sync <= {clkout_sync[0], test_clkout};

  always_ff @(posedge osc or negedge rst_osc_n)
    if (!rst_osc_n)          divider <= '0;
    else if (!clkout_sync[1]) divider <= '0;
    else                     divider <= divider + 1'b1;

  assign clk_test = divider[1];

endmodule
