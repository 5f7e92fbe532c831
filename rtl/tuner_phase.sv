// Analog phase gating in kit cells, kept out of synthesis so that the
// non-overlap is set by the delay cells and not by the mapper. Each
// acquisition is counted in carrier periods: P's reset ends on the first
// carrier edge after CLK falls, and the sample switch opens ACQ_PERIODS
// carrier edges later, so both samples of a pair see the same number of
// crests and are isolated at the same carrier phase.
`timescale 1ns/1ps

module tuner_phase (
  input  logic       clk,
  input  logic       car,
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
  localparam int CLOSE_TAP = 8;

  logic [CLOSE_TAP:0] clk_chain;
  logic decided, go, release_n, late, reset_on, wait_acq, blank_clk, blank;
  logic car_buf, count_n, acq, acq_late, open_d, open_q, term;
  logic [3:0] count_q, count_d;
  logic [2:0] carry;

  // Clock chain idle outside a burst
  (* keep *) sky130_fd_sc_hd__and2_1 u_gclk (.A(clk), .B(en), .X(clk_chain[0]));

  for (genvar i = 0; i < CLOSE_TAP; i++) begin : g_clk_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_delay (.A(clk_chain[i]), .X(clk_chain[i + 1]));
  end

  // Strobe from the chain alone. DEC settles on the falling edge before.
  // The strobe ends once the comparator is READY, whose output latch then
  // holds RESULT: its reset kicks C_A and P about 120 mV below ground, which
  // must happen inside P's reset and not as an acquisition starts. Without
  // READY the gated clock ends it when CLK falls, before DEC moves.
  (* keep *) sky130_fd_sc_hd__dfrtp_1 u_decided (.CLK(ready), .D(dec), .RESET_B(clk_chain[0]), .Q(decided));
  (* keep *) sky130_fd_sc_hd__and4b_1 u_cmp (.A_N(decided), .B(clk_chain[0]), .C(clk_chain[STROBE_TAP]), .D(dec),
                                             .X(cmp_clk));

  // On a decision edge the sample switch closes and P's reset starts only once
  // the comparator is READY; if it never is, the falling edge does both.
  (* keep *) sky130_fd_sc_hd__or2b_1 u_go (.A(decided), .B_N(dec), .X(go));
  (* keep *) sky130_fd_sc_hd__nand2_1 u_release (.A(clk_chain[CLOSE_TAP]), .B(go), .Y(release_n));
  (* keep *) sky130_fd_sc_hd__or2b_1 u_late (.A(go), .B_N(clk_chain[0]), .X(late));
  (* keep *) sky130_fd_sc_hd__and2_1 u_reset (.A(clk_chain[CLOSE_TAP]), .B(late), .X(reset_on));

  // Carrier count, cleared from the close tap of each rising edge until CLK
  // falls; the first carrier edge after that starts the acquisition. The
  // clear's release is asynchronous to the carrier, so U_ACQ may resolve
  // late or take the next edge; either only moves the start, a period ahead
  // of the crest that follows it.
  localparam int ACQ_PERIODS = 11;
  (* keep *) sky130_fd_sc_hd__clkbuf_2 u_car (.A(car), .X(car_buf));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_count_n (.A_N(clk_chain[CLOSE_TAP]), .B(en), .X(count_n));
  (* keep *) sky130_fd_sc_hd__dfrtp_1 u_acq (.CLK(car_buf), .D(en), .RESET_B(count_n), .Q(acq));

  // Periods since the acquisition started, synchronous to the carrier. The
  // count leaves reset a delay cell after the edge that sets ACQ, so that
  // edge is not counted.
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_acq_late (.A(acq), .X(acq_late));
  (* keep *) sky130_fd_sc_hd__inv_1 u_count0 (.A(count_q[0]), .Y(count_d[0]));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_count1 (.A(count_q[1]), .B(count_q[0]), .X(count_d[1]));
  (* keep *) sky130_fd_sc_hd__and2_1 u_carry1 (.A(count_q[1]), .B(count_q[0]), .X(carry[1]));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_count2 (.A(count_q[2]), .B(carry[1]), .X(count_d[2]));
  (* keep *) sky130_fd_sc_hd__and3_1 u_carry2 (.A(count_q[2]), .B(count_q[1]), .C(count_q[0]), .X(carry[2]));
  (* keep *) sky130_fd_sc_hd__xor2_1 u_count3 (.A(count_q[3]), .B(carry[2]), .X(count_d[3]));
  for (genvar i = 0; i < 4; i++) begin : g_count
    (* keep *) sky130_fd_sc_hd__dfrtp_1 u_count (.CLK(car_buf), .D(count_d[i]), .RESET_B(acq_late), .Q(count_q[i]));
  end

  // Counts 10, 11, 14 and 15 (1x1x); at most 13 carrier edges fit in the low
  // half, and the flop holds once set.
  if (ACQ_PERIODS != 11) $error("the terminal count is decoded for 11 periods");
  (* keep *) sky130_fd_sc_hd__and2_1 u_term (.A(count_q[3]), .B(count_q[1]), .X(term));
  (* keep *) sky130_fd_sc_hd__or2_1 u_open_d (.A(term), .B(open_q), .X(open_d));
  (* keep *) sky130_fd_sc_hd__dfrtp_1 u_open (.CLK(car_buf), .D(open_d), .RESET_B(acq_late), .Q(open_q));

  // P stays in reset from CLK's fall until the acquisition starts
  (* keep *) sky130_fd_sc_hd__nor2_1 u_wait (.A(clk_chain[0]), .B(acq), .Y(wait_acq));
  (* keep *) sky130_fd_sc_hd__or3_1 u_rst (.A(reset_on), .B(park), .C(wait_acq), .X(rst));
  // ACQ clears only at the close tap, so the gated clock ends RECT_HOLD at
  // the rising edge, before HOLD can rise there with ACQ still set.
  (* keep *) sky130_fd_sc_hd__and3b_1 u_hold (.A_N(clk_chain[0]), .B(acq), .C(hold), .X(rect_hold));

  // The closed sample switch opens at the end of the count, and at the
  // latest on the rising edge; the count clears only after the edge's own
  // blanking has taken over.
  (* keep *) sky130_fd_sc_hd__and2_1 u_blank_clk (.A(clk_chain[0]), .B(release_n), .X(blank_clk));
  (* keep *) sky130_fd_sc_hd__or2_1 u_blank (.A(blank_clk), .B(open_q), .X(blank));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sa (.A_N(blank), .B(sa), .X(s_a));
  (* keep *) sky130_fd_sc_hd__and2b_1 u_sb (.A_N(blank), .B(sb), .X(s_b));

  // Output buffers
  for (genvar i = 0; i < 6; i++) begin : g_code
    (* keep *) sky130_fd_sc_hd__buf_2 u_code (.A(code[i]), .X(code_o[i]));
  end
  (* keep *) sky130_fd_sc_hd__buf_2 u_en (.A(en), .X(en_o));
  (* keep *) sky130_fd_sc_hd__buf_4 u_done (.A(done), .X(done_o));

endmodule
