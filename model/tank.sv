// Tank: differential peak at the coil terminals. The reader loop and coil are
// a Thevenin source (Voc, Zth); the bank and the rest of the front end load
// it with Y = G + jwC. The front end's large-signal admittance depends on the
// peak itself, so the steady peak is solved by a few fixed-point steps, and
// the peak moves towards it with the envelope's time constant 2Q/w.
`timescale 1ns/1ps

module tank
  import model_params::*;
(
  input  logic [5:0] code,
  input  real  c_bank_f,
  input  real  g_bank_s,
  input  real  c_offset_f,
  input  logic loaded,
  output real  peak_v
);

  localparam int STEPS = 8;
  localparam real TICK_NS = 50.0;
  localparam real SETTLED_V = 1e-5;

  real steady_v = 0.0, tau_ns = 1.0;

  // Front end's admittance, linear in the peak between the two simulated peaks
  function automatic real between(real low, real high, real v);
    return low + (high - low) * (v - v_low) / (v_high - v_low);
  endfunction

  function automatic real peak_of(real bank_c, real bank_g, real offset_c, logic rect_feeds);
    real v, g, c, y_re, y_im, d_re, d_im;
    v = v_high;
    for (int i = 0; i < STEPS; i++) begin
      g = bank_g + (rect_feeds ? between(g_load_low, g_load_high, v) : between(g_hold_low, g_hold_high, v));
      c = bank_c + offset_c + (rect_feeds ? between(c_load_low, c_load_high, v) : between(c_hold_low, c_hold_high, v));
      y_re = g;
      y_im = OMEGA * c;
      // |Voc| / |1 + Zth Y|
      d_re = 1.0 + zth_re * y_re - zth_im * y_im;
      d_im = zth_re * y_im + zth_im * y_re;
      v = $sqrt((voc_re * voc_re + voc_im * voc_im) / (d_re * d_re + d_im * d_im));
    end
    return v;
  endfunction

  // Loaded Q: the tank's capacitive susceptance over all of its conductance
  function automatic real envelope_ns(real bank_c, real bank_g, real offset_c, real v);
    real c, g;
    c = bank_c + offset_c + between(c_hold_low, c_hold_high, v);
    g = bank_g + between(g_hold_low, g_hold_high, v) + zth_re / (zth_re * zth_re + zth_im * zth_im);
    return 2.0 * c / g * 1e9;
  endfunction

  // The envelope is stepped only while it moves, and the parameters are read
  // at time 0, so nothing moves before the power-on reset sets the code.
  logic changed = 1'b0;
  initial peak_v = 0.0;

  always @(c_bank_f, g_bank_s, c_offset_f, loaded) changed = 1'b1;

  always begin
    wait (changed);
    do begin
      #(TICK_NS);
      if (changed && !$isunknown(loaded) && !$isunknown(code)) begin
        steady_v = peak_of(c_bank_f, g_bank_s, c_offset_f, loaded);
        tau_ns = envelope_ns(c_bank_f, g_bank_s, c_offset_f, steady_v);
      end
      changed = 1'b0;
      peak_v = steady_v + (peak_v - steady_v) * $exp(-TICK_NS / tau_ns);
    end while ($abs(steady_v - peak_v) > SETTLED_V || changed);
  end

endmodule
