# Plan for closing the corners (Revision 2 of the architecture, as the design takes it)

The architecture's Revision 2 sets budgets; this page is how the design means to meet them, block by
block, with the numbers it starts from. Sources: [S] the first cut's sign-off run (README.md of the
first cut), [E] exploration runs of this plan (private decks, not kept; corner and figure named
beside each number). Everything here is a plan until a bench of the project shows it.

The first version of this page was reviewed before any work on it (findings Z1-Z17 in
doc/design_review.rst); the sections below are the plan as corrected after that review.

## 1. Tank DC and reference (bias, treg)

- vreg = V_R + V_gs,rep: V_R = I_r x R1 (rppd, ~0.2 V) and V_gs,rep the gate-source voltage of a
  diode-connected NMOS replica of the core's pair device (same L, the pair's current density) in
  the level shift between vreg and the amplifier's input. vreg then follows the pair's V_gs across
  process and temperature (Z1: with vreg = I x rppd alone, the crossing ss, -40 C, rppd -10% gave
  0.71 V and a tail in triode; Z2: ss, 85 C, rppd +10% gave 0.89 V, the pass device in triode).
  Targets at every corner and at the four crossings of resistor and transistor corners:
  vreg - V_gs,pair >= V_dsat,tail + 50 mV, and vdd - vreg >= 0.2 V; nominally ~0.78-0.80 V at tt.
- The reference's current reaches treg as a current and R1 is treg's own, so no high-impedance
  voltage runs the line's length (Z15).
- treg's amplifier compares V_R with the level-shifted vreg at ~0.2 V (a PMOS input pair keeps
  its tail's headroom at slow, Z6); the level-shift node is decoupled so that it adds no pole near
  the loop's unity gain (Z5). Unity feedback: no divider, no loop gain lost (W1).
- Supply terms: a_ref (I_r's supply coefficient times R1 over vreg), the replica's (logarithmic in
  its current), a_reg (treg's own), and the bench reference's own supply coefficient (Z3): the
  bench's iref source is a cascoded kit-PMOS source, fed from the macro's supply in push_lo and
  push_hi, so its term is in the pushing figure, and the datasheet states iref's supply coefficient.
- Power-down: treg <= 0.5 uA and bias <= 0.2 uA at fast, 85 C; vreg held low by treg's minimum load
  (Z4: the first cut's 42.5 kohm holds vreg at ~64 mV with 1.5 uA of pass-device leakage); the pd
  bench prints vreg.

## 2. Core (lean stack, split tail)

- Pair wider at a lower overdrive; [E] with the gates and drains at 0.85 V and an ideal tail the
  common source sits at 0.20 V at slow for 96u/0.13u at 2 mA (0.15 V for 72u at 3 mA), 0.28 V at tt,
  0.36 V at fast.
- Tail in two parts: a main mirror from nb_core (fixed, about a third of the full current, below
  the least current that any code and corner needs) and a boost device whose gate line nb_amp the
  amplitude loop drives. The row core_gate_settling keeps its meaning on the main tail's gate.
- Gate resistors drawn-ready: rppd l = 0.5 um (rule Rppd.e), ~43 ohm; their phase and loss at
  10 GHz are in every AC and transient run and in the model (Z13).
- The wider pair adds ~20-40 fF differential at the open end: the line is re-derived.

## 3. Amplitude loop: a block of its own (alc)

- Sensor at the tank (Z8: the buffer compresses at the target swing): two small weak-inversion
  NMOS followers with their gates on op and on and a common source held on a cap_cmim, against a
  matched reference follower on the open end's own DC (an rppd mid-point of op and on).
- Error stage: an OTA integrating into a cap_cmim (Z7: a proportional stage leaves a static error of
  10-30% across code and corner); the cap's voltage sets the boost tail's gate line nb_amp through a
  mirror. No static error; the target is a rectified level set by a bias current times rppd.
- Enabled with core_en (Z10), preset to full boost at enable so that start-up runs at full current;
  the integrator then takes the boost down as the swing passes the target.
- Target ~0.25 V per side (1.0 Vppd at the tank): vreg - A_side >= V_th + 0.1 V at slow and
  vreg + A_side <= 1.32 V everywhere.
- Unity-gain ~50-100 MHz (the envelope's own time constant is 2 Q_L / w, ~0.15-0.25 ns, Z16), so the
  swing settles in a few tens of ns after core_en and a code change re-settles in a few ns.
- Rows: the loop's step response (overshoot and settling after a step in its target or a coarse
  code change, at every corner and both code ends) stands for its stability; start-up is the loop
  gain row at full current.
- The detector is unchanged in function (its rectifier stays clamped until det_en, so the
  sequencer's seen-low rule keeps its meaning: Z9 does not arise).

## 4. Buffer at wake (V7)

The buffer's replica (vb) and gate resistors are fed from nb_buf, which is live from bias_en, so the
gates sit at vb before core_en; only the buffer's tail waits for buf_en. The sequencer is unchanged.

## 5. Second mode (W4, V1, Z12)

- [E] startup-style AC runs at tt (first-cut blocks): with every capacitor off, |Z(3 f1)|/|Z(f1)|
  of everything but the core is 0.150 at the small-signal f1 (10.57 GHz, f2/(3 f1) = 1.068) and
  0.205-0.216 at f1 + 3.2-3.8% (the transistors' large-signal frequency). A differential rppd across
  the tap of 600 / 300 / 150 ohm takes the second mode's peak impedance from 64 to 60 / 55 / 43 ohm
  but the ratio at the large-signal f1 only to 0.204 / 0.202 / 0.194: 3 f1 sits on the mode's flank.
  A small series RC (50-200 fF, 100-400 ohm) moved f2 onto 3 f1 and raised the ratio (0.20-0.29).
- Tried next [E] (startup-style AC runs at tt, first-cut blocks): a capacitance at the tap in series
  with a damping resistor (200-800 fF with 15-60 ohm): the second mode is damped out (no second
  resonance found), but |Z(3 f1)|/|Z(f1)| stays 0.10-0.26 at the top codes and the fundamental's
  start-up gain falls 15-45%. Damping at the tap does not lower the impedance at 3 f1, which is the
  line's own flank there, not the mode's peak.
- What works [E]: a shorter line with fixed capacitance across the open end, so that the resonator
  is more lumped and the second mode lies farther above 3 f1. With 48 sections (2.4 mm) and 40 fF
  across op/on: f1 = 9.70 GHz (all on) to 10.86 GHz (coarse 127, fine 0), f2/(3 f1) = 1.13-1.22 and
  |Z(3 f1)|/|Z(f1)| = 0.03-0.09 at f1 and at f1 + 2-3.5%, for 5% of the start-up gain; 40 sections
  with 80 fF give 1.19-1.30 and 0.06-0.11. The wider pair of section 2 adds part of that
  capacitance itself. The line's length and the fixed capacitance (kit cap_cmim, drawn with the
  coarse bank) are chosen with the final blocks so that f2/(3 f1) >= 1.1 and the ratio <= 0.15 at
  every code and corner, with the band still covered at every corner.
- The model carries the harmonic term from the ladder's own Z(3f) and Z(5f) with the core's
  harmonic currents from its large-signal block runs; the fine-step rows are judged with it.

## 6. Detector against mismatch (V8, Z14)

Margins >= 5 sigma of the input-referred mismatch on both sides: no firing with no swing, and
firing at the least settled swing of any code and corner. Larger sinks, mirror and comparator pair
(sigma ~1/sqrt(WL)); det_idle_low gets 30 fixed-seed mismatch samples, and a firing check runs on
samples too.

## 7. Floorplan and wire loads

Core, coarse bank, amplitude loop, buffer, detector and bias sit at the open end; treg and its
642 pF at the short end; the fine bank at the tap. Wire estimates until drawn: the reference
current to treg runs the line's length (2.8 mm, ~0.35 pF on a current line); nb_core, nb_amp,
nb_buf and nb_det ~100 um each (~15 fF); the open end 10 fF and the tap 5 fF per side as before.
Drawn blocks (core, cbank, fbank) lose their estimates and get their extracted capacitance.

## 8. Benches

- Device voltage: the wake bench prints the largest voltage across any two terminals of any core,
  bank, buffer and detector device over the whole wake transient (project row <= 1.32 V).
- push_lo, push_hi: the code lines come from kit buffers on the stepped supply (V3); the window
  after the step is accepted only when the window before it agrees within 0.2 MHz, with the
  windows placed after the slowest time constant has run out (Z11: two adjacent 2-4 ns windows pass
  at 0.34-0.9 MHz from the asymptote when tau is 2-8 ns).
- wake: gear-2's error -(w h)^2/3 corrected over the steps taken, and printed (not pinned: Z16);
  inrush peak and charge printed; pd sums every supply (banks' and code lines' too); the seed from
  the core's own noise only.
- startup: f2/(3 f1) and |Z(3 f1)|/|Z(f1)| at coarse 0 and 127 with fine 0 and 63.
- CPU (Z16): <= 180 CPU-minutes with the planted faults and the extracted netlists; push and agree
  start from the enabled operating point; the loop's stability from a step bench, not a long run.
- Phase noise (Z17, for the pn bench): the estimate adds the supply and bias noise through the
  tank's sensitivity to vreg and the loop's df/dA, not only the core's .noise.
