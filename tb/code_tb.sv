// code_tb: self-checking Icarus bench of vastapline_code (iverilog -g2012).
//
// 100 MHz clock (rising edges at 5 ns + k x 10 ns). The code (coarse, fine) and
// rst_n change 1 ns after a rising edge (the code is synchronous to clk).
// The bench's own model of the 70 bank lines, lines = {c[6:0], f[62:0]}:
//   c[k] = NOT coarse[k];  f[j] = 1 when j < fine;  reset: coarse 64 / fine 32.
//
// Checks (each miss adds one to `failures`):
//   value   every applied code: 0.5 ns before the next edge the lines still
//           hold the previous code's lines, and 1 ns after that edge the new
//           code's lines (one edge later, never earlier).
//   sample  the lines sampled against the lines due at that time (the code
//           captured at the last edge, or the reset code): every 10 ps over the
//           first ns after each edge and every 250 ps to the next edge in the
//           reset phases and across every fine code change, every 1 ns
//           elsewhere (the edge check sees every change in every phase); a
//           cycle with any wrong sample counts once.
//   edge    every change of any line (an event monitor, so it also sees a
//           zero-width glitch) must fall exactly on a rising clock edge, or at
//           the assertion of the asynchronous reset.
//   named   at a change, no line may differ from its value before the edge
//           unless the code change names it (its expected value changed).
// Phases: reset test; all 128 x 64 codes in turn; every fine change a -> b
// (64 x 64, 31 -> 32, 32 -> 31, 0 <-> 63 among them) at coarse 0 and 127
// (every coarse line high, then every one low); every coarse change a -> b
// (128 x 128) with the fine code stepping 31 <-> 32 at the same edge; random code changes (fixed seed); asynchronous
// reset in mid-run.
// Each line that is X or Z at a falling clock edge after reset was first
// asserted adds one to `unknown_outputs`. The figures are printed only at the
// bench's end, followed by the line "code_tb: end" that tb/run_logic.sh requires.

`timescale 1ns / 1ps

module code_tb;

  localparam real TCLK = 10.0;
  localparam int  MAX_MSG = 20;      // failure messages printed per kind

  logic        clk = 1'b0;
  logic        rst_n;                // unknown until the bench asserts it (power-on reset)
  logic [6:0]  coarse = 7'd0;
  logic [5:0]  fine = 6'd0;
  logic [6:0]  c;
  logic [62:0] f;
  wire  [69:0] lines = {c, f};

  int fail_value = 0, fail_sample = 0, fail_edge = 0, fail_named = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int changes = 0;
  bit mon_on = 1'b0;                 // monitors run from the first reset on

  vastapline_code dut (
      .clk(clk), .rst_n(rst_n), .coarse(coarse), .fine(fine), .c(c), .f(f));

  always #(TCLK / 2) clk = ~clk;

  // ---- the bench's model ----
  // The thermometer as 2^fine - 1: its fine lowest bits high.
  function automatic logic [69:0] model(input logic [6:0] cc, input logic [5:0] ff);
    logic [63:0] t;
    t = (64'd1 << ff) - 64'd1;
    return {~cc, t[62:0]};
  endfunction

  localparam logic [6:0] RST_COARSE = 7'd64;
  localparam logic [5:0] RST_FINE = 6'd32;
  // The reset lines written out: c = 0111111, f[31:0] high, f[62:32] low.
  localparam logic [69:0] RST_LINES = {7'b0111111, {31{1'b0}}, {32{1'b1}}};

  // ---- lines due now: tracked at each edge and at the reset ----
  logic [69:0] due;             // what the lines must hold now
  logic [69:0] pre_edge;        // the lines just before the last change point
  realtime     t_change = -1.0; // time of the last edge or reset assertion

  always @(posedge clk or negedge rst_n) begin
    pre_edge = lines;           // active region: the register has not updated yet
    t_change = $realtime;
    if (rst_n !== 1'b1) due = RST_LINES;
    else due = model(coarse, fine);
  end

  // ---- edge and named checks: every change of any line ----
  always @(lines) begin
    if (mon_on) begin
      changes++;
      if ($realtime != t_change) begin
        fail_edge++;
        if (fail_edge <= MAX_MSG)
          $display("FAIL %0.3f ns edge: lines changed between edges (last edge %0.3f ns), now c=%b f=%b",
                   $realtime, t_change, c, f);
      end
      if (((lines ^ pre_edge) & ~(due ^ pre_edge)) != 70'd0) begin
        fail_named++;
        if (fail_named <= MAX_MSG)
          $display("FAIL %0.3f ns named: lines not named by the code change moved: %b",
                   $realtime, (lines ^ pre_edge) & ~(due ^ pre_edge));
      end
    end
  end

  // ---- sample check ----
  // fine_sampling 1: 10 ps steps over the first ns after an edge, then 250 ps
  // to the next edge; 0: 1 ns steps. Samples lie 5 ps off the times at which
  // the bench changes its inputs.
  bit fine_sampling = 1'b1;
  initial begin : sampler
    bit bad;
    forever begin
      @(posedge clk);
      bad = 1'b0;
      #0.005;
      if (fine_sampling) begin
        for (int i = 0; i < 100; i++) begin   // edge + 5 ps ... edge + 995 ps
          if (mon_on && lines !== due) bad = 1'b1;
          #0.01;
        end
        for (int i = 0; i < 35; i++) begin    // edge + 1.255 ns ... edge + 9.755 ns
          #0.25;
          if (mon_on && lines !== due) bad = 1'b1;
        end
      end else begin
        for (int i = 0; i < 10; i++) begin    // edge + 5 ps, 1.005 ns ... 9.005 ns
          if (mon_on && lines !== due) bad = 1'b1;
          if (i < 9) #1.0;
        end
      end
      if (bad) begin
        fail_sample++;
        if (fail_sample <= MAX_MSG)
          $display("FAIL %0.3f ns sample: lines off their due value in the cycle after the edge at %0.3f ns",
                   $realtime, t_change);
      end
    end
  end

  // ---- reset test: every line 0 or 1 on every cycle from the first reset on ----
  always @(negedge clk) begin
    if (mon_on) begin
      if ($isunknown(lines))
        for (int i = 0; i < 70; i++) begin
          if ($isunknown(lines[i])) unknown_outputs++;
        end
    end
  end

  // ---- helpers ----
  logic [6:0] cur_c;      // code whose lines the register holds
  logic [5:0] cur_f;

  task automatic check(input logic [69:0] exp, input int phase, input string when);
    checks++;
    if (lines !== exp) begin
      fail_value++;
      if (fail_value <= MAX_MSG)
        $display("FAIL %0.3f ns value (phase %0d, %s; code %0d/%0d -> %0d/%0d): c=%b f=%b, expected c=%b f=%b",
                 $realtime, phase, when, cur_c, cur_f, coarse, fine, c, f, exp[69:63], exp[62:0]);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
  endtask

  // Applies a code 1 ns after an edge; checks the old lines 0.5 ns before the
  // next edge and the new ones 1 ns after it.
  task automatic apply(input logic [6:0] cc, input logic [5:0] ff, input int phase);
    coarse = cc;
    fine = ff;
    #(TCLK - 1.5);
    check(model(cur_c, cur_f), phase, "before the edge");
    next_edge();
    cur_c = cc;
    cur_f = ff;
    check(model(cc, ff), phase, "after the edge");
  endtask

  integer seed = 20240611;     // fixed seed of $random
  int fine_changes = 0, coarse_changes = 0;

  initial begin
    $display("code_tb: start");

    // 1. Reset test: rst_n low from 0.5 ns with the code changing; the lines are
    //    the mid code at once and through every edge in reset.
    coarse = 7'd5;
    fine = 6'd17;
    #0.5 rst_n = 1'b0;        // x -> 0: the asynchronous reset acts at once
    #0.5 mon_on = 1'b1;
    cur_c = RST_COARSE;
    cur_f = RST_FINE;
    check(RST_LINES, 1, "reset asserted, before any clock edge");
    check(model(RST_COARSE, RST_FINE), 1, "reset code is coarse 64 / fine 32");
    for (int k = 0; k < 4; k++) begin
      coarse = 7'(k * 37 + 3);
      fine = 6'(k * 21 + 1);
      next_edge();
      check(RST_LINES, 1, "reset held, code changing");
    end
    coarse = 7'd100;
    fine = 6'd3;
    #1 rst_n = 1'b1;          // released mid-cycle (2 ns after the edge)
    #7.5;
    check(RST_LINES, 1, "reset released, before the next edge");
    next_edge();
    cur_c = 7'd100;
    cur_f = 6'd3;
    check(model(7'd100, 6'd3), 1, "first edge after reset release");

    // 2. Every code in turn (fine innermost: every fine step +1, and 63 -> 0
    //    with a coarse step).
    fine_sampling = 1'b0;
    for (int a = 0; a < 128; a++)
      for (int b = 0; b < 64; b++)
        apply(7'(a), 6'(b), 2);

    // 3. Every fine change a -> b at coarse 0 and 127, sampled every 10 ps.
    fine_sampling = 1'b1;
    for (int k = 0; k < 2; k++) begin
      logic [6:0] cc;
      cc = (k == 0) ? 7'd0 : 7'd127;
      for (int a = 0; a < 64; a++)
        for (int b = 0; b < 64; b++) begin
          apply(cc, 6'(a), 3);
          apply(cc, 6'(b), 3);
          fine_changes++;
        end
    end
    fine_sampling = 1'b0;

    // 4. Every coarse change a -> b, with the fine code stepping 31 -> 32 or
    //    32 -> 31 at the same edge.
    for (int a = 0; a < 128; a++)
      for (int b = 0; b < 128; b++) begin
        apply(7'(a), 6'd31, 4);
        apply(7'(b), 6'd32, 4);
        coarse_changes++;
      end

    // 5. Random code changes, fixed seed.
    for (int i = 0; i < 4000; i++) begin
      logic [31:0] r;
      r = $random(seed);
      apply(r[6:0], r[12:7], 5);
    end

    fine_sampling = 1'b1;
    // 6. Asynchronous reset in mid-run: mid code at once, held over an edge with
    //    the code changing, then the code again one edge after release.
    apply(7'd3, 6'd62, 6);
    #2 rst_n = 1'b0;          // 3 ns after the edge
    #0.5;
    cur_c = RST_COARSE;
    cur_f = RST_FINE;
    check(RST_LINES, 6, "async reset asserted mid-cycle");
    coarse = 7'd90;
    fine = 6'd1;
    next_edge();
    check(RST_LINES, 6, "async reset held over an edge");
    #2 rst_n = 1'b1;
    #6.5;
    check(RST_LINES, 6, "reset released, before the next edge");
    next_edge();
    cur_c = 7'd90;
    cur_f = 6'd1;
    check(model(7'd90, 6'd1), 6, "first edge after reset release");
    apply(7'd127, 6'd63, 6);
    apply(7'd0, 6'd0, 6);
    next_edge();              // one more cycle for the monitors

    $display("code_tb: %0d value checks, %0d line-change events, %0d fine changes a -> b, %0d coarse changes a -> b",
             checks, changes, fine_changes, coarse_changes);
    $display("code_tb: misses value %0d, sample %0d, edge %0d, named %0d",
             fail_value, fail_sample, fail_edge, fail_named);
    $display("failures = %0d", fail_value + fail_sample + fail_edge + fail_named);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("code_tb: end");
    $finish;
  end

  // Watchdog: a bench that hangs never prints its figures.
  initial begin
    #2000000;
    $display("code_tb: watchdog, bench did not reach its end");
    $fatal(1, "code_tb watchdog");
  end

endmodule
