// Peak detector: the held value follows the tank's peak through the divider
// and follower, a straight line through the two simulated peaks.
`timescale 1ns/1ps

module detector
  import model_params::*;
(
  input  real  peak_v,
  input  logic s_a,
  input  logic s_b,
  output real  ca,
  output real  cb
);

  function automatic real held(real peak);
    return held_low + (held_high - held_low) * (peak - v_low) / (v_high - v_low);
  endfunction

  // Each sample holds when its switch opens
  always @(negedge s_a) ca = held(peak_v);
  always @(negedge s_b) cb = held(peak_v);

  initial begin
    ca = 0.0;
    cb = 0.0;
  end

endmodule
