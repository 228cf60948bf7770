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

All on this revision's netlists (the extracted core, cbank and fbank of build/extracted/merged),
one after another on 8 cores shared with other work:

    make table CORNER=tt   TABLE_RUN=/tmp/h_model_run/table_tt      (SAMPLES=10, the default)
    make table CORNER=slow TABLE_RUN=/tmp/h_model_run/table_slow
    make table CORNER=fast TABLE_RUN=/tmp/h_model_run/table_fast

Each ran to the end (exit 0). Before them the corner bench alone ran once per corner, with the same
figures and CPU times of 207.3 / 215.9 / 210.1 s:

    signoff sim sweeps/table.toml modeltable --corner tt|slow|fast --samples 0 -j 1 --out /tmp/h_model_run/CORNER

The table is the table bench's own: build/table/tt/table.csv equals, to the printed 0.1 Hz, the
table.csv of `signoff sim signoff/vastapline.toml table --corner tt` on the same netlists, and gap,
fine_step_max and fine_step_min print the same.

## Table, fine steps and DNL (model, block runs of the extracted netlists)

| figure | tt | slow | fast |
|---|---|---|---|
| coverage gap 10.0-10.6 GHz (MHz) | 0.2100 | 0.1786 | 0.1951 |
| largest fine step (MHz) | 0.4931 | 0.4874 | 0.4997 |
| smallest fine step (MHz) | 0.3372 | 0.3364 | 0.3381 |
| largest \|DNL\| of the fine steps | 0.0094 | 0.0099 | 0.0101 |
| DNL range | -0.0094..+0.0089 | -0.0099..+0.0080 | -0.0101..+0.0097 |
| loop amplitude A_loop (V, differential peak) | 0.4175 | 0.4698 | 0.3779 |
| cpu_s of the corner's bench (table and pushing terms) | 182.7 | 217.7 | 196.5 |

DNL is each fine step against the mean step of its own coarse code (step / ((f(C,63) - f(C,0)) / 63)
- 1): with the nominal devices it is the tap's own loading, a step that falls by ~2% from fine 0 to
62 (0.343 to 0.337 MHz at coarse 0, tt), so every step of the table lies within +-0.011 (all 8064
in the histogram's central bins, none outside +-0.2). The model's steps run above the transistors'
(0.38-0.43 MHz at coarse 127, tt, in doc/finesweep.md against the model's ~0.49): the fine span's
11-12% (fine_span_agreement in signoff/pending).

## Unit mismatch and DNL over 10 mismatch samples (model)

The same make table runs, 10 samples each (`signoff sim sweeps/table.toml modelsamples --corner
CORNER --samples 10 -j 2`, seeds 1-10, the kit's mismatch libraries at that corner), summarised by
`python3 sweeps/table_samples.py RUN/samples/spec/modelsamples build/table/CORNER 10`:

| figure | tt | slow | fast |
|---|---|---|---|
| fine unit's relative step spread, sigma (%) | 1.332 | 1.202 | 1.429 |
| the same at coarse 64, in kHz | 5.44 | 4.91 | 5.94 |
| largest relative departure of one unit in one sample (%) | 4.65 | 4.14 | 5.11 |
| largest \|DNL\| over the samples | 0.0337 | 0.0325 | 0.0347 |
| fine steps over the samples (MHz) | 0.3283-0.5113 | 0.3282-0.5059 | 0.3288-0.5168 |
| coverage gap over the samples (MHz) | 0.1833-0.2192 | 0.1908-0.2147 | 0.1900-0.2285 |
| cpu_s, 10 samples summed | 278.7 | 284.3 | 257.6 |

The spread is each unit's step against its own mean over the samples (so the position's systematic
step is taken out), pooled over the 63 units and the 128 coarse codes with S - 1 = 9 degrees of
freedom per unit (model/linearity.py). Every fine step of every sample stays positive and under
2 MHz; no step reverses. The samples' DNL histogram (80640 steps) spreads to +-0.035, none outside
+-0.2. Wall time of each make table (corner, then the samples two at a time): 5.5 / 6.1 / 5.5
minutes at tt / slow / fast.

## Pushing, term by term (model)

model/pushing.py forms Revision 2's sum

    pushing = S_reg x (k x a_ref + a_reg) + S_amp + S_direct

from block runs at the corner, each a central difference of the model's recomputed table (how each
term is formed: the module's docstring and pushing.csv's last column): S_reg with the copies' DC
vregc at +-10 mV (code lines at their levels, supplies held); a_reg, a_ref and k from a DC run of
treg, the bias block and the bench reference on three supplies, each +-25 mV with the others held,
and +-1 uA into treg's reference node vr for k = dvreg/dV_R; S_amp = df/dA (A_loop +-20 mV) x
dA_loop/dvdd (the loop sensor's supplies +-25 mV with vregc held, plus its vregc +-10 mV times
dvreg/dvdd); S_direct = S_blocks (every supply of the runs +-25 mV, vregc and the amplitude held)
+ S_lines (the code lines' high level +-25 mV). Signed, in MHz/V (V/V for the regulator's terms),
lowest code (0, 0) / highest code (127, 63), from build/table/CORNER/pushing.csv:

| term | tt | slow | fast |
|---|---|---|---|
| S_reg (MHz/V) | -266.0 / +102.8 | -218.9 / +83.2 | -290.6 / +141.2 |
| k (V/V) | 1.528 | 1.459 | 1.572 |
| a_ref (V/V) | 0.00304 | 0.00756 | 0.00243 |
| k x a_ref (V/V) | 0.00464 | 0.01102 | 0.00382 |
| a_reg (V/V) | 0.00332 | 0.00491 | 0.00471 |
| dvreg/dvdd = k x a_ref + a_reg (V/V) | 0.00796 | 0.01593 | 0.00853 |
| the three supplies stepped together (V/V) | 0.00802 | 0.01596 | 0.00863 |
| S_reg x dvreg/dvdd (MHz/V) | -2.12 / +0.82 | -3.49 / +1.33 | -2.48 / +1.20 |
| df/dA (MHz/V) | +225.3 / +226.9 | +186.5 / +196.4 | +202.8 / +165.0 |
| dA_loop/dvdd (V/V) | -0.0190 | +0.0242 | -0.0176 |
| S_amp (MHz/V) | -4.29 / -4.32 | +4.50 / +4.75 | -3.57 / -2.91 |
| S_blocks (MHz/V) | -8.19 / -9.21 | -19.54 / -24.56 | -2.62 / -2.11 |
| S_lines (MHz/V) | -0.12 / +1.30 | -0.16 / +1.20 | -0.08 / +1.34 |
| S_direct (MHz/V) | -8.31 / -7.90 | -19.70 / -23.36 | -2.71 / -0.77 |
| **pushing, model (MHz/V)** | **-14.72 / -11.41** | **-18.68 / -17.29** | **-8.76 / -2.47** |
| largest \|pushing\| over every code, model (MHz/V) | 14.72 | 18.75 | 8.76 |
| push_lo / push_hi, extracted transistors (MHz/V, signed) | +3.20 / -19.32 | +28.38 / -20.95 | +2.07 / -2.25 |

The transistors' figures are pushing_signed_mhz_per_v of push_lo and push_hi in the sign-off run of
commit 4479b3b (its outputs folder, push_X/CORNER/post.log; the README's CI run of commit 6fc1426
gives the same magnitudes). The split of dvreg/dvdd closes: k x a_ref + a_reg is within 0.15-1.3%
of the three supplies stepped together (residual 0.58e-4 / 0.25e-4 / 1.08e-4 V/V).

Against doc/pushing_budget.md (its block runs with an ideal 3.5 mA load; treg bench): a_reg 0.00332
/ 0.00491 / 0.00471 here against 0.0035 / 0.0048 / 0.0052 (0.0033 / 0.0049 / 0.0047 in the treg
bench); the bias block's supply alone 0.00313 / 0.00798 / 0.00270 against 0.0032 / 0.0081 / 0.0028;
the bench reference's alone 0.00160 / 0.00314 / 0.00122 against 0.0016 / 0.0032 / 0.0013; the sum
0.0080 / 0.0160 / 0.0086 against 0.0083 / 0.0161 / 0.0093. Here treg carries the model's load (one
core copy at the mid boost current, its gate line held), so the figures agree within ~10%. Against
Revision 2's budgets: k x a_ref is 0.011 at slow (budget 0.01), S_amp 4.3-4.7 MHz/V at tt and slow
(budget 4), S_direct 19.7-23.4 MHz/V at slow and 8.3 at tt's lowest code (budget 8); the rest hold.

At the highest code the model is within 8 MHz/V of the transistors (tt -11.4 against -19.3, slow
-17.3 against -21.0, fast -2.5 against -2.3). At the lowest code it is not: the transistors read
18, 47 and 11 MHz/V higher than the model at tt, slow and fast. doc/pushing_budget.md names that
term at slow: the code lines alone gave +43 MHz/V at the lowest code (every coarse bit on) with the
coarse bank's present drivers, through the on-resistance of each bit's driver NMOS (its gate at the
code line's level, the supply) carrying the bit's common-mode current. The model's S_lines holds
the same lines' level by +-25 mV and gives only -0.16 MHz/V, because its block runs drive every
copy symmetrically about a fixed vregc: the open end carries no common-mode ripple at 2f, so no
common-mode current flows through the drivers (the same term that signoff/pending names as not
modelled for model_agreement). The model's pushing is therefore not a stand-in for push_lo.

Left out of the model's pushing, because no block run here gives it: the open end's common-mode
ripple (above); the detector (it sits on the buffer's outputs, not on the tank); the kit buffers
that drive the code lines in the macro (the runs hold each line at an ideal level); the amplitude
loop's integrator and its offset against the supply (A_loop is taken at the sensor's zero); the
core's current other than through the describing functions' balance; anything dynamic (the step's
edge, treg's rejection above DC); and mismatch (the terms use the corner's nominal devices).
S_blocks is one run of every supply together and is not split further between the buffer, the
sensor's load on the tank and the bias lines.

## Plots

doc/plots.py makes the datasheet's PNGs in doc/ (plot_agree, plot_coarse, plot_fine, plot_push,
plot_wake) from a sign-off run's outputs folder; the committed ones come from the sign-off run of
commit 4479b3b:

    python3 doc/plots.py /tmp/x/build/signoff/vastapline/spec

Each PNG names that folder and commit in its corner and in its PNG description. The script needs
matplotlib (installed with pip; CI neither installs nor runs it); its readers and its windowed
frequency (model/records.py) have their tests in tests/test_records.py.
