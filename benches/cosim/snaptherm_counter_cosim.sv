// Flat-vector shell around the conversion counter for ngspice d_cosim.
`timescale 1ns / 1ps
module snaptherm_counter_cosim #(
  parameter int WINDOW = 100
) (
  input  logic [6:0]  in,    // clk_ref rst_n test_force test_clkout site alternate osc
  output logic [15:0] out    // count[11:0] done clk_test site_sel count_site
);

  snaptherm_counter #(.WINDOW(WINDOW)) counter (
    .clk_ref     (in[6]),
    .rst_n       (in[5]),
    .test_force  (in[4]),
    .test_clkout (in[3]),
    .site        (in[2]),
    .alternate   (in[1]),
    .osc         (in[0]),
    .count       (out[15:4]),
    .done        (out[3]),
    .clk_test    (out[2]),
    .site_sel    (out[1]),
    .count_site  (out[0])
  );

endmodule
