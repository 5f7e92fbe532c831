// Model part of the tune bench. With the parameters of the bench's corner it
// runs one burst at the bench's offset, for comparison with the transistor
// burst, and the fine sweep of offsets from 0 to 12 pF with the comparator's
// offset at plus and minus its bound, each against the model's own best code.
`timescale 1ns/1ps

module tune_model_tb;
  import model_params::*;

  localparam real PERIOD_NS = 2000.0;
  localparam int SWEEP_STEPS = 121;

  // POR_N starts unknown, so that driving it low is an edge for the reset
  logic       clk = 1'b0, pd = 1'b1, por_n;
  real        c_offset_f = 0.0, offset_extra = 0.0;
  logic [5:0] code;
  logic       done;
  real        peak_v;

  tuner_model u_model (.clk, .pd, .por_n, .c_offset_f, .offset_extra, .code, .done, .peak_v);

  always #(PERIOD_NS / 2) clk = ~clk;

  tank_probe u_probe ();

  // One burst from PD release; returns the final code, or -1 without DONE
  task automatic burst(input real c_offset, input real extra, output int final_code);
    c_offset_f = c_offset;
    offset_extra = extra;
    pd = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD_NS / 4) pd = 1'b0;
    fork : wait_done
      begin
        @(posedge done);
        final_code = code;
        disable wait_done;
      end
      begin
        repeat (30) @(posedge clk);
        final_code = -1;
        disable wait_done;
      end
    join
    #(PERIOD_NS / 4) pd = 1'b1;
  endtask

  initial begin
    string path;
    real c_offset, bound, peak;
    int worst;
    int final_code, best;
    if (!$value$plusargs("params=%s", path) || !$value$plusargs("coffset=%f", c_offset)
        || !$value$plusargs("bound=%f", bound)) begin
      $display("tune_model_tb: give +params=FILE +coffset=FARAD +bound=VOLT");
      $fatal(1);
    end
    load(path);
    por_n = 1'b0;
    #(PERIOD_NS / 3) por_n = 1'b1;

    burst(c_offset, 0.0, final_code);
    if (final_code < 0) begin
      $display("tune_model_tb: no DONE at the bench's offset");
      $fatal(1);
    end
    u_probe.best_code(c_offset, best);
    u_probe.tuned_peak(final_code, c_offset, peak);
    $display("model_final_code = %0d", final_code);
    $display("model_best_code = %0d", best);
    $display("model_tuned_swing_v = %.6f", peak);
    for (int c = 0; c < CODES; c++) begin
      u_probe.tuned_peak(c, c_offset, peak);
      $display("curve %0d %.6f", c, peak);
    end

    // Fine sweep: 0 to 12 pF in 0.1 pF steps, offset at minus and plus its bound
    worst = 0;
    for (int step = 0; step < SWEEP_STEPS; step++) begin
      c_offset = step * 0.1e-12;
      u_probe.best_code(c_offset, best);
      for (int side = -1; side <= 1; side += 2) begin
        burst(c_offset, side * bound, final_code);
        if (final_code < 0) begin
          $display("tune_model_tb: no DONE at %.1f pF", c_offset * 1e12);
          $fatal(1);
        end
        $display("sweep %.1f pF offset %+.2f mV final %0d best %0d", c_offset * 1e12, side * bound * 1e3,
                 final_code, best);
        if ((final_code > best ? final_code - best : best - final_code) > worst)
          worst = final_code > best ? final_code - best : best - final_code;
      end
    end
    $display("model_sweep_code_error_lsb = %0d", int'(worst));
    $finish;
  end

endmodule
