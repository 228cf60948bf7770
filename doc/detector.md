# The detector's firing side against mismatch (design review Z14)

det must fire in every die at a swing that the amplitude loop reaches with margin (else the
sequencer never raises ready, and raises fail), and not so low that ready could come before the
swing has reached 90% of its final value. The no-swing side is a sign-off row (det_idle_low_mismatch,
30 samples); this is the firing side, outside CI: `make detfire`. Everything here is the schematic
of bias, treg, alc, buf and det with the drawn core extracted, on this revision's netlists
(circuits/ unchanged by this work).

## The bench (benches/detfire.py, sweeps/detfire.toml)

A command bench, once per corner and per mismatch sample (signoff's --samples gives each sample its
own seed; one thread per ngspice run):

1. vreg as the model's block runs make it: the operating point of their opening (the bench's
   reference, bias, treg loaded by one core copy; model/dco.py).
2. loop_vpk, the tank's differential peak that the amplitude loop holds: its sensor's block run over
   0.2-0.8 V and the zero of its output against the target (model/dco.py, run_sensor and
   loop_amplitude), at the same corner and sample.
3. One transient of the buffer and the detector as in the macro: the bias block fed by
   benches/iref_src.inc (treg on its reference line), the buffer loaded by benches/divload.inc and
   det, det loaded by a kit inverter (the synchroniser's input), the macro's wire estimates, every
   enable high through 200 ohm. The buffer's inputs (op/on) are driven through 150 ohm per side by a
   differential 10.3 GHz sine about vreg whose differential peak rises to 0.3 x loop_vpk in 5 ns,
   holds 10 ns, then ramps at 1 mV/ns; the run stops once det passes 0.9 vdd (or at
   1.25 x loop_vpk). If det rises during the quick lead-in (sample 12 did, at every corner), the
   transient runs again with the ramp from 0 V.
4. fire_vpk: the tank's differential peak at op/on when det first rises through vdd/2 (the
   half-cycle peak envelopes at that instant, model/meas.py amplitude_at_rise); fire_over_loop =
   fire_vpk / loop_vpk. Trapezoidal integration, step pinned at 2 ps.

Checks of the bench itself, at tt, nominal:

| check | fire_vpk (V) | change | CPU s |
|---|---|---|---|
| ramp 1 mV/ns, 2 ps (the bench) | 0.25614 | - | 134.6 |
| ramp 0.25 mV/ns (`detfire_slowramp`, in make detfire) | 0.25277 | -3.4 mV, -1.3% | 481.4 |
| step 1 ps (`detfire_step1`, run once) | 0.25608 | -0.06 mV, -0.02% | 257.9 |

So det lags the 1 mV/ns ramp by ~3.4 ns (about the 1.4-2.8 ns of its step delays in
circuits/det.spice, plus the comparator's small overdrive): every fire_vpk below reads ~1.3% (about
0.01 of fire_over_loop) above the static threshold. That is small beside the mismatch spread (20%);
the static ratio is a little lower still, the early side. The pin's own ramp is 0.958 mV/ns (the
150 ohm into the buffer's input). The step checks ran with the bench of commit 24383ca, which takes
the same path as the final bench for the nominal.

## Command lines

The Makefile's (`make detfire`, on 8 shared cores, at most two ngspice runs of this work at once;
signoff sim runs the nominal of the corner first, then the 30 samples, seeds 1-30):

    signoff sim sweeps/detfire.toml detfire --corner tt   --samples 30 -j 2 --out build/detfire/tt
    signoff sim sweeps/detfire.toml detfire --corner slow --samples 30 -j 2 --out build/detfire/slow
    signoff sim sweeps/detfire.toml detfire --corner fast --samples 30 -j 2 --out build/detfire/fast
    python3 sweeps/detfire_samples.py build/detfire/CORNER/spec/detfire CORNER 30 build/detfire/CORNER
    signoff sim sweeps/detfire.toml detfire_slowramp --corner tt --samples 0 -j 1 --out build/detfire/slowramp

and once, outside the target: `signoff sim sweeps/detfire.toml detfire_step1 --corner tt --samples 0 -j 1`.
make detfire ended with exit 0 (every run fired, every record read).

## Results (schematic; core extracted)

| figure | tt | slow | fast |
|---|---|---|---|
| nominal fire_vpk (V) | 0.2561 | 0.2462 | 0.2802 |
| nominal loop_vpk (V) | 0.4176 | 0.4694 | 0.3784 |
| nominal fire_over_loop | 0.613 | 0.524 | 0.741 |
| nominal det output threshold (fire_out_mvppd, mV ppd) | 349.8 | 342.7 | 353.1 |
| samples fired / run | 30 / 30 | 30 / 30 | 30 / 30 |
| samples that never fired | none | none | none |
| fire_over_loop, smallest (sample) | 0.222 (12) | 0.180 (12) | 0.275 (12) |
| fire_over_loop, largest (sample) | 0.748 (6) | 0.648 (6) | 0.916 (6) |
| fire_over_loop, mean and sigma | 0.587, 0.121 | 0.501, 0.105 | 0.708, 0.144 |
| samples below 0.90 | 30 | 30 | 29 (all but 6) |
| samples above 0.95 | 0 | 0 | 0 |
| fire_vpk over the samples (V) | 0.092-0.321 | 0.091-0.311 | 0.103-0.349 |
| loop_vpk over the samples (V) | 0.380-0.446 | 0.428-0.503 | 0.344-0.412 |
| CPU s, nominal + 30 samples (cpu_s summed) | 134.6 + 3945.6 | 110.4 + 3238.7 | 170.6 + 4700.7 |

make detfire took 12782 CPU-seconds (213 CPU-minutes) with its slower ramp; a run costs 36-183 s
(the time to reach its firing swing on the 1 mV/ns ramp; sample 12 runs twice). Per sample (fire_vpk
in V, loop_vpk in V, ratio):

| sample | tt | slow | fast |
|---|---|---|---|
| nominal | 0.2561 / 0.4176 / 0.613 | 0.2462 / 0.4694 / 0.524 | 0.2802 / 0.3784 / 0.741 |
| 1 | 0.2135 / 0.4221 / 0.506 | 0.2047 / 0.4554 / 0.450 | 0.2370 / 0.3971 / 0.597 |
| 2 | 0.2210 / 0.4097 / 0.539 | 0.2121 / 0.4669 / 0.454 | 0.2427 / 0.3689 / 0.658 |
| 3 | 0.2671 / 0.3959 / 0.675 | 0.2571 / 0.4783 / 0.538 | 0.2899 / 0.3610 / 0.803 |
| 4 | 0.2047 / 0.3802 / 0.538 | 0.1917 / 0.4280 / 0.448 | 0.2272 / 0.3542 / 0.641 |
| 5 | 0.2382 / 0.4427 / 0.538 | 0.2290 / 0.4924 / 0.465 | 0.2626 / 0.4079 / 0.644 |
| 6 | 0.2893 / 0.3866 / 0.748 | 0.2790 / 0.4304 / 0.648 | 0.3148 / 0.3438 / 0.916 |
| 7 | 0.2397 / 0.3897 / 0.615 | 0.2357 / 0.4437 / 0.531 | 0.2611 / 0.3569 / 0.732 |
| 8 | 0.2802 / 0.3981 / 0.704 | 0.2698 / 0.4765 / 0.566 | 0.3068 / 0.3704 / 0.828 |
| 9 | 0.2383 / 0.4064 / 0.586 | 0.2274 / 0.4553 / 0.499 | 0.2630 / 0.3695 / 0.712 |
| 10 | 0.2695 / 0.4420 / 0.610 | 0.2580 / 0.4848 / 0.532 | 0.2955 / 0.4117 / 0.718 |
| 11 | 0.3032 / 0.4266 / 0.711 | 0.2922 / 0.4924 / 0.593 | 0.3316 / 0.3756 / 0.883 |
| 12 | 0.0922 / 0.4159 / 0.222 | 0.0908 / 0.5031 / 0.180 | 0.1029 / 0.3736 / 0.275 |
| 13 | 0.2117 / 0.4288 / 0.494 | 0.1988 / 0.4846 / 0.410 | 0.2361 / 0.3894 / 0.606 |
| 14 | 0.1541 / 0.4027 / 0.383 | 0.1440 / 0.4418 / 0.326 | 0.1754 / 0.3678 / 0.477 |
| 15 | 0.2140 / 0.4203 / 0.509 | 0.2102 / 0.4719 / 0.446 | 0.2279 / 0.3788 / 0.602 |
| 16 | 0.2748 / 0.3982 / 0.690 | 0.2615 / 0.4379 / 0.597 | 0.3026 / 0.3671 / 0.824 |
| 17 | 0.2938 / 0.4028 / 0.729 | 0.2782 / 0.4470 / 0.622 | 0.3265 / 0.3685 / 0.886 |
| 18 | 0.2964 / 0.4081 / 0.726 | 0.2860 / 0.4589 / 0.623 | 0.3231 / 0.3729 / 0.866 |
| 19 | 0.3209 / 0.4335 / 0.740 | 0.3112 / 0.4838 / 0.643 | 0.3489 / 0.3913 / 0.892 |
| 20 | 0.2572 / 0.4245 / 0.606 | 0.2524 / 0.4683 / 0.539 | 0.2771 / 0.3926 / 0.706 |
| 21 | 0.2468 / 0.4229 / 0.584 | 0.2397 / 0.4754 / 0.504 | 0.2669 / 0.3814 / 0.700 |
| 22 | 0.2159 / 0.4045 / 0.534 | 0.2058 / 0.4411 / 0.467 | 0.2379 / 0.3745 / 0.635 |
| 23 | 0.2601 / 0.4460 / 0.583 | 0.2456 / 0.5020 / 0.489 | 0.2912 / 0.4012 / 0.726 |
| 24 | 0.2966 / 0.4393 / 0.675 | 0.2886 / 0.4807 / 0.600 | 0.3225 / 0.4075 / 0.791 |
| 25 | 0.2604 / 0.4193 / 0.621 | 0.2523 / 0.4789 / 0.527 | 0.2825 / 0.3760 / 0.751 |
| 26 | 0.2481 / 0.4088 / 0.607 | 0.2317 / 0.4512 / 0.513 | 0.2792 / 0.3765 / 0.742 |
| 27 | 0.1685 / 0.4212 / 0.400 | 0.1592 / 0.4691 / 0.339 | 0.1870 / 0.3870 / 0.483 |
| 28 | 0.1824 / 0.4163 / 0.438 | 0.1706 / 0.4832 / 0.353 | 0.2063 / 0.3751 / 0.550 |
| 29 | 0.2839 / 0.4100 / 0.692 | 0.2765 / 0.4598 / 0.601 | 0.3069 / 0.3570 / 0.860 |
| 30 | 0.2430 / 0.3960 / 0.614 | 0.2308 / 0.4406 / 0.524 | 0.2694 / 0.3654 / 0.737 |

![fire_over_loop per sample](plot_detfire.png)

(doc/plot_detfire.py build/detfire 30.)

What the figures show:

- det fires in every sample at every corner, at most at 0.916 of loop_vpk (sample 6, fast). No sample
  is above 0.95 or fails to fire. loop_vpk is the sensor's block-run figure; the macro holds ~8-10%
  more (the wake runs below: tank 0.454 / 0.515 / 0.408 V differential peak at tt / slow / fast
  against loop_vpk 0.418 / 0.469 / 0.378; the model's common-mode term at 2f, which
  loop_amplitude leaves out), so against the swing actually held the largest ratio is ~0.85.
- det's firing swing hardly follows the corner (nominal 0.246-0.280 V), while the loop's swing
  follows rppd's corner (0.378-0.469 V): the nominal ratio runs from 0.52 (slow) to 0.74 (fast).
- The spread is wide: fire_vpk sigma 0.049-0.053 V, 20-21% of its mean, and the samples keep their rank
  over the corners (the same draws). Sample 12 fires at 0.09-0.10 V at every corner (130 mV ppd
  at the buffer's output at tt, against 350 nominal), 3.6-3.9 sigma of the other 29 below their mean:
  that sample is ~0.09 V of swing from firing with a dead core. detidle's own mismatch samples
  (det_idle_low_mismatch, 30 seeds of a different deck) do not test this draw.
- By the static rule every sample but one fires below 0.90 of the loop's swing: 89 of the 90 could,
  by that rule, raise ready before the swing's 90% point. Whether they do depends on how fast the
  swing grows between det and ready, below.

## Against the 90% point: the wake bench's nominal record

The wake bench (`signoff sim signoff/vastapline.toml wake --corner CORNER --out
build/detfire/wake_CORNER`, nominal, 335.8 / 341.7 / 347.8 CPU s) shows where the swing is when
det fires. The oscillation builds from noise for ~29 ns (tt) after core_en and then grows from
0.05 V to its held swing in ~1 ns: at tt the tank's peak passes 0.09 V at 49.50 ns and 0.32 V at
49.96 ns after en, at slow 0.09 V at 58.64 ns and 0.35 V at 60.37 ns (then it creeps to 0.40 V at
74.9 ns as the loop settles), at fast 0.10 V at 43.50 ns and 0.40 V at 44.11 ns. Every sample's
firing swing (0.09-0.35 V) lies inside that burst, so det fires within ~0.4 ns (tt), ~0.8 ns (slow)
of the nominal's time, whatever the sample; ready is then set by the clock edge after det and the
sequencer's two further edges, and the 90% point by the loop's settling ~20 ns after the burst.

`python3 sweeps/detfire_wake.py build/detfire/wake_CORNER/spec/wake/CORNER
build/detfire/CORNER/spec/detfire CORNER 30` (model/detfire.py, ready_estimate and
worst_phase_margin: each sample's det moved from the nominal's by its firing swing's time on the
nominal envelope, with the nominal's lag; an estimate, not a run of each sample):

| figure (ns after en) | tt | slow | fast |
|---|---|---|---|
| wake: det rises, first sampled high at, ready | 51.43, 59.80, 80.12 | 61.65, 69.80, 90.17 | 45.75, 49.80, 70.09 |
| wake: swing at 90% (swing90_ns), ready margin | 70.70, 9.43 | 81.76, 8.41 | 59.63, 10.46 |
| estimated ready over the samples | 80.12 (all) | 90.17 (all) | 70.09 (all) |
| ready - 90% point, start-up at its worst clock phase: nominal | 1.06 | 0.26 | 6.41 |
| the same, least over the samples (sample) | 0.68 (12) | -0.56 (12) | 6.00 (12) |
| samples below 0 at the worst phase | none | 5 (4, 12, 14, 27, 28) | none |

At the wake bench's own phase every sample's ready stays on the nominal's edge, inside 100 ns and
after the 90% point. But the start-up's phase against the clock is not fixed: the oscillation
builds from noise some tens of ns after core_en, so the burst may fall anywhere between two edges.
At the worst phase (det caught by an edge at once) ready comes 20.3-20.4 ns after det, while the
90% point comes 19.3 ns (tt), 20.1 ns (slow) and 13.9 ns (fast) after it: at slow the margin is
0.26 ns at nominal and negative in 5 of 30 samples, down to -0.56 ns (estimate). At slow a sample
firing above ~0.35 V (0.75 of loop_vpk) would fall after the burst, into the loop's slow settling,
and move ready past 100 ns: none of the 30 does (largest 0.311 V, sample 19).

Not run here: the crossings (slow and cold; fast and hot at low supply), a wake run of each sample
(~6 CPU-minutes each), and the wake bench at other clock phases. Recorded as a design failure in
doc/failures.md.
