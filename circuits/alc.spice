* alc: amplitude loop of vastapline (at the line's open end; drives the core's boost tail).
*
* Sensor: two NMOS followers in weak inversion with their gates on op and on and a common source h
* on a cap_cmim hold the larger of the two sides less a Vgs; a matched pair of followers on the open
* end's own DC (an rppd mid-point of op and on) gives r0 with the same current and cap, so the tank's
* DC and its common-mode ripple cancel between the two. In weak inversion the pair would hold
* h - r0 = n Ut ln I0(A / n Ut) for a per-side amplitude A; at the peaks the followers reach moderate
* inversion and here h - r0 ~ A - 0.11 V (private runs, every corner).
* Target: the sensor's sink current runs through rppd rt from h to hs; the error amplifier compares
* hs with r0, so the loop holds h - r0 = I x rt ~ 0.12 V at tt (a bias current times rppd): a tank swing
* of ~0.22-0.23 V per side at tt, ~0.24-0.25 at slow (rppd +10%), ~0.20-0.21 at fast (-10%).
* Error amplifier: a two-stage Miller integrator (~52 dB) with a series rppd in its capacitor's branch:
* no static error, and a zero for phase at the loop's unity gain.
* Output: the integrator's voltage vc drives a PMOS with rppd source degeneration (V-to-I), fed by a
* PMOS current limit from the bias line pb, into a 2-NU NMOS diode whose gate is nb_amp, the core's
* boost line (15:1 in the core). vc low is full boost, set by the limit.
* Enable: core_en. While core_en is low every branch is cut, pb is pulled to vdd (the limit is then
* off: no current reaches nb_amp), and h, r0, o1 and vc are clamped to vss: at enable the loop starts
* at full boost (start-up at full current) and takes the boost down as the swing passes its target.
*
* Measured (private runs and the alcstep bench, macro at coarse 0 and 127, slow / tt / fast): swing
* per side 242-253 / 223-230 / 205-211 mV; the loop's answer to a 50 mV supply step settles to 2% in
* 6-7 ns (a closed-loop bandwidth of ~60-80 MHz) with 2-10% overshoot. Current when enabled: sinks
* 2 x 8 uA, pb 50 uA, stage 1 40 uA, stage 2 40 uA, the V-to-I 50-150 uA: ~0.2-0.3 mA. Power-down
* supply current at fast, 85 C: 31 nA (private transient of the block).
*
* Ports: op on (open end), nb_amp (to the core), nb_det (gate of the bias block's ND diodes:
* sg13_lv_nmos 2u/0.5u at 50 uA), core_en core_enb (full swing), vdd, vss.
.subckt alc op on nb_amp nb_det core_en core_enb vdd vss

* ---- sinks: 1u/2u, 1/8 of an ND unit's W/L (~8 uA in place), long for matching; drain switches ----
* (the sinks' gates stay on nb_det itself: cutting a gate line here would share its charge with
* nb_det, as a first cut of the detector showed)
xw1 hs core_en s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 s1 nb_det vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2 r0 core_en s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 s2 nb_det vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- follower drain switches (PMOS, gate core_enb), one per pair, matched ----
xdh fdh core_enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdr fdr core_enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- sensor: max follower pair, 4u/0.13u each (2 fingers), ~4 uA each: weak inversion at the mean,
* moderate at the peaks; ~5 fF of gate per side at the tank; hold cap ~55 fF (~8 mV of droop between
* the peaks at 9-10 GHz) ----
xf1 fdh op h vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xf2 fdh on h vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xch h vss cap_cmim w=6u l=6u
* target: the sensor's sink current runs through rppd rt from h to hs, so hs = h - I x rt, and the OTA
* balances hs against r0 (h - r0 = I x rt ~ 0.12 V at tt: a bias current times rppd). The OTA's
* inputs then sit at r0's level, ~0.12 V below h: at slow (h ~0.40 V, vdd 1.08 V) the tails of the
* OTA's PMOS pair keep ~0.25 V. (With the offset made in the OTA instead, by unequal tails, the
* pair's inputs sat at h and the larger tail left saturation at slow and at tt - 50 mV: the target
* moved 0.24 V per volt of supply, private DC runs.)
* Bypass: cf carries hs's AC from h. The OTA's gate (~45 fF) against cf makes a pole-zero doublet
* of time constant rt x (cf + C_hs) and weight C_hs / (cf + C_hs): with 216 fF the weight was ~20%
* and the swing settled with a ~4 ns tail; 1 pF leaves ~4% (within the 2% settling band for the
* 10-15% steps of the alcstep bench).
xrt h hs vss rppd w=0.5u l=25.5u
xcf h hs cap_cmim w=26u l=26u

* ---- reference: rppd mid-point of op and on, matched follower pair, same cap ----
* 2 x ~31 kohm across the tank: ~1% of its ~0.4-0.7 kohm differential Rp
xrm1 op mid vss rppd w=0.5u l=60u
xrm2 on mid vss rppd w=0.5u l=60u
xf3 fdr mid r0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xf4 fdr mid r0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcr r0 vss cap_cmim w=6u l=6u

* ---- PMOS bias line pb: one ND unit (50 uA) into a PMOS diode 8u/0.5u ----
xw3 pb core_en s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 s3 nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xpc pb core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- error amplifier: a two-stage Miller integrator ----
* A single stage's gain is ~17 here (sg13_lv at l = 1 um, private DC runs): as the integrator's DC
* gain that left ~5% of the amplitude's code dependence (a leaky integrator). Two stages give ~52 dB
* (DC run of the block), and the second stage's output swings from ~0.1 V to near vdd (vc runs
* ~0.4-0.9 V over the corners and codes).
* Stage 1: PMOS pair 16u/0.5u (weak inversion: Vsg ~0.55 V at slow, so that its tails keep ~0.25 V
* at vdd = 1.08 V; a 4u/1u pair needed 0.70 V and starved them, and the loop then held the swing
* 9% off after a 50 mV supply step at slow) on a split tail (2 x 20 uA) with rppd degeneration
* between the sources (~13 kohm): Gm ~0.1 mS over a linear range of about +-0.2 V, so that the
* start-up overshoot is answered in proportion rather than at a slew rate. NMOS mirror 2u/1u; r0 on
* the diode side.
xta sa pb vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=2 as=1.09p ad=0.61p ps=7.76u pd=3.96u
xtb sb pb vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=2 as=1.09p ad=0.61p ps=7.76u pd=3.96u
xrd sa sb vdd rppd w=0.5u l=25u
xc1 d1 r0 sa vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xc2 o1 hs sb vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xc3 d1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 o1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Stage 2: NMOS 4u/1u (twice the mirror device at twice its current, so o1 balances at the mirror's
* own level: no systematic offset) with a 40 uA PMOS load from pb. hs below r0 (swing below the
* target) raises o1 and pulls vc down: more boost. A first 8u/1u stage made o1's own capacitance
* slow the exit from the anti-windup clamp below (~5 ns at tt).
xm6 vc o1 vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm7 vc pb vdd vdd sg13_lv_pmos w=6.4u l=0.5u ng=4 as=1.70p ad=1.22p ps=11.72u pd=7.92u
* Integrating capacitor from vc back to o1 (~0.11 pF), in series with rppd rz (~12.6 kohm):
* vc = Gm1 (rz - 1/gm6 + 1/(s ci)) (hs - r0) below the second stage's pole: an integrator with a zero
* near 150 MHz for phase at the loop's unity gain. ci was sized on the alcstep bench: 0.18 pF gave a
* 6.5 ns settling time constant; this value settles a 12-16% step to 2% in 6-7 ns.
xrz vc cz vss rppd w=0.5u l=24u
xci cz o1 cap_cmim w=8.5u l=8.5u
* Anti-windup: while the swing is still below the target (at enable, while the oscillation builds)
* the second stage holds vc at its floor and o1 would run up to ~vdd, charging ci the wrong way; the
* swing then overshot for ~15 ns before o1 came back (private transient, tt). A diode-connected NMOS
* from o1 to vc holds o1 within one Vgs (~0.45 V) of vc, near its balanced level, and is off
* (o1 - vc < 0.35 V) while the loop is linear.
xkd o1 o1 vc vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* ---- V-to-I: PMOS on vc with rppd source degeneration rs, fed by a PMOS current limit from pb, into
* the 2-NU diode nb_amp ----
* Below the limit the current follows vc (slope ~1 / (rs + 1/gm) ~ 1 / 2 kohm); with vc at its floor
* (start-up, full boost) the limit sets it, where a bare (vdd - V(nb_amp)) / rs limit gave 120 uA at
* slow and 240 uA at fast (private runs): the slow corner then could not reach the target at full
* boost. 40u (5 x pb's diode): 25.6u gave 120-150 uA in place at every corner (private runs), and with
* the tank's DC at 0.67 V at fast (vreg follows the pair's V_gs) a start-up loop gain of 1.97 with
* every coarse unit on; 32u gave 2.14 there (signoff sim startup, fast), but 1.99 at ss, 85 C, 1.08 V
* (a crossing run, doc/crossings.md): 36u gave 2.05 and 40u 2.09 there, 2.43 at fast. At the loop's operating
* points the diode carries 50-90 uA. The limit's gate is pb, pulled to vdd while disabled: it is also
* the power-down switch.
xsv vt pb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=61.1u pd=43.8u
xrs vt vsi vss rppd w=2u l=9u
* vt's cap: at enable pb falls ~0.35 V before the limit conducts, and its overlap capacitance pulled
* vt, vsi and vc (all near vss in power-down) ~65 mV below vss at fast (private transient of this
* block: vdd - vt 1.38 V against the 1.32 V device bound). ~0.3 pF holds the kick to a few mV.
xcv vt vss cap_cmim w=14u l=14u
xmv nb_amp vc vsi vsi sg13_lv_pmos w=40u l=0.26u ng=8 as=9.10p ad=7.60p ps=51.60u pd=43.04u
xna nb_amp nb_amp vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Charge dummy on nb_amp (gate core_en, drain and source on the line), beside the diode: the core's
* clamp XMCA (1u/0.13u, gate core_enb) kicked nb_amp ~6 mV below vss at enable with its channel
* charge (fast, private transient); this dummy's channel, forming as the clamp's goes, takes it back.
xya nb_amp core_en nb_amp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- clamps while disabled (core_enb high): h, r0, o1, vc to vss ----
xk1 h core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk2 r0 core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk3 o1 core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4 vc core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Charge dummies on o1 and vc: NMOS of the clamp's size with drain and source on the node and the gate on
* core_en. At enable the clamp's channel charge (~1 fC) went into o1 and vc and kicked them ~20 mV
* below vss at fast (private transient of this block), a device voltage over 1.32 V against vdd; the
* dummy's channel, forming as the clamp's goes, takes it back.
xy3 o1 core_en o1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xy4 vc core_en vc vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends alc
