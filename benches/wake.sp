vastapline wake: the whole macro woken from power-down by its sequencer, at the mid code
* The deck of the wake bench; benches/wake.py runs it (with the corner's header and the blocks'
* netlists, the seed's gain and the sequencer's compiled model) and measures its waveforms.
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
* sequencer's outputs through kit buffers and 100 ps bridge edges this deck runs trapezoidal at
* tt, slow and fast, in ~half the CPU time at the same figures (private run at tt: every figure
* within 0.01 ns, 0.1 mV and 1 MHz of the gear-2 run's, doc/failures.md).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/seq_cosim.inc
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
Xseq clk rst_n en det bias_en core_en buf_en det_en ready fail vdd 0 seq_cosim

* code lines from logic levels through 200 ohm: coarse 64, fine 32
Vhi hi 0 {vdd}
Vlo lo 0 0
Rc0 hi c0 200
Rc1 hi c1 200
Rc2 hi c2 200
Rc3 hi c3 200
Rc4 hi c4 200
Rc5 hi c5 200
Rc6 lo c6 200
Rf0 hi f0 200
Rf1 hi f1 200
Rf2 hi f2 200
Rf3 hi f3 200
Rf4 hi f4 200
Rf5 hi f5 200
Rf6 hi f6 200
Rf7 hi f7 200
Rf8 hi f8 200
Rf9 hi f9 200
Rf10 hi f10 200
Rf11 hi f11 200
Rf12 hi f12 200
Rf13 hi f13 200
Rf14 hi f14 200
Rf15 hi f15 200
Rf16 hi f16 200
Rf17 hi f17 200
Rf18 hi f18 200
Rf19 hi f19 200
Rf20 hi f20 200
Rf21 hi f21 200
Rf22 hi f22 200
Rf23 hi f23 200
Rf24 hi f24 200
Rf25 hi f25 200
Rf26 hi f26 200
Rf27 hi f27 200
Rf28 hi f28 200
Rf29 hi f29 200
Rf30 hi f30 200
Rf31 hi f31 200
Rf32 lo f32 200
Rf33 lo f33 200
Rf34 lo f34 200
Rf35 lo f35 200
Rf36 lo f36 200
Rf37 lo f37 200
Rf38 lo f38 200
Rf39 lo f39 200
Rf40 lo f40 200
Rf41 lo f41 200
Rf42 lo f42 200
Rf43 lo f43 200
Rf44 lo f44 200
Rf45 lo f45 200
Rf46 lo f46 200
Rf47 lo f47 200
Rf48 lo f48 200
Rf49 lo f49 200
Rf50 lo f50 200
Rf51 lo f51 200
Rf52 lo f52 200
Rf53 lo f53 200
Rf54 lo f54 200
Rf55 lo f55 200
Rf56 lo f56 200
Rf57 lo f57 200
Rf58 lo f58 200
Rf59 lo f59 200
Rf60 lo f60 200
Rf61 lo f61 200
Rf62 lo f62 200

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
wrdata wake.dat vdiff vtank v(en) v(ready) v(bias_en) v(core_en) v(buf_en) v(det_en) v(xdut.xcore.tailg) v(xdut.xbuf.tg) v(xdut.nb_det) i(Vdd) i(Viref) v(det)
* device voltages
rusage all
.endc
.end
