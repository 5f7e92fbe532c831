// Logic bench: tuner_logic inside the real-number model, self-checking.
// Every check that fails prints a FAIL line, and the bench ends with
// "failures = N", which benches/logic_bench.py reads.
`timescale 1ns/1ps

module logic_tb;
  import model_params::*;

  localparam real PERIOD_NS = 2000.0;
  localparam int SWEEP_STEPS = 121;
  // Rising edges from PD release to the search: two synchroniser edges, the
  // edge that leaves idle and ten warm-up cycles
  localparam int WARM_EDGES = 13;
  // Warm-up cycles, each sampling on S_A
  localparam int WARMUP = 10;
  localparam int SEARCH_EDGES = 12;
  localparam int DECISIONS = 6;
  localparam logic [5:0] POR_CODE = 6'b100000;
  // Carrier edges from the end of P's reset to the opening of the switch
  localparam int ACQ_PERIODS = 11;
  // The kit's functional models give each flop a delay of 1 ns and every
  // gate none; this is the margin allowed
  localparam real SLACK_NS = 2.0;
  // A late bit-0 result, still well inside the high half
  localparam real LATE_READY_NS = 40.0;
  localparam int SLEEP_CYCLES = 4;
  localparam real LIMIT_NS = 100e6;

  logic clk = 1'b0, pd = 1'b1, por_n = 1'bx;
  bit   clk_run = 1'b1;
  real  c_offset_f = 0.0, offset_extra = 0.0;
  logic [5:0] code;
  logic done;
  real  peak_v;

  tuner_model u_model (.clk, .pd, .por_n, .c_offset_f, .offset_extra, .code, .done, .peak_v);

  // CLK holds its level while stopped
  always #(PERIOD_NS / 2) if (clk_run) clk = ~clk;

  // Every output of tuner_logic
  wire [12:0] outputs = {code, done, u_model.en, u_model.s_a, u_model.s_b, u_model.cmp_clk, u_model.rst,
                         u_model.rect_hold};

  // The model's best code
  tank_probe u_probe ();

  // Failures

  int    failures = 0;
  string case_name = "power-up";

  function automatic void fail(string what);
    failures++;
    $display("FAIL %s, %.3f us: %s", case_name, $realtime / 1000.0, what);
  endfunction

  // Unknown output at any time after power-up
  bit powered = 1'b0;
  always @(outputs) if (powered && $isunknown(outputs)) fail($sformatf("unknown output %b", outputs));

  // Outputs frozen while asleep
  bit         frozen = 1'b0;
  logic [12:0] frozen_value;
  always @(outputs) if (frozen && outputs !== frozen_value)
    fail($sformatf("output moved while asleep: %b, was %b", outputs, frozen_value));

  task automatic freeze();
    frozen_value = outputs;
    frozen = 1'b1;
  endtask

  // Edge times of the burst, cleared at each release. Icarus passes no queue
  // to a function, so all edges share one queue, tagged by signal and
  // direction.
  localparam int CLK = 0, STROBE = 1, READY = 2, RST = 3, S_A = 4, HOLD = 5, DONE = 6, CAR = 7;
  localparam int STROBE_END = 8, RST_END = 9, S_A_OPEN = 10, S_B_OPEN = 11, HOLD_END = 12;
  realtime seen_at[$];
  int      seen_of[$];

  task automatic note(int what);
    seen_at.push_back($realtime);
    seen_of.push_back(what);
  endtask

  always @(posedge clk) note(CLK);
  always @(posedge u_model.cmp_clk) note(STROBE);
  always @(posedge u_model.ready) note(READY);
  always @(posedge u_model.rst) note(RST);
  always @(posedge u_model.s_a) note(S_A);
  always @(posedge u_model.rect_hold) note(HOLD);
  always @(posedge done) note(DONE);
  always @(posedge u_model.car) note(CAR);
  always @(negedge u_model.cmp_clk) note(STROBE_END);
  always @(negedge u_model.rst) note(RST_END);
  always @(negedge u_model.s_a) note(S_A_OPEN);
  always @(negedge u_model.s_b) note(S_B_OPEN);
  always @(negedge u_model.rect_hold) note(HOLD_END);

  task automatic clear_edges();
    seen_at.delete();
    seen_of.delete();
  endtask

  // The queue is in time order, and every window but the burst's is recent,
  // so each search runs back from the newest edge.
  function automatic int count_in(int what, realtime from, realtime to);
    int n = 0;
    for (int i = seen_at.size() - 1; i >= 0 && seen_at[i] >= from; i--)
      if (seen_of[i] == what && seen_at[i] <= to) n++;
    return n;
  endfunction

  function automatic realtime first_in(int what, realtime from, realtime to);
    realtime first = -1.0;
    for (int i = seen_at.size() - 1; i >= 0 && seen_at[i] >= from; i--)
      if (seen_of[i] == what && seen_at[i] <= to) first = seen_at[i];
    return first;
  endfunction

  function automatic realtime last_in(int what, realtime from, realtime to);
    for (int i = seen_at.size() - 1; i >= 0 && seen_at[i] >= from; i--)
      if (seen_of[i] == what && seen_at[i] <= to) return seen_at[i];
    return -1.0;
  endfunction

  // Knobs of the next burst

  logic [5:0] held_code;            // the bench's own record of the last final code
  int  stop_half = -1;              // half cycle of the search at which the burst is cut
  bit  stop_by_por = 1'b0;          // cut by POR_N low instead of PD high
  int  lost_ready = -1;             // decision whose READY never comes
  bit  dead_comparator = 1'b0;      // no READY and RESULT held, whole burst
  bit  release_by_por = 1'b0;       // the burst starts at POR_N rising, PD already low
  bit  no_carrier = 1'b0;           // no carrier edge, whole burst
  int  flips[2] = '{0, 0};          // bursts whose last RESULT moved from 0 to 1, and from 1 to 0
  int  bursts = 0, worst_lsb = 0;

  function automatic logic [5:0] cycle_code(int cycle, logic [5:0] decided);
    int weight;
    weight = 1 << (5 - cycle / 2);
    return cycle % 2 == 0 ? decided | 6'(weight) : decided | 6'(weight - 1);
  endfunction


  // Hand-over on decision edge index: the strobe on the edge, then the end
  // of the strobe, the next sample switch and P's reset at READY, or at the
  // falling edge without it
  task automatic check_decision(int index, realtime t_edge, realtime t_fall);
    realtime t_ready, t_strobe_end, t_rst, t_s_a, t_close;
    bit no_ready;
    no_ready = dead_comparator || index == lost_ready;
    if (count_in(STROBE, t_edge, t_fall) != 1 || first_in(STROBE, t_edge, t_edge + SLACK_NS) < 0)
      fail($sformatf("decision %0d: %0d strobes, the first %.1f ns after the edge", index,
                     count_in(STROBE, t_edge, t_fall), first_in(STROBE, t_edge, t_fall) - t_edge));
    t_ready = first_in(READY, t_edge, t_fall);
    if (no_ready) begin
      if (t_ready >= 0) fail($sformatf("decision %0d: READY although the comparator gave none", index));
      t_close = t_fall;
    end else begin
      if (t_ready < 0) begin
        fail($sformatf("decision %0d: no READY", index));
        t_close = t_fall;
      end else begin
        t_close = t_ready;
      end
    end
    t_strobe_end = first_in(STROBE_END, t_edge, t_fall + SLACK_NS);
    if (t_strobe_end < 0)
      fail($sformatf("decision %0d: the strobe did not end by the falling edge", index));
    else if (t_strobe_end < t_close || t_strobe_end > t_close + SLACK_NS)
      fail($sformatf("decision %0d: strobe ended %.1f ns after the edge, want %.1f", index, t_strobe_end - t_edge,
                     t_close - t_edge));
    t_rst = first_in(RST, t_edge, t_fall + SLACK_NS);
    t_s_a = first_in(S_A, t_edge, t_fall + SLACK_NS);
    if (t_rst < 0)
      fail($sformatf("decision %0d: no P's reset by the falling edge", index));
    else if (t_rst < t_close || t_rst > t_close + SLACK_NS)
      fail($sformatf("decision %0d: P's reset %.1f ns after the edge, want %.1f", index, t_rst - t_edge, t_close - t_edge));
    else if (count_in(RST_END, t_rst, t_fall) != 0)
      fail($sformatf("decision %0d: P's reset ended before the falling edge", index));
    // No sample follows the last decision
    if (index == DECISIONS - 1) begin
      if (t_s_a >= 0) fail($sformatf("decision %0d: a sample switch closed after the last decision", index));
    end else if (t_s_a < 0) begin
      fail($sformatf("decision %0d: no sample switch closed by the falling edge", index));
    end else if (t_s_a < t_close || t_s_a > t_close + SLACK_NS) begin
      fail($sformatf("decision %0d: sample switch closed %.1f ns after the edge, want %.1f", index, t_s_a - t_edge,
                     t_close - t_edge));
    end else if (count_in(S_A_OPEN, t_s_a, t_fall) != 0) begin
      fail($sformatf("decision %0d: the sample switch opened again before the falling edge", index));
    end
  endtask

  // Acquisition in the low half that ends now: P's reset ends on the first
  // carrier edge after the falling edge, RECT_HOLD rises with it in the
  // search, and the closed sample switch opens ACQ_PERIODS carrier edges
  // later. Gives the number of carrier edges after the first up to the
  // opening, or -1.
  task automatic check_acquisition(input int cycle, input logic rst_after_fall, input realtime t_fall,
                                   output int periods);
    realtime t_now, t_car, t_rst, t_hold, t_open, t_last;
    int open_tag;
    logic closed;
    string what;
    t_now = $realtime;
    periods = -1;
    what = cycle < 0 ? $sformatf("warm-up cycle %0d", cycle + WARMUP) : $sformatf("search cycle %0d", cycle);
    open_tag = cycle < 0 || cycle % 2 == 0 ? S_A_OPEN : S_B_OPEN;
    closed = open_tag == S_A_OPEN ? u_model.s_a : u_model.s_b;
    t_car = first_in(CAR, t_fall, t_now);
    t_rst = first_in(RST_END, t_fall, t_now);
    t_hold = first_in(HOLD, t_fall, t_now);
    t_open = first_in(open_tag, t_fall, t_now);

    // Without a carrier the rising edge ends the sample
    if (no_carrier) begin
      if (t_rst >= 0 || u_model.rst !== 1'b1)
        fail($sformatf("%s: P's reset ended without a carrier edge, RST %b at the end", what, u_model.rst));
      if (t_hold >= 0 || u_model.rect_hold !== 1'b0)
        fail($sformatf("%s: RECT_HOLD rose without a carrier edge", what));
      if (t_open >= 0 || closed !== 1'b1)
        fail($sformatf("%s: the sample switch opened without a carrier edge", what));
      return;
    end
    if (t_car < 0) begin
      fail($sformatf("%s: no carrier edge in the low half", what));
      return;
    end

    if (t_car > t_fall + SLACK_NS && rst_after_fall !== 1'b1)
      fail($sformatf("%s: RST %b after the falling edge, before the first carrier edge", what, rst_after_fall));
    if (count_in(RST_END, t_fall, t_now) != 1 || t_rst < t_car || t_rst > t_car + SLACK_NS
        || count_in(RST, t_fall + SLACK_NS, t_now) != 0 || u_model.rst !== 1'b0)
      fail($sformatf("%s: P's reset ended %0d times, the first %.1f ns after the first carrier edge, RST %b at the end",
                     what, count_in(RST_END, t_fall, t_now), t_rst - t_car, u_model.rst));
    if (cycle >= 0) begin
      if (count_in(HOLD, t_fall, t_now) != 1 || t_hold < t_car || t_hold > t_car + SLACK_NS
          || u_model.rect_hold !== 1'b1)
        fail($sformatf("%s: RECT_HOLD rose %0d times, the first %.1f ns after the first carrier edge, %b at the end",
                       what, count_in(HOLD, t_fall, t_now), t_hold - t_car, u_model.rect_hold));
    end else if (t_hold >= 0 || u_model.rect_hold !== 1'b0) begin
      fail($sformatf("%s: RECT_HOLD in the warm-up", what));
    end

    if (t_open < 0 || count_in(open_tag, t_fall, t_now) != 1 || closed !== 1'b0) begin
      fail($sformatf("%s: the sample switch opened %0d times, %b at the end", what, count_in(open_tag, t_fall, t_now),
                     closed));
      return;
    end
    periods = count_in(CAR, t_fall, t_open) - 1;
    t_last = last_in(CAR, t_fall, t_open);
    if (periods != ACQ_PERIODS || t_open > t_last + SLACK_NS)
      fail($sformatf("%s: the sample switch opened %.1f ns after carrier edge %0d of the acquisition, want edge %0d",
                     what, t_open - t_last, periods, ACQ_PERIODS));
  endtask

  // Checks at a cut: PD high gives the last final code back at once, DONE
  // low and the analog blocks off; POR_N low gives the reset code
  task automatic check_cut(string what);
    logic [5:0] want;
    want = stop_by_por ? POR_CODE : held_code;
    #(SLACK_NS);
    if (code !== want) fail($sformatf("%s: CODE %0d, want %0d", what, code, want));
    if (done !== 1'b0) fail($sformatf("%s: DONE %b", what, done));
    if (u_model.en !== 1'b0 || u_model.s_a !== 1'b0 || u_model.s_b !== 1'b0 || u_model.cmp_clk !== 1'b0
        || u_model.rect_hold !== 1'b0)
      fail($sformatf("%s: EN %b S_A %b S_B %b CMP_CLK %b RECT_HOLD %b", what, u_model.en, u_model.s_a, u_model.s_b,
                     u_model.cmp_clk, u_model.rect_hold));
  endtask

  // One burst from the release, checked at every edge. Returns the final
  // code, or -1 for a burst that was cut or gave no final code.
  task automatic burst(input real c_offset, input bit release_low, input bit check_best, output int final_code);
    logic [5:0] decided, want;
    logic results [DECISIONS];
    logic rst_after_fall;
    realtime t_release, t_edge, t_fall, t_done, t_hold, t_hold_up, t_hold_end;
    int best, cycle, index, edges, periods, periods_a, open_tag;
    final_code = -1;
    decided = '0;
    c_offset_f = c_offset;
    if (release_low) @(negedge clk);
    else @(posedge clk);
    #(PERIOD_NS / 4);
    clear_edges();
    frozen = 1'b0;
    t_release = $realtime;
    if (release_by_por) por_n = 1'b1;
    else pd = 1'b0;
    #(SLACK_NS);
    if (code !== held_code) fail($sformatf("at release: CODE %0d, want the last final code %0d", code, held_code));

    for (int n = 1; n <= WARM_EDGES + SEARCH_EDGES; n++) begin
      cycle = n - WARM_EDGES;
      index = cycle / 2 - 1;
      @(posedge clk);
      t_edge = $realtime;
      if (cycle >= 2 && cycle % 2 == 0 && index == lost_ready) force u_model.u_comparator.ready = 1'b0;
      if (stop_half >= 0 && 2 * cycle == stop_half) begin
        #(PERIOD_NS / 4);
        cut();
        return;
      end
      @(negedge clk);
      t_fall = $realtime;
      #(SLACK_NS);
      rst_after_fall = u_model.rst;
      if (cycle >= 2 && cycle % 2 == 0) begin
        if (index == lost_ready) release u_model.u_comparator.ready;
        results[index] = u_model.result;
        check_decision(index, t_edge, t_fall);
        if (results[index] !== 1'b0 && results[index] !== 1'b1)
          fail($sformatf("decision %0d: RESULT %b", index, results[index]));
        decided[5 - index] = results[index];
      end
      // High halves from the search on: RECT_HOLD never rises there and
      // falls on the edge after each search low half; without a carrier
      // that edge opens the closed sample switch
      t_hold_up = first_in(HOLD, t_edge, t_fall);
      if (cycle >= 0 && t_hold_up >= 0)
        fail($sformatf("edge of search cycle %0d: RECT_HOLD high %.1f ns after the edge, for %.1f ns", cycle,
                       t_hold_up - t_edge, first_in(HOLD_END, t_hold_up, t_fall) - t_hold_up));
      if (cycle >= 1) begin
        t_hold_end = first_in(HOLD_END, t_edge, t_fall);
        if (!no_carrier && (t_hold_end < 0 || t_hold_end > t_edge + SLACK_NS))
          fail($sformatf("edge of search cycle %0d: RECT_HOLD still high %.1f ns after the edge", cycle, SLACK_NS));
        open_tag = cycle % 2 == 1 ? S_A_OPEN : S_B_OPEN;
        if (no_carrier && first_in(open_tag, t_edge, t_edge + SLACK_NS) < 0)
          fail($sformatf("edge of search cycle %0d: the sample switch of the cycle before did not open", cycle));
      end
      if (cycle < 0) begin
        if (code !== held_code) fail($sformatf("warm-up edge %0d: CODE %0d, want %0d", n, code, held_code));
        if (u_model.rect_hold !== 1'b0 || done !== 1'b0)
          fail($sformatf("warm-up edge %0d: RECT_HOLD %b DONE %b", n, u_model.rect_hold, done));
      end else if (cycle < SEARCH_EDGES) begin
        want = cycle_code(cycle, decided);
        if (code !== want) fail($sformatf("search cycle %0d: CODE %0d, the decisions call for %0d", cycle, code, want));
        if (done !== 1'b0) fail($sformatf("search cycle %0d: DONE %b", cycle, done));
      end
      if (stop_half >= 0 && 2 * cycle + 1 == stop_half) begin
        #(PERIOD_NS / 4 - SLACK_NS);
        cut();
        return;
      end
      // Each low half of the warm-up and the search samples, judged just
      // before the next rising edge; A and B of a pair alike
      if (cycle >= -WARMUP && cycle < SEARCH_EDGES) begin
        #(PERIOD_NS / 2 - 2 * SLACK_NS);
        check_acquisition(cycle, rst_after_fall, t_fall, periods);
        if (cycle >= 0 && cycle % 2 == 1 && periods != periods_a)
          fail($sformatf("decision %0d: A sampled over %0d carrier periods, B over %0d", cycle / 2, periods_a,
                         periods));
        periods_a = periods;
      end
    end

    // DONE on the falling edge after the twelfth search edge, counted from
    // the release and, with a carrier, from the first RECT_HOLD; the final
    // code with the last RESULT as bit 0
    t_done = first_in(DONE, t_release, $realtime);
    t_hold = first_in(HOLD, t_release, $realtime);
    if (count_in(DONE, t_release, $realtime) != 1 || t_done < t_fall || t_done > t_fall + SLACK_NS)
      fail($sformatf("DONE rose %0d times, first %.1f ns after the falling edge after the twelfth search edge",
                     count_in(DONE, t_release, $realtime), t_done - t_fall));
    edges = count_in(CLK, t_release, t_done < 0 ? $realtime : t_done);
    if (edges != WARM_EDGES + SEARCH_EDGES) fail($sformatf("%0d rising CLK edges from the release to DONE", edges));
    if (no_carrier) begin
      if (t_hold >= 0) fail("RECT_HOLD rose without a carrier");
    end else if (t_hold < 0) begin
      fail("no RECT_HOLD, so no search");
    end else begin
      edges = count_in(CLK, t_hold, t_done < 0 ? $realtime : t_done);
      if (edges != SEARCH_EDGES) fail($sformatf("%0d rising CLK edges from the search to DONE", edges));
      edges = count_in(CLK, t_release, t_hold);
      if (edges != WARM_EDGES) fail($sformatf("%0d rising CLK edges from the release to the search", edges));
    end
    if (count_in(STROBE, t_release, $realtime) != DECISIONS)
      fail($sformatf("%0d strobes in the burst", count_in(STROBE, t_release, $realtime)));
    if (done !== 1'b1) fail($sformatf("DONE %b after the search", done));
    if (code !== decided) fail($sformatf("final CODE %0d, the decisions call for %0d", code, decided));
    if (code[0] !== results[DECISIONS - 1])
      fail($sformatf("final bit 0 is %b, the last RESULT %b", code[0], results[DECISIONS - 1]));
    if (results[DECISIONS - 1] !== results[DECISIONS - 2]) flips[results[DECISIONS - 2] ? 1 : 0]++;
    final_code = code;
    bursts++;
    if (check_best) begin
      u_probe.best_code(c_offset, best);
      if ((final_code > best ? final_code - best : best - final_code) > worst_lsb)
        worst_lsb = final_code > best ? final_code - best : best - final_code;
      if (final_code > best + 1 || final_code < best - 1)
        fail($sformatf("%.1f pF: final code %0d, the model's best %0d", c_offset * 1e12, final_code, best));
    end

    // Held while DONE, then PD: DONE falls at once, the code stays
    freeze();
    repeat (SLEEP_CYCLES) @(posedge clk);
    #(PERIOD_NS / 4) frozen = 1'b0;
    pd = 1'b1;
    #(SLACK_NS);
    if (done !== 1'b0) fail($sformatf("PD after DONE: DONE %b", done));
    if (code !== decided) fail($sformatf("PD after DONE: CODE %0d, want %0d", code, decided));
    held_code = decided;
    freeze();
  endtask

  // Cut the burst where it stands
  task automatic cut();
    if (stop_by_por) begin
      por_n = 1'b0;
      check_cut($sformatf("POR_N low at search half cycle %0d", stop_half));
      held_code = POR_CODE;
    end else begin
      pd = 1'b1;
      check_cut($sformatf("PD at search half cycle %0d", stop_half));
    end
    freeze();
    repeat (SLEEP_CYCLES) @(posedge clk);
    #(SLACK_NS);
    if (code !== held_code) fail($sformatf("asleep after the cut: CODE %0d, want %0d", code, held_code));
  endtask

  // Asleep for a while; the outputs must not move
  task automatic sleep(int cycles);
    freeze();
    repeat (cycles) @(posedge clk);
  endtask

  task automatic must_finish(input int final_code);
    if (final_code < 0) fail("the burst gave no final code");
  endtask

  initial begin
    string path;
    real ready_ns;
    int final_code;
    if (!$value$plusargs("params=%s", path)) begin
      $display("logic_tb: give +params=FILE");
      $fatal(1);
    end
    load(path);
    ready_ns = ready_delay_ns;

    // Supply ramp: inputs known, POR_N low, then released between edges
    #100 por_n = 1'b0;
    #(PERIOD_NS / 3) por_n = 1'b1;
    powered = 1'b1;
    held_code = POR_CODE;
    #(SLACK_NS);
    if (code !== POR_CODE) fail($sformatf("after power-on reset: CODE %0d", code));
    sleep(2);

    // Fine sweep, comparator offset zero
    case_name = "sweep";
    for (int step = 0; step < SWEEP_STEPS; step++) begin
      burst(step * 0.1e-12, step % 2, 1'b1, final_code);
      must_finish(final_code);
      sleep(2);
    end

    // Bit 0 decided tens of ns after the twelfth edge; the sweep must show the
    // last RESULT moving both ways after that edge
    case_name = "late bit 0";
    ready_delay_ns = LATE_READY_NS;
    flips = '{0, 0};
    for (int step = 0; step < SWEEP_STEPS; step++) begin
      burst(step * 0.1e-12, step % 2, 1'b1, final_code);
      must_finish(final_code);
      sleep(1);
    end
    if (flips[0] == 0 || flips[1] == 0)
      fail($sformatf("the last RESULT moved from 0 to 1 in %0d bursts and from 1 to 0 in %0d", flips[0], flips[1]));
    $display("late bit 0: the last RESULT moved from 0 to 1 in %0d bursts and from 1 to 0 in %0d", flips[0], flips[1]);
    ready_delay_ns = ready_ns;

    // PD rising in each half of each search cycle and before the final
    // write; the next burst starts from the same last final code
    for (int half = 0; half <= 2 * SEARCH_EDGES; half++) begin
      case_name = "PD mid-search";
      burst(0.0, 1'b0, 1'b0, final_code);
      must_finish(final_code);
      sleep(1);
      case_name = $sformatf("PD at search half cycle %0d", half);
      stop_half = half;
      burst(12e-12, half % 2, 1'b0, final_code);
      stop_half = -1;
      sleep(2);
    end
    case_name = "after PD mid-search";
    burst(0.0, 1'b0, 1'b1, final_code);
    must_finish(final_code);

    // CLK stopped low after a burst, and high after a cut
    case_name = "CLK stopped low";
    @(negedge clk);
    #(SLACK_NS) clk_run = 1'b0;
    freeze();
    #(20 * PERIOD_NS);
    clk_run = 1'b1;
    sleep(2);
    burst(5e-12, 1'b0, 1'b1, final_code);
    must_finish(final_code);
    case_name = "CLK stopped high";
    stop_half = 9;
    burst(12e-12, 1'b1, 1'b0, final_code);
    stop_half = -1;
    @(posedge clk);
    #(SLACK_NS) clk_run = 1'b0;
    freeze();
    #(20 * PERIOD_NS);
    clk_run = 1'b1;
    sleep(2);
    burst(12e-12, 1'b0, 1'b1, final_code);
    must_finish(final_code);

    // Supply return in the search, after DONE with PD still low, and asleep;
    // each followed by a burst from the reset code
    for (int i = 0; i < 2; i++) begin
      stop_half = i == 0 ? 9 : 2 * SEARCH_EDGES + 1;
      case_name = $sformatf("POR_N low at search half cycle %0d", stop_half);
      stop_by_por = 1'b1;
      burst(2e-12, 1'b0, 1'b0, final_code);
      stop_by_por = 1'b0;
      stop_half = -1;
      release_by_por = 1'b1;
      burst(2e-12, 1'b0, 1'b1, final_code);
      must_finish(final_code);
      release_by_por = 1'b0;
    end
    case_name = "POR_N low asleep";
    sleep(1);
    frozen = 1'b0;
    #(PERIOD_NS / 3) por_n = 1'b0;
    held_code = POR_CODE;
    #(SLACK_NS);
    if (code !== POR_CODE || done !== 1'b0) fail($sformatf("CODE %0d DONE %b", code, done));
    sleep(3);
    #(PERIOD_NS / 3) por_n = 1'b1;
    sleep(3);
    burst(8e-12, 1'b1, 1'b1, final_code);
    must_finish(final_code);

    // READY lost on each decision in turn: the falling edge takes over
    for (int index = 0; index < DECISIONS; index++) begin
      case_name = $sformatf("no READY on decision %0d", index);
      lost_ready = index;
      burst(5e-12, index % 2, 1'b1, final_code);
      must_finish(final_code);
      lost_ready = -1;
      sleep(1);
    end

    // A comparator that never decides, RESULT held low and held high
    for (int level = 0; level <= 1; level++) begin
      case_name = $sformatf("no decisions, RESULT %0d", level);
      if (level) force u_model.u_comparator.result = 1'b1;
      else force u_model.u_comparator.result = 1'b0;
      force u_model.u_comparator.ready = 1'b0;
      dead_comparator = 1'b1;
      burst(5e-12, 1'b0, 1'b0, final_code);
      must_finish(final_code);
      if (final_code >= 0 && final_code != (level ? 63 : 0))
        fail($sformatf("final code %0d with RESULT held at %0d", final_code, level));
      dead_comparator = 1'b0;
      release u_model.u_comparator.result;
      release u_model.u_comparator.ready;
      case_name = "after no decisions";
      burst(5e-12, 1'b1, 1'b1, final_code);
      must_finish(final_code);
    end

    // No carrier from the slicer, held low and held high. P's reset never
    // ends in a low half and RECT_HOLD never rises, so in silicon both
    // samples hold zero (design review R4-11); the model's detector does not
    // see P's reset, so only the logic is judged here: the rising edge still
    // opens each switch, and DONE comes on the same edge.
    for (int level = 0; level <= 1; level++) begin
      case_name = $sformatf("no carrier, CAR %0d", level);
      if (level) force u_model.car = 1'b1;
      else force u_model.car = 1'b0;
      no_carrier = 1'b1;
      burst(5e-12, level, 1'b0, final_code);
      must_finish(final_code);
      no_carrier = 1'b0;
      release u_model.car;
      case_name = "after no carrier";
      burst(5e-12, 1'b0, 1'b1, final_code);
      must_finish(final_code);
    end

    $display("%0d bursts to DONE, final codes at most %0d LSB from the model's best", bursts, worst_lsb);
    $display("failures = %0d", failures);
    $finish;
  end

  // Only a bench that hangs gets here, and then it prints no count
  initial begin
    #(LIMIT_NS);
    $display("logic_tb: no end after %.0f ms", LIMIT_NS / 1e6);
    $fatal(1);
  end

endmodule
