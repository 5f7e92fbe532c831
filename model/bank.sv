// Bank: admittance of the extracted array and its driver at each code.
`timescale 1ns/1ps

module bank
  import model_params::*;
(
  input  logic [5:0] code,
  output real        c_f,
  output real        g_s
);

  assign c_f = c_bank[code];
  assign g_s = g_bank[code];

endmodule
