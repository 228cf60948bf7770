* core: cross-coupled NMOS negative-gm cell of vastapline, with its split tail and power-down switches.
*
* Drains at the line's open end (op/on); their DC is vreg through the line. The gates are
* cross-connected to the drains, so each device sits at Vgs = vreg - V(tail).
* The swing is set by the tail current, and the tail current by the amplitude loop (circuits/alc.spice):
* a fixed main mirror from nb_core carries a share below the least current that any code and corner
* needs, and a boost device on nb_amp, the loop's gate line, adds the rest. The loop holds the tank at
* its target (~0.22-0.25 V per side); at enable it starts from full boost, the start-up current.
* Lean stack: a wide pair at a low overdrive and a wide short tail, so that at the loop's current the
* common source leaves the tail its headroom at slow (ss, -40 C, 1.08 V), where vreg is lowest.
*
* Ports: op on (open end), nb_core (gate of the bias block's NU diode: sg13_lv_nmos 4u/0.26u ng=2 at
* 200 uA), nb_amp (the amplitude loop's gate line: its 2-NU diode in circuits/alc.spice),
* core_en/core_enb (full swing), vss.
*
* Operating points (private runs of the macro at coarse 0 and 127, the loop settled, with an earlier
* reference of this revision: vreg 0.80 / 0.86 / 0.89 V at slow / tt / fast, where the present treg
* gives 0.874 / 0.773 / 0.673 V, treg bench): tail current 1.4-1.8 mA, tail node 0.25 / 0.35 /
* 0.43 V mean (0.20 / 0.30 / 0.39 V least over the 2f ripple). The main mirror's NU density has
* Vdsat ~0.17 / 0.24 / 0.31 V (model vdss at the NU diode's bias), so at slow and tt it runs near
* its knee (~0.8 of its nominal current); the boost units run at 30-50 uA each (Vdsat ~0.1 V).
* Full boost (no swing, the start-up state): 1.8 / 2.4 / 2.9 mA.
.subckt core op on nb_core nb_amp core_en core_enb vss
* Cross-coupled pair, 72u/0.13u: 36 fingers of 2 um (even: shared drains). Sized against the tank's
* capacitance: private AC runs of line + core + banks + buffer at a full tail current of ~2.9 mA gave
* f(all on) 8.20 GHz at tt for 96u and 8.75 GHz for 72u, against 9.35 GHz for the first cut's 48u (each
* 24u adds ~5% to the tank's capacitance), for about the same loop gain (gm per fF of gate is what
* counts). 72u keeps the common source ~0.05 V higher than 48u at the loop's slow-corner current.
* Areas: 18 drain strips of 0.38 um, 2 end source strips of 0.34 um and 17 shared ones, 2 um wide.
XM1 op g1 tail vss sg13_lv_nmos w=72u l=0.13u ng=36 ad=13.68p pd=85.68u as=14.28p ps=90.28u
XM2 on g2 tail vss sg13_lv_nmos w=72u l=0.13u ng=36 ad=13.68p pd=85.68u as=14.28p ps=90.28u
* Gate resistors: each gate reaches the opposite drain through two rppd units in parallel
* (w = 4.65 um, l = 0.5 um, the least salicide-block length of rule Rppd.e; 43 ohm each at tt,
* 21.5 ohm the pair), bodies on vss. They damp the line's second mode (~3f). With the 72u pair one
* 43 ohm unit cost 14% of the fundamental's loop gain (fast, all on: 1.96 against 2.27) for a
* second-mode gain of -0.39 against -0.04 (private AC runs): the pair of units keeps the fundamental.
XRG1a on g1 vss rppd w=4.65u l=0.5u
XRG1b on g1 vss rppd w=4.65u l=0.5u
XRG2a op g2 vss rppd w=4.65u l=0.5u
XRG2b op g2 vss rppd w=4.65u l=0.5u
* Main tail: 4 NU (8 fingers of 2 um, l = 0.26 um as the nb_core diode), 0.8 mA at the diode's Vds,
* 0.47 / 0.63 / 0.75 mA at the tail's Vds (slow / tt / fast), below the least current that any code
* and corner needs (~1.2 mA: slow, every unit off). Few units keep the gate line light (~60 fF), so it
* settles within the 5 ns of core_gate_settling after core_en.
XMT tail tailg vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ad=3.04p pd=19.04u as=3.64p ps=23.64u
* Boost: 30 NU units (60 fingers of 2 um), a 15:1 copy of the loop's 2-NU diode. The loop's V-to-I
* stage gives at most ~120-150 uA into that diode (a PMOS limit from the bias current), so full boost
* adds 1.3-2.1 mA at enable; at the loop's currents (50-90 uA in the diode) the units run well below
* the NU density. The gate is nb_amp itself, with no series switch: a transmission gate of 8u + 8u
* measured 5.7 kohm at slow (ss, -40 C, 1.08 V; nb_amp ~0.53 V leaves both devices barely on, private
* DC run) against ~0.4 pF of boost gate, a 2.3 ns pole inside the amplitude loop (the loop's step
* response overshot 21% at slow). In power-down the loop's V-to-I is off, so nb_amp carries no current,
* and the clamp below holds it at vss.
XMB tail nb_amp vss vss sg13_lv_nmos w=120u l=0.26u ng=60 ad=22.8p pd=142.8u as=23.4p ps=147.4u
* Main tail's series switch nb_core -> tail gate, a transmission gate: the NMOS alone cannot pass
* nb_core (~0.7 V) at slow with its gate at 1.08 V; the PMOS (gate on core_enb) passes it. The block
* has no vdd pin, so the PMOS's n-well is tied to its line (source): the well's junctions stay reverse
* biased in both states. 2u/0.13u each against ~60 fF of main tail gate.
XMS tailg core_en nb_core vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XMSP tailg core_enb nb_core nb_core sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Clamps: hold both tail gates at vss while core_enb is high (power-down <= 0.5 uA at fast, 85 C).
XMC tailg core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XMCA nb_amp core_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
.ends core
