* bias: reference distribution of vastapline. The iref pin sinks the bench's 50 uA into a diode NMOS;
* from it come three gate lines of diode-connected NMOS with fixed unit conventions, and the
* reference current for treg.
*
*   nb_det  : gate of the ND diode (sg13_lv_nmos 2u/0.5u) that iref itself feeds, 50 uA per ND unit.
*   nb_core : gate of one NU diode (sg13_lv_nmos 4u/0.26u ng=2) fed 200 uA by its own local branch.
*   nb_buf  : gate of one NU diode, own 200 uA branch.
*   vref    : a CURRENT, not a voltage: ~47 uA sourced into treg's reference diode and resistor (treg
*             forms V_R = I_r x R1 itself, at the short end). The port keeps its name so that every
*             instance line of the project still fits; its DC level (~0.53-0.69 V) is set by treg.
* The 200 uA branches come from one PMOS gate line pg (a PMOS diode fed 50 uA by an ND copy of
* nb_det, mirrored 4:1 into each NU diode), as in the first cut, so that each line charges its load
* in a few ns (design review R2).
* The reference current I_r is built for supply independence (the first cut's vref moved 0.43 V per
* volt of supply, doc/failures.md): an ND copy XNR whose drain k1 is held by a regulated cascode
* (XNRC with its gate gc driven by the amplifier XMA, which keeps k1 at its own V_gs, ~0.31-0.43 V,
* above XNR's V_dsat at every corner), into a cascoded PMOS diode (XPR/XPRC), copied 1:1 by the
* cascoded pair XPV/XPVC. The cascode gate line pc comes from its own small branch (XNK2 into XPCD),
* so the big cascode gates do not load pg and slow nb_core.
* Figures (private op runs of iref_src + bias + treg with an ideal 3.5 mA load through vreg, the
* bias block on its own supply Vdb stepped by +-25 mV, the pin held by treg; decks recorded in
* doc/pushing_budget.md): I_r = 46.9 / 47.0 / 46.3 uA at tt / slow / fast (46.6 uA at ss, 85 C,
* 1.08 V, wcs); dI_r/I_r per volt of this block's supply 1.0 / 2.0 / 0.9 %/V (pin held at 0.6 V); the
* bias block's term in vreg, dvreg/dVdb, 0.0032 / 0.0081 / 0.0028 V/V.
* Current at tt: iref 50 + pg 50 + nb_core 200 + nb_buf 200 + I_r line (XNR branch 47, the copy to
* treg 47, pc branch ~50, RGC ~12) ~ 650 uA, of which 595 uA from vdd (op run, tt).
* Gate-line settling to 2% after bias_en (transient from power-down with the bench's cascoded
* reference, loaded by 18 NU gates + 15 fF on nb_core, 14 NU + 15 fF on nb_buf, 4 ND + 15 fF on
* nb_det, 0.35 pF on vref): slow 4.9 / 4.9 / 4.6 ns, tt 5.2 / 5.2 / 5.0 ns, fast 5.8 / 5.8 / 5.6 ns
* for nb_core / nb_buf / nb_det (the bench reference's release from the power-down clamp sets most of
* it: with the first cut's uncascoded reference the same lines settled in ~3 ns).
* Power-down (bias_en low, fast, 85 C, same deck): 0.13 uA from this block's supply, 0.018 uA from
* the iref pin (clamped to vdd).
* Power-down (bias_en low): the iref pin is clamped to vdd (the bench's PMOS source then has
* Vds = 0), the ND diode loses its gate-drain connection and nb_det is clamped to vss, pg, pr and pc
* are pulled to vdd (every PMOS off, cascodes included), nb_core, nb_buf and gc are clamped to vss.
* bias_enb is made here by a small inverter, so the block needs only bias_en. No start-up circuit is
* needed for the gate lines (they are driven by the external reference); the regulated cascode's gc
* gets a kick from bias_en's edge (XCKK) so that I_r starts within ~5 ns.
.subckt bias iref bias_en nb_core nb_buf nb_det vref vdd vss
* ---- enable complement: minimum inverter, it drives only clamp gates and one switch gate ----
XIP benb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XIN benb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* ---- iref path (unchanged from the first cut) ----
* ND diode: drain at the pin, gate on nb_det; the gate-drain connection is the switch below, which
* carries no DC current, so the pin sits at nb_det (0.52-0.62 V) and the bench's source keeps its
* headroom.
XND iref nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Diode connection: transmission gate (the PMOS passes the ~0.6 V node at slow, where the NMOS is
* nearly off); 2u/0.13u each.
XSP nb_det benb iref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XSN nb_det bias_en iref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Clamps: pin to vdd, nb_det to vss (small: they only hold nodes in power-down).
XCI iref bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XCD nb_det benb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- PMOS gate line pg (unchanged): ND copy sinks 50 uA from a PMOS diode, l = 0.26 um ----
XNK pg nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XPG pg pg vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 ad=1.7p pd=10.68u as=1.7p ps=10.68u
XCG pg bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- nb_core: 4x copy (200 uA) into one NU diode ----
XPC nb_core pg vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
XNC nb_core nb_core vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XCC nb_core benbd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.34p pd=2.68u as=0.68p ps=5.36u
* ---- nb_buf: the same, own branch ----
XPB nb_buf pg vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
XNB nb_buf nb_buf vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XCB nb_buf benbd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.34p pd=2.68u as=0.68p ps=5.36u
* ---- reference current for treg ----
* XNR: an exact ND unit (same W/L as the ND diode), so I_r tracks iref over corners (46.3-47.0 uA);
* its V_dsat is 0.21 (slow) to 0.29 V (fast), and its drain k1 is held above that.
XNR k1 nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* XNRC: regulated cascode, 80u/0.5u in 8 fingers: wide (weak inversion, ~0.3 V of V_gs) so that gc
* (0.48-0.83 V) leaves the load XPK above its V_dsat at slow; l = 0.5 um against drain-induced shift.
XNRC pr gc k1 vss sg13_lv_nmos w=80u l=0.5u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
* XMA: the regulating amplifier (common source, gate k1): k1 = its V_gs at ~12 uA, 0.31 / 0.37 /
* 0.43 V at fast / tt / slow; 4u/1u sets that window between XNR's V_dsat (fast) and pr - 0.1 V
* (slow). A 3u device put k1 at 0.28 V at fast (XNR in triode); 8u raised the slow supply term.
XMA gc k1 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u
* XPK: XMA's load, a 1/4 copy of the I_r line (gate pr), so its current, and with it k1, follows I_r
* itself rather than pg's supply-dependent current (a pg-fed load doubled the supply term at slow).
XPK gc pr vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
* XPS: ~0.5 uA from pg, keeps gc from sticking at vss if the line starts from a clamped state.
XPS gc pg vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* gc: clamp to vss in power-down; cap_cmim 10u x 10u (~0.15 pF) from bias_en kicks gc up at wake, so
* XNRC conducts at once (without it the vref line took 40-85 ns to settle within 2%; 14u x 14u
* slowed nb_core past 5 ns at slow).
XCK gc benb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XCKK bias_en gc cap_cmim w=10u l=10u
* XPR/XPRC: cascoded PMOS diode (XPR's gate is pr, the drain of its cascode), 80u/0.5u each at
* ~47 uA (weak inversion): XPR's V_sd = V_sg(XPCD) - V_sg(XPRC) ~ 0.2 V, above its V_dsat (0.11-0.17 V).
XPR c1 pr vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
XPRC pr pc c1 c1 sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
* XPV/XPVC: 1:1 copy into the vref line; the pin sits at 0.53-0.69 V (treg's V_R + V_gs), so the
* cascode keeps >= 0.04 V above V_dsat even at ss, 85 C, 1.08 V (headroom table, doc/pushing_budget.md).
* Cascode bulks on their sources (own n-well) so their V_sg has no body term.
XPV c2 pr vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
XPVC vref pc c2 c2 sg13_lv_pmos w=80u l=0.5u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
XCR pr bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- cascode gate line pc: an ND copy (50 uA) into a PMOS diode 16u/1u, whose V_sg (~0.2 V more
* than the cascodes') sets XPR's and XPV's V_sd; on its own branch so the cascodes' ~1 pF of gate
* does not load pg (on pg they delayed nb_core by 5-30 ns at wake).
XNK2 pc nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XPCD pc pc vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
XCPC pc bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- the gate-line clamps' release, delayed (benbd) ----
* At bias_en the PMOS line pg falls ~0.7 V in ~0.3 ns; through the copies' Cgd (20u) it pulled the
* light nb_core and nb_buf to -0.10..-0.13 V, which put 1.36 V across the core's and the buffer's
* PMOS switches (gate at vdd while off; wake bench, device_v_max). The clamps (4u: ~0.3 kohm) now
* release ~0.5 ns after benb, once pg has fallen: private runs of this block with the core's and
* the buffer's switch loads gave -3.4 / -3.4 / -3.6 mV at slow / tt / fast, nb_core within 2% 2.65 ns
* after bias_en at slow (unchanged). Delay: a weak inverter (PMOS 0.3u/1u) charging 3u x 3u of
* cap_cmim, then a normal one for a sharp edge; power-down's clamp is prompt (the NMOS side).
XD1P dx benb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.1p pd=1.3u as=0.1p ps=1.3u
XD1N dx benb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XDC dx vss cap_cmim w=3u l=3u
XD2P benbd dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XD2N benbd dx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
.ends bias
