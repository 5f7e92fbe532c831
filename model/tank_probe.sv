// A bank and tank of their own for benches: the steady tuned peak, rectifier
// feeding, at any code and offset, and the code that gives the largest.
`timescale 1ns/1ps

module tank_probe
  import model_params::*;
();

  logic [5:0] code = '0;
  real        c_f, g_s, peak_v;

  bank u_bank (.code, .c_f, .g_s);
  tank u_tank (.code, .c_bank_f(c_f), .g_bank_s(g_s), .c_offset_f(0.0), .loaded(1'b1), .peak_v);

  task automatic tuned_peak(input int at_code, input real c_offset, output real peak);
    code = 6'(at_code);
    #1 peak = u_tank.peak_of(c_f, g_s, c_offset, 1'b1);
  endtask

  task automatic best_code(input real c_offset, output int best);
    real peak, best_peak;
    best = 0;
    best_peak = 0.0;
    for (int c = 0; c < CODES; c++) begin
      tuned_peak(c, c_offset, peak);
      if (peak > best_peak) begin
        best = c;
        best_peak = peak;
      end
    end
  endtask

endmodule
