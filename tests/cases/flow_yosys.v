module tuner_logic(clk, ready, cmp_clk);
  input clk;
  input ready;
  output cmp_clk;
  (* hdlname = "u_phase g_clk_delay[0] u_delay" *)
  sky130_fd_sc_hd__clkdlybuf4s50_1 \u_phase.g_clk_delay[0].u_delay  (
    .A(\u_phase.clk_chain[0] ),
    .X(\u_phase.clk_chain[1] )
  );
  sky130_fd_sc_hd__and3_1 \u_phase.u_cmp  (
    .A(\u_phase.clk_chain[0] ),
    .B(\u_phase.clk_chain[3] ),
    .C(dec),
    .X(cmp_clk)
  );
  (* hdlname = "u_phase u_gclk" *)
  sky130_fd_sc_hd__and2_1 \u_phase.u_gclk  (
    .A(clk),
    .B(en_i),
    .X(\u_phase.clk_chain[0] )
  );
  sky130_fd_sc_hd__nand2_1 _184_ (
    .A(\u_search.pending ),
    .B(result),
    .Y(_156_)
  );
endmodule
