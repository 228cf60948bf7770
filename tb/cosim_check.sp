cosim_check: the macro's logic through d_cosim (benches/logic_cosim.inc) in an ngspice transient
* Proves the d_cosim build (make cosim), the bridges and the output cells: a 100 MHz clock with rising
* edges at k x 10 ns, rst_n low over edge 0, en rising at 1 ns (just after edge 0), det rising at
* 45 ns, en falling at 85 ns; the frequency code at coarse 85 / fine 63 from the start and at
* coarse 42 / fine 0 from 55 ns (between edges 5 and 6: every one of the 13 code bits, and so every
* one of the 70 bank lines, changes).
* Expected (wake-up timeline of rtl/vastapline_seq.sv): bias_en after edge 1, core_en edge 2,
* buf_en edge 3, det_en edge 4, ready edge 7, all low after edge 9. Expected of the code row
* (rtl/vastapline_code.sv): its reset code coarse 64 / fine 32 until edge 1, coarse 85 / fine 63
* from edge 1, coarse 42 / fine 0 from edge 6. Each time here adds the path's own delay: clock
* receiver, the 150 ps clock-to-output of logic_cosim, the 100 ps bridge edge and the output
* inverter.
* Figures (ns, crossings of vdd/2): bias_en_ns core_en_ns buf_en_ns det_en_ns ready_ns
* off_ns (bias_en falling), ready_off_ns; fail_max_v (fail must stay low); line_f62_ns (f62
* rising at edge 1), line_c0_ns (c0 rising at edge 6), line_f0_ns (f0 falling at edge 6); the code
* read back from the 70 lines, coarse = 127 - sum c[k] 2^k / vdd and fine = sum f[j] / vdd, at
* 8 ns (code_reset_*), 58 ns (code_a_*) and 99 ns (code_b_*); and timeline_ok = 1 when every time
* lies within 0.5 ns after its edge and every code read back lies within 0.1 of its value (else 0).
* At the operating point d_cosim drives every output 0, so the lines start low (coarse 127 /
* fine 0) and take the reset code ~0.3 ns in: the line times are measured after 5 ns and 50 ns.
* Run time: `rusage totalcputime` (ngspice 45 prints nothing for `rusage totaltime`; this one
* prints "Total elapsed time", wall-clock, close to the CPU time of this one-thread run).
* Integration: trapezoidal with reltol=1e-4 (signoff's option); a logic deck has no
* oscillator to damp and kept its steps without gear. Maximum step 20 ps so the bridges
* see each crossing within 20 ps.
.include $ROOT/benches/logic_cosim.inc

Vdd vdd 0 {vdd}
* sources behind 50 ohm with 100 ps edges
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
Rclk clk_s clk 50
Vrst rst_s 0 PULSE(0 {vdd} 5n 100p 100p 1 2)
Rrst rst_s rst_n 50
Ven en_s 0 PULSE(0 {vdd} 1n 100p 100p 84n 200n)
Ren en_s en 50
Vdet det_s 0 PULSE(0 {vdd} 45n 100p 100p 1 2)
Rdet det_s det 50
* code bits: a1 high until 55 ns (bits that are 1 in coarse 85 / fine 63), a0 low until 55 ns
Va1 a1 0 PULSE({vdd} 0 55n 100p 100p 1 2)
Va0 a0 0 PULSE(0 {vdd} 55n 100p 100p 1 2)
Rco0 a1 coarse0 50
Rco1 a0 coarse1 50
Rco2 a1 coarse2 50
Rco3 a0 coarse3 50
Rco4 a1 coarse4 50
Rco5 a0 coarse5 50
Rco6 a1 coarse6 50
Rfi0 a1 fine0 50
Rfi1 a1 fine1 50
Rfi2 a1 fine2 50
Rfi3 a1 fine3 50
Rfi4 a1 fine4 50
Rfi5 a1 fine5 50

Xlogic clk rst_n en det coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 bias_en core_en buf_en det_en ready fail
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 vdd 0 logic_cosim

* loads: a kit inverter and 10 fF of wiring on each sequencer output; the bank lines carry only
* their drivers here (the banks load them in the analog decks)
Xlb bias_en_b bias_en vdd 0 sg13g2_inv_1
Xlc core_en_b core_en vdd 0 sg13g2_inv_1
Xlu buf_en_b buf_en vdd 0 sg13g2_inv_1
Xld det_en_b det_en vdd 0 sg13g2_inv_1
Xlr ready_b ready vdd 0 sg13g2_inv_1
Xlf fail_b fail vdd 0 sg13g2_inv_1
Cwb bias_en 0 10f
Cwc core_en 0 10f
Cwu buf_en 0 10f
Cwd det_en 0 10f
Cwr ready 0 10f
Cwf fail 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(en) v(det) v(bias_en) v(core_en) v(buf_en) v(det_en) v(ready) v(fail)
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
save v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30) v(f31)
save v(f32) v(f33) v(f34) v(f35) v(f36) v(f37) v(f38) v(f39) v(f40) v(f41) v(f42) v(f43) v(f44) v(f45) v(f46) v(f47) v(f48) v(f49) v(f50) v(f51) v(f52) v(f53) v(f54) v(f55) v(f56) v(f57) v(f58) v(f59) v(f60) v(f61) v(f62)
tran 5p 100n 0 20p
* a failed meas keeps an old value: every figure starts at -1 in this plot
let t_bias = -1
let t_core = -1
let t_buf = -1
let t_det = -1
let t_ready = -1
let t_off = -1
let t_ready_off = -1
let v_fail_max = -1
let t_f62 = -1
let t_c0 = -1
let t_f0 = -1
let cc_reset = -1
let fc_reset = -1
let cc_a = -1
let fc_a = -1
let cc_b = -1
let fc_b = -1
let vh = v(vdd)[0] / 2
* the code read back from the lines: c[k] = NOT coarse[k], f[j] = (j < fine)
let ccode = 127 - (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5) + 64 * v(c6)) / v(vdd)
let fcode = (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15) + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23) + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31) + v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39) + v(f40) + v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47) + v(f48) + v(f49) + v(f50) + v(f51) + v(f52) + v(f53) + v(f54) + v(f55) + v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + v(f61) + v(f62)) / v(vdd)
meas tran t_bias when v(bias_en)=$&vh rise=1
meas tran t_core when v(core_en)=$&vh rise=1
meas tran t_buf when v(buf_en)=$&vh rise=1
meas tran t_det when v(det_en)=$&vh rise=1
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_off when v(bias_en)=$&vh fall=1
meas tran t_ready_off when v(ready)=$&vh fall=1
meas tran v_fail_max max v(fail)
meas tran t_f62 when v(f62)=$&vh rise=1 td=5n
meas tran t_c0 when v(c0)=$&vh rise=1 td=50n
meas tran t_f0 when v(f0)=$&vh fall=1 td=50n
meas tran cc_reset find ccode at=8n
meas tran fc_reset find fcode at=8n
meas tran cc_a find ccode at=58n
meas tran fc_a find fcode at=58n
meas tran cc_b find ccode at=99n
meas tran fc_b find fcode at=99n
let bias_en_ns = t_bias * 1e9
let core_en_ns = t_core * 1e9
let buf_en_ns = t_buf * 1e9
let det_en_ns = t_det * 1e9
let ready_ns = t_ready * 1e9
let off_ns = t_off * 1e9
let ready_off_ns = t_ready_off * 1e9
let fail_max_v = v_fail_max
let line_f62_ns = t_f62 * 1e9
let line_c0_ns = t_c0 * 1e9
let line_f0_ns = t_f0 * 1e9
let code_reset_coarse = cc_reset
let code_reset_fine = fc_reset
let code_a_coarse = cc_a
let code_a_fine = fc_a
let code_b_coarse = cc_b
let code_b_fine = fc_b
let ok = 1
if (bias_en_ns < 10) or (bias_en_ns > 10.5)
  let ok = 0
end
if (core_en_ns < 20) or (core_en_ns > 20.5)
  let ok = 0
end
if (buf_en_ns < 30) or (buf_en_ns > 30.5)
  let ok = 0
end
if (det_en_ns < 40) or (det_en_ns > 40.5)
  let ok = 0
end
if (ready_ns < 70) or (ready_ns > 70.5)
  let ok = 0
end
if (off_ns < 90) or (off_ns > 90.5)
  let ok = 0
end
if (ready_off_ns < 90) or (ready_off_ns > 90.5)
  let ok = 0
end
if (fail_max_v < 0) or (fail_max_v > 0.1)
  let ok = 0
end
if (line_f62_ns < 10) or (line_f62_ns > 10.5)
  let ok = 0
end
if (line_c0_ns < 60) or (line_c0_ns > 60.5)
  let ok = 0
end
if (line_f0_ns < 60) or (line_f0_ns > 60.5)
  let ok = 0
end
if abs(code_reset_coarse - 64) > 0.1
  let ok = 0
end
if abs(code_reset_fine - 32) > 0.1
  let ok = 0
end
if abs(code_a_coarse - 85) > 0.1
  let ok = 0
end
if abs(code_a_fine - 63) > 0.1
  let ok = 0
end
if abs(code_b_coarse - 42) > 0.1
  let ok = 0
end
if abs(code_b_fine - 0) > 0.1
  let ok = 0
end
let timeline_ok = ok
print bias_en_ns core_en_ns buf_en_ns det_en_ns ready_ns off_ns ready_off_ns fail_max_v
print line_f62_ns line_c0_ns line_f0_ns
print code_reset_coarse code_reset_fine code_a_coarse code_a_fine code_b_coarse code_b_fine
print timeline_ok
rusage totalcputime
.endc
.end
