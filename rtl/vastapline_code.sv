// vastapline_code: frequency-code row of the vastapline DCO macro.
//
// Turns the binary frequency code into the 70 bank lines of the analog top
// (circuits/vastapline.spice):
//   c[k] = NOT coarse[k]   c high = coarse bit k's capacitors ON (lower frequency)
//   f[j] = (j < fine)      f high = fine unit j OFF (higher frequency); 63 unary units
//
// The binary fine code is decoded to its thermometer BEFORE the register, and all
// 70 lines (7 coarse, 63 fine) are flip-flops of their own, loaded on the same
// rising edge of the 100 MHz reference clock (the sequencer's clock). No bank line
// is a decode of several flops, so none can glitch between edges: a change of the
// code changes exactly the lines it names, once, at the edge after it. (Registering
// the binary code and decoding after the register would let the flops' unequal
// clock-to-output delays walk the thermometer through 0 or 63 units on a major
// transition such as 31 -> 32: a 15-25 MHz excursion for a 0.3 MHz step.)
//
// The code is synchronous to clk: it must meet the register's setup and hold
// against the edge that loads it. Every line follows the code one edge later.
//
// Reset (rst_n low, asynchronous, active low): the mid code, coarse 64 / fine 32
// (c = 7'b0111111, f[31:0] high, f[62:32] low). Mid code rather than all
// capacitors on because the oscillator then wakes at the centre of its band
// (about 10.3 GHz at tt), the code the wake bench (benches/wake.sp) measures and
// the least distance from any target for the loop that takes over the code.
// Start-up needs no particular code: its margin is shown with all coarse
// capacitors on, the worst case (benches/startup.sp).

`timescale 1ns / 1ps

module vastapline_code (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  coarse,
    input  logic [5:0]  fine,
    output logic [6:0]  c,
    output logic [62:0] f
);

  localparam logic [6:0] RESET_COARSE = 7'd64;
  localparam logic [5:0] RESET_FINE   = 6'd32;

  // Reset lines: c = 7'b0111111; f[j] = (j < 32), the thermometer 2^32 - 1.
  localparam logic [6:0]  RESET_C = ~RESET_COARSE;
  localparam logic [62:0] RESET_F = 63'((64'd1 << RESET_FINE) - 64'd1);

  logic [6:0]  c_nx;
  logic [62:0] f_nx;

  // Decode first: the register's D inputs are already the bank lines.
  assign c_nx = ~coarse;
  for (genvar j = 0; j < 63; j++) begin : g_therm
    assign f_nx[j] = (6'(j) < fine);
  end

  // All 70 lines on one edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c <= RESET_C;
      f <= RESET_F;
    end else begin
      c <= c_nx;
      f <= f_nx;
    end
  end

endmodule
