# Crossing runs

Each block's shortest bench, run once outside CI at the specification's crossings. The crossings are
corners added to the sign-off configurations in sweeps/crossings.toml (the macro) and
sweeps/crossings_{core,cbank,fbank}.toml (the drawn blocks, on their extracted netlists):

These runs were made on the drawn-core revision (landed as commit d9f43f6), before the coarse bank's drivers
were widened and the detector's enable was reworked (doc/failures.md, closing the corners on the
drawn core); they have not been run again on those changes.

| name | transistors | vdd | temp | rppd, cap_cmim |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold_low | ff | 1.08 V | -40 C | bcs |
| ss_passives_fast | ss | 1.08 V | -40 C | bcs (passives against the transistors) |
| ff_passives_slow | ff | 1.32 V | 85 C | wcs (passives against the transistors) |

The line is the stated ladder (ideal R, L, C, G with the kit's metal temperature coefficient), so the
metal's own corner is not a kit corner here: only its temperature moves with the crossing.
Commands, from the project's root, for each crossing C:

    signoff sim sweeps/crossings.toml startup --corner C
    signoff sim sweeps/crossings.toml treg --corner C
    signoff sim sweeps/crossings.toml pd --corner C
    signoff sim sweeps/crossings.toml detidle --corner C --samples 0
    signoff sim sweeps/crossings_core.toml blk_core --corner C --samples 0
    signoff sim sweeps/crossings_cbank.toml blk_cbank --corner C --samples 0
    signoff sim sweeps/crossings_fbank.toml blk_fbank --corner C --samples 0

## Figures

Macro benches (core, cbank and fbank extracted, the other blocks on their schematics):

| row (figure) | limit | ss_hot | ff_cold_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| startup_margin (startup.loop_gain), alc's limit xsv at 32u | >= 2 | 1.993 (missed) | 3.560 | 3.441 | 2.319 |
| startup_margin, xsv at 40u (this revision) | >= 2 | 2.090 | 3.854 | 3.691 | 2.510 |
| startup_second_mode (startup.mode2_loop_gain), 40u | <= 1 | 0.032 | 0.113 | 0.144 | 0.058 |
| regulator_stability (treg.phase_margin_deg) | >= 45 deg | 54.4 | 50.8 | 50.3 | 55.0 |
| treg.vreg_v (V) | | 0.821 | 0.728 | 0.829 | 0.714 |
| powerdown_current (pd.i_pd_ua) | <= 5 uA | 0.047 | 0.006 | 0.0004 | 0.860 |
| det_idle_low (detidle.det_max_frac) | <= 0.1 | 0.0032 | 0.0037 | 0.0031 | 0.0037 |

The one miss: the start-up loop gain at ss, 85 C, 1.08 V (1.993 against 2) with the amplitude loop's
full-boost limit at 32u. Mended: the limit device xsv at 40u (circuits/alc.spice), 2.090 there and
2.43 at fast (signoff sim startup). The case stays runnable in sweeps/crossings.toml; it is not a
corner of the sign-off configuration, whose corners are the locked ones (a fourth corner would run
every bench there).

Drawn blocks, extracted:

| row (figure) | limit | ss_hot | ff_cold_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| core_loop_gain (blk_core.loop_gain) | >= 2 | 2.286 | 2.836 | 2.610 | 2.492 |
| cbank_carry_step (blk_cbank.carry_step_lsb) | 0-2 LSB | 0.999 | 0.999 | 0.998 | 0.997 |
| blk_fbank.step_min_ff (no mismatch) | >= 0.35 fF | 0.436 | 0.500 | 0.452 | 0.488 |

Not run at the crossings: the transient benches (wake, push_lo, push_hi, agree, alcstep), each
several CPU-minutes a run.

The headroom bench (benches/headroom.py: Revision 2's four headroom conditions on transients of the
whole macro at the code ends, sweeps/headroom.toml with these four crossings, `make headroom`) ran
at slow, fast and each crossing on this revision: its figures and which conditions hold are in
doc/pushing_budget.md (Headroom on the settled macro), its misses in doc/failures.md.
