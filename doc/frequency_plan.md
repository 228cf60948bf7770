# Frequency plan, derived on the ladder as netlisted

The architecture's first-order plan (3.2 mm, tap at 0.45 mm: 9.72 / 10.28 / 10.95 GHz) assumed a
smaller fixed load at the open end than the first-cut blocks present. This page records how the
line's length and tap were derived from the ladder as netlisted (design review R6) and what the
sign-off benches give now.

## What sets the frequency

At the open end the differential admittance is the shorted ladder's input admittance (with the fine
bank across the tap) plus the core, the buffer's input, the wiring and the coarse bank; the
oscillation sits at its parallel resonance. model/dco.py computes exactly this from block AC runs and
the line's own sections (model/ladder.py reads circuits/line.spice), so a change of the line is
priced without a transient.

## Steps taken (exploration runs, decks not kept)

1. 64 sections (3.2 mm) with the first-cut core (48u/0.13u pair, sized at fast, 85 C, R4) and an
   assumed 18 fF per side of buffer and wiring gave, in AC runs of line + core + banks at tt with a
   0.85 V source as vreg, 9.23 GHz with every capacitor on and 10.19 GHz with every capacitor off:
   the fixed load is about 30 fF (differential) above the plan's.
2. The same runs showed the line's second mode (32-35 GHz) with a loop gain of 1.6 (tt) to 2.0
   (slow) with every capacitor off (second review, case S1). Gate resistors of 43 ohm (rppd) in the
   cross-coupling took it below 0 at both ends of the code range, for about 15% of the fundamental's
   loop gain, and moved every frequency by about -1.5%.
3. With the model on those block runs, 56 sections put the model's mid code at 10.30 GHz; the first
   transient of the whole macro through sixteen codes then ran 2.5% above the small-signal model at
   every code (the core's large-signal capacitance: its swing is voltage-limited, design review R5),
   so 58 sections were taken, and the model was given the describing functions of the core, the
   buffer and the coarse bank. That model then ran about 0.8-1.1% above the transistors.
4. The table bench at slow and fast then showed the band moving by about +-2% between the corners:
   with the 0.3u/0.3u unit the lowest code at slow sat at 10.12 GHz (model). The unit went to
   0.4u/0.3u (a third more switched capacitance), and with the model's offset to the transistors
   taken into account the line went back to 56 sections (2.8 mm).

5. Revision 2 (lean 72u pair at a lower tank DC, the amplitude loop, two gate-resistor units) and the
   drawn core, cbank and fbank: with the models configuration simulating the three extracted
   netlists, the 56-section line put the model's code range at 9.143-10.131 GHz at tt (`signoff sim
   signoff/vastapline.toml table --corner tt`, its lowest and highest code). The model was then
   evaluated on the same run's block runs, and on those of one table run at slow and at fast, with
   only the line's section count changed (circuits/gen_line.py; the model reads the ladder, so each
   count is priced without a transient):

   | sections | tt | slow | fast |
   |---|---|---|---|
   | 48 | 10.113-11.279 | | |
   | 49 | 9.979-11.121 | | |
   | 50 | 9.850-10.967 | 9.908-11.040 | 9.772-10.871 |
   | 51 | 9.724-10.817 | 9.781-10.889 | 9.647-10.723 |

   (GHz, lowest and highest code, model.) 50 sections (2.5 mm) leave 92 MHz below 10.0 GHz at slow
   and 271 MHz above 10.6 GHz at fast; 51 would leave 219 and 123. The first-cut model ran ~1% above
   the transistors, which would take the margin at fast's high end (51) but widen the one at slow's
   low end (50): 50 sections were taken.

The tap stays at 9 sections (0.45 mm) from the short: a fine unit's step is then about 0.04 of the
same unit's step at the open end (table bench: unit_step_tap_over_open), which keeps 63 fine steps
at more than two coarse LSBs while each step stays far below 2 MHz.

## Figures of the drawn-core revision (50 sections)

From the CI run of commit d9f43f6 (table bench, model, core, cbank and fbank extracted), GHz:

| figure | tt | slow | fast |
|---|---|---|---|
| model: lowest code (0, 0) | 9.850 | 9.908 | 9.772 |
| model: mid code (64, 32) | 10.369 | 10.434 | 10.284 |
| model: highest code (127, 63) | 10.967 | 11.040 | 10.871 |
| transistors (wake): mid code | 10.238 | 10.304 | 10.154 |

The agree bench of a private run at tt (same netlists) gave the transistors' ends 9.729 and
10.822 GHz, 1.2-1.3% below the model at every one of its sixteen codes.

## Figures of the first cut (56 sections, schematics)

From `signoff run signoff/vastapline.toml` (schematic, 2.8 mm line, 0.4u/0.3u unit); GHz unless
marked. "model" is the table bench (block runs and the ladder), "transistors" the wake bench's
whole macro woken by its sequencer at coarse 64, fine 32.

| figure | tt | slow | fast |
|---|---|---|---|
| model: lowest code (0, 0) | 9.746 | 9.979 | 9.578 |
| model: mid code (64, 32) | 10.361 | 10.559 | 10.181 |
| model: highest code (127, 63) | 11.085 | 11.236 | 10.883 |
| transistors (wake): mid code | 10.252 | 10.426 | 10.078 |
| model: one unit at the open end, MHz | 10.24 | 9.72 | 9.90 |
| model: the same unit at the tap, MHz | 0.425 | 0.442 | 0.413 |
| model: tap over open end | 0.0415 | 0.0455 | 0.0417 |
| model: fine step, min-max, MHz | 0.340-0.548 | 0.361-0.558 | 0.338-0.527 |
| model: coverage gap in 10.0-10.6 GHz, MHz | 0.22 | 0.22 | 0.22 |

The agree bench's transient of the whole macro (same run; its sixteen-code record is in the bench's
log, as comment lines, from this revision on) gives the transistors' ends:

| transistors (agree) | tt | slow | fast |
|---|---|---|---|
| lowest code (0, 0) | 9.658 | 9.860 | 9.494 |
| mid code (64, 32) | 10.262 | 10.437 | 10.088 |
| highest code (127, 63) | 10.967 | 11.094 | 10.776 |

so 10.0-10.6 GHz lies inside the code range at every corner, with 1.4% to spare at slow's low end
and 1.7% at fast's high end. The model runs 0.9-1.3% above the transistors, and its fine spans at a
high coarse code exceed the transistors' by 17-44% (the transistors' amplitude rises as fine units
turn off, and their strong amplitude-to-frequency conversion pulls each step back): the agree bench
therefore stops without figures, as it must, and its rows stand in signoff/pending.
