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

ready rises 70-90 ns after en (wake bench, every corner) and after the differential swing has reached
90% of its final value. With no accepted det by the 32nd edge in WAIT (370 ns) the sequencer raises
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

- Coarse: bit k of C switches off binary-weighted capacitor units at the open end (steps of ~8.7-10
  MHz per LSB).
- Fine: F units of 63 at the tap switched off (steps of ~0.34-0.50 MHz, model, every corner).
- The fine range (~21-26 MHz on transistors) spans more than two coarse LSBs, so every frequency in
  10.0-10.6 GHz lies within 0.21 MHz of some code at every corner (model) before calibration.

The ADPLL should calibrate: the frequency at a code moves with process and temperature by ~160 MHz
(10.18-10.34 GHz at the mid code over the corners). `make table CORNER=tt` (and slow, fast) writes the
model's full 128 x 64 table, its fine steps and their DNL histogram to build/table/ (doc/model.md);
a loop that takes the code over can start from that table and correct it with its own measurement.

## Results

RESULTS_TABLE

## Not met

NOT_MET

## Curves

The plots are made by doc/plots.py from a sign-off run's outputs (the run named under each).

PLOTS
