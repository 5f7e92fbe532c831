// StrongARM comparator: on the strobe it keeps the bit when CA - CB is not
// below its decision offset, and reports READY after its decision time.
`timescale 1ns/1ps

module comparator
  import model_params::*;
(
  input  real  ca,
  input  real  cb,
  input  real  offset_extra,
  input  logic strobe,
  output logic result,
  output logic ready
);

  initial begin
    result = 1'b0;
    ready = 1'b0;
  end

  always @(posedge strobe) begin
    #(ready_delay_ns);
    if (strobe) begin
      result = ca - cb >= cmp_offset + offset_extra;
      ready = 1'b1;
    end
  end

  always @(negedge strobe) ready = 1'b0;

endmodule
