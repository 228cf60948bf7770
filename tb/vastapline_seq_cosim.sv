// vastapline_seq_cosim: vastapline_seq behind one input and one output vector,
// for ngspice's d_cosim code model (Icarus through ivlng). Bench logic, not
// product logic.
//
// d_cosim maps its instance's node lists onto the vectors most significant bit
// first: in a deck, the input list [det en rst_n clk] gives din = {det, en,
// rst_n, clk} and the output list [bias_en core_en buf_en det_en ready fail]
// takes dout = {bias_en, core_en, buf_en, det_en, ready, fail}.
// d_cosim holds every input at 0 until its bridge first reports a value, so the
// sequencer starts in reset (rst_n = 0).
//
// The time unit sets d_cosim's step: with 1 ps, input events land within 1 ps of
// the analog time that the bridges report.

`timescale 1ps / 1ps

module vastapline_seq_cosim (
    input  wire [3:0] din,    // {det, en, rst_n, clk}
    output wire [5:0] dout    // {bias_en, core_en, buf_en, det_en, ready, fail}
);

  vastapline_seq u_seq (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .en     (din[2]),
      .det    (din[3]),
      .bias_en(dout[5]),
      .core_en(dout[4]),
      .buf_en (dout[3]),
      .det_en (dout[2]),
      .ready  (dout[1]),
      .fail   (dout[0]));

endmodule
