vastapline alcstep: the amplitude loop's answer to a supply step, at the lowest and the highest code
* The macro with bias_en, core_en and buf_en high through 200 ohm from the start (the run starts from
* the enabled operating point, where the amplitude loop, circuits/alc.spice, sits at full boost with
* no swing); det_en stays low. The oscillation starts from a current kick, the loop takes the boost down
* as the swing passes its target, and the swing settles by ~20 ns. At 22 ns the macro's supply
* steps by {vstep} (50 mV, inward from the corner's supply, as in push_lo and push_hi) with a
* 200 ps edge through 0.5 ohm + 0.5 nH. The step moves the boost current at once (the loop's V-to-I
* stage hangs from vdd: ~25 uA into its diode, ~0.3 mA of tail, ~15-20% of the swing), within the
* tank's envelope time (~0.2-0.5 ns), far faster than the loop; the swing's recovery is then the
* step response of the loop's sensitivity, whose overshoot is that of the closed loop's step
* response (about 20% for a phase margin of ~45 deg). The integrator leaves no static error, so
* the swing returns to its value before the step.
*   run 1, lowest code:  coarse 0, fine 0 (every unit on)
*   run 2, highest code: coarse 127, fine 63 (every unit off)
* A coarse-code step was tried first: the tank's swing at a fixed current moves only ~6% between the
* code ends at slow, and the sensor reads the two codes' swings ~5% apart, so at slow the loop saw
* almost no step (doc/failures.md).
* Meter (bench apparatus, not part of the macro): the tank's differential voltage squared by a
* behavioural source and low-passed by two RC sections (0.2 ns each, buffered): at 2f (~20 GHz)
* the ripple is below 0.2%, the group delay ~0.4 ns. The per-side amplitude is sqrt(v(m2) / 2) (taken
* of abs(v(m2)): at the operating point the solver leaves m2 at -1e-27 V, and the square root of a
* negative sample made meas crash ngspice 45).
* Figures, per run (lo, hi) and the worst of the two:
*   amp_lo_mv, amp_hi_mv          settled per-side amplitude at the tank (mean, 16-18 ns after the step)
*   amp_before_lo_mv, amp_before_hi_mv   the same over the 2 ns before the step
*   out_lo_mvppd, out_hi_mvppd    settled differential peak-to-peak at the divider's input load
*   dev_lo_pct, dev_hi_pct        the swing's first excursion from its final value after the step
*                                 (the larger-magnitude extreme over the 18 ns after it), % of the final
*   overshoot_lo_pct, overshoot_hi_pct   the largest excursion past the final value on the other side,
*                                 after the first, in % of the first excursion (0 if none)
*   settle_lo_ns, settle_hi_ns    from the step to the last sample 2% or more off the final value
*   overshoot_pct, settle_ns      the larger of the two runs (overshoot_pct: project row alc_stability)
*   out_min_mvppd                 the smaller output swing of the two code ends (project row
*                                 output_code_ends)
* Integration: trapezoidal with the step held at or below 2.9193 ps, as in push_lo and push_hi
* (~33 points a cycle; at 1.9462 ps the overshoot was 1.62% and the smaller swing 560.6 mV at tt,
* at 2.9193 ps 1.74% and 560.5 mV in 150 against 209 s of analysis, private run): it keeps the
* oscillator's amplitude (gear-2 damps it numerically, and the loop would answer that damping with
* current).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc
Vsup vsups 0 PWL(0 {vdd} 22n {vdd} 22.2n {vdd+vstep})
Rsup vsups vsupm 0.5
Lsup vsupm vdd 0.5n
* the bench's reference on a supply of its own (it does not step)
Vrs vrsup 0 {vdd}
Xref iref vrsup iref_src
Vbe bes 0 {vdd}
Rbe bes bias_en 200
Rce bes core_en 200
Rbu bes buf_en 200
Vde des 0 0
Rde des det_en 200
* code lines through 200 ohm from logic levels on a fixed supply (run 1: every unit on)
Vcl cls 0 {vdd}
Rc0 cls c0 200
Rc1 cls c1 200
Rc2 cls c2 200
Rc3 cls c3 200
Rc4 cls c4 200
Rc5 cls c5 200
Rc6 cls c6 200
Vfl fvs 0 0
Rf0 fvs f0 200
Rf1 fvs f1 200
Rf2 fvs f2 200
Rf3 fvs f3 200
Rf4 fvs f4 200
Rf5 fvs f5 200
Rf6 fvs f6 200
Rf7 fvs f7 200
Rf8 fvs f8 200
Rf9 fvs f9 200
Rf10 fvs f10 200
Rf11 fvs f11 200
Rf12 fvs f12 200
Rf13 fvs f13 200
Rf14 fvs f14 200
Rf15 fvs f15 200
Rf16 fvs f16 200
Rf17 fvs f17 200
Rf18 fvs f18 200
Rf19 fvs f19 200
Rf20 fvs f20 200
Rf21 fvs f21 200
Rf22 fvs f22 200
Rf23 fvs f23 200
Rf24 fvs f24 200
Rf25 fvs f25 200
Rf26 fvs f26 200
Rf27 fvs f27 200
Rf28 fvs f28 200
Rf29 fvs f29 200
Rf30 fvs f30 200
Rf31 fvs f31 200
Rf32 fvs f32 200
Rf33 fvs f33 200
Rf34 fvs f34 200
Rf35 fvs f35 200
Rf36 fvs f36 200
Rf37 fvs f37 200
Rf38 fvs f38 200
Rf39 fvs f39 200
Rf40 fvs f40 200
Rf41 fvs f41 200
Rf42 fvs f42 200
Rf43 fvs f43 200
Rf44 fvs f44 200
Rf45 fvs f45 200
Rf46 fvs f46 200
Rf47 fvs f47 200
Rf48 fvs f48 200
Rf49 fvs f49 200
Rf50 fvs f50 200
Rf51 fvs f51 200
Rf52 fvs f52 200
Rf53 fvs f53 200
Rf54 fvs f54 200
Rf55 fvs f55 200
Rf56 fvs f56 200
Rf57 fvs f57 200
Rf58 fvs f58 200
Rf59 fvs f59 200
Rf60 fvs f60 200
Rf61 fvs f61 200
Rf62 fvs f62 200
Xdut vdd 0 iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 outp outn det vastapline
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
* start-up kick: one differential current pulse across the tank, ~40 fC as in push (a trrandom seed
* set a breakpoint every 10 ps for the whole run, each cutting the next step)
Ikick xdut.op xdut.on PWL(0 0 0.5n 0 0.52n 1m 0.54n 1m 0.56n 0)
* meter
Bsq msq 0 V = (v(xdut.op) - v(xdut.on)) * (v(xdut.op) - v(xdut.on))
Rm1 msq m1 1k
Cm1 m1 0 0.2p
Bm1 m1b 0 V = v(m1)
Rm2 m1b m2 1k
Cm2 m2 0 0.2p
.control
set num_threads=1
* The two runs are written out in turn: a tran inside a control 'while' loop crashed ngspice 45
* (segmentation fault after the first analysis). Each run's vectors sit in its own plot, so the
* figures are kept in control variables.
* ---- run 1, lowest code: coarse 0, fine 0 ----
tran 2.9193p 40n 0 2.9193p
let vs = v(vrsup)[0]
set vsup = $&vs
let amp = sqrt(abs(v(m2)) / 2)
let vout = v(outp) - v(outn)
* a failed meas keeps the value set here, which the checks below catch
let af_m = -1
let a0_m = -1
let amin_m = -1
let amax_m = -1
let tmin_m = -1
let tmax_m = -1
let omax_m = -1
let omin_m = 1
let back_m = -1
meas tran af_m avg amp from=38n to=40n
meas tran a0_m avg amp from=20n to=22n
meas tran amin_m min amp from=22n to=40n
meas tran amax_m max amp from=22n to=40n
meas tran tmin_m min_at amp from=22n to=40n
meas tran tmax_m max_at amp from=22n to=40n
meas tran omax_m max vout from=38n to=40n
meas tran omin_m min vout from=38n to=40n
let ts = 22e-9
let af = af_m
if af <= 0 | a0_m <= 0 | amin_m <= 0 | tmin_m < ts | tmax_m < ts | omax_m <= omin_m
  echo "alcstep: run 1 gave no settled amplitude or output"
  quit 1
end
* the first excursion after the step, and the one past the final value after it
let dlo = af - amin_m
let dhi = amax_m - af
let ov = 0
let dev = dhi
let tx = tmax_m
if dlo > dhi
  let dev = -dlo
  let tx = tmin_m
end
if dlo > dhi
  meas tran back_m max amp from=$&tx to=40n
else
  meas tran back_m min amp from=$&tx to=40n
end
if back_m < 0
  echo "alcstep: run 1, no extreme after the first excursion"
  quit 1
end
let e1 = af - back_m
if dlo > dhi
  let e1 = back_m - af
end
if e1 > 0
  let ov = 100 * e1 / abs(dev)
end
* settling: the last sample after the step that lies 2% or more off the final value (vector
* arithmetic: a meas 'when' that finds no crossing would fail the bench)
let band = 0.02 * af
let off = abs(amp - af) ge band
let late = time gt ts
let tset = vecmax(off * late * time)
if tset < ts
  let tset = ts
end
let settle = (tset - ts) * 1e9
let devp = 100 * dev / af
let amv = af * 1000
let omv = (omax_m - omin_m) * 1000
let a0mv = a0_m * 1000
set ov_lo = $&ov
set st_lo = $&settle
set dv_lo = $&devp
set am_lo = $&amv
set a0_lo = $&a0mv
set om_lo = $&omv
* ---- run 2, highest code: coarse 127, fine 63 ----
alter Vcl dc = 0
alter Vfl dc = $vsup
tran 2.9193p 40n 0 2.9193p
let vs = v(vrsup)[0]
set vsup = $&vs
let amp = sqrt(abs(v(m2)) / 2)
let vout = v(outp) - v(outn)
* a failed meas keeps the value set here, which the checks below catch
let af_m = -1
let a0_m = -1
let amin_m = -1
let amax_m = -1
let tmin_m = -1
let tmax_m = -1
let omax_m = -1
let omin_m = 1
let back_m = -1
meas tran af_m avg amp from=38n to=40n
meas tran a0_m avg amp from=20n to=22n
meas tran amin_m min amp from=22n to=40n
meas tran amax_m max amp from=22n to=40n
meas tran tmin_m min_at amp from=22n to=40n
meas tran tmax_m max_at amp from=22n to=40n
meas tran omax_m max vout from=38n to=40n
meas tran omin_m min vout from=38n to=40n
let ts = 22e-9
let af = af_m
if af <= 0 | a0_m <= 0 | amin_m <= 0 | tmin_m < ts | tmax_m < ts | omax_m <= omin_m
  echo "alcstep: run 2 gave no settled amplitude or output"
  quit 1
end
* the first excursion after the step, and the one past the final value after it
let dlo = af - amin_m
let dhi = amax_m - af
let ov = 0
let dev = dhi
let tx = tmax_m
if dlo > dhi
  let dev = -dlo
  let tx = tmin_m
end
if dlo > dhi
  meas tran back_m max amp from=$&tx to=40n
else
  meas tran back_m min amp from=$&tx to=40n
end
if back_m < 0
  echo "alcstep: run 2, no extreme after the first excursion"
  quit 1
end
let e1 = af - back_m
if dlo > dhi
  let e1 = back_m - af
end
if e1 > 0
  let ov = 100 * e1 / abs(dev)
end
* settling: the last sample after the step that lies 2% or more off the final value (vector
* arithmetic: a meas 'when' that finds no crossing would fail the bench)
let band = 0.02 * af
let off = abs(amp - af) ge band
let late = time gt ts
let tset = vecmax(off * late * time)
if tset < ts
  let tset = ts
end
let settle = (tset - ts) * 1e9
let devp = 100 * dev / af
let amv = af * 1000
let omv = (omax_m - omin_m) * 1000
let a0mv = a0_m * 1000
set ov_hi = $&ov
set st_hi = $&settle
set dv_hi = $&devp
set am_hi = $&amv
set a0_hi = $&a0mv
set om_hi = $&omv
* ---- the worst of the two runs ----
let ovw = $ov_lo
let ovh = $ov_hi
if ovh > ovw
  let ovw = ovh
end
let stw = $st_lo
let sth = $st_hi
if sth > stw
  let stw = sth
end
let omw = $om_lo
let omh = $om_hi
if omh < omw
  let omw = omh
end
echo "amp_lo_mv = $am_lo"
echo "amp_hi_mv = $am_hi"
echo "amp_before_lo_mv = $a0_lo"
echo "amp_before_hi_mv = $a0_hi"
echo "out_lo_mvppd = $om_lo"
echo "out_hi_mvppd = $om_hi"
echo "dev_lo_pct = $dv_lo"
echo "dev_hi_pct = $dv_hi"
echo "overshoot_lo_pct = $ov_lo"
echo "overshoot_hi_pct = $ov_hi"
echo "settle_lo_ns = $st_lo"
echo "settle_hi_ns = $st_hi"
echo "overshoot_pct = $&ovw"
echo "settle_ns = $&stw"
echo "out_min_mvppd = $&omw"
rusage all
.endc
.end
