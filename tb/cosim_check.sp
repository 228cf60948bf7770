cosim_check: the sequencer through d_cosim (benches/seq_cosim.inc) in an ngspice transient
* Proves the d_cosim build (make cosim) and the bridges: a 100 MHz clock with rising edges at
* k x 10 ns, rst_n low over edge 0, en rising at 1 ns (just after edge 0), det rising at 45 ns,
* en falling at 85 ns. Expected (wake-up timeline of rtl/vastapline_seq.sv): bias_en after
* edge 1, core_en edge 2, buf_en edge 3, det_en edge 4, ready edge 7, all low after edge 9;
* each time here adds the path's own delay: clock receiver, the 150 ps clock-to-output of
* seq_cosim, the 100 ps bridge edge and the output buffer.
* Figures (ns, crossings of vdd/2): bias_en_ns core_en_ns buf_en_ns det_en_ns ready_ns
* off_ns (bias_en falling), ready_off_ns; fail_max_v (fail must stay low) and
* timeline_ok = 1 when every time lies within 0.5 ns after its edge (else 0).
* Run time: `rusage totalcputime` (ngspice 45 prints nothing for `rusage totaltime`; this one
* prints "Total elapsed time", wall-clock, close to the CPU time of this one-thread run).
* Integration: trapezoidal with reltol=1e-4 (signoff's option); a logic deck has no
* oscillator to damp and kept its steps without gear. Maximum step 20 ps so the bridges
* see each crossing within 20 ps.
.include $ROOT/benches/seq_cosim.inc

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

Xseq clk rst_n en det bias_en core_en buf_en det_en ready fail vdd 0 seq_cosim

* loads: a kit inverter and 10 fF of wiring on each output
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
let vh = v(vdd)[0] / 2
meas tran t_bias when v(bias_en)=$&vh rise=1
meas tran t_core when v(core_en)=$&vh rise=1
meas tran t_buf when v(buf_en)=$&vh rise=1
meas tran t_det when v(det_en)=$&vh rise=1
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_off when v(bias_en)=$&vh fall=1
meas tran t_ready_off when v(ready)=$&vh fall=1
meas tran v_fail_max max v(fail)
let bias_en_ns = t_bias * 1e9
let core_en_ns = t_core * 1e9
let buf_en_ns = t_buf * 1e9
let det_en_ns = t_det * 1e9
let ready_ns = t_ready * 1e9
let off_ns = t_off * 1e9
let ready_off_ns = t_ready_off * 1e9
let fail_max_v = v_fail_max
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
let timeline_ok = ok
print bias_en_ns core_en_ns buf_en_ns det_en_ns ready_ns off_ns ready_off_ns fail_max_v timeline_ok
rusage totalcputime
.endc
.end
