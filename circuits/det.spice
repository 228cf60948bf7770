* det: amplitude detector of vastapline (on the buffer outputs; output to the sequencer)
*
* Rectifier: two NMOS followers with a common source h (gates on inp and inn) hold
* max(inp, inn) - Vgs on a cap_cmim hold node. Reference: the outputs' own common mode, taken
* from an rppd mid-point, through a matched follower pair (same devices, same current, same cap)
* to r0. With no swing, or with both inputs at vdd (buffer off), h and r0 are equal by
* construction, and a common-mode step of the outputs moves them alike.
* Offset: h reaches the comparator through rppd ra1 + ra2, r0 through rppd rb, each carrying its
* ~14 uA sink (a quarter of an ND unit's current). det fires when the rectified h - r0 exceeds
* I x (ra1 + ra2 - rb) ~ 25 mV (tt): a bias current times an rppd resistor. The threshold in
* output swing is ~50% of the slowest corner's final swing (see the figures below).
* Hysteresis: det high shorts ra2 with an NMOS switch; the comparator's own lag adds to it.
* Comparator: PMOS pair (its inputs sit at 0.2-0.6 V over the corners) with an NMOS mirror load,
* a matched NMOS second stage, then a kit inverter: det is a full-swing level on vdd.
* Disabled (det_en low): every branch's drain switch is open, the PMOS bias line is pulled to vdd,
* the followers' drain lines are cut from vdd, the hold node and the reference node are clamped to
* vss, and the second stage's output is held high, so det is low and no DC path is left.
*
* Ports: inp inn (buffer outputs), det (output), nb_det (gate of the bias block's ND diodes:
* sg13_lv_nmos w=2u l=0.5u ng=1 at 50 uA), det_en (full swing), vdd, vss.
* Current when enabled: 2 x ~14 uA sinks, ~47 uA PMOS bias diode, ~60-90 uA comparator tail
* (headroom-limited), second stage ~50 uA while det is high: 0.13-0.18 mA (private runs, three
* corners, outputs idle).
* Measured on private runs (buffer driven by a 10.3 GHz sine through 150 ohm per side, loaded by
* divload and this block; slow / tt / fast):
*   firing threshold, envelope rising at 4 mV ppd per ns: 340 / 354 / 364 mV ppd (at 12 mV ppd
*   per ns: 367 / 381 / 389); release, falling at 4 mV ppd per ns: 280 / 300 / 320 mV ppd
*   buffer's final swing at a 1.2 V ppd tank: 745 / 724 / 663 mV ppd (threshold 46-49% of slow's)
*   (measured before the drain lines below had their RC, which delays det_en to det by a few ns)
*   delay, swing crossing the threshold to det at vdd/2: 1.4 / 1.4 / 1.6 ns for a step to the full
*   swing, 2.2 / 2.4 / 2.8 ns for a step to ~1.2x the threshold; det_en to det with the swing
*   already there: 2.4 / 2.5 / 2.8 ns
*   power-down supply current: 0.02 / 1.1 / 59 nA
.subckt det inp inn det nb_det det_en vdd vss

* ---- enable ----
xien enb det_en vdd vss sg13g2_inv_1
* The sinks' gates sit on nb_det itself: cutting and clamping a gate line here would share its
* charge with nb_det at det_en, and nb_det also feeds the bias block's other branches (a first cut
* that did so dropped nb_det from 0.56 to 0.25 V at det_en and moved the buffer's outputs by 80 mV,
* detidle, tt). Instead each branch has an NMOS series switch (gate det_en) in its drain; in power-
* down nb_det is at vss anyway (the bias block clamps it).

* ---- sinks: 12.5 uA each, W/L = 1u/1u (a quarter of the ND diode's 2u/0.5u) ----
* The followers must run in weak inversion (8u at ~6 uA each) to rectify: at 25 uA in 4u
* (moderate inversion) the max pair rectified only ~0.2 of the amplitude (private runs, tt).
xw1 hs det_en s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs1 s1 nb_det vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xw2 rs det_en s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs2 s2 nb_det vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* one ND unit (50 uA) into the PMOS diode of the comparator's bias line
xw3 pb det_en s3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs3 s3 nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ---- PMOS bias line pb for the comparator tail ----
* wide (8u/0.5u at 50 uA, near weak inversion) so that the tail needs little Vsd
xpd pb pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xpc pb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- follower drain lines: rppd from vdd, a PMOS switch (gate enb), a cap: one per pair, matched ----
* At det_en h and r0 rise from their clamps at vss with their drain lines. Straight from the
* switches they rose ~0.9 V in ~0.1 ns, and the reference followers' gate capacitance (~27 fF) kicked
* mid, fed through 2 x 10 kohm, 0.39 V up, to 1.444 V at fast (wake, fast). rdh/rdr (4 kohm) and
* cdh/cdr (~250 fF) make the drain lines rise over a few ns; they drop 0.05 V at the 12.5 uA sink
* current, and the caps supply the rectifier's peak currents. While they rise the comparator sees
* h and r0 ramping with only part of its offset (the sinks short of headroom), so o2 stays clamped
* high for ~8 ns after det_en (xk4 on den, det_en through an RC): with 8 kohm and o2 released at
* det_en, det rose to 0.107 V with a dead core in one of 30 mismatch samples (detidle, tt). (Leaving h
* and r0 unclamped instead, floating a threshold below their gates and falling at det_en at their
* sinks' rates, made det fire with a dead core in 15 of 30 mismatch samples: the small sinks'
* mismatch opened h - r0 by up to 70 mV during the fall; detidle, fast.)
* The resistors sit on the supply side of the switches: between a switch and its drain line they
* left the switch's drain a high-impedance node, which enb's edge pulled 80 mV below vss (wake, fast).
xrdh vdd fdhs vss rppd w=0.5u l=7.6u
xrdr vdd fdrs vss rppd w=0.5u l=7.6u
xdh fdh enb fdhs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdr fdr enb fdrs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcdh fdh vss cap_cmim w=13u l=13u
xcdr fdr vss cap_cmim w=13u l=13u

* ---- rectifier: max follower pair, 8u/0.13u each, weak inversion ----
xf1 fdh inp h vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xf2 fdh inn h vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
* hold cap: 12.5 uA x 48 ps / 100 fF = 6 mV droop between the peaks at 10.4 GHz
xch h vss cap_cmim w=8.1u l=8.1u

* ---- reference: rppd mid-point (10 kohm each: negligible beside the buffer's 245 ohm loads) ----
xrm1 inp mid vss rppd w=0.5u l=19u
xrm2 inn mid vss rppd w=0.5u l=19u
xf3 fdr mid r0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xf4 fdr mid r0 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
* the same cap as the hold node: a common-mode step of the outputs (the buffer turning on or off)
* then slews h and r0 alike. With a smaller cap here, r0 fell ahead of h when the buffer came on
* with det enabled, and det fired with a dead core (detidle, tt).
xcr r0 vss cap_cmim w=8.1u l=8.1u

* ---- level shift, offset and hysteresis (all rppd carrying the 12.5 uA sinks) ----
* r0 -> rs: rb (~5.3 kohm); h -> hs: ra1 + ra2 (~7.1 kohm) = rb + the offset. The common shift
* (~75 mV) keeps the PMOS pair's tail in saturation at the fast corner, yet leaves the sinks
* ~0.2 V at the slow corner.
xrb r0 rs vss rppd w=0.5u l=10u
xra1 h hs1 vss rppd w=0.5u l=12.5u
xra2 hs1 hs vss rppd w=0.5u l=0.7u
xhy hs1 det hs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u

* ---- clamps while disabled ----
xk1 h enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xk2 r0 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* co's clamp 0.3u wide (as the coarse bank's smallest drivers): at 1u its charge at enb's edge
* pushed co 62 mV below vss (wake, fast)
xk3 co enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- comparator: PMOS pair 8u/0.5u (matching: ~2 mV sigma), tail 100 uA, NMOS mirror 2u/0.5u ----
* Light output node (a 1 um2 second-stage gate) for speed: with a 4u/1u mirror and second stage
* and a 50 uA tail it lagged a 3 mV/ns input ramp by ~4 ns (private runs, tt).
xct ct pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.7p ad=2.4p ps=21.6u pd=19.2u
xc1 d1 hs ct vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xc2 co rs ct vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xc3 d1 d1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc4 co d1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* second stage: NMOS 2u/0.5u, a copy of the mirror device, with a 50 uA PMOS load (half the
* tail): it trips where co equals the mirror's own balanced level, so the trip point does not
* depend on an inverter's threshold (which moves with vdd). Output o2 is high while no swing.
xc5 o2 co vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc6 o2 pb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
* o2 held high while disabled (its load is off then) and for ~8 ns after det_en: xk4's gate den is
* det_en through rppd ~45 kohm into ~200 fF (tau ~9 ns; the PMOS lets go near 0.6 vdd). The slow
* gate edge also keeps det_en's own edge off o2 (with xk4's gate on det_en, o2 rose 47 mV over vdd
* at that edge; wake, fast). At power-down den falls as slowly, so o2 is held high again only some
* ns after det_en falls; det_en falls with the other enables, when ready is dropped anyway.
xrk det_en den vss rppd w=0.5u l=85u
xck den vss cap_cmim w=11.5u l=11.5u
xk4 o2 den vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- output: kit inverter, full swing on vdd ----
xi2 det o2 vdd vss sg13g2_inv_1
.ends det
