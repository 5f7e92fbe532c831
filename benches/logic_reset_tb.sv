// Reset test: tuner_logic alone from power-on, one copy with PD high and one
// with PD low, every output checked for x or z after POR_N rises. Each
// unknown output prints a FAIL line; the test ends with "unknown_outputs = N".
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD_NS = 2000.0;
  localparam real READY_NS = 7.0;
  localparam real CARRIER_NS = 1e3 / 13.56;
  // Past DONE of the copy with PD low
  localparam int CYCLES = 40;

  // Every input unknown while the supply ramps. POR_N must then fall: Icarus
  // runs an edge-triggered reset only on an edge, and the silicon's
  // level-sensitive reset has no such need.
  logic clk = 1'bx, por_n = 1'bx;
  logic pd [2] = '{1'bx, 1'bx};
  logic result [2] = '{1'bx, 1'bx};
  logic ready [2] = '{1'bx, 1'bx};
  logic car [2] = '{1'bx, 1'bx};
  wire [5:0] code [2];
  wire en [2], s_a [2], s_b [2], cmp_clk [2], rst [2], rect_hold [2], done [2];
  int unknown = 0, done_seen = 0;

  for (genvar i = 0; i < 2; i++) begin : g_copy
    tuner_logic u_logic (
      .clk, .car(car[i]), .pd(pd[i]), .por_n, .result(result[i]), .ready(ready[i]),
      .code(code[i]), .en(en[i]), .s_a(s_a[i]), .s_b(s_b[i]), .cmp_clk(cmp_clk[i]), .rst(rst[i]),
      .rect_hold(rect_hold[i]), .done(done[i])
    );

    // Stand-in comparator: each strobe answers after READY_NS, the result
    // alternating
    always @(posedge cmp_clk[i]) begin
      #(READY_NS);
      result[i] = ~result[i];
      ready[i] = 1'b1;
    end
    always @(negedge cmp_clk[i]) ready[i] = 1'b0;
  end

  task automatic check(string when);
    for (int i = 0; i < 2; i++) begin
      string names [8] = '{"CODE", "EN", "S_A", "S_B", "CMP_CLK", "RST", "RECT_HOLD", "DONE"};
      logic [5:0] values [8];
      values = '{code[i], 6'(en[i]), 6'(s_a[i]), 6'(s_b[i]), 6'(cmp_clk[i]), 6'(rst[i]), 6'(rect_hold[i]), 6'(done[i])};
      foreach (names[k]) if ($isunknown(values[k])) begin
        unknown++;
        $display("FAIL PD %0s, %0s: %0s is %b", i ? "low" : "high", when, names[k], k ? values[k][0] : values[k]);
      end
    end
  endtask

  initial begin
    #100;
    clk = 1'b0;
    por_n = 1'b0;
    pd = '{1'b1, 1'b0};
    result = '{1'b0, 1'b0};
    ready = '{1'b0, 1'b0};
    car = '{1'b0, 1'b0};
    #(PERIOD_NS / 3) por_n = 1'b1;
    #1 check("1 ns after POR_N");
    #(PERIOD_NS / 4) check("a quarter cycle after POR_N");
    // Every quarter cycle over the burst of the copy with PD low
    for (int n = 1; n <= 4 * CYCLES; n++) begin
      #(PERIOD_NS / 4);
      check($sformatf("%0d quarter cycles later", n));
    end
    // A copy with PD low that never ran its burst would prove little
    if (done_seen == 0) begin
      $display("logic_reset_tb: no DONE from the copy with PD low");
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  always @(posedge done[1]) done_seen++;

  always #(PERIOD_NS / 2) if (clk !== 1'bx) clk = ~clk;

  // The slicer's carrier runs for the copy with PD low; the other's is off
  always #(CARRIER_NS / 2) if (car[1] !== 1'bx) car[1] = ~car[1];

endmodule
