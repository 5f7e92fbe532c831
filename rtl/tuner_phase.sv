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
  input  logic       ready,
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
  logic go, release_n, late, reset_on, blank;

  // Clock chain idle outside a burst
  (* keep *) sky130_fd_sc_hd__and2_1 u_gclk (.A(clk), .B(en), .X(clk_chain[0]));

  for (genvar i = 0; i < CLOSE_TAP; i++) begin : g_clk_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(clk_chain[i]), .X(clk_chain[i + 1]));
  end

  // Strobe from the chain alone. DEC settles on the falling edge before, and
  // the gated clock ends the strobe at once when CLK falls, before DEC moves.
  (* keep *) sky130_fd_sc_hd__and3_1 u_cmp (.A(clk_chain[0]), .B(clk_chain[STROBE_TAP]), .C(dec), .X(cmp_clk));

  // On a decision edge the sample switch closes and P's reset starts only once
  // the comparator is READY; if it never is, the falling edge does both.
  (* keep *) sky130_fd_sc_hd__or2b_1 u_go (.A(ready), .B_N(dec), .X(go));
  (* keep *) sky130_fd_sc_hd__nand2_1 u_release (.A(clk_chain[CLOSE_TAP]), .B(go), .Y(release_n));
  (* keep *) sky130_fd_sc_hd__or2b_1 u_late (.A(go), .B_N(clk_chain[0]), .X(late));
  (* keep *) sky130_fd_sc_hd__and2_1 u_reset (.A(clk_chain[CLOSE_TAP]), .B(late), .X(reset_on));
  (* keep *) sky130_fd_sc_hd__or2_1 u_rst (.A(reset_on), .B(park), .X(rst));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_hold (.A_N(clk_chain[RESET_TAP]), .B(hold), .X(rect_hold));

  // The closed sample switch opens at once on each rising edge
  (* keep *) sky130_fd_sc_hd__and2_1 u_blank (.A(clk_chain[0]), .B(release_n), .X(blank));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sa (.A_N(blank), .B(sa), .X(s_a));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sb (.A_N(blank), .B(sb), .X(s_b));

  // Output buffers
  for (genvar i = 0; i < 6; i++) begin : g_code
    (* keep *) sky130_fd_sc_hd__buf_2 u_code (.A(code[i]), .X(code_o[i]));
  end
  (* keep *) sky130_fd_sc_hd__buf_2 u_en (.A(en), .X(en_o));
  (* keep *) sky130_fd_sc_hd__buf_4 u_done (.A(done), .X(done_o));

endmodule
