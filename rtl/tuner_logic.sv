// Search logic with its analog phase gating.
`timescale 1ns/1ps

module tuner_logic (
  input  logic       clk,
  input  logic       car,
  input  logic       pd,
  input  logic       por_n,
  input  logic       result,
  input  logic       ready,
  output logic [5:0] code,
  output logic       en,
  output logic       s_a,
  output logic       s_b,
  output logic       cmp_clk,
  output logic       rst,
  output logic       rect_hold,
  output logic       done
);

  logic [5:0] code_i;
  logic       en_i, sa, sb, dec, park, hold, done_i;

  tuner_search u_search (
    .clk, .pd, .por_n, .result,
    .code(code_i), .en(en_i), .sa, .sb, .dec, .park, .hold, .done(done_i)
  );

  tuner_phase u_phase (
    .clk, .car, .code(code_i), .en(en_i), .sa, .sb, .dec, .park, .hold, .done(done_i), .ready,
    .code_o(code), .en_o(en), .s_a, .s_b, .cmp_clk, .rst, .rect_hold, .done_o(done)
  );

endmodule
