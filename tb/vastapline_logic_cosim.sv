// vastapline_logic_cosim: the macro's logic (rtl/vastapline_logic.sv: the
// wake-up sequencer and the frequency-code row) behind one input vector and
// four output vectors, for ngspice's d_cosim code model (Icarus through ivlng).
// Bench logic, not product logic: it only renames bits.
//
// ngspice's Icarus shim (ivlng) passes each port's value as one 32-bit word, so
// no port may be wider than that: with the 76 outputs in one port the shim's
// output loop never ended (ngspice hung at the first time step). The outputs are
// therefore four ports of at most 21 bits. ivlng takes the ports in the order of
// their declaration, inputs and outputs apart, and d_cosim maps its node lists
// onto them most significant bit first, so benches/logic_cosim.inc connects
//   input  list (17)  = din                          = {fine[5:0], coarse[6:0], det, en, rst_n, clk}
//   output list (76)  = {dout_sc, dout_f2, dout_f1, dout_f0}
//                     = {bias_en, core_en, buf_en, det_en, ready, fail, c[6:0], f[62:0]}
// (the node lists are the same as with one 76-bit output). Verilator's port
// reordering, the reason for one vector a side, does not arise with Icarus.
// d_cosim holds every input at 0 until its bridge first reports a value, so the
// logic starts in reset (rst_n = 0): the sequencer in OFF with every output low,
// the code row at its reset code (coarse 64 / fine 32).
//
// The time unit sets d_cosim's step: with 1 ps, input events land within 1 ps of
// the analog time that the bridges report.

`timescale 1ps / 1ps

module vastapline_logic_cosim (
    input  wire [16:0] din,      // {fine[5:0], coarse[6:0], det, en, rst_n, clk}
    output wire [12:0] dout_sc,  // {bias_en, core_en, buf_en, det_en, ready, fail, c[6:0]}
    output wire [20:0] dout_f2,  // f[62:42]
    output wire [20:0] dout_f1,  // f[41:21]
    output wire [20:0] dout_f0   // f[20:0]
);

  wire [62:0] f;

  vastapline_logic u_logic (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .en     (din[2]),
      .det    (din[3]),
      .bias_en(dout_sc[12]),
      .core_en(dout_sc[11]),
      .buf_en (dout_sc[10]),
      .det_en (dout_sc[9]),
      .ready  (dout_sc[8]),
      .fail   (dout_sc[7]),
      .coarse (din[10:4]),
      .fine   (din[16:11]),
      .c      (dout_sc[6:0]),
      .f      (f));

  assign dout_f2 = f[62:42];
  assign dout_f1 = f[41:21];
  assign dout_f0 = f[20:0];

endmodule
