// Flat-vector shell around the conversion counter for ngspice d_cosim.
`timescale 1ns / 1ps
module snaptherm_counter_cosim #(
  parameter int WINDOW = 100
) (
  input  logic [4:0]  in,    // clk_ref rst_n test_force test_clkout osc
  output logic [13:0] out    // count[11:0] done clk_test
);

  snaptherm_counter #(.WINDOW(WINDOW)) counter (
    .clk_ref     (in[4]),
    .rst_n       (in[3]),
    .test_force  (in[2]),
    .test_clkout (in[1]),
    .osc         (in[0]),
    .count       (out[13:2]),
    .done        (out[1]),
    .clk_test    (out[0])
  );

endmodule
