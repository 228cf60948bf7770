// seq_tb: self-checking Icarus bench of vastapline_seq (iverilog -g2012).
//
// 100 MHz clock (rising edges at 5 ns + k x 10 ns). en and rst_n change 1 ns
// after a rising edge (en is synchronous to clk); outputs are checked 1 ns after
// each rising edge. A wake starts at "edge 0": en rises 1 ns after it, and the
// expected outputs after edge k follow the wake-up timeline in
// rtl/vastapline_seq.sv (bias_en edge 1, core_en 2, buf_en 3, det_en 4, ready
// at edge j + 2 when det is first sampled high at edge j >= 5, fail at edge 37).
//
// det comes from a detector model: a working detector clamps det low while
// det_en (as it arrives, 0.3 ns after the edge) is low and otherwise passes
// det_src; a faulty one (det_forced) drives det_force whatever det_en does.
// det events are given in ns after edge 0 and land off the clock edges.
//
// Every mismatch adds one to `failures`; each output that is X or Z at a
// falling clock edge after reset was first asserted adds one to
// `unknown_outputs`. The figures are printed only at the bench's end, followed
// by the line "seq_tb: end" that tb/Makefile requires.

`timescale 1ns / 1ps

module seq_tb;

  localparam real TCLK  = 10.0;
  localparam int  FAIL_EDGE = 37;   // WAIT entered at edge 5, plus 32 edges
  localparam int  NEVER = 1000;     // an edge no case reaches

  logic clk = 1'b0;
  logic rst_n;               // unknown until the bench asserts it (power-on reset)
  logic en = 1'b0;
  logic det;
  logic bias_en, core_en, buf_en, det_en, ready, fail;

  // Detector model.
  logic det_src = 1'b0;      // a working detector's decision
  logic det_forced = 1'b0;   // 1: a faulty detector, det = det_force
  logic det_force = 1'b0;
  logic det_en_d;
  assign #0.3 det_en_d = det_en;
  assign det = det_forced ? det_force : (det_src & det_en_d);

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit mon_on = 1'b0;         // count unknown outputs from the first reset on

  vastapline_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .det(det),
      .bias_en(bias_en), .core_en(core_en), .buf_en(buf_en),
      .det_en(det_en), .ready(ready), .fail(fail));

  always #(TCLK / 2) clk = ~clk;

  wire [5:0] outs = {bias_en, core_en, buf_en, det_en, ready, fail};

  // Reset test: from the first assertion of rst_n on, every output must be 0 or 1
  // on every cycle of the run.
  always @(negedge clk) begin
    if (mon_on) begin
      for (int i = 0; i < 6; i++) begin
        if ($isunknown(outs[i])) unknown_outputs++;
      end
    end
  end

  // ---- helpers ----
  task automatic check(input string what, input logic [5:0] exp);
    checks++;
    if (outs !== exp) begin
      failures++;
      $display("FAIL %0.1f ns %s: outputs {bias_en core_en buf_en det_en ready fail} are %b, expected %b",
               $realtime, what, outs, exp);
    end
  endtask

  // Expected outputs after edge k of a wake: ready from edge r, fail from edge f.
  function automatic logic [5:0] expect_at(input int k, input int r, input int f);
    logic [5:0] e;
    e = 6'b000000;
    if (k >= 1) e[5] = 1'b1;
    if (k >= 2) e[4] = 1'b1;
    if (k >= 3) e[3] = 1'b1;
    if (k >= 4) e[2] = 1'b1;
    if (k >= r) e[1] = 1'b1;
    else if (k >= f) e[0] = 1'b1;
    return e;
  endfunction

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  // det events of the running case: ns after edge 0, ascending.
  real  ev_t[0:7];
  logic ev_v[0:7];
  int   ev_n = 0;
  int   ev_next = 0;          // next event to apply
  realtime t_edge0;

  task automatic det_clear();
    ev_n = 0;
    ev_next = 0;
    det_src = 1'b0;
    det_forced = 1'b0;
    det_force = 1'b0;
  endtask

  task automatic det_event(input real t, input logic v);
    ev_t[ev_n] = t;
    ev_v[ev_n] = v;
    ev_n++;
  endtask

  // The det player: applies the running case's events, relative to t_edge0, with
  // 50 ps resolution (every event lies at least 0.5 ns from a clock edge).
  initial begin : det_player
    forever begin
      #0.05;
      while (ev_next < ev_n && $realtime >= t_edge0 + ev_t[ev_next]) begin
        if (det_forced) det_force = ev_v[ev_next];
        else det_src = ev_v[ev_next];
        ev_next++;
      end
    end
  end

  task automatic det_start();
    ev_next = 0;
  endtask

  // A wake from OFF: the caller is 1 ns after edge 0 with en low and the det
  // events set. Checks edges 1..n against ready edge r and fail edge f.
  task automatic wake(input string name, input int r, input int f, input int n);
    t_edge0 = $realtime - 1.0;
    det_start();
    en = 1'b1;
    for (int k = 1; k <= n; k++) begin
      next_edge();
      check($sformatf("%s, edge %0d", name, k), expect_at(k, r, f));
    end
  endtask

  // en low now (1 ns after an edge): all outputs low after the next edge and
  // after one more with en low.
  task automatic power_down(input string name);
    en = 1'b0;
    next_edge();
    check($sformatf("%s, first edge with en low", name), 6'b000000);
    det_clear();
    next_edge();
    check($sformatf("%s, second edge with en low", name), 6'b000000);
  endtask

  // Normal wake with det at 45 ns, ready at edge 7, held to edge 10, then en low.
  task automatic clean_wake(input string name);
    det_clear();
    det_event(45.0, 1'b1);
    wake({name, ": re-wake"}, 7, NEVER, 10);
    power_down({name, ": re-wake"});
  endtask

  // ready edge for a working detector whose det rises at t ns after edge 0
  // (t off the edges, t > 40): first sampled high at edge ceil(t/10).
  function automatic int ready_edge(input real t);
    int j;
    j = int'($ceil(t / TCLK));
    if (j < 4) j = 4;       // clamped low until det_en: first high sample at edge 5
    if (j == 4) j = 5;
    return (j + 2 <= FAIL_EDGE) ? j + 2 : NEVER;
  endfunction

  // ---- the cases ----
  // det rise times (ns after edge 0), late ones and both sides of edge 37 included.
  localparam int N_DET = 11;
  real det_times[0:N_DET-1];
  function automatic string st_name(input int s);
    case (s)
      0: return "OFF";
      1: return "BIAS";
      2: return "CORE";
      3: return "BUF";
      4: return "DET";
      5: return "WAIT";
      6: return "READY";
      default: return "FAIL";
    endcase
  endfunction

  initial begin
    int r;
    det_times[0] = 41.0;   det_times[1] = 45.0;   det_times[2] = 49.5;
    det_times[3] = 50.5;   det_times[4] = 52.0;   det_times[5] = 58.0;
    det_times[6] = 75.0;   det_times[7] = 121.0;  det_times[8] = 301.0;
    det_times[9] = 345.0;  det_times[10] = 355.0;
    $display("seq_tb: start");

    // 1. Reset test: rst_n low from 0.5 ns with en high and det toggling; every
    //    output 0 during reset, and (monitor) never unknown from then on.
    en = 1'b1;
    det_forced = 1'b1;
    det_force = 1'b0;
    #0.5 rst_n = 1'b0;        // x -> 0: the asynchronous reset acts at once
    #0.5 mon_on = 1'b1;
    check("reset asserted, before any clock edge", 6'b000000);
    for (int k = 0; k < 4; k++) begin
      det_force = ~det_force;
      next_edge();
      check($sformatf("reset held with en high, edge %0d", k + 1), 6'b000000);
    end
    en = 1'b0;
    det_clear();
    next_edge();
    #2 rst_n = 1'b1;          // released mid-cycle, with en low
    next_edge();
    check("after reset release, en low", 6'b000000);
    next_edge();
    check("after reset release, en low, next edge", 6'b000000);

    // 2. Normal wake, det at 45 ns: ready at edge 7.
    det_clear();
    det_event(45.0, 1'b1);
    wake("normal wake, det 45 ns", 7, NEVER, 14);
    power_down("normal wake");

    // 3. det at other times (late ones included): ready at edge ceil(t/10) + 2,
    //    fail at edge 37 when det is sampled high only after edge 35.
    for (int i = 0; i < N_DET; i++) begin
      r = ready_edge(det_times[i]);
      det_clear();
      det_event(det_times[i], 1'b1);
      wake($sformatf("det at %0.1f ns", det_times[i]), r,
           (r == NEVER) ? FAIL_EDGE : NEVER, 42);
      power_down($sformatf("det at %0.1f ns", det_times[i]));
    end

    // 4. A working detector that would fire before det_en: clamped until det_en,
    //    so the det_en-edge sample is low; ready at edge 7.
    det_clear();
    det_event(25.0, 1'b1);
    wake("det source high before det_en (clamped)", 7, NEVER, 12);
    power_down("det source high before det_en");

    // 5. det never rises: fail after exactly 32 cycles in WAIT (edge 37), with
    //    the enables on and ready low until en falls.
    det_clear();
    wake("det never rises", NEVER, FAIL_EDGE, 45);
    power_down("det never rises");

    // 6. det stuck high from before det_en (and before en): never ready, fail at 37.
    det_clear();
    det_forced = 1'b1;
    det_force = 1'b1;
    next_edge();
    next_edge();
    wake("det stuck high", NEVER, FAIL_EDGE, 45);
    power_down("det stuck high");

    //    A faulty detector that rises at 35 ns, after buf_en and before det_en:
    //    low at the edge-3 sample, high at the edge-4 sample (the first that
    //    counts) and after: never ready.
    det_clear();
    det_forced = 1'b1;
    det_event(35.0, 1'b1);
    wake("det high from 35 ns, before det_en", NEVER, FAIL_EDGE, 42);
    power_down("det high before det_en");
    //    The rule's boundary: a det that rises 0.2 ns after the det_en edge is
    //    low at the edge-4 sample and counts as a real fire (ready at edge 7);
    //    the detector's clamp is what keeps a false fire out of that window.
    det_clear();
    det_forced = 1'b1;
    det_event(40.2, 1'b1);
    wake("det high from 40.2 ns, just after det_en", 7, NEVER, 12);
    power_down("det high just after det_en");

    // 7. Glitching det.
    //  a) high before det_en, low 63-95 ns (samples at edges 7, 8, 9), high again
    //     at 95 ns: accepted only after the low, ready at edge 12.
    det_clear();
    det_forced = 1'b1;
    det_force = 1'b1;
    det_event(63.0, 1'b0);
    det_event(95.0, 1'b1);
    next_edge();
    wake("det high at det_en, low 63-95 ns, high again", 12, NEVER, 16);
    power_down("det high-low-high");
    //  b) high before det_en with a low glitch between edges (62-67 ns): no
    //     sample sees it low, so never ready; fail at 37.
    det_clear();
    det_forced = 1'b1;
    det_force = 1'b1;
    det_event(62.0, 1'b0);
    det_event(67.0, 1'b1);
    next_edge();
    wake("det high at det_en, unsampled low glitch", NEVER, FAIL_EDGE, 42);
    power_down("det unsampled glitch");
    //  c) working detector: high at 45, low 58-75, high again: ready at edge 7,
    //     and ready holds while det drops.
    det_clear();
    det_event(45.0, 1'b1);
    det_event(58.0, 1'b0);
    det_event(75.0, 1'b1);
    wake("det high 45, low 58-75, high", 7, NEVER, 16);
    power_down("det high-low-high after ready");
    //  d) faulty detector, high at det_en then low from 52 ns for good: never ready.
    det_clear();
    det_forced = 1'b1;
    det_force = 1'b1;
    det_event(52.0, 1'b0);
    next_edge();
    wake("det high at det_en then low", NEVER, FAIL_EDGE, 40);
    power_down("det high then low");

    // 8. en low in every state, then a clean wake after two edges with en low
    //    (the READY case at the end re-wakes after a single edge with en low).
    //    State entered at edge: OFF 0, BIAS 1, CORE 2, BUF 3, DET 4, WAIT 5,
    //    READY 7 (det 45 ns), FAIL 37 (no det).
    //  OFF: en held low for several edges.
    det_clear();
    det_event(45.0, 1'b1);
    for (int k = 0; k < 3; k++) begin
      next_edge();
      check("en low in OFF", 6'b000000);
    end
    power_down("en low in OFF");
    clean_wake("en low in OFF");
    for (int s = 1; s < 8; s++) begin
      int drop;
      case (s)
        1: drop = 1;
        2: drop = 2;
        3: drop = 3;
        4: drop = 4;
        5: drop = 5;
        6: drop = 7;
        default: drop = FAIL_EDGE;
      endcase
      det_clear();
      if (s != 7) det_event(45.0, 1'b1);
      wake($sformatf("en low in %s", st_name(s)), (s == 7) ? NEVER : 7,
           (s == 7) ? FAIL_EDGE : NEVER, drop);
      power_down($sformatf("en low in %s", st_name(s)));
      clean_wake($sformatf("en low in %s", st_name(s)));
    end
    //  Later in WAIT (edge 20, no det) and later in READY (edge 12).
    det_clear();
    wake("en low late in WAIT", NEVER, FAIL_EDGE, 20);
    power_down("en low late in WAIT");
    clean_wake("en low late in WAIT");
    det_clear();
    det_event(45.0, 1'b1);
    wake("en low late in READY", 7, NEVER, 12);
    power_down("en low late in READY");
    clean_wake("en low late in READY");
    //  READY with det still high at the power-down: the re-wake after one cycle
    //  must not take the old high samples (det stuck high on the re-wake).
    det_clear();
    det_event(45.0, 1'b1);
    wake("READY, det high at power-down", 7, NEVER, 9);
    en = 1'b0;
    ev_n = 0;                 // det_src stays high; the detector clamps it
    next_edge();
    check("READY, det high at power-down: edge with en low", 6'b000000);
    det_forced = 1'b1;        // now a faulty detector: stuck high
    det_force = 1'b1;
    ev_n = 0;
    wake("re-wake with det stuck high", NEVER, FAIL_EDGE, 40);
    power_down("re-wake with det stuck high");

    // 9. Asynchronous reset in the middle of a run: outputs low at once, and a
    //    clean wake once rst_n is released with en high.
    det_clear();
    det_event(45.0, 1'b1);
    wake("before async reset", 7, NEVER, 9);
    #3 rst_n = 1'b0;
    #0.5;
    check("async reset asserted mid-cycle", 6'b000000);
    next_edge();
    check("async reset held with en high", 6'b000000);
    #2 rst_n = 1'b1;          // released mid-cycle with en high: BIAS at the next edge
    t_edge0 = $realtime - 3.0;
    det_clear();
    det_event(45.0, 1'b1);
    det_start();
    for (int k = 1; k <= 10; k++) begin
      next_edge();
      check($sformatf("wake after async reset, edge %0d", k), expect_at(k, 7, NEVER));
    end
    power_down("after async reset");

    $display("seq_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("seq_tb: end");
    $finish;
  end

  // Watchdog: a bench that hangs never prints its figures.
  initial begin
    #200000;
    $display("seq_tb: watchdog, bench did not reach its end");
    $fatal(1, "seq_tb watchdog");
  end

endmodule
