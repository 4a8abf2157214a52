// baglin_cal wrapper for d_cosim
`timescale 1ns/1ps

module baglin_cal_cosim (
  input  wire [2:0]  d_in,
  output wire [12:0] d_out
);

  // d_in: clk rst_n cmp
  // d_out: code[4:0] pre step half phase chop strobe pd done
  baglin_cal cal (
    .clk(d_in[2]), .rst_n(d_in[1]), .cmp(d_in[0]),
    .code(d_out[12:8]), .pre(d_out[7]), .step(d_out[6]), .half(d_out[5]),
    .phase(d_out[4]), .chop(d_out[3]), .strobe(d_out[2]), .pd(d_out[1]),
    .done(d_out[0])
  );

endmodule
