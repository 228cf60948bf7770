* core: cross-coupled NMOS negative-gm cell of vastapline, with its tail and power-down switches.
*
* Drains at the line's open end (op/on); their DC is vreg (0.85 V) through the line. The gates are
* cross-connected to the drains, so each device sits at Vgs = vreg - V(tail).
* Sizing (architecture core row, design review R4): at the fast corner, 85 C, all coarse capacitors
* on, Rp ~ 350 ohm differential asks gm >= 11.5 mS per device at 1.75 mA. A single-device run
* (ff, 85 C, Id 1.75 mA, Vg = Vd = 0.85 V) gave gm = 13.6 mS for 48u/0.13u, 11.7 mS for 32u/0.13u;
* 48u keeps margin for the loop-gain row startup_margin (>= 2) at 19 fF of gate per device.
* Gate resistors (rppd 4.65u/0.5u, 43 ohm at tt; l >= 0.5 um for rule Rppd.e): each gate reaches the opposite drain through ~43 ohm,
* so with ~40 fF of gate and Miller capacitance the pair's negative conductance falls off towards
* the line's second mode (~3f): AC runs of line + core + banks (tt, ff 85 C, ss -40 C, all coarse on
* and all off) gave mode-2 loop gains of +0.9 to +2.0 without them and below 0 with them, for a
* fundamental loop gain drop of about 15% (ff 85 C all on: 2.3). 66 ohm (3u/0.5u) cost 25%.
* Tail: 18 NU units (NU = sg13_lv_nmos 4u/0.26u ng=2 at 200 uA, the bias block's nb_core diode),
* 3.6 mA; short L so that its Vdsat (not its output resistance, which the regulated tank makes
* harmless for pushing) sets the headroom.
* Power-down: the tail gate is cut from nb_core by an NMOS series switch and clamped to vss.
.subckt core op on nb_core core_en core_enb vss
* Cross-coupled pair: 24 fingers of 2 um each; drain (even ng, shared) and source areas as the kit
* computes them for this finger count (z1 = 0.34 um end, z2 = 0.38 um shared).
XM1 op g1 tail vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p pd=57.1u as=9.72p ps=61.7u
XM2 on g2 tail vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p pd=57.1u as=9.72p ps=61.7u
* Gate resistors, bodies on vss (the substrate); l = 0.5 um, the kit's least salicide-block length
* (rule Rppd.e), w = 4.65 um keeps the first cut's 43 ohm.
XRG1 on g1 vss rppd w=4.65u l=0.5u
XRG2 op g2 vss rppd w=4.65u l=0.5u
* Tail, 18 NU: 36 fingers of 2 um, l = 0.26 um (same L as the nb_core diode for a clean 18:1 ratio).
* First-cut runs at tt give 2.7 mA, not 3.6: with the tank at 0.85 V the pair's Vgs (~0.65 V) leaves
* the tail ~0.19 V, below its Vdsat, so the pair's headroom, not the mirror, sets the current.
XMT tail tailg vss vss sg13_lv_nmos w=72u l=0.26u ng=36 ad=13.7p pd=85.7u as=14.1p ps=89.4u
* Series switch nb_core -> tail gate, a transmission gate: the NMOS alone could not pass nb_core
* (0.68 V) at slow with its gate at 1.08 V (the tail gate stalled near 0.60 V in the wake bench);
* the PMOS (gate on core_enb) passes it. The block has no vdd pin, so the PMOS's n-well is tied to its
* source nb_core: the well's junctions stay reverse biased in both states. 2u/0.13u each: ~1 kohm
* against ~0.3 pF of tail gate, 0.3 ns, well inside the 5 ns gate-line settling of R2.
XMS tailg core_en nb_core vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XMSP tailg core_enb nb_core nb_core sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Clamp: holds the tail gate at vss while core_enb is high (power-down <= 0.5 uA at fast, 85 C).
XMC tailg core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
.ends core
