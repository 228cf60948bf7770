// vastapline_logic: the macro's logic as one hard block, the wake-up sequencer
// (vastapline_seq) beside the frequency-code row (vastapline_code), on the same
// 100 MHz reference clock and asynchronous active-low reset. It adds no logic of
// its own: it is the top that the OpenROAD flow (flow/) places and routes.

`timescale 1ns / 1ps

module vastapline_logic (
    input  logic        clk,
    input  logic        rst_n,
    // sequencer
    input  logic        en,
    input  logic        det,
    output logic        bias_en,
    output logic        core_en,
    output logic        buf_en,
    output logic        det_en,
    output logic        ready,
    output logic        fail,
    // frequency code
    input  logic [6:0]  coarse,
    input  logic [5:0]  fine,
    output logic [6:0]  c,
    output logic [62:0] f
);

  vastapline_seq u_seq (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .det    (det),
      .bias_en(bias_en),
      .core_en(core_en),
      .buf_en (buf_en),
      .det_en (det_en),
      .ready  (ready),
      .fail   (fail));

  vastapline_code u_code (
      .clk   (clk),
      .rst_n (rst_n),
      .coarse(coarse),
      .fine  (fine),
      .c     (c),
      .f     (f));

endmodule
