* push_body.inc: the body of the supply-pushing benches push_lo and push_hi (included by them,
* after they set .param clev and flev: the coarse and fine line levels of their code).
* The macro runs from a supply that steps by {vstep} (50 mV, inward from the corner's supply) at
* 14 ns with a 200 ps edge, through 0.5 ohm + 0.5 nH. bias_en, core_en and buf_en are high through
* 200 ohm from the start, so the run starts from the enabled operating point with vreg settled (from
* power-down vreg takes 18-44 ns to settle: the wake bench covers that); det_en stays low. The
* oscillation starts from the seed.
* The frequency is a least-squares fit of the tank's rising crossings (benches/push_post.py) over
* 10-14 ns and 20-24 ns, each ~40 cycles; the step is pinned at 0.5 ps so the integrator's phase
* error is the same before and after the step (design review R8). Trapezoidal integration: it keeps
* the oscillator's amplitude (gear damps it numerically).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc
.param sig=20u
Vsup vsups 0 PWL(0 {vdd} 14n {vdd} 14.2n {vdd+vstep})
Rsup vsups vsupm 0.5
Lsup vsupm vdd 0.5n
Vrs vrsup 0 {vdd}
Xref iref vrsup iref_src
Vbe bes 0 {vdd}
Rbe bes bias_en 200
Rce bes core_en 200
Rbu bes buf_en 200
Vde des 0 0
Rde des det_en 200
Vcv cvs 0 {clev}
Rcv cvs cv 200
Vfv fvs 0 {flev}
Rfv fvs fv 200
Xdut vdd 0 iref bias_en core_en buf_en det_en cv cv cv cv cv cv cv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv outp outn det vastapline
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
* start-up seed: white current across the tank, 10 ps samples (signoff's seed); sigma 20 uA, a
* fixed value about 2.6 times what the wake bench sizes from the core's .noise (6.9-8.5 uA in the
* sign-off run): it only starts the oscillation, and the same seed runs before and after the step
Inoise xdut.op xdut.on dc 0 trrandom(2 10p 0 {sig} 0)
.control
set num_threads=1
tran 0.5p 24n 0 0.5p
let vtank = v(xdut.op) - v(xdut.on)
wrdata push.dat vtank v(vdd)
rusage all
.endc
