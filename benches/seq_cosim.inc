* seq_cosim: the sequencer (rtl/vastapline_seq.sv) inside an analog deck, run by Icarus
* Verilog through ngspice's d_cosim code model (simulation "ivlng").
*
* Build first, from the project's root: make cosim  (writes build/cosim/vastapline_seq.vvp
* from tb/vastapline_seq_cosim.sv, the sequencer behind din = {det, en, rst_n, clk} and
* dout = {bias_en, core_en, buf_en, det_en, ready, fail}; d_cosim maps each node list
* onto its vector most significant bit first).
*
* Use in a deck (signoff substitutes $ROOT with the project's root inside this included file
* too, and links the .vvp into the run's folder):
*   .include $ROOT/benches/seq_cosim.inc
*   Xseq clk rst_n en det bias_en core_en buf_en det_en ready fail vdd vss seq_cosim
* - clk: the 100 MHz reference through a real source impedance with real edges (for
*   example PULSE(0 {vdd} 0 100p 100p 4.9n 10n) behind 50 ohm); rising edges step the
*   state. en and rst_n change between clock edges (en is synchronous to clk); det is
*   the detector's output, asynchronous.
* - Start with rst_n low (d_cosim holds every input at 0 until its bridge reports, so the
*   sequencer starts in reset); holding it low over the first rising clock edge as well
*   resets the flip-flops through their clock too.
* - vss must be the deck's ground (node 0): the bridges read and drive node voltages.
* - The outputs are full-swing logic from kit buffers on vdd/vss; load them with what
*   they drive (the macro's enable inputs).
* - One seq_cosim per deck: a second d_cosim instance of ivlng crashed ngspice 45
*   (segmentation fault) in a private run.
* - A missing .vvp leaves the outputs low (ngspice warns "Unable to open input file" and
*   runs on), so a deck must measure the enables and fail when they never rise.
* Timing: tb/cosim_check.sp (signoff sim at tt, slow and fast) shows each enable and ready
* 0.37-0.48 ns after its clock edge: receiver, 150 ps clock-to-output, bridge edge and
* output buffer.
*
* Inside: each input passes through a kit buffer (its gate is the real load on the
* driving net, and it squares a slow edge), then an adc_bridge at vdd/2; the
* sequencer's registered outputs leave through dac_bridges with 100 ps edges (not the
* 1 ns default) into kit buffers, so the analog enables are driven by real transistors.
.subckt seq_cosim clk rst_n en det bias_en core_en buf_en det_en ready fail vdd vss
* input receivers: sg13g2_buf_1 (ports X A VDD VSS), one gate load per input net
Xiclk clk_b clk vdd vss sg13g2_buf_1
Xirst rst_n_b rst_n vdd vss sg13g2_buf_1
Xien en_b en vdd vss sg13g2_buf_1
Xidet det_b det vdd vss sg13g2_buf_1
* logic levels at vdd/2 (in_low = in_high: no undefined band, so no X reaches Icarus);
* 1 ps: the receivers' own delay is simulated, the bridge adds none to speak of
Ain [clk_b rst_n_b en_b det_b] [dclk drst_n den ddet] seq_cosim_in
.model seq_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* the sequencer: din = {det, en, rst_n, clk}, dout = {bias_en, core_en, buf_en, det_en,
* ready, fail}; delay 150 ps stands for a kit flip-flop's clock-to-output time
Aseq [ddet den drst_n dclk] [dbias_en dcore_en dbuf_en ddet_en dready dfail] seq_cosim_vvp
.model seq_cosim_vvp d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/cosim/vastapline_seq.vvp"]
* to analog: 0 / vdd with 100 ps edges, into the output buffers' gates
Aout [dbias_en dcore_en dbuf_en ddet_en dready dfail] [bias_en_l core_en_l buf_en_l det_en_l ready_l fail_l] seq_cosim_out
.model seq_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
* output drivers: sg13g2_buf_1 on vdd/vss
Xobias bias_en bias_en_l vdd vss sg13g2_buf_1
Xocore core_en core_en_l vdd vss sg13g2_buf_1
Xobuf buf_en buf_en_l vdd vss sg13g2_buf_1
Xodet det_en det_en_l vdd vss sg13g2_buf_1
Xordy ready ready_l vdd vss sg13g2_buf_1
Xofail fail fail_l vdd vss sg13g2_buf_1
.ends seq_cosim
