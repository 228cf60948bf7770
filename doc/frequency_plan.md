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
   every code (the core's large-signal capacitance: its swing is voltage-limited, design review R5).
   58 sections (2.9 mm) put the transient's mid code back near 10.3 GHz at tt with about 1.8% of
   margin to 10.0 GHz at the lowest code and 2.3% to 10.6 GHz at the highest.

The tap stays at 9 sections (0.45 mm) from the short: a fine unit's step is then about 0.04 of the
same unit's step at the open end (table bench: unit_step_tap_over_open), which keeps 63 fine steps
at more than two coarse LSBs while each step stays far below 2 MHz.

## Figures of this revision

FREQ_TABLE
