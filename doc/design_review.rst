Design review of the plan
=========================

The plan of vastapline (its architecture and budgets) was reviewed before any design work by
reviewers who had only the specification and the plan, each working concrete failing cases by hand.
A second review of the plan followed (rows S1 and S2); row S3 was found in the benches later. Each finding below is kept in the project's
terms: the failing case, its severity, the fix, and the bench or test that now covers it, or a plain
statement that none does yet. The status column says what the benches of this revision show; each
figure names its bench and corner (see README.md for the runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tank DC at vdd: every bank unit's inversion or depletion capacitance follows the supply, giving
       -55 to -125 MHz/V at the lowest code and +40 to +95 MHz/V at the highest (limit 40); the on
       units' oxide would see vdd + swing.
     - serious
     - Tank regulator treg (PMOS LDO, 0.85 V from iref x rppd) feeds the line's short end; the coarse
       bank's drivers run on vreg; treg is the design's one feedback amplifier and has a stability row.
     - push_lo and push_hi at every corner (rows pushing_low_code, pushing_high_code); treg
       (regulator_stability). The per-block pushing budget (block runs at vdd +- 25 mV) is not built
       yet.
   * - R2
     - Wake timing: a long-L tail gate slewed by 50 uA of iref takes 20-75 ns, so ready comes at
       90-130 ns against 100.
     - serious
     - Local 200 uA reference branches for the core and buffer gate lines, short-L tails, one
       sequencer step per edge.
     - wake: ready_ns (wake_to_ready) and ready_margin_ns (ready_after_swing) at every corner; the
       wake bench prints each gate line's settling time (tailg_settle_ns, nb_buf_settle_ns,
       nb_det_settle_ns).
   * - R3
     - False detection: a max-of-outputs rectifier reads the buffer's idle outputs as full swing, or
       a hold node left charged fires det at enable with a dead core; ready rises and fail never does.
     - serious
     - Rectify the differential swing against the outputs' own common mode; clamp hold node and output
       while disabled; det_en one edge after buf_en; the sequencer accepts det only after seeing it
       low since det_en.
     - detidle (core off, buffer and detector on: det_max_v) at every corner; the logic bench's cases
       with det stuck high and det never rising; the planted fault seq_accepts_stuck_det.
   * - R4
     - Start-up corner: mobility and the line's metal resistance both fall with temperature, so a core
       sized at slow and cold has a loop gain of 0.9-1.3 at fast, 85 C, all coarse on.
     - serious
     - Core sized at fast, 85 C, all coarse on: gm >= 11.5 mS per device (48u/0.13u pair).
     - startup: loop_gain (startup_margin) at every corner.
   * - R5
     - Amplitude: with the gates at the tank's DC the conducting device leaves saturation beyond Vgs/2
       per side; current-limited assumptions for pushing, model and phase noise fail.
     - serious
     - Swing kept at or below Vgs/2 per side where possible; the model's describing function (triode
       included) for the top codes.
     - wake: out_swing_mvppd and tank_swing_mvppd; the describing function is not in the first-cut
       model yet (listed in signoff/pending).
   * - R6
     - Frequency plan off centre: the netlisted ladder's ground capacitance, full end section and tap
       load put the mid code at 10.04 GHz for 3.3 mm.
     - serious
     - Derive length and tap from the ladder as netlisted. On this revision's blocks that gives
       2.8 mm (56 sections) with the tap at 0.45 mm (doc/frequency_plan.md).
     - wake: f_mid_ghz (function_centre, tt); table: gap_mhz; agree: tran_f_lo_ghz, tran_f_hi_ghz
       (coverage rows).
   * - R7
     - Model agreement: near the top code 3f lies just below the line's second mode, shifting the
       frequency by up to +0.35%; the second mode may start.
     - serious
     - Harmonic term from the ladder's own Z(3f), Z(5f) with the core's I1, I3, I5; the sixteen codes
       include the top codes; the second mode's loop gain is a locked row.
     - agree: err_max_pct (model_agreement); startup: mode2_loop_gain (startup_second_mode). The
       harmonic term is not in the first-cut model yet.
   * - R8
     - Numerics: trapezoidal integration reads 10.3 GHz low by (w h)^2/12; a change of the self-chosen
       step across the supply step fakes 6-28 MHz/V.
     - serious
     - Step pinned at 0.5 ps in push and agree; frequency from a least-squares fit over >= 20 cycles;
       CPU time printed by every bench.
     - push_lo, push_hi, agree (pinned steps); tests/test_meas.py (known answers of the crossing and
       least-squares code).
   * - R9
     - Reference in power-down: the bench's 50 uA with the iref path opened has nowhere to go; a
       signed sum of pin currents would cancel.
     - serious
     - iref pin clamped to vdd in power-down; the bench's reference is a kit PMOS source from vdd
       (benches/iref_src.inc); i_pd sums magnitudes.
     - pd: i_pd_ua (powerdown_current) at every corner.
   * - R10
     - Fine-code glitch: decoding after the register lets skew pass the thermometer through 0 or 63
       units on 31 -> 32.
     - minor
     - Decode first, then register all 70 lines on one edge.
     - The code logic and its bench case (each line changes only at an edge, and only those the code
       change names); see signoff/pending while it is not built.
   * - R11
     - No transistor check of the fine bank: a factor-2 error in the model's fine unit stays inside
       0.3% at all sixteen codes.
     - minor
     - The sixteen codes include fine 0 and 63 at a low and a high coarse code; the spans are compared.
     - agree: fine_span_err_pct (project row fine_span_agreement, <= 5%).
   * - S1
     - The second-mode row measured only with all coarse capacitors on, where that mode is most damped:
       with all off the second mode (near 34 GHz) meets less loss and could start at high codes.
     - serious (held: the first-cut core without gate resistors had a second-mode loop gain of 1.6 at
       tt and 2.0 at ss -40 C with every capacitor off, in AC runs of line + core + banks)
     - startup reports the larger of the all-on and all-off second-mode gains; the core's gates reach
       the opposite drains through 43 ohm (rppd), which takes the second-mode gain below 0 at both
       ends of the code range.
     - startup: mode2_loop_gain (startup_second_mode) at every corner, with mode2_allon and
       mode2_alloff printed.
   * - S2
     - A dead or reversed fine bank in the assembled macro passes every row: the whole fine range is
       0.16-0.25% of the frequency, inside model_agreement's 0.3%, and the fine-span figure had no row.
     - serious (held for the plan)
     - fine_span_err_pct has a project row (fine_span_agreement, at most 5%): a dead or reversed bank
       gives 100% or more. The planned fault, the bank's two terminals tied to one tap line, does not
       kill the bank: its units then load one side of the line and keep most of the span (21.9 /
       28.5 MHz at coarse 16 / 112 against 21.0 / 26.0 balanced, private agree run at tt), so the
       span cannot catch it; the tap's common mode at the carrier can (0.009-0.023 of its
       differential swing against 0.0002 balanced): agree prints tap_cm_ratio, row tank_balance.
     - agree: fine_span_agreement at every corner; tank_balance at tt, and the planted fault
       fine_bank_one_tap_line (the two terminals on one tap line), which tank_balance catches.
   * - S3
     - push_lo and push_hi read one run 40 ns apart, so the oscillator's own drift entered the figure.
     - moderate
     - A no-step twin in the same deck, subtracted in one window.
     - push_lo, push_hi: pushing rows, push_drift rows; tests/test_push_post.py.

Review of the changed plan
--------------------------

The first cut changed numbers of the plan (doc/plan_changes.md). A reviewer who had only the
specification, the original plan, the locked limits, doc/plan_changes.md and doc/frequency_plan.md
worked cases through the changed plan by hand (no simulation). Its findings, and what now covers
each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Coarse range too narrow: a tt range of 9.82-10.84 GHz leaves no margin when slow and fast move
       the band by +-2%; slow's lowest code would sit at ~10.02 GHz.
     - serious
     - The bank unit went from 0.3u to 0.4u (a third more switched capacitance) and the line was
       re-derived (2.8 mm). The agree bench's transient now gives 9.86 GHz at slow's lowest code and
       10.78 GHz at fast's highest (doc/frequency_plan.md).
     - agree: tran_f_lo_ghz, tran_f_hi_ghz (coverage rows) and table: gap_mhz at every corner; the
       agree rows stay pending while the model fails its fine-span check.
   * - D2
     - Start-up at fast, 85 C, every coarse capacitor on: gate resistors, a shorter line, a wider unit
       and a tail at 2.7 mA together may take the loop gain below 2.
     - serious
     - Rerun on this revision's blocks.
     - startup: loop_gain (startup_margin) at every corner in the sign-off run.
   * - D3
     - Voltage across devices: with a voltage-limited swing of ~0.45 V per side an on unit's oxide sees
       vreg + swing = 1.30 V at tt; the on units leave inversion at the troughs and the off units
       approach it at the peaks, so each step's capacitance depends on the amplitude.
     - serious
     - Not fixed in the first cut: it needs amplitude control or a current-limited core (listed in
       signoff/pending, with the same cause as the pushing rows).
     - No bench measures device voltages yet (signoff/pending).
   * - D4
     - The two change records disagreed on the line (56 against 58 sections), and the frequency plan's
       figures were missing.
     - minor
     - One length (56 sections, circuits/gen_line.py) in both records; figures filled in from the
       sign-off run.
     - doc/frequency_plan.md, doc/plan_changes.md.
   * - D5
     - Wake timeline against 642 pF of decoupling: vreg settles 18-44 ns after bias_en, so core_en
       lands mid-ramp and the regulator's droop budget cannot hold as written; inrush 12-30 mA.
     - minor
     - The sequencer's timeline is kept (wake-to-ready and ready-after-swing are met at every corner:
       wake bench); the droop budget and the inrush are open.
     - wake: ready_ns, ready_margin_ns at every corner; the inrush is not measured yet.
   * - D6
     - Regulator headroom at slow: with vref +10% the dropout budget has 5 mV to spare.
     - minor
     - vref comes out lower at slow (0.80 V), not higher, because its PMOS copy loses current there;
       the treg bench's dropout at slow is 138 mV.
     - treg: dropout_mv (recorded) and phase_margin_deg at every corner.
   * - D7
     - CPU time: the plan's own table gives ~235 CPU-minutes before the planted faults; the
       describing-function runs add more, per mismatch sample too.
     - minor
     - Measured rather than estimated: every bench prints its CPU time, and the README's table gives
       the sign-off run's time.
     - README results table.

Review of the first cut and of Revision 2
-----------------------------------------

The first cut's netlists, benches and sign-off waveforms were read as at a design review (rows V1-V10),
and Revision 2 of the plan was reviewed before work on it (W1-W5); both are in the project's shared
design review. The project's answer to each, and what now covers it:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - Second mode near 3f, moved by the fine bank: at coarse 112 the transistors' fine span was
       24.5 MHz against the model's 32.0 (tt); f2 sits 2.9% above 3 x the top code's frequency.
     - serious
     - A shorter line with more fixed capacitance at the open end (the drawn blocks' own), so that
       f2 lies farther above 3 f1; the model's harmonic term from the ladder's Z(3f), Z(5f), Z(7f)
       with the core's harmonic currents.
     - startup: f2_over_3f1_min, z3_ratio_max at coarse 0 and 127, fine 0 and 63; agree
       (fine_span_agreement, model_agreement); the fine sweep target (make finesweep).
   * - V2
     - vref from a PMOS copy with 0.23-0.28 V above it at slow, in triode: 451 MHz/V at slow.
     - serious
     - vreg = I_r R1 + V_gs of a replica of the pair's device; I_r from a regulated-cascode copy of
       iref through a cascoded PMOS mirror, formed into V_R at treg (doc/pushing_budget.md).
     - treg: a_reg_vv, a_bias_vv, a_iref_vv at every corner; push_lo, push_hi.
   * - V3
     - Pushing benches drove the code lines from fixed sources, not from the logic's cells on the
       stepped supply.
     - moderate
     - Every bank line from a kit buffer on the stepped supply.
     - push_lo, push_hi (benches/push_body.inc).
   * - V4
     - Voltage-limited core: 1.71 Vppd at the tank, tail below Vdsat, model 0.9-1.3% high.
     - serious
     - An amplitude loop (alc) on a tank sensor holds ~0.24 V per side; a wider pair at a lower
       overdrive with a split tail.
     - wake: tank_swing_mvppd, device_v_max; alcstep; agree.
   * - V5
     - Wake-up inrush 44-48 mA for ~12-15 ns.
     - moderate
     - Measured and stated, not limited (W5).
     - wake: inrush_peak_ma, inrush_charge_nc at every corner.
   * - V6
     - The first cut's sign-off took ~200 CPU-minutes.
     - moderate
     - Cheaper model runs (one AC sweep, banks on a light deck, one describing-function run), merged
       fingers in the extracted netlists, pinned steps with the integrators' errors corrected.
     - the README's CPU table.
   * - V7
     - Buffer gates near vss behind their coupling capacitors for ~5 ns of every wake-up:
       Vdg 1.45-1.7 V.
     - serious
     - The buffer's replica runs from nb_buf, live from bias_en, so the gates sit at vb before
       core_en.
     - wake: device_v_max over the whole transient (project row device_voltage).
   * - V8
     - Detector offset against mismatch estimated at ~2.7 sigma.
     - serious (not held as measured)
     - Measured on the first cut's detector: its DC threshold is 121 mV of differential input at tt
       with a sigma of 14.3 mV over 30 fixed-seed samples (8.5 sigma; 8.5 at slow and fast too).
     - det_idle_low_mismatch (30 samples); the firing side is a listed item (Z14).
   * - V9
     - The wake bench's gear integration read f_mid ~11 MHz low.
     - moderate
     - f_mid_ghz corrected by gear-2's known error over the steps taken (model/meas.py, with a
       known-answer test).
     - wake: f_mid_read_ghz, gear2_correction_mhz; tests/test_meas.py.
   * - V10
     - Gate resistors below rppd's least length (0.5 um, rule Rppd.e).
     - moderate
     - rppd w = 4.65 um, l = 0.5 um (43 ohm), two in parallel per gate in the lean core.
     - the drawn core's DRC and LVS (signoff/core.toml).
   * - W1
     - A divider from vreg to a low vref multiplies the reference's supply term and costs loop gain.
     - serious
     - No divider: a level shift (the replica's V_gs) with unity feedback.
     - treg: a_bias_vv, a_iref_vv; doc/pushing_budget.md.
   * - W2
     - At slow, vref +10% puts vreg at ~0.935 V, 7 mV above the pass device's dropout.
     - serious
     - vreg follows the pair's V_gs plus a small I R term: 0.874 V at slow, dropout 26 mV at slow
       (treg bench), the four crossings checked by operating points (doc/pushing_budget.md).
     - treg: vreg_v, headroom_mv, dropout_mv at every corner.
   * - W3
     - A fixed tail cannot give both start-up and a bounded swing.
     - serious
     - The amplitude loop (alc): full current at enable, then the loop's integrator sets it.
     - startup; wake; alcstep.
   * - W4
     - f2/(3 f1) crosses 1 across the fine range at the top code; |Z(3 f1)|/|Z(f1)| ~0.31-0.35.
     - serious
     - Damping at the tap did not lower |Z(3 f1)| (three attempts, doc/plan_revision2.md); a
       shorter line with more fixed capacitance at the open end moves f2 away from 3 f1.
     - startup: f2_over_3f1_min, z3_ratio_max.
   * - W5
     - A 20 mA inrush limit would break the wake timeline.
     - serious
     - No limit; measured and stated.
     - wake: inrush_peak_ma, inrush_charge_nc.

Review of the plan for closing the corners
------------------------------------------

The plan for meeting Revision 2 (doc/plan_revision2.md, first version) was reviewed before work on it
by a reviewer who had only the specification, the architecture with Revision 2 and that plan, working
cases by hand (no simulation). Its findings and what covers each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Z1
     - vreg = I x rppd alone: at ss, -40 C, rppd -10% vreg = 0.713 V, the core's tail in triode and
       the on bank units out of inversion at the trough.
     - serious
     - vreg = V_R + V_gs of a pair replica: 0.824 V at ss, -40 C, 1.08 V, bcs, pair headroom 151 mV.
     - doc/pushing_budget.md (operating points at the corners and four crossings); treg: vreg_v.
   * - Z2
     - ss, 85 C, 1.08 V, rppd +10%: vreg 0.889 V, pass device in triode.
     - moderate
     - The same fix: vreg 0.816 V there, 264 mV of headroom.
     - doc/pushing_budget.md.
   * - Z3
     - The bench reference's own supply coefficient enters vreg with k = 2 and was missing.
     - serious
     - Cascoded bench reference (<= 1.08 %/V at every corner, stated in benches/iref_src.inc); it
       is fed from the stepped supply in push_lo and push_hi; its term measured.
     - treg: a_iref_vv; push_lo, push_hi.
   * - Z4
     - vreg drifts to vdd in a long power-down (pass-device leakage into 642 pF).
     - serious (not held: the first cut's 42.5 kohm minimum load held vreg at ~64 mV)
     - treg pulls vreg to vss in power-down (XPDN).
     - pd: vreg_pd_v at every corner.
   * - Z5
     - The level shift adds a pole inside treg's loop.
     - moderate
     - cap_cmim from vreg to the level-shift node.
     - treg: phase_margin_deg (true return ratio) at every corner.
   * - Z6
     - Error-amplifier tail headroom computed with the typical vref.
     - minor
     - V_R ~0.2 V with a PMOS input pair.
     - treg: phase_margin_deg, dropout_mv at slow.
   * - Z7
     - A proportional amplitude loop leaves 10-30% static error across code and corner.
     - serious
     - The loop's error stage integrates (OTA into cap_cmim).
     - alcstep; table: amp_loop_vpk, boost currents; agree.
   * - Z8
     - The loop sensed the buffer's compressing outputs.
     - serious
     - The loop senses the tank itself (alc's followers on op and on).
     - alcstep; the model's sensor run (A_loop).
   * - Z9
     - det's seen-low rule with a rectifier live from buf_en.
     - moderate (does not arise)
     - The detector keeps its own rectifier clamped until det_en; the loop has a sensor of its own.
     - logic bench; detidle.
   * - Z10
     - Device voltage before the loop acts.
     - minor
     - The loop runs from core_en.
     - wake: device_v_max.
   * - Z11
     - Two adjacent 2-4 ns windows pass the settling test while 0.3-0.9 MHz from the asymptote.
     - moderate
     - push_lo and push_hi read the step's effect 32-36 ns after the step (the slowest time constant
       ~30 ns) against a no-step twin that takes out the oscillator's own drift.
     - push_post.py (its settled check).
   * - Z12
     - The damping options cannot reach 0.15.
     - moderate
     - Confirmed by runs (doc/plan_revision2.md); a shorter line with more open-end capacitance.
     - startup: z3_ratio_max.
   * - Z13
     - 43 ohm gate resistors cost start-up gain and phase.
     - moderate
     - Two in parallel per gate (21.5 ohm); they stay in every run and in the model.
     - startup; core's row in signoff/core.toml.
   * - Z14
     - The detector's firing side is never checked against mismatch.
     - moderate
     - Listed (signoff/pending: det_fires_mismatch). Measured outside CI: det fires in all 90
       samples, at 0.18-0.92 of the loop's swing (89 below 0.9); not fixed (doc/failures.md).
     - make detfire, 30 samples at tt, slow and fast (doc/detector.md).
   * - Z15
     - vref as a voltage on 2.8 mm of wire.
     - minor
     - The reference reaches treg as a current; V_R is formed at treg; 0.35 pF wire estimate.
     - treg bench (with the wire estimate).
   * - Z16
     - The plan's CPU could reach ~430 CPU-minutes.
     - serious
     - Corrections in place of pinned short steps, cheaper model runs, merged fingers, a fast loop.
     - the README's CPU table.
   * - Z17
     - Phase noise from the supply and bias noise and the loop is missing from the estimate.
     - minor
     - The pn bench is an estimate from the core's stationary .noise with the loaded Q and the
       transient swing; the supply's, the bias lines' and the loop's noise are not in it, and the
       bench and the datasheet say that it is an estimate.
     - pn (stretch row phase_noise_1mhz); the noise of the supply, bias and loop: none.

Status of V1-V10 and W1-W5 in this revision
-------------------------------------------

From the CI run of commit d4bc730 (README, Results) unless named otherwise; core, cbank and fbank
extracted, the logic acting in wake and agree through d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - status
   * - V1, W4
     - startup: second mode's loop gain 0.094 / 0.082 / 0.081 at tt / slow / fast, |Z(3 f1)|/|Z(f1)|
       0.096 at tt (budget 0.15: met). agree: the model within 0.087 / 0.098 / 0.069% of the
       transistors at the sixteen codes (model_agreement, met) after the ladder's fix and the open
       end's common-mode terms (doc/failures.md); its fine span misses theirs by 7.8 / 11.4 / 4.5%
       with the lines from the code row's kit inverters (fine_span_agreement, pending). The fine
       sweep (doc/finesweep.md): no reversed step at coarse 127 and 112, tt and slow.
   * - V2, V3
     - push_lo 7.2 / 17.1 / 4.5 MHz/V, push_hi 16.4 / 27.8 / 2.6 MHz/V at tt / slow / fast (the step's
       effect against a no-step twin), the code lines from kit buffers on the stepped supply: met. The model's pushing term by term
       (doc/model.md): +2.8 / +13.2 / +1.9 MHz/V at the lowest code and -11.4 / -13.9 / -2.9 at the
       highest.
   * - V4, W3
     - the amplitude loop holds the tank at 908 / 1030 / 816 mVppd (wake, tank_swing_mvppd); alcstep
       overshoot 1.7 / 7.3 / 8.3%; output at the code ends 560.5 / 646.8 / 481.4 mVppd.
   * - V5, W5
     - wake inrush peak 25.0 / 27.5 / 23.0 mA, charge 0.41 / 0.52 / 0.31 nC (measured, not limited).
   * - V6
     - 183 CPU-minutes for the whole .ci/run against 180: over (signoff/pending). The push benches with
       their no-step twins took 31.2 against 38.1 (CI run of commit fb35d62, 149 in all), and the
       unchanged benches 106.0 against 88.4 there, on another machine of the same kind (README, CPU).
   * - V7
     - device_v_max 1.246 / 1.137 / 1.356 V: met at tt and slow; at fast, after three attempts, every
       rail-to-rail device sits at vdd = 1.32 V, the limit itself, and edge kicks beyond a rail count
       (pending, device_voltage).
   * - V8
     - det_idle_low_mismatch met (30 samples at tt, worst 0.0021 of vdd against 0.1). The firing side
       (make detfire, outside CI, doc/detector.md): det fires in all 90 samples at tt, slow and
       fast, at 0.18-0.92 of the loop's amplitude (pending, det_fires_mismatch).
   * - V9
     - wake f_mid corrected by the trapezoidal rule's known error (trap_correction_mhz, ~11.4 MHz).
   * - V10
     - the drawn core: DRC clean, LVS matched (signoff/core.toml, SIGNOFF PASS).
   * - W1, W2
     - treg phase margin 53.0 / 49.5 / 55.4 deg; at the crossings 50.3-55.0 deg (doc/crossings.md).
       The headroom conditions on the settled macro (make headroom, doc/pushing_budget.md): the pass
       device and the bank unit hold everywhere; the core's main tail misses V_dsat + 50 mV at fast,
       hot and the passives' crossings, the loop's amplifier tails at slow and ss_hot (pending,
       core_tail_headroom).
