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
* Code lines: the bank lines are driven by kit buffers (sg13g2_buf_1) on their copy's supply, as
* the code logic's registers drive them in the product: a high line follows the step (design review
* V3). The buffers' inputs are logic levels through 200 ohm. Each coarse line has its own buffer. The
* 63 fine lines all sit at one level and drive 63 like units at the tap, so they carry like currents
* and stand at one potential: they share one node and one buffer of 63 in parallel (m=63), which
* drives each line as its own buffer would. Against 63 buffers: the same figures to the printed
* digits (17.130 and -27.820 MHz/V, drift 1.592 and 0.781 MHz at slow, private runs) in ~26% less
* analysis time.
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
* the 63 fine lines on one node, one buffer of 63 in parallel (above)
Xbf f0 fvi vdd 0 sg13g2_buf_1 m=63
Xdut vdd 0 iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 f0 outp outn det vastapline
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
