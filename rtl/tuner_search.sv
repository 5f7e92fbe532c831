// Successive-approximation search for the tank's capacitor bank. After PD is
// released we apply the last final code for a warm-up of WARMUP cycles, then
// decide one bit every two cycles, MSB first: the trial code is sampled onto CA,
// the trial code minus one onto CB, and the comparator keeps the bit when CA is
// not below CB. The comparator is strobed on the edge that ends each B cycle, so
// its result reaches the code combinationally and is registered one cycle later.
// The decision flag DEC is registered on the falling edge before each decision
// edge, so the phase cells time the strobe from the clock alone. The last result
// is written on the falling edge after the twelfth search edge, and DONE rises
// with it.
`timescale 1ns/1ps

module tuner_search #(
  parameter int WARMUP = 10
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       por_n,
  input  logic       result,
  output logic [5:0] code,
  output logic       en,
  output logic       sa,
  output logic       sb,
  output logic       dec,
  output logic       park,
  output logic       hold,
  output logic       done
);

  typedef enum logic [1:0] {IDLE, WARM, SEARCH, LAST} state_t;

  localparam logic [5:0] POR_CODE = 6'b100000;

  logic       rst_n;
  logic [1:0] sync_q;
  state_t     state_q;
  logic [3:0] count_q;
  logic [5:0] decided_q;
  logic [5:0] final_q;
  logic       done_q;
  logic       dec_q;

  // PD clears the burst at once; only its release is synchronised
  assign rst_n = por_n & ~pd;

  logic [2:0] bit_index;
  logic       b_cycle;
  logic [5:0] base;
  logic [5:0] trial;

  assign bit_index = 3'd5 - 3'(count_q[3:1]);
  assign b_cycle   = count_q[0];

  // Pending decision of the bit above comes straight from the comparator
  logic pending;
  assign pending = state_q == SEARCH && !b_cycle && count_q != 4'd0;
  assign base = decided_q | (6'(pending & result) << (bit_index + 3'd1));

  assign trial = base | (6'd1 << bit_index);

  always_comb begin
    if (pd || done_q || state_q == IDLE || state_q == WARM)
      code = final_q;
    else if (state_q == LAST)
      code = decided_q | 6'(result);
    else if (b_cycle)
      code = base | ((6'd1 << bit_index) - 6'd1);
    else
      code = trial;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_q    <= 2'b00;
      state_q   <= IDLE;
      count_q   <= 4'd0;
      decided_q <= 6'd0;
    end else begin
      sync_q <= {sync_q[0], 1'b1};
      case (state_q)
        IDLE: begin
          if (sync_q[1]) begin
            state_q <= WARM;
            count_q <= 4'd0;
          end
        end
        WARM: begin
          if (count_q == 4'(WARMUP - 1)) begin
            state_q   <= SEARCH;
            count_q   <= 4'd0;
            decided_q <= 6'd0;
          end else begin
            count_q <= count_q + 4'd1;
          end
        end
        SEARCH: begin
          if (!b_cycle && count_q != 4'd0)
            decided_q[bit_index + 3'd1] <= result;
          if (count_q == 4'd11)
            state_q <= LAST;
          else
            count_q <= count_q + 4'd1;
        end
        LAST: ;
      endcase
    end
  end

  // Final write half a cycle after the last strobe
  always_ff @(negedge clk or negedge por_n) begin
    if (!por_n)
      final_q <= POR_CODE;
    else if (!pd && state_q == LAST && !done_q)
      final_q <= code;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      done_q <= 1'b0;
    else if (state_q == LAST)
      done_q <= 1'b1;
  end

  // High from the falling edge in each B cycle through the decision edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      dec_q <= 1'b0;
    else
      dec_q <= state_q == SEARCH && b_cycle;
  end

  assign en   = rst_n & ~done_q;
  assign park = ~rst_n | done_q | state_q == IDLE;
  assign sa   = ~park & (state_q == WARM || (state_q == SEARCH && !b_cycle));
  assign sb   = ~park & state_q == SEARCH & b_cycle;
  assign dec  = dec_q;
  assign hold = ~park & (state_q == SEARCH || state_q == LAST);
  assign done = done_q & ~pd;

endmodule
