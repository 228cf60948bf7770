# vastapline: datasheet

vastapline is a hard-macro digitally controlled oscillator (DCO) for the all-digital PLL of a
10 GHz radar motion-sensor chip, on IHP SG13G2 (sg13_lv MOS, 1.2 V). A shorted quarter-wave coplanar
stripline (2.5 mm, an RLGC ladder of Q = 8 at 10 GHz, outside the drawn core) is the resonator; a
7-bit binary coarse bank at its open end and 63 unary fine units at a tap 0.45 mm from the short use
the line's position sensitivity (the same MOS capacitor moves the frequency ~20 times less near the
short than at the open end: W. Chaivipas, K. Okada, A. Matsuzawa, "Spatial Sensitivity of Capacitors
in Distributed Resonators and Its Application to Fine and Wide Frequency Tuning Digital Controlled
Oscillators", IEICE Trans. Electronics, vol. E91-C, no. 6, 2008). A cross-coupled NMOS core with an
amplitude loop on its boost tail keeps the swing, a CML buffer drives the divider, and a detector
tells the on-chip sequencer that the swing has built, which then raises ready.

Every figure below names its source: "extracted" (benches that simulate the drawn core, coarse bank
and fine bank from their extracted netlists, the other blocks from their schematics with estimated
wire loads), "model" (the frequency model on block runs of the same netlists at the same corner) or
"estimate" (the phase noise). The sign-off verdict of the macro is SIGNOFF OPEN: the rows listed
under "Not met" stand in the project's open list.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08-1.32 V | one supply for the analog blocks and the logic; vss is ground |
| iref | input | 50 uA sunk, pin at ~0.52-0.62 V | reference current from the chip's bias generator (a cascoded PMOS source from vdd, as the benches use); clamped to vdd in power-down |
| clk | input | full-swing logic | 100 MHz reference clock: the sequencer and the code register |
| rst_n | input | logic, active low, asynchronous | resets the sequencer to OFF and the code register to the mid code |
| en | input | logic, synchronous to clk | high: wake up; low: power down at the next clock edge |
| coarse[6:0] | input | logic, synchronous to clk | coarse code C, 0-127 (higher code, higher frequency) |
| fine[5:0] | input | logic, synchronous to clk | fine code F, 0-63 (higher code, higher frequency) |
| ready | output | logic, registered | high once the swing has built and the detector's output was accepted |
| fail | output | logic, registered | high when the detector did not fire within 32 clock cycles of waiting; until en falls |
| outp, outn | output | CML, ~0.5-0.65 Vppd differential into the divider's input | the oscillation, to the ADPLL's divider |

Inside the macro, the logic (rtl/vastapline_logic.sv: the sequencer rtl/vastapline_seq.sv and the
code row rtl/vastapline_code.sv, through the kit's stock OpenROAD flow) drives the analog top's
enables bias_en, core_en, buf_en, det_en and its 70 bank lines c[6:0], f[62:0], and reads the
detector's det.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08-1.32 V |
| temperature | -40 to 85 C |
| reference current iref | 50 uA |
| reference clock | 100 MHz |
| load | the divider's input (a CML clock pair, 8u/0.13u per side, and 10 fF of wiring per side) |

The sign-off's corners: tt (typical, 27 C, 1.2 V), slow (ss, -40 C, 1.08 V) and fast (ff, 85 C,
1.32 V), with fixed-seed mismatch samples where matching matters; the crossings (slow and hot, fast
and cold at low supply, passives against transistors) were run once outside CI (doc/crossings.md).

## Wake-up and power-down

All four enables are flip-flops of the sequencer, one step per rising clock edge (edge k at k x 10 ns
after en, worst phase):

| edge | state | what rises | what it does |
|---|---|---|---|
| 1 (10 ns) | BIAS | bias_en | bias block and tank regulator: vreg charges the line's 642 pF of decoupling |
| 2 (20 ns) | CORE | core_en | the core at full boost current: the oscillation starts from noise |
| 3 (30 ns) | BUF | buf_en | the output buffer |
| 4 (40 ns) | DET | det_en | the amplitude detector (its output clamped low until then) |
| 5.. | WAIT | | det synchronised by two flip-flops; accepted only after a low sample at or after det_en |
| j + 2 | READY | ready | j: the first edge at which det was sampled high |

ready rises 70-90 ns after en at the mid code at tt, slow and fast (wake bench), after the
differential swing has reached 90% of its final value; a slower start (a low code, slow transistors,
hot, at low supply) can take it one clock edge later. With no accepted det by the 32nd edge in WAIT (370 ns) the sequencer raises
fail. en low takes every state to OFF at the next edge: all enables fall together, the core, buffer,
detector and regulator switch off, iref is clamped to vdd, and the macro draws its power-down current.
Wake-up inrush: the regulator charges the decoupling at up to ~23-28 mA peak, ~0.3-0.5 nC above the
settled current (wake bench, printed at every corner, not limited): size the supply's own decoupling
for it.

## The code and the code table

The code is (C, F): coarse C in 0-127, fine F in 0-63, both higher for a higher frequency. The code
row registers all 70 bank lines on the same clock edge, the fine code already decoded to its
thermometer before the register, so a code change moves exactly the lines it names, once, one edge
after it is presented (setup and hold against the clock edge). After reset the code is the mid code
(64, 32), about 10.27 GHz at tt.

- Coarse: bit k of C switches off binary-weighted capacitor units at the open end (steps of ~7-8 MHz
  per LSB, model); where the MSB changes (63 to 64) the transistors' step is larger than the model's
  ~19 MHz.
- Fine: F units of 63 at the tap switched off (steps of 0.32-0.43 MHz, model, every corner and 30
  mismatch samples at tt; DNL within +-0.024 nominal, +-0.056 over 10 samples a corner).
- The fine range (~21-28 MHz on transistors) spans every coarse step of the model, and the model's
  table puts every frequency in 10.0-10.6 GHz within 0.21 MHz of some code at every corner. At the
  MSB carry the transistors' step can exceed the fine range (slow corner), which leaves a gap between
  f(63,63) and f(64,0) wider than the model's figure.

The ADPLL should calibrate: the frequency at a code moves with process and temperature by ~160 MHz
(10.18-10.34 GHz at the mid code over the corners). `make table CORNER=tt` (and slow, fast) writes the
model's full 128 x 64 table, its fine steps and their DNL histogram to build/table/ (doc/model.md);
a loop that takes the code over can start from that table and correct it with its own measurement.

## Results

From the CI run of commit d4bc730 (SIGNOFF OPEN: the rows marked open stand in signoff/pending;
the README's table is the same, both generated by doc/results.py from that run's values.csv). "from"
names each figure's source; tt is typical, 27 C, 1.2 V; slow ss, -40 C, 1.08 V; fast ff, 85 C,
1.32 V.

<!-- generated by doc/results.py from the sign-off outputs of the CI run of commit d4bc730 -->
| row | limit | unit | tt | slow | fast | from | status |
|---|---|---|---|---|---|---|---|
| function_centre | 10.2 - 10.4 | GHz | 10.27 | - | - | extracted, logic in d_cosim | met |
| function_output | >= 400 | mV | 584.3 | 636.4 | 500.4 | extracted, logic in d_cosim | met |
| coverage_gap | <= 2 | MHz | 0.1973 | 0.19 | 0.2091 | model | met |
| coverage_low_end | <= 10 | GHz | 9.76 | 9.825 | 9.675 | extracted | met |
| coverage_high_end | >= 10.6 | GHz | 10.83 | 10.92 | 10.74 | extracted | met |
| fine_step_max | <= 2 | MHz | 0.4181 | 0.4147 | 0.4259 | model | met |
| fine_step_min | >= 0.01 | MHz | 0.3201 | 0.3179 | 0.3226 | model | met |
| fine_step_max_mismatch | <= 2 | MHz | 0.4226 to 0.434 (30 samples) |  |  | model | met |
| fine_step_min_mismatch | >= 0.01 | MHz | 0.3092 to 0.3184 (30 samples) |  |  | model | met |
| pushing_low_code | <= 40 | MHz/V | 7.179 | 17.13 | 4.516 | extracted | met |
| pushing_high_code | <= 40 | MHz/V | 16.38 | 27.82 | 2.632 | extracted | met |
| wake_to_ready | <= 100 | ns | 80.09 | 90.13 | 70.06 | extracted, logic in d_cosim | met |
| ready_after_swing | >= 0 | ns | 9.39 | 8.46 | 10.53 | extracted, logic in d_cosim | met |
| power_typical | <= 16 | mW | 6.022 | - | - | extracted, logic in d_cosim | met |
| powerdown_current | <= 5 | uA | 0.01677 | 0.0004215 | 0.8664 | extracted | met |
| startup_margin | >= 2 |  | 2.978 | 3.643 | 2.431 | extracted | met |
| startup_second_mode | <= 1 |  | 0.09406 | 0.08193 | 0.0808 | extracted | met |
| regulator_stability | >= 45 | deg | 52.95 | 49.5 | 55.4 | extracted | met |
| model_agreement | <= 0.3 | % | 0.0869 | 0.0976 | 0.0689 | model against extracted | met |
| logic_bench | <= 0 |  | 0 | - | - | RTL (Icarus) | met |
| logic_reset | <= 0 |  | 0 | - | - | RTL (Icarus) | met |
| flow_route | <= 0 |  | 0 | - | - | stock OpenROAD flow | met |
| flow_setup_slow | >= 0 | ns | 1.712 | - | - | stock OpenROAD flow | met |
| flow_hold_slow | >= 0 | ns | 0.2668 | - | - | stock OpenROAD flow | met |
| flow_setup_fast | >= 0 | ns | 1.884 | - | - | stock OpenROAD flow | met |
| flow_hold_fast | >= 0 | ns | 0.1041 | - | - | stock OpenROAD flow | met |
| phase_noise_1mhz | <= -100 | dBc/Hz | -103.7 | -106.1 | -102 | estimate | met, stretch |
| fine_step_typical | <= 0.5 | MHz | 0.4181 | - | - | model | met, stretch |
| push_drift_low_code | <= 2 | MHz | 1.411 | 1.592 | 1.652 | extracted | met |
| push_drift_high_code | <= 2 | MHz | 0.119 | 0.781 | 0.306 | extracted | met |
| seq_cosim_timeline | >= 1 |  | 1 | 1 | 1 | RTL in d_cosim + kit cells | met |
| fine_span_agreement | <= 5 | % | 7.813 | 11.36 | 4.492 | model against extracted | open (signoff/pending) |
| core_gate_settling | <= 5 | ns | 1.3 | 2.03 | 1.16 | extracted, logic in d_cosim | met |
| buf_gate_settling | <= 5 | ns | 1.9 | 2.98 | 1.69 | extracted, logic in d_cosim | met |
| tank_balance | <= 0.005 |  | 0.00018 | - | - | extracted | met |
| flow_outputs_registered | <= 0 |  | 0 | - | - | stock OpenROAD flow | met |
| flow_electrical | <= 0 |  | 0 | - | - | stock OpenROAD flow | met |
| det_idle_low | <= 0.1 |  | 0.002015 | 0.002128 | 0.002165 | extracted | met |
| det_idle_low_mismatch | <= 0.1 |  | 0.001937 to 0.002143 (30 samples) |  |  | extracted | met |
| alc_stability | <= 20 | % | 1.736 | 7.273 | 8.344 | extracted | met |
| output_code_ends | >= 400 | mV | 560.5 | 646.8 | 481.4 | extracted | met |
| device_voltage | <= 1.32 | V | 1.246 | 1.137 | 1.356 | extracted, logic in d_cosim | open (signoff/pending) |

Other figures of the same run (wake bench at tt / slow / fast, extracted): the tank's settled swing
907.8 / 1029.7 / 816.1 mVppd; power 6.02 / 4.68 / 7.42 mW; wake-up inrush peak 24.99 / 27.48 /
23.00 mA and charge 0.413 / 0.523 / 0.312 nC above the settled current. Power-down current at fast,
85 C: 0.87 uA.

Phase noise (an estimate, not a simulation of phase noise: Leeson's formula with the loaded Q from
the model's admittance at the mid code, the swing of a transient of the whole macro and the noise
factor from the core's stationary .noise; no flicker corner, and the supply's, bias lines' and
loop's noise are not in it): -103.7 / -106.1 / -102.0 dBc/Hz at 1 MHz at tt / slow / fast (loaded Q 9.76 / 12.09 / 8.33, noise factor 3.51 / 4.25 / 3.09, swing 0.453 / 0.522 / 0.407 V differential peak; pn bench, same run), against the stretch row's -100.

## Not met

- fine_span_agreement (project row, at most 5%): 7.8 / 11.4 / 4.5% at tt / slow / fast. The
  transistors' fine span with the lines from the code row's kit inverters is ~2.3 MHz above the
  model's at coarse 112 (28.3 against 26.2 MHz at tt); the model does not yet carry the fine bank's
  large-signal response behind the drivers. The fine steps themselves (fine_step_max, fine_step_min,
  from the model) and the coverage rows are met; the fine sweep on transistors found no reversed step.
- device_voltage (project row, at most 1.32 V): 1.356 V at fast (three attempts, doc/failures.md).
  At the fast corner vdd is 1.32 V, the limit itself; edge kicks of ~40 mV beyond a rail (a kit
  inverter's output at buf_en's edge) exceed it.
- The headroom conditions of the architecture (not rows of the specification): the core's main tail
  runs out of saturation at the fast and hot corners, and the amplitude loop's amplifier tails take
  their headroom from vdd - vreg at slow (doc/pushing_budget.md, make headroom); every row above is
  met with it.
- The regulator's settling budget (vreg within 1% ~40-52 ns after bias_en against the plan's 10 ns
  after core_en) and the bias block's current (~0.6 mA against 0.3): the wake-up still meets 100 ns.
- The detector's firing point over mismatch: it fires in all 90 samples at tt, slow and fast, at
  18-92% of the loop's amplitude (make detfire, doc/detector.md), wider than the plan's 40-60%; at
  the worst start-up phase a few slow samples could raise ready just before the swing's 90% point.

## Curves

The plots are made by doc/plots.py from a sign-off run's outputs (the run named under each).

![model against transistors](plot_agree.png)

Model against extracted transistors at agree's sixteen codes, tt, slow and fast (CI run of commit
d4bc730).

![frequency against coarse code](plot_coarse.png)

Frequency against coarse code at fine 0 and 63, the three corners (model, same run).

![fine step and DNL](plot_fine.png)

Fine steps and their DNL histogram at tt (model, same run).

![pushing](plot_push.png)

The 50 mV supply step's effect on the frequency at the lowest and the highest code at tt: the
stepped macro's frequency less that of its no-step twin in the same deck, and the twin's own drift
from before the step, per 2 ns (push_lo, push_hi, extracted, same run). The pushing rows read the
step's effect at 52-56 ns, 32-36 ns after the step. The figures depend on the simulator's time step:
at 4.3789 ps in place of the benches' 2.9193 ps the same decks read 15.62 / 5.44 MHz/V at the lowest
code at slow / tt and 27.40 at the highest code at slow (private runs), against 17.13 / 7.18 and
27.82, so a finer step would likely read them ~0.4-1.5 MHz/V higher (an estimate from the two steps,
not run).

![wake-up](plot_wake.png)

Wake-up at tt: the output swing with the enables and ready (wake, extracted, the logic in d_cosim,
same run).

Layout of the drawn blocks (layout/draw_core.py): ![core](layout_core.png) ![coarse bank](layout_cbank.png)
![fine bank](layout_fbank.png)
