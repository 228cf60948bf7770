* logic_cosim: the macro's logic (rtl/vastapline_logic.sv: the wake-up sequencer
* rtl/vastapline_seq.sv and the frequency-code row rtl/vastapline_code.sv) inside an analog deck,
* run by Icarus Verilog through ngspice's d_cosim code model (simulation "ivlng").
*
* Build first, from the project's root: make cosim  (writes build/cosim/vastapline_logic.vvp from
* tb/vastapline_logic_cosim.sv, the logic behind din = {fine[5:0], coarse[6:0], det, en, rst_n,
* clk} and the outputs {bias_en, core_en, buf_en, det_en, ready, fail, c[6:0], f[62:0]}, the
* latter as four ports of at most 21 bits, since ngspice's Icarus shim holds each port in one
* 32-bit word; d_cosim maps each node list onto the ports most significant bit first).
*
* Use in a deck (signoff substitutes $ROOT with the project's root inside this included file
* too, and links the .vvp into the run's folder):
*   .include $ROOT/benches/logic_cosim.inc
*   Xlogic clk rst_n en det coarse0 .. coarse6 fine0 .. fine5
*   + bias_en core_en buf_en det_en ready fail c0 .. c6 f0 .. f62 vdd vss logic_cosim
* - clk: the 100 MHz reference through a real source impedance with real edges (for
*   example PULSE(0 {vdd} 0 100p 100p 4.9n 10n) behind 50 ohm); rising edges step the
*   sequencer and load the code row. en and rst_n change between clock edges (en is
*   synchronous to clk); det is the detector's output, asynchronous.
* - coarse0..6, fine0..5: the binary frequency code, synchronous to clk: change it between
*   clock edges, and the bank lines follow at the next rising edge (c[k] = NOT coarse[k],
*   f[j] = (j < fine), rtl/vastapline_code.sv).
* - Start with rst_n low (d_cosim holds every input at 0 until its bridge reports, so the
*   logic starts in reset): the sequencer in OFF, the code row at its reset code, coarse 64 /
*   fine 32. Release rst_n before the first rising clock edge that is to load a code.
* - At the operating point (before the first time step) d_cosim drives every output 0, so
*   every enable and every bank line starts low (coarse 127 / fine 0); the reset code reaches
*   the lines ~0.3 ns into the transient (150 ps delay, 100 ps edge, the inverter).
* - vss must be the deck's ground (node 0): the bridges read and drive node voltages.
* - The outputs are full-swing logic from kit cells on vdd/vss; load them with what they
*   drive (the macro's enable inputs and bank lines).
* - One logic_cosim per deck: a second d_cosim instance of ivlng crashed ngspice 45
*   (segmentation fault) in a private run, so the sequencer and the code row share this one.
* - A missing .vvp leaves every output low (ngspice warns "Unable to open input file" and
*   runs on), so a deck must measure the enables and the lines and fail when they never move.
* Timing: tb/cosim_check.sp (signoff sim at tt, slow and fast) shows each enable and ready
* 0.35-0.44 ns after its clock edge, and each bank line it times (loaded by its driver alone)
* 0.32-0.38 ns: receiver, 150 ps clock-to-output, bridge edge, output inverter.
*
* Inside:
* - clk, rst_n, en and det each pass through a kit buffer (its gate is the real load on the
*   driving net, and it squares a slow edge), then an adc_bridge at vdd/2.
* - The 13 code inputs go straight into adc_bridges, with no receiver: in the product the
*   code comes from on-chip logic (the loop's digital filter) that meets the code row's
*   flip-flops directly, so no pad or level receiver stands between them.
* - Each of the logic's registered outputs is inverted (an XSPICE inverter of 1 ps, standing
*   for the flip-flop's inverted output Q_N) and leaves through a dac_bridge with 100 ps edges
*   (not the 1 ns default), and each of the 76 nets (6 enables, 70 bank lines) is driven by
*   its own kit inverter (sg13g2_inv_1) on vdd/vss from it, as a register row's Q_N drives a
*   line through an output cell. sg13g2_inv_1 and not sg13g2_buf_1: its one stage is buf_1's
*   output stage (0.74u / 1.12u at 0.13u), so a line sees the same drive, at 2 MOS devices
*   against 4. Every MOS device is evaluated at every Newton iteration of every deck that
*   carries this file, at ~4 us each whatever its size: in the agree deck at tt (the macro's
*   ~310 MOS devices, this file's receivers and six enable inverters) the 70 line inverters
*   took an iteration from 1.36 to 1.92 ms (private runs, 0-20 ns); buf_1 would add twice that.
*   The enables' inverters (not buffers) save 12 more devices.
.subckt logic_cosim clk rst_n en det coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 bias_en core_en buf_en det_en ready fail c0 c1 c2 c3 c4 c5
+ c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 vdd vss
* input receivers: sg13g2_buf_1 (ports X A VDD VSS), one gate load per input net
Xiclk clk_b clk vdd vss sg13g2_buf_1
Xirstn rst_n_b rst_n vdd vss sg13g2_buf_1
Xien en_b en vdd vss sg13g2_buf_1
Xidet det_b det vdd vss sg13g2_buf_1
* logic levels at vdd/2 (in_low = in_high: no undefined band, so no X reaches Icarus);
* 1 ps: the receivers' own delay is simulated, the bridge adds none to speak of
Ain [clk_b rst_n_b en_b det_b] [dclk drst_n den ddet] logic_cosim_in
* the code inputs, from on-chip logic in the product: no receiver (see above)
Acode [fine5 fine4 fine3 fine2 fine1 fine0 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1
+ coarse0]
+ [dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2
+ dcoarse1 dcoarse0] logic_cosim_in
.model logic_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* the logic: din = {fine[5:0], coarse[6:0], det, en, rst_n, clk}, outputs {bias_en, core_en,
* buf_en, det_en, ready, fail, c[6:0], f[62:0]}; delay 150 ps stands for a kit flip-flop's
* clock-to-output time
Alogic [dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dcoarse6 dcoarse5 dcoarse4 dcoarse3 dcoarse2
+ dcoarse1 dcoarse0 ddet den drst_n dclk]
+ [dbias_en dcore_en dbuf_en ddet_en dready dfail dc6 dc5 dc4 dc3 dc2 dc1 dc0 df62 df61 df60
+ df59 df58 df57 df56 df55 df54 df53 df52 df51 df50 df49 df48 df47 df46 df45 df44 df43 df42 df41
+ df40 df39 df38 df37 df36 df35 df34 df33 df32 df31 df30 df29 df28 df27 df26 df25 df24 df23 df22
+ df21 df20 df19 df18 df17 df16 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2
+ df1 df0] logic_cosim_vvp
.model logic_cosim_vvp d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/cosim/vastapline_logic.vvp"]
* each register's inverted output Q_N: an XSPICE inverter of 1 ps on each output (dac_bridge's
* t_rise and t_fall apply only with out_high above out_low: with the levels swapped in the
* bridge instead, its outputs stepped in under 1 ps and the enables kicked 0.1-0.7 V below vss)
Aqnbiasen dbias_en dbias_en_n logic_cosim_qn
Aqncoreen dcore_en dcore_en_n logic_cosim_qn
Aqnbufen dbuf_en dbuf_en_n logic_cosim_qn
Aqndeten ddet_en ddet_en_n logic_cosim_qn
Aqnready dready dready_n logic_cosim_qn
Aqnfail dfail dfail_n logic_cosim_qn
Aqnc6 dc6 dc6_n logic_cosim_qn
Aqnc5 dc5 dc5_n logic_cosim_qn
Aqnc4 dc4 dc4_n logic_cosim_qn
Aqnc3 dc3 dc3_n logic_cosim_qn
Aqnc2 dc2 dc2_n logic_cosim_qn
Aqnc1 dc1 dc1_n logic_cosim_qn
Aqnc0 dc0 dc0_n logic_cosim_qn
Aqnf62 df62 df62_n logic_cosim_qn
Aqnf61 df61 df61_n logic_cosim_qn
Aqnf60 df60 df60_n logic_cosim_qn
Aqnf59 df59 df59_n logic_cosim_qn
Aqnf58 df58 df58_n logic_cosim_qn
Aqnf57 df57 df57_n logic_cosim_qn
Aqnf56 df56 df56_n logic_cosim_qn
Aqnf55 df55 df55_n logic_cosim_qn
Aqnf54 df54 df54_n logic_cosim_qn
Aqnf53 df53 df53_n logic_cosim_qn
Aqnf52 df52 df52_n logic_cosim_qn
Aqnf51 df51 df51_n logic_cosim_qn
Aqnf50 df50 df50_n logic_cosim_qn
Aqnf49 df49 df49_n logic_cosim_qn
Aqnf48 df48 df48_n logic_cosim_qn
Aqnf47 df47 df47_n logic_cosim_qn
Aqnf46 df46 df46_n logic_cosim_qn
Aqnf45 df45 df45_n logic_cosim_qn
Aqnf44 df44 df44_n logic_cosim_qn
Aqnf43 df43 df43_n logic_cosim_qn
Aqnf42 df42 df42_n logic_cosim_qn
Aqnf41 df41 df41_n logic_cosim_qn
Aqnf40 df40 df40_n logic_cosim_qn
Aqnf39 df39 df39_n logic_cosim_qn
Aqnf38 df38 df38_n logic_cosim_qn
Aqnf37 df37 df37_n logic_cosim_qn
Aqnf36 df36 df36_n logic_cosim_qn
Aqnf35 df35 df35_n logic_cosim_qn
Aqnf34 df34 df34_n logic_cosim_qn
Aqnf33 df33 df33_n logic_cosim_qn
Aqnf32 df32 df32_n logic_cosim_qn
Aqnf31 df31 df31_n logic_cosim_qn
Aqnf30 df30 df30_n logic_cosim_qn
Aqnf29 df29 df29_n logic_cosim_qn
Aqnf28 df28 df28_n logic_cosim_qn
Aqnf27 df27 df27_n logic_cosim_qn
Aqnf26 df26 df26_n logic_cosim_qn
Aqnf25 df25 df25_n logic_cosim_qn
Aqnf24 df24 df24_n logic_cosim_qn
Aqnf23 df23 df23_n logic_cosim_qn
Aqnf22 df22 df22_n logic_cosim_qn
Aqnf21 df21 df21_n logic_cosim_qn
Aqnf20 df20 df20_n logic_cosim_qn
Aqnf19 df19 df19_n logic_cosim_qn
Aqnf18 df18 df18_n logic_cosim_qn
Aqnf17 df17 df17_n logic_cosim_qn
Aqnf16 df16 df16_n logic_cosim_qn
Aqnf15 df15 df15_n logic_cosim_qn
Aqnf14 df14 df14_n logic_cosim_qn
Aqnf13 df13 df13_n logic_cosim_qn
Aqnf12 df12 df12_n logic_cosim_qn
Aqnf11 df11 df11_n logic_cosim_qn
Aqnf10 df10 df10_n logic_cosim_qn
Aqnf9 df9 df9_n logic_cosim_qn
Aqnf8 df8 df8_n logic_cosim_qn
Aqnf7 df7 df7_n logic_cosim_qn
Aqnf6 df6 df6_n logic_cosim_qn
Aqnf5 df5 df5_n logic_cosim_qn
Aqnf4 df4 df4_n logic_cosim_qn
Aqnf3 df3 df3_n logic_cosim_qn
Aqnf2 df2 df2_n logic_cosim_qn
Aqnf1 df1 df1_n logic_cosim_qn
Aqnf0 df0 df0_n logic_cosim_qn
.model logic_cosim_qn d_inverter rise_delay=1p fall_delay=1p
* to analog: 0 / vdd with 100 ps edges (not the 1 ns default), into the output inverters' gates
Aout [dbias_en_n dcore_en_n dbuf_en_n ddet_en_n dready_n dfail_n dc6_n dc5_n dc4_n dc3_n dc2_n
+ dc1_n dc0_n df62_n df61_n df60_n df59_n df58_n df57_n df56_n df55_n df54_n df53_n df52_n
+ df51_n df50_n df49_n df48_n df47_n df46_n df45_n df44_n df43_n df42_n df41_n df40_n df39_n
+ df38_n df37_n df36_n df35_n df34_n df33_n df32_n df31_n df30_n df29_n df28_n df27_n df26_n
+ df25_n df24_n df23_n df22_n df21_n df20_n df19_n df18_n df17_n df16_n df15_n df14_n df13_n
+ df12_n df11_n df10_n df9_n df8_n df7_n df6_n df5_n df4_n df3_n df2_n df1_n df0_n]
+ [bias_en_qn core_en_qn buf_en_qn det_en_qn ready_qn fail_qn c6_qn c5_qn c4_qn c3_qn c2_qn
+ c1_qn c0_qn f62_qn f61_qn f60_qn f59_qn f58_qn f57_qn f56_qn f55_qn f54_qn f53_qn f52_qn
+ f51_qn f50_qn f49_qn f48_qn f47_qn f46_qn f45_qn f44_qn f43_qn f42_qn f41_qn f40_qn f39_qn
+ f38_qn f37_qn f36_qn f35_qn f34_qn f33_qn f32_qn f31_qn f30_qn f29_qn f28_qn f27_qn f26_qn
+ f25_qn f24_qn f23_qn f22_qn f21_qn f20_qn f19_qn f18_qn f17_qn f16_qn f15_qn f14_qn f13_qn
+ f12_qn f11_qn f10_qn f9_qn f8_qn f7_qn f6_qn f5_qn f4_qn f3_qn f2_qn f1_qn f0_qn] logic_cosim_out
.model logic_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
* output drivers: sg13g2_inv_1 (ports Y A VDD VSS) on vdd/vss, one for each net
Xobiasen bias_en bias_en_qn vdd vss sg13g2_inv_1
Xocoreen core_en core_en_qn vdd vss sg13g2_inv_1
Xobufen buf_en buf_en_qn vdd vss sg13g2_inv_1
Xodeten det_en det_en_qn vdd vss sg13g2_inv_1
Xoready ready ready_qn vdd vss sg13g2_inv_1
Xofail fail fail_qn vdd vss sg13g2_inv_1
Xoc0 c0 c0_qn vdd vss sg13g2_inv_1
Xoc1 c1 c1_qn vdd vss sg13g2_inv_1
Xoc2 c2 c2_qn vdd vss sg13g2_inv_1
Xoc3 c3 c3_qn vdd vss sg13g2_inv_1
Xoc4 c4 c4_qn vdd vss sg13g2_inv_1
Xoc5 c5 c5_qn vdd vss sg13g2_inv_1
Xoc6 c6 c6_qn vdd vss sg13g2_inv_1
Xof0 f0 f0_qn vdd vss sg13g2_inv_1
Xof1 f1 f1_qn vdd vss sg13g2_inv_1
Xof2 f2 f2_qn vdd vss sg13g2_inv_1
Xof3 f3 f3_qn vdd vss sg13g2_inv_1
Xof4 f4 f4_qn vdd vss sg13g2_inv_1
Xof5 f5 f5_qn vdd vss sg13g2_inv_1
Xof6 f6 f6_qn vdd vss sg13g2_inv_1
Xof7 f7 f7_qn vdd vss sg13g2_inv_1
Xof8 f8 f8_qn vdd vss sg13g2_inv_1
Xof9 f9 f9_qn vdd vss sg13g2_inv_1
Xof10 f10 f10_qn vdd vss sg13g2_inv_1
Xof11 f11 f11_qn vdd vss sg13g2_inv_1
Xof12 f12 f12_qn vdd vss sg13g2_inv_1
Xof13 f13 f13_qn vdd vss sg13g2_inv_1
Xof14 f14 f14_qn vdd vss sg13g2_inv_1
Xof15 f15 f15_qn vdd vss sg13g2_inv_1
Xof16 f16 f16_qn vdd vss sg13g2_inv_1
Xof17 f17 f17_qn vdd vss sg13g2_inv_1
Xof18 f18 f18_qn vdd vss sg13g2_inv_1
Xof19 f19 f19_qn vdd vss sg13g2_inv_1
Xof20 f20 f20_qn vdd vss sg13g2_inv_1
Xof21 f21 f21_qn vdd vss sg13g2_inv_1
Xof22 f22 f22_qn vdd vss sg13g2_inv_1
Xof23 f23 f23_qn vdd vss sg13g2_inv_1
Xof24 f24 f24_qn vdd vss sg13g2_inv_1
Xof25 f25 f25_qn vdd vss sg13g2_inv_1
Xof26 f26 f26_qn vdd vss sg13g2_inv_1
Xof27 f27 f27_qn vdd vss sg13g2_inv_1
Xof28 f28 f28_qn vdd vss sg13g2_inv_1
Xof29 f29 f29_qn vdd vss sg13g2_inv_1
Xof30 f30 f30_qn vdd vss sg13g2_inv_1
Xof31 f31 f31_qn vdd vss sg13g2_inv_1
Xof32 f32 f32_qn vdd vss sg13g2_inv_1
Xof33 f33 f33_qn vdd vss sg13g2_inv_1
Xof34 f34 f34_qn vdd vss sg13g2_inv_1
Xof35 f35 f35_qn vdd vss sg13g2_inv_1
Xof36 f36 f36_qn vdd vss sg13g2_inv_1
Xof37 f37 f37_qn vdd vss sg13g2_inv_1
Xof38 f38 f38_qn vdd vss sg13g2_inv_1
Xof39 f39 f39_qn vdd vss sg13g2_inv_1
Xof40 f40 f40_qn vdd vss sg13g2_inv_1
Xof41 f41 f41_qn vdd vss sg13g2_inv_1
Xof42 f42 f42_qn vdd vss sg13g2_inv_1
Xof43 f43 f43_qn vdd vss sg13g2_inv_1
Xof44 f44 f44_qn vdd vss sg13g2_inv_1
Xof45 f45 f45_qn vdd vss sg13g2_inv_1
Xof46 f46 f46_qn vdd vss sg13g2_inv_1
Xof47 f47 f47_qn vdd vss sg13g2_inv_1
Xof48 f48 f48_qn vdd vss sg13g2_inv_1
Xof49 f49 f49_qn vdd vss sg13g2_inv_1
Xof50 f50 f50_qn vdd vss sg13g2_inv_1
Xof51 f51 f51_qn vdd vss sg13g2_inv_1
Xof52 f52 f52_qn vdd vss sg13g2_inv_1
Xof53 f53 f53_qn vdd vss sg13g2_inv_1
Xof54 f54 f54_qn vdd vss sg13g2_inv_1
Xof55 f55 f55_qn vdd vss sg13g2_inv_1
Xof56 f56 f56_qn vdd vss sg13g2_inv_1
Xof57 f57 f57_qn vdd vss sg13g2_inv_1
Xof58 f58 f58_qn vdd vss sg13g2_inv_1
Xof59 f59 f59_qn vdd vss sg13g2_inv_1
Xof60 f60 f60_qn vdd vss sg13g2_inv_1
Xof61 f61 f61_qn vdd vss sg13g2_inv_1
Xof62 f62 f62_qn vdd vss sg13g2_inv_1
.ends logic_cosim
