// Search logic against an ideal comparator: a parabolic swing with its peak
// between two codes, so that every bit, bit 0 too, is decided by a strobe.
`timescale 1ns/1ps

module search_tb;

  logic clk = 1'b0, pd = 1'b1, por_n = 1'b0, result = 1'b0;
  logic [5:0] code;
  logic en, sa, sb, dec, park, hold, done;
  real peak, held_a, held_b;
  int misses = 0, runs = 0;

  tuner_search dut (.*);

  always #1000 clk = ~clk;

  function automatic real swing(input int value);
    return 4.0 - 0.01 * (value - peak) * (value - peak);
  endfunction

  // Samples close on the edge that ends their cycle; the strobe result
  // follows 40 ns after the edge that ends a B cycle.
  always @(posedge clk) begin
    if (sa) held_a = swing(code);
    if (sb) held_b = swing(code);
    #1;
    if (dec) #40 result = (held_a >= held_b);
  end

  initial begin
    #3000 por_n = 1'b1;
    for (int tenth = 80; tenth <= 580; tenth += 7) begin
      peak = tenth / 10.0;
      #4000 pd = 1'b0;
      wait (done);
      #10;
      runs++;
      if (code != $rtoi(peak + 0.5)) begin
        misses++;
        $display("peak %0.1f: final code %0d", peak, code);
      end
      #3000 pd = 1'b1;
      #10;
      if (code != $rtoi(peak + 0.5) || done) begin
        misses++;
        $display("peak %0.1f: code %0d not held in power-down", peak, code);
      end
    end
    $display("%0d passed, %0d failed", runs - misses, misses);
    $finish;
  end

endmodule
