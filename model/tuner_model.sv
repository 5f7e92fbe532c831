// The macro as a real-number model: the search logic as it is synthesised
// (tuner_logic, with its phase cells from the kit's functional models) around
// models of the bank, tank, detector and comparator.
`timescale 1ns/1ps

module tuner_model (
  input  logic       clk,
  input  logic       pd,
  input  logic       por_n,
  input  real        c_offset_f,
  input  real        offset_extra,
  output logic [5:0] code,
  output logic       done,
  output real        peak_v
);

  localparam real CARRIER_NS = 1e3 / 13.56;

  logic en, s_a, s_b, cmp_clk, rst, rect_hold, result, ready;
  logic car = 1'b0;
  real  c_bank_f, g_bank_s, ca, cb;

  tuner_logic u_logic (
    .clk, .car, .pd, .por_n, .result, .ready,
    .code, .en, .s_a, .s_b, .cmp_clk, .rst, .rect_hold, .done
  );

  bank u_bank (.code, .c_f(c_bank_f), .g_s(g_bank_s));

  // The rectifier feeds VRECT except while RECT_HOLD is high
  tank u_tank (.code, .c_bank_f, .g_bank_s, .c_offset_f, .loaded(!rect_hold), .peak_v);

  // Carrier from the detector's slicer, low while the macro is disabled. It
  // keeps one phase grid from time 0, unrelated to CLK's, so the sampling
  // edges meet it at every phase over a run.
  always #(CARRIER_NS / 2) car = en === 1'b1 ? ~car : 1'b0;

  detector u_detector (.peak_v, .s_a, .s_b, .ca, .cb);

  comparator u_comparator (.ca, .cb, .offset_extra, .strobe(cmp_clk), .result, .ready);

endmodule
