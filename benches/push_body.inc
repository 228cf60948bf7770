* push_body.inc: the body of the supply-pushing benches push_lo and push_hi (included by them,
* after they set .param clev and flev, the coarse and fine line levels of their code, and tstep).
* Two copies of the same bench run side by side in one deck: Xs, whose supply steps by {vstep}
* (50 mV, inward from the corner's supply) at {tstep} = 20 ns with a 200 ps edge, and its twin Xt,
* whose supply stays at {vdd}; each through its own 0.5 ohm + 0.5 nH. The oscillator's frequency still
* drifts long after its start (0.23-0.49 MHz between 32-36 and 76-80 ns at the low code, tt and
* slow), which a reading of one run before and after the step adds to the step's effect; the twin
* drifts alike, so the copies' difference in one window after the step is the step's effect alone,
* and both copies share every time step, so the integrator's error is the same in both.
* In each copy bias_en, core_en and buf_en are high through 200 ohm from the start, so the run
* starts from the enabled operating point with vreg settled (from power-down vreg takes ~40-52 ns
* to settle: the wake bench covers that); det_en stays low. The oscillation starts from a current
* kick across the tank.
* Code lines: each of the 70 bank lines is driven by a kit buffer (sg13g2_buf_1) on its copy's
* supply, as the code logic's registers drive them in the product: a high line follows the step
* (design review V3). The buffers' inputs are logic levels through 200 ohm.
* The frequency is a least-squares fit of the tank's rising crossings (benches/push_post.py) in each
* copy over 52-56 ns, 32-36 ns after the step (~40 cycles); the step's effect over 48-52 ns must
* agree with it within 0.2 MHz, else the bench gives no figure: the regulator's reference node vr
* (R1 x CR ~4 ns) and vreg, kicked ~7 mV by the step at slow, take ~30 ns to return (private deck of
* bias + treg), and the step's effect at slow's low code still rose from 0.71 to 0.82 MHz between
* 24-28 and 28-32 ns after the step (a run of this twin deck with the step at 36 ns). The window
* 16-20 ns gives the twin's drift to the reading window, and the copies must agree there.
* The step is pinned at 2.9193 ps (no divisor of the deck's breakpoints; 1.5 times agree's and the
* wake bench's step, for CPU time: the trapezoidal rule's error then is ~0.27% of the frequency,
* the same in both copies, and corrected in the printed frequencies; push_lo at slow gave 27.05
* MHz/V at 2.9193 ps against 28.38 at 1.9462 in one-copy runs, at 252 against 476 s of analysis).
* Trapezoidal integration: it keeps the oscillator's amplitude (gear damps it numerically).
* KLU, ngspice's other direct solver, for this deck: at fast the default sparse solver spent 164 of
* 207 s of a 5 ns run in factoring (20 ms a factorization against 0.3 ms at slow), and push_lo at
* fast did not finish in 30 minutes; KLU took 1.2 of 32 s, with the same figures at slow (28.38
* MHz/V either way). The other benches keep the sparse solver (.noise does not run with KLU).
.options klu
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc
Vsup vsups 0 PWL(0 {vdd} {tstep} {vdd} {tstep+0.2n} {vdd+vstep})
Vtw vsupt 0 {vdd}
* one copy of the bench: the macro, its code lines' buffers, its reference source and its load,
* fed from vsups through its own source impedance
.subckt pushcase vsups
Rsup vsups vsupm 0.5
Lsup vsupm vdd 0.5n
* the bench's reference source on the stepped supply too: its own supply coefficient is part of
* the figure (design review Z3), as the chip's bias generator shares the macro's supply
Xref iref vdd iref_src
Vbe bes 0 {vdd}
Rbe bes bias_en 200
Rce bes core_en 200
Rbu bes buf_en 200
Vde des 0 0
Rde des det_en 200
Vcv cvs 0 {clev}
Rcv cvs cvi 200
Vfv fvs 0 {flev}
Rfv fvs fvi 200
Xbc0 c0 cvi vdd 0 sg13g2_buf_1
Xbc1 c1 cvi vdd 0 sg13g2_buf_1
Xbc2 c2 cvi vdd 0 sg13g2_buf_1
Xbc3 c3 cvi vdd 0 sg13g2_buf_1
Xbc4 c4 cvi vdd 0 sg13g2_buf_1
Xbc5 c5 cvi vdd 0 sg13g2_buf_1
Xbc6 c6 cvi vdd 0 sg13g2_buf_1
Xbf0 f0 fvi vdd 0 sg13g2_buf_1
Xbf1 f1 fvi vdd 0 sg13g2_buf_1
Xbf2 f2 fvi vdd 0 sg13g2_buf_1
Xbf3 f3 fvi vdd 0 sg13g2_buf_1
Xbf4 f4 fvi vdd 0 sg13g2_buf_1
Xbf5 f5 fvi vdd 0 sg13g2_buf_1
Xbf6 f6 fvi vdd 0 sg13g2_buf_1
Xbf7 f7 fvi vdd 0 sg13g2_buf_1
Xbf8 f8 fvi vdd 0 sg13g2_buf_1
Xbf9 f9 fvi vdd 0 sg13g2_buf_1
Xbf10 f10 fvi vdd 0 sg13g2_buf_1
Xbf11 f11 fvi vdd 0 sg13g2_buf_1
Xbf12 f12 fvi vdd 0 sg13g2_buf_1
Xbf13 f13 fvi vdd 0 sg13g2_buf_1
Xbf14 f14 fvi vdd 0 sg13g2_buf_1
Xbf15 f15 fvi vdd 0 sg13g2_buf_1
Xbf16 f16 fvi vdd 0 sg13g2_buf_1
Xbf17 f17 fvi vdd 0 sg13g2_buf_1
Xbf18 f18 fvi vdd 0 sg13g2_buf_1
Xbf19 f19 fvi vdd 0 sg13g2_buf_1
Xbf20 f20 fvi vdd 0 sg13g2_buf_1
Xbf21 f21 fvi vdd 0 sg13g2_buf_1
Xbf22 f22 fvi vdd 0 sg13g2_buf_1
Xbf23 f23 fvi vdd 0 sg13g2_buf_1
Xbf24 f24 fvi vdd 0 sg13g2_buf_1
Xbf25 f25 fvi vdd 0 sg13g2_buf_1
Xbf26 f26 fvi vdd 0 sg13g2_buf_1
Xbf27 f27 fvi vdd 0 sg13g2_buf_1
Xbf28 f28 fvi vdd 0 sg13g2_buf_1
Xbf29 f29 fvi vdd 0 sg13g2_buf_1
Xbf30 f30 fvi vdd 0 sg13g2_buf_1
Xbf31 f31 fvi vdd 0 sg13g2_buf_1
Xbf32 f32 fvi vdd 0 sg13g2_buf_1
Xbf33 f33 fvi vdd 0 sg13g2_buf_1
Xbf34 f34 fvi vdd 0 sg13g2_buf_1
Xbf35 f35 fvi vdd 0 sg13g2_buf_1
Xbf36 f36 fvi vdd 0 sg13g2_buf_1
Xbf37 f37 fvi vdd 0 sg13g2_buf_1
Xbf38 f38 fvi vdd 0 sg13g2_buf_1
Xbf39 f39 fvi vdd 0 sg13g2_buf_1
Xbf40 f40 fvi vdd 0 sg13g2_buf_1
Xbf41 f41 fvi vdd 0 sg13g2_buf_1
Xbf42 f42 fvi vdd 0 sg13g2_buf_1
Xbf43 f43 fvi vdd 0 sg13g2_buf_1
Xbf44 f44 fvi vdd 0 sg13g2_buf_1
Xbf45 f45 fvi vdd 0 sg13g2_buf_1
Xbf46 f46 fvi vdd 0 sg13g2_buf_1
Xbf47 f47 fvi vdd 0 sg13g2_buf_1
Xbf48 f48 fvi vdd 0 sg13g2_buf_1
Xbf49 f49 fvi vdd 0 sg13g2_buf_1
Xbf50 f50 fvi vdd 0 sg13g2_buf_1
Xbf51 f51 fvi vdd 0 sg13g2_buf_1
Xbf52 f52 fvi vdd 0 sg13g2_buf_1
Xbf53 f53 fvi vdd 0 sg13g2_buf_1
Xbf54 f54 fvi vdd 0 sg13g2_buf_1
Xbf55 f55 fvi vdd 0 sg13g2_buf_1
Xbf56 f56 fvi vdd 0 sg13g2_buf_1
Xbf57 f57 fvi vdd 0 sg13g2_buf_1
Xbf58 f58 fvi vdd 0 sg13g2_buf_1
Xbf59 f59 fvi vdd 0 sg13g2_buf_1
Xbf60 f60 fvi vdd 0 sg13g2_buf_1
Xbf61 f61 fvi vdd 0 sg13g2_buf_1
Xbf62 f62 fvi vdd 0 sg13g2_buf_1
Xdut vdd 0 iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 outp outn det vastapline
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
* start-up kick: one differential current pulse across the tank (1 mA for ~40 ps at 0.5 ns, ~40 fC,
* some tens of mV on the tank), after which the windows see the circuit alone. A white-noise seed
* (trrandom, 10 ps samples) set a breakpoint every 10 ps for the whole run, and each breakpoint cut
* the next step: 6467 time points in the first 8 ns against 4133 with this pulse (push_lo, slow,
* private run of this deck cut at 8 ns). Start-up noise is the wake bench's subject, not this one's.
Ikick xdut.op xdut.on PWL(0 0 0.5n 0 0.52n 1m 0.54n 1m 0.56n 0)
.ends pushcase
Xs vsups pushcase
Xt vsupt pushcase
.control
set num_threads=1
tran 2.9193p 56n 0 2.9193p
let vstepped = v(xs.xdut.op) - v(xs.xdut.on)
let vtwin = v(xt.xdut.op) - v(xt.xdut.on)
wrdata push.dat vstepped vtwin v(xs.vdd) v(xt.vdd)
rusage all
.endc
