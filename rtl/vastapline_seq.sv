// vastapline_seq: wake-up sequencer of the vastapline DCO macro.
//
// One state step per rising edge of the 100 MHz reference clock:
//   OFF -> BIAS -> CORE -> BUF -> DET -> WAIT -> READY     (FAIL from WAIT)
// Every output is a flip-flop of its own, loaded from the next state, so no
// output is a decode of several flops and none can glitch between edges.
//   BIAS  raises bias_en (bias block and tank regulator)
//   CORE  adds   core_en
//   BUF   adds   buf_en
//   DET   adds   det_en
//   WAIT  keeps all four enables and waits for an accepted det
//   READY keeps all four enables, ready high
//   FAIL  keeps all four enables, ready low, fail high until en falls
// en is synchronous to clk: en low moves every state to OFF at the next edge
// (all outputs low). rst_n is an asynchronous active-low reset to OFF with all
// outputs low.
//
// det comes from the amplitude detector, asynchronous to clk: two flip-flops
// (det_m, det_s) synchronise it.
//
// Acceptance rule for det (a detector output stuck high, or high at enable,
// must never give ready):
//   A "sample" is the value of det that det_m captures at an edge. Only the
//   samples taken at the edge at which det_en rises and at later edges count.
//   det is accepted at an edge when the sample now in det_s is high and an
//   earlier counted sample was low. The sample in det_s is two edges old, so
//   the counted samples are exactly those that det_s holds while the state is
//   WAIT (WAIT starts one edge after det_en rises). seen_low records a low one.
//   The detector clamps det low while det_en is low, so a working detector's
//   first counted sample (taken at the det_en edge, before det_en has reached
//   it) is low; a stuck-high det is high at that sample and at every later one,
//   and never gives ready. A false fire that starts after the det_en edge
//   looks like a real one to this rule; the detector's clamp of its hold node
//   is what rules that case out.
//
// Wake-up timeline (worst phase: en rises just after edge 0; edge k at k x 10 ns):
//   edge 1  (10 ns) BIAS   bias_en
//   edge 2  (20 ns) CORE   + core_en
//   edge 3  (30 ns) BUF    + buf_en
//   edge 4  (40 ns) DET    + det_en; det_m samples det (clamped low): first counted sample
//   edge 5  (50 ns) WAIT   det_m samples det, high if det rose by ~45 ns;
//                          det_s gets the edge-4 sample (low)
//   edge 6  (60 ns) WAIT   det_s (edge-4 sample, low) sets seen_low;
//                          det_s gets the edge-5 sample (high)
//   edge 7  (70 ns) READY  det_s high with seen_low: ready
//   det rising between edges 5 and 6 (late) gives ready at edge 8 (80 ns); in
//   general det first sampled high at edge j (j >= 5) gives ready at edge j + 2.
//   fail: WAIT entered at edge 5; with no accepted det by the 32nd edge in WAIT
//   (edge 37, 370 ns) the state moves to FAIL. An acceptance at that same edge
//   wins.

`timescale 1ns / 1ps

module vastapline_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic det,
    output logic bias_en,
    output logic core_en,
    output logic buf_en,
    output logic det_en,
    output logic ready,
    output logic fail
);

  typedef enum logic [2:0] {
    S_OFF   = 3'd0,
    S_BIAS  = 3'd1,
    S_CORE  = 3'd2,
    S_BUF   = 3'd3,
    S_DET   = 3'd4,
    S_WAIT  = 3'd5,
    S_READY = 3'd6,
    S_FAIL  = 3'd7
  } state_t;

  // Edges spent in WAIT before FAIL.
  localparam int unsigned WAIT_CYCLES = 32;

  state_t     state, state_nx;
  logic       det_m, det_s;             // two-flop synchroniser of det
  logic       seen_low, seen_low_nx;    // a counted det sample was low
  logic [4:0] wait_cnt, wait_cnt_nx;    // edges spent in WAIT, 0..31

  // Synchroniser: free-running, so it always holds the last two samples.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det_m <= 1'b0;
      det_s <= 1'b0;
    end else begin
      det_m <= det;
      det_s <= det_m;
    end
  end

  // Next state.
  always_comb begin
    state_nx    = state;
    seen_low_nx = seen_low;
    wait_cnt_nx = wait_cnt;
    if (!en) begin
      state_nx    = S_OFF;
      seen_low_nx = 1'b0;
      wait_cnt_nx = '0;
    end else begin
      case (state)
        S_OFF:  state_nx = S_BIAS;
        S_BIAS: state_nx = S_CORE;
        S_CORE: state_nx = S_BUF;
        S_BUF:  state_nx = S_DET;
        S_DET: begin
          // det_s still holds a sample from before det_en: clear, count from WAIT on.
          state_nx    = S_WAIT;
          seen_low_nx = 1'b0;
          wait_cnt_nx = '0;
        end
        S_WAIT: begin
          if (det_s && seen_low) begin
            state_nx = S_READY;
          end else if (wait_cnt == 5'(WAIT_CYCLES - 1)) begin
            state_nx = S_FAIL;
          end else begin
            wait_cnt_nx = wait_cnt + 5'd1;
            if (!det_s) seen_low_nx = 1'b1;
          end
        end
        S_READY: state_nx = S_READY;
        S_FAIL:  state_nx = S_FAIL;
        default: state_nx = S_OFF;
      endcase
    end
  end

  // State and registered outputs, each output loaded from the next state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_OFF;
      seen_low <= 1'b0;
      wait_cnt <= '0;
      bias_en  <= 1'b0;
      core_en  <= 1'b0;
      buf_en   <= 1'b0;
      det_en   <= 1'b0;
      ready    <= 1'b0;
      fail     <= 1'b0;
    end else begin
      state    <= state_nx;
      seen_low <= seen_low_nx;
      wait_cnt <= wait_cnt_nx;
      bias_en  <= (state_nx != S_OFF);
      core_en  <= (state_nx != S_OFF) && (state_nx != S_BIAS);
      buf_en   <= (state_nx != S_OFF) && (state_nx != S_BIAS) && (state_nx != S_CORE);
      det_en   <= (state_nx == S_DET) || (state_nx == S_WAIT) ||
                  (state_nx == S_READY) || (state_nx == S_FAIL);
      ready    <= (state_nx == S_READY);
      fail     <= (state_nx == S_FAIL);
    end
  end

endmodule
