// Analog phase gating in kit cells, kept out of synthesis so that the
// non-overlap is set by the delay cells and not by the mapper.
`timescale 1ns/1ps

module tuner_phase (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       en,
  input  logic       sa,
  input  logic       sb,
  input  logic       dec,
  input  logic       park,
  input  logic       hold,
  input  logic       done,
  output logic [5:0] code_o,
  output logic       en_o,
  output logic       s_a,
  output logic       s_b,
  output logic       cmp_clk,
  output logic       rst,
  output logic       rect_hold,
  output logic       done_o
);

  // About 0.3 ns a delay cell at ff and 0.6 ns at ss
  localparam int STROBE_TAP = 3;
  localparam int RESET_TAP = 6;
  localparam int CLOSE_TAP = 8;

  logic [CLOSE_TAP:0] clk_chain;
  logic blank;

  // Clock chain idle outside a burst
  (* keep *) sky130_fd_sc_hd__and2_1 u_gclk (.A(clk), .B(en), .X(clk_chain[0]));

  for (genvar i = 0; i < CLOSE_TAP; i++) begin : g_clk_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(clk_chain[i]), .X(clk_chain[i + 1]));
  end

  // Strobe after the sample switch opens, reset after the strobe
  (* keep *) sky130_fd_sc_hd__and2_1 u_cmp (.A(clk_chain[STROBE_TAP]), .B(dec), .X(cmp_clk));
  (* keep *) sky130_fd_sc_hd__or2_1 u_rst (.A(clk_chain[RESET_TAP]), .B(park), .X(rst));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_hold (.A_N(clk_chain[RESET_TAP]), .B(hold), .X(rect_hold));

  // Sample switches open at once and stay open for the whole chain after
  // each rising edge, so the next one closes only after the reset
  (* keep *) sky130_fd_sc_hd__and2b_1 u_blank (.A_N(clk_chain[CLOSE_TAP]), .B(clk_chain[0]), .X(blank));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sa (.A_N(blank), .B(sa), .X(s_a));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sb (.A_N(blank), .B(sb), .X(s_b));

  // Output buffers
  for (genvar i = 0; i < 6; i++) begin : g_code
    (* keep *) sky130_fd_sc_hd__buf_2 u_code (.A(code[i]), .X(code_o[i]));
  end
  (* keep *) sky130_fd_sc_hd__buf_2 u_en (.A(en), .X(en_o));
  (* keep *) sky130_fd_sc_hd__buf_4 u_done (.A(done), .X(done_o));

endmodule
