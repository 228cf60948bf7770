# The frequency model: full code table, DNL, unit mismatch and pushing (make table)

`make table CORNER=tt|slow|fast [SAMPLES=N]` (outside CI) runs benches/modeltable.py through
sweeps/table.toml, a configuration that includes signoff/vastapline.toml and adds two command
benches:

- modeltable, at the corner: the model's block runs (model/dco.py: core, cbank and fbank extracted,
  the other blocks on their schematics, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), the full
  128 x 64 table, its fine-step list and DNL histogram (model/linearity.py) and the pushing terms
  (model/pushing.py), written as CSV files to build/table/CORNER/;
- modelsamples, N fixed-seed mismatch samples at the same corner (signoff's `--samples N`, seeds
  1..N), the table, its steps and DNL only; sweeps/table_samples.py then summarises the fine unit's
  mismatch and the DNL histogram over them into the same folder.

Files in build/table/CORNER/ (each says in its first line that it is generated, and by what):
table.csv (f[coarse, fine] in Hz), fine_steps.csv (coarse, fine, step, DNL), dnl_histogram.csv
(bins 0.002 wide over -0.2..0.2, one bin below and one above), pushing.csv (each term at the lowest
and the highest code), pushing_table.csv (the model's pushing at every code, MHz/V), and with
samples samples.csv, dnl_histogram_samples.csv, unit_mismatch.csv; the runs' logs beside them.

## The runs recorded here

All on this revision's netlists (the extracted core, cbank and fbank of build/extracted/merged) and
this revision's model (the ladder as wired, the open end's common mode at 2f: model/dco.py's
docstring), one corner after another on 8 cores shared with other work, from a copy of the
project at commit da5bc71:

    make table CORNER=tt   SAMPLES=10 J=1 TABLE_RUN=/tmp/lead/mt2/run_tt
    make table CORNER=slow SAMPLES=10 J=1 TABLE_RUN=/tmp/lead/mt2/run_slow
    make table CORNER=fast SAMPLES=10 J=1 TABLE_RUN=/tmp/lead/mt2/run_fast

Each ran to the end (exit 0). (The model's first make table runs, before the ladder's fix and the
common-mode terms, gave the pushing at the lowest code 18-47 MHz/V below the transistors';
doc/failures.md, model.)

## Table, fine steps and DNL (model, block runs of the extracted netlists)

| figure | tt | slow | fast |
|---|---|---|---|
| coverage gap 10.0-10.6 GHz (MHz) | 0.1973 | 0.1900 | 0.2091 |
| largest fine step (MHz) | 0.4181 | 0.4147 | 0.4259 |
| smallest fine step (MHz) | 0.3201 | 0.3179 | 0.3226 |
| largest \|DNL\| of the fine steps | 0.0108 | 0.0235 | 0.0098 |
| DNL range | -0.0108..+0.0074 | -0.0235..+0.0131 | -0.0098..+0.0084 |
| the loop sensor's zero A_loop (V, differential peak; the loop holds more with the common mode) | 0.4176 | 0.4694 | 0.3784 |
| cpu_s of the corner's bench (table and pushing terms) | 332.3 | 313.6 | 332.2 |

DNL is each fine step against the mean step of its own coarse code (step / ((f(C,63) - f(C,0)) / 63)
- 1): with the nominal devices it is the tap's own loading and the open end's common mode, which
moves a little with the fine code, so every step of the table lies within +-0.024 (all 8064 in the
histogram's central bins, none outside +-0.2). The model's fine spans now meet the transistors'
within 0.5-1.5% (agree, private runs of this model at tt, slow and fast).

## Unit mismatch and DNL over 10 mismatch samples (model)

The same make table runs, 10 samples each (`signoff sim sweeps/table.toml modelsamples --corner
CORNER --samples 10 -j 1`, seeds 1-10, the kit's mismatch libraries at that corner), summarised by
`python3 sweeps/table_samples.py RUN/samples/spec/modelsamples build/table/CORNER 10`:

| figure | tt | slow | fast |
|---|---|---|---|
| fine unit's relative step spread, sigma (%) | 1.291 | 1.226 | 1.369 |
| the same at coarse 64, in kHz | 4.67 | 4.48 | 4.99 |
| largest relative departure of one unit in one sample (%) | 4.31 | 4.28 | 4.33 |
| largest \|DNL\| over the samples | 0.0378 | 0.0456 | 0.0553 |
| fine steps over the samples (MHz) | 0.3108-0.4333 | 0.3097-0.4283 | 0.3122-0.4396 |
| cpu_s, 10 samples summed | 435.9 | 454.8 | 437.9 |

The spread is each unit's step against its own mean over the samples (so the position's systematic
step is taken out), pooled over the 63 units and the 128 coarse codes with S - 1 = 9 degrees of
freedom per unit (model/linearity.py). Every fine step of every sample stays positive and under
2 MHz; no step reverses. None of the samples' DNL lies outside +-0.2.

## Pushing, term by term (model)

model/pushing.py forms Revision 2's sum

    pushing = S_reg x (k x a_ref + a_reg) + S_amp + S_direct

from block runs at the corner, each a central difference of the model's recomputed table (how each
term is formed: the module's docstring and pushing.csv's last column): S_reg with the copies' DC
vregc at +-10 mV (code lines at their levels, supplies held); a_reg, a_ref and k from a DC run of
treg, the bias block and the bench reference on three supplies, each +-25 mV with the others held,
and +-1 uA into treg's reference node vr for k = dvreg/dV_R; S_amp = df/dA (the amplitude +-20 mV)
x dA_loop/dvdd (the loop sensor's supplies +-25 mV with vregc held, plus its vregc +-10 mV times
dvreg/dvdd); S_direct = S_blocks (every supply of the runs +-25 mV, vregc and the amplitude held)
+ S_lines (the code lines' high level +-25 mV). The runs that move a supply hold the loop's
amplitude, so the common mode's shift of it is not in those differences. Signed, in MHz/V (V/V for
the regulator's terms), lowest code (0, 0) / highest code (127, 63), from build/table/CORNER/
pushing.csv:

| term | tt | slow | fast |
|---|---|---|---|
| S_reg (MHz/V) | -267.6 / +73.1 | -219.4 / +60.9 | -287.4 / +100.3 |
| k (V/V) | 1.528 | 1.459 | 1.572 |
| a_ref (V/V) | 0.00304 | 0.00756 | 0.00243 |
| a_reg (V/V) | 0.00332 | 0.00491 | 0.00471 |
| dvreg/dvdd = k x a_ref + a_reg (V/V) | 0.00796 | 0.01593 | 0.00853 |
| the three supplies stepped together (V/V) | 0.00802 | 0.01596 | 0.00863 |
| S_reg x dvreg/dvdd (MHz/V) | -2.13 / +0.58 | -3.50 / +0.97 | -2.45 / +0.86 |
| df/dA (MHz/V) | +203.7 / +186.6 | +186.1 / +206.3 | +152.6 / +79.8 |
| dA_loop/dvdd (V/V) | -0.0191 | +0.0244 | -0.0179 |
| S_amp (MHz/V) | -3.90 / -3.57 | +4.55 / +5.04 | -2.74 / -1.43 |
| S_blocks (MHz/V) | -9.59 / -16.83 | -23.80 / -40.58 | -2.04 / -5.42 |
| S_lines (MHz/V) | +18.43 / +8.40 | +35.99 / +20.62 | +9.10 / +3.15 |
| S_direct (MHz/V) | +8.84 / -8.43 | +12.19 / -19.95 | +7.06 / -2.28 |
| **pushing, model (MHz/V)** | **+2.81 / -11.42** | **+13.24 / -13.94** | **+1.87 / -2.85** |
| push_lo / push_hi, extracted transistors (MHz/V, signed) | +7.18 / -16.38 | +17.13 / -27.82 | +4.52 / -2.63 |

The transistors' figures are pushing_signed_mhz_per_v of push_lo and push_hi in the CI run of commit
d4bc730 (push_X/CORNER/post.log): the step's effect against a no-step twin in the same deck, 32-36
ns after the step, at a 2.9193 ps step. The split of
dvreg/dvdd closes: k x a_ref + a_reg is within 0.2-1.3% of the three supplies stepped together.

With the open end's common mode in the model, the code lines' term S_lines is what
doc/pushing_budget.md measured on transistors at slow (there +43 MHz/V at the lowest code with the
coarse bank's present drivers; here +36): with every bit on, each bit's driver NMOS, its gate at the
code line's level, carries the bit's common-mode current, and its on-resistance moves the bit's
capacitance. The model's pushing has the transistors' sign at both codes and every corner and reads
below them in magnitude: by 4.4 / 3.9 / 2.7 MHz/V at the lowest code at tt / slow / fast, and by 5.0 /
13.9 / -0.2 MHz/V at the highest (at fast the model reads 0.2 MHz/V above). Left out, because no block run here gives it: the detector (it
sits on the buffer's outputs, not on the tank); the kit buffers that drive the code lines in the
macro (the runs hold each line at an ideal level); the amplitude loop's integrator and its offset
against the supply (the amplitude is taken at the sensor's zero); the common mode's shift of the
amplitude in the supply runs (held, above); anything dynamic (the step's edge, treg's rejection above
DC); and mismatch (the terms use the corner's nominal devices). S_blocks is one run of every supply
together and is not split further between the buffer, the sensor's load on the tank and the bias
lines. Against Revision 2's budgets: k x a_ref is 0.011 at slow (budget 0.01), S_amp 4.5-5.0 MHz/V
at slow (budget 4), S_direct 12.2 / 20.0 MHz/V at slow (budget 8); the rest hold.

## Plots

doc/plots.py makes the datasheet's PNGs in doc/ (plot_agree, plot_coarse, plot_fine, plot_push,
plot_wake) from a sign-off run's outputs folder; the committed ones come from the CI run of commit
d4bc730:

    python3 doc/plots.py /tmp/x/build/signoff/vastapline/spec

Each PNG names that folder and commit in its corner and in its PNG description. The script needs
matplotlib (installed with pip; CI neither installs nor runs it); its readers and its windowed
frequency (model/records.py) have their tests in tests/test_records.py.
