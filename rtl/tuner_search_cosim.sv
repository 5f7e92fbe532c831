// Search logic for ngspice's d_cosim, which takes one input and one output
// vector. d_cosim lists a vector MSB first, so the deck reads
// [clk pd por_n result] and [c5 c4 c3 c2 c1 c0 en sa sb dec park hold done].
`timescale 1ns/1ps

module tuner_search_cosim (
  input  logic [3:0]  in,
  output logic [12:0] out
);

  tuner_search u_search (
    .clk(in[3]), .pd(in[2]), .por_n(in[1]), .result(in[0]),
    .code(out[12:7]), .en(out[6]), .sa(out[5]), .sb(out[4]), .dec(out[3]),
    .park(out[2]), .hold(out[1]), .done(out[0])
  );

endmodule
