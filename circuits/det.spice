* det: amplitude detector of vastapline (on the buffer outputs; output to the sequencer)
*
* Rectifier: two NMOS followers with a common source h (gates on inp and inn) hold
* max(inp, inn) - Vgs on a cap_cmim hold node. Reference: the outputs' own common mode, taken
* from an rppd mid-point, through a matched follower pair (same devices, same 50 uA) to r0.
* With no swing, or with both inputs at vdd (buffer off), h and r0 are equal by construction.
* Offset: the h side reaches the comparator through rppd ra1 + ra2 carrying the 50 uA sink, so
* det fires when max(inp, inn) - cm exceeds 50 uA x (ra1 + ra2) plus the follower's peak-
* detection error. The offset is a bias current (from nb_det) times an rppd resistor, and so
* tracks the buffer's swing (its tail, from the same reference, times its rppd loads).
* Hysteresis: det high shorts ra2 with an NMOS switch, lowering the release threshold.
* Comparator: PMOS pair (its inputs sit at 0.2-0.8 V over the corners) with an NMOS mirror load,
* then two kit inverters: det is a full-swing level on vdd.
* Disabled (det_en low): the nb_det mirror line is cut and clamped to vss, the PMOS bias line
* pulled to vdd, the followers' drains cut from vdd, the hold node and the reference node
* clamped to vss, and the comparator output clamped low, so det is low and no DC path is left.
*
* Ports: inp inn (buffer outputs), det (output), nb_det (gate of the bias block's ND diodes:
* sg13_lv_nmos w=2u l=0.5u ng=1 at 50 uA), det_en (full swing), vdd, vss.
* Current when enabled: 4 x 50 uA sinks + 50 uA comparator tail = 0.25 mA.
.subckt det inp inn det nb_det det_en vdd vss

* ---- enable ----
xien enb det_en vdd vss sg13g2_inv_1
* transmission gate nb_det -> ng (NMOS 2u, PMOS 4u: ng carries ~5 ND gates, ~60 fF)
xsn nb_det det_en ng vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.45p ad=0.45p ps=3.9u pd=3.9u
xsp nb_det enb ng vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u
xcl ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- sinks: ND units (w=2u l=0.5u, 50 uA each) ----
xs1 hs ng vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs2 r0 ng vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs3 pb ng vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ---- PMOS bias line pb for the comparator tail ----
xpd pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u
xpc pb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- follower drain switches (PMOS, gate enb): one per pair, matched ----
xdh fdh enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u
xdr fdr enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u

* ---- rectifier: max follower pair, 4u/0.13u each: ~2 fF of bootstrapped load on each output ----
xf1 fdh inp h vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
xf2 fdh inn h vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
* hold cap: 50 uA x 48 ps / 150 fF = 16 mV droop between the peaks at 10.4 GHz
xch h vss cap_cmim w=10u l=10u

* ---- reference: rppd mid-point (10 kohm each: negligible beside the buffer's 245 ohm loads) ----
xrm1 inp mid vss rppd w=0.5u l=19u
xrm2 inn mid vss rppd w=0.5u l=19u
xf3 fdr mid r0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
xf4 fdr mid r0 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
* smaller than the hold cap: at enable r0 leads h, so the comparator starts on the low side
xcr r0 vss cap_cmim w=7u l=7u

* ---- offset and hysteresis ----
xra1 h hs1 vss rppd w=0.5u l=2.5u
xra2 hs1 hs vss rppd w=0.5u l=1u
xhy hs1 det hs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* ripple filter on the comparator input
xchs hs vss cap_cmim w=5u l=5u

* ---- clamps while disabled ----
xk1 h enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xk2 r0 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xk3 co enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---- comparator: PMOS pair 4u/0.26u, tail 50 uA, NMOS mirror load 2u/0.5u ----
xct ct pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u
xc1 d1 hs ct vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
xc2 co r0 ct vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=0.9p ad=0.75p ps=6.9u pd=5.4u
xc3 d1 d1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xc4 co d1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ---- output: two kit inverters ----
xi1 cob co vdd vss sg13g2_inv_1
xi2 det cob vdd vss sg13g2_inv_1
.ends det
