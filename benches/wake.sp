vastapline wake: the whole macro woken from power-down by its sequencer, at the mid code
* The deck of the wake bench; benches/wake.py runs it (with the corner's header and the blocks'
* netlists, the seed's gain and the logic's compiled model) and measures its waveforms.
* The macro's logic acts in the run (benches/logic_cosim.inc, one d_cosim instance): the sequencer
* drives the four enables, and the code row drives the 70 bank lines from its registers, each line
* through its own kit inverter on vdd. The code row's reset code is the mid code, coarse 64 /
* fine 32; its code inputs are held at that code through 200 ohm, so every clock edge reloads it.
* benches/wake.py reads the code back from the lines (the control lines of model/tran.py's
* readback_lines, in place of the line '* bank lines read back') and gives no figure unless they
* hold coarse 64 / fine 32 at their rails from bias_en to the end of the run.
* Figures (printed by benches/wake.py from this run's waveforms, with model/meas.py):
*   f_mid_ghz        frequency at coarse 64 / fine 32, least squares over the last 5 ns (~50 cycles)
*   out_swing_mvppd  settled differential peak-to-peak at the divider's input load
*   ready_ns         en rising (vdd/2) to ready rising (vdd/2)
*   ready_margin_ns  ready rising minus the time the output swing reaches 90% of its final value
*   power_mw         vdd x (supply + iref pin current), averaged over the last 5 ns
*   tailg_settle_ns, buf_tg_settle_ns, nb_det_settle_ns: the core's and the buffer's own tail-gate
*                    lines and the detector's bias line, each settling to 2% (1 ns moving average)
*                    after the enable that loads it (design review R2)
*   inrush_peak_ma, inrush_charge_nc: peak supply current after bias_en, and the charge drawn above
*                    the settled current from bias_en to ready (design review V5, W5: measured)
*   device_v_max     largest voltage across any two terminals of any MOS device of the core, the
*                    amplitude loop, the banks, the buffer and the detector over the whole run (the
*                    control block below prints each pair's)
* Start-up is seeded by a trrandom current across the tank, sized from the core's .noise; the seed is
* signoff's.
* Integration: trapezoidal, the step pinned at 1.9462 ps (as agree and alcstep): it keeps the
* oscillator's amplitude, and reads the frequency low by (w h)^2/12 (0.035% at 1 ps; ~0.09%, ~9 MHz,
* at 10.3 GHz and 1.9462 ps), which benches/wake.py corrects over the window's own time points and
* prints. The first cut's trapezoidal runs stopped with "timestep too small" at the sequencer's
* first clock edges (d_cosim's events), and gear-2 at a 0.9731 ps step took its place; with the
* sequencer's outputs through kit cells and 100 ps bridge edges this deck runs trapezoidal at
* tt, slow and fast, in ~half the CPU time at the same figures (private run at tt: every figure
* within 0.01 ns, 0.1 mV and 1 MHz of the gear-2 run's, doc/failures.md).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc

* supply: the macro's own source, so its current is the macro's
Vdd vdd 0 {vdd}
Vrs vrsup 0 {vdd}
Xref irefx vrsup iref_src
Viref irefx iref 0

* 100 MHz reference clock, rising edges at 5, 15, 25 ... ns; en rises 0.2 ns after the edge at 5 ns
* (the worst phase); rst_n released at 2 ns. Real edges through 50 ohm.
Vclk clks 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clks clk 50
Vrst rsts 0 PULSE(0 {vdd} 2n 100p 100p 1 2)
Rrst rsts rst_n 50
Ven ens 0 PULSE(0 {vdd} 5.2n 100p 100p 1 2)
Ren ens en 50
* code inputs from logic levels through 200 ohm: coarse 64 (coarse6 high), fine 32 (fine5 high)
Vhi hi 0 {vdd}
Vlo lo 0 0
Rco0 lo coarse0 200
Rco1 lo coarse1 200
Rco2 lo coarse2 200
Rco3 lo coarse3 200
Rco4 lo coarse4 200
Rco5 lo coarse5 200
Rco6 hi coarse6 200
Rfi0 lo fine0 200
Rfi1 lo fine1 200
Rfi2 lo fine2 200
Rfi3 lo fine3 200
Rfi4 lo fine4 200
Rfi5 hi fine5 200
* the logic: the sequencer's enables and the code row's bank lines
Xlogic clk rst_n en det coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 bias_en core_en buf_en det_en ready fail
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ vdd 0 logic_cosim

Xdut vdd 0 iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 outp outn det vastapline
Vld vld 0 {vdd}
Xload outp outn vld 0 divload

* start-up seed: white current across the tank, 48.7 ps samples of a unit Gaussian (signoff's seed),
* scaled by the transconductance gnoise, which benches/wake.py sets from the core's .noise in a run
* of its own before this one (d_cosim runs only in a deck's first analysis, so no .noise here), with
* the samples' hold (sinc^2 at the carrier) made up so that the seed's density at 10.3 GHz is the
* core's. 48.7 ps: each sample is a breakpoint that cuts the next step, and at 9.7 ps these added
* ~40% time points to the run; no multiple of 48.7 ps below the run's end falls on a clock or pulse
* edge (at 2 ns one such coincidence stopped a run with "timestep too small").
.param gnoise=1e-6
Vnz nz 0 dc 0 trrandom(2 48.7p 0 1 0)
Gnoise xdut.op xdut.on nz 0 {gnoise}

.control
set num_threads=1
tran 1.9462p 115n 0 1.9462p
let vdiff = v(outp) - v(outn)
let vtank = v(xdut.op) - v(xdut.on)
* bank lines read back
wrdata wake.dat vdiff vtank v(en) v(ready) v(bias_en) v(core_en) v(buf_en) v(det_en) v(xdut.xcore.tailg) v(xdut.xbuf.tg) v(xdut.nb_det) i(Vdd) i(Viref) v(det) ccode fcode offrail
* device voltages
rusage all
.endc
.end
