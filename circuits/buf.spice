* buf: CML output buffer of vastapline (tank -> divider input load)
*
* The gates take the tank through cap_cmim coupling capacitors and sit at a replica bias vb.
* With the gates at the tank's DC (vreg = 0.85 V) a pair of useful size (16u/0.13u: Vgs 0.81 V
* at 1.25 mA, ss, -40 C, before body effect) leaves its tail no headroom at the slow corner.
* vb = Vgs(replica) + I x rppd puts the tail's drain ~0.24 V (tt) and ~0.30 V (fast) above vss;
* at slow vb is capped ~0.1 V below vdd and the tail gets ~0.15 V. The coupling capacitors also
* cut the capacitance the tank sees: C_c in series with the gate.
* The pair is not fully switched by the divided tank swing: the output is ~gm x R x v_gate.
*
* Ports: inp inn (tank, open end), outp outn (to the divider's clock pair), nb_buf (gate of the
* bias block's NU diodes: sg13_lv_nmos w=4u l=0.26u ng=2 at 200 uA), buf_en/buf_enb (full-swing
* from kit standard cells), vdd, vss.
* Off (buf_en low): tail gate line tg clamped to vss and cut from nb_buf; outputs pulled to vdd by
* the loads. The replica that sets the gates' bias vb runs from nb_buf itself, which is live from
* bias_en (one clock edge before core_en): the gates sit at vb before the tank starts to swing, so
* no gate is pulled below vss behind its coupling capacitor while the drains sit at vdd (design
* review V7: with the replica on buf_en the gates sat near vss for ~5 ns of every wake-up, Vdg
* 1.45-1.7 V). In power-down the bias block clamps nb_buf to vss: the replica is off, vb falls to
* vss and no DC path from vdd is left.
*
* Measured on private runs (10.3 GHz differential sine through 150 ohm per side into inp/inn,
* outputs loaded by benches/divload.inc and circuits/det.spice; slow / tt / fast):
*   output swing, tank 0.5 V ppd at the pins: 346 / 330 / 298 mV ppd
*   output swing, tank 1.2 V ppd at the pins: 746 / 724 / 664 mV ppd
*   output swing, tank 1.8 V ppd at the pins: 936 / 938 / 884 mV ppd
*   supply current (tail, replica, 1.2 V ppd tank): 1.94 / 2.28 / 2.50 mA
*   input capacitance per side, large signal (fundamental of the input current): 14.2 / 13.9 /
*   13.4 fF, with 0.17 / 0.17 / 0.15 mS in parallel; small signal at the bias point 14.8 / 14.4 /
*   13.8 fF (AC, 10.3 GHz)
*   tail node (common source) at a 1.2 V ppd tank: 0.163 / 0.241 / 0.298 V mean
*   highest gate voltage, tank 1.8 V ppd: 1.28 / 1.31 / 1.30 V
*   power-down supply current: 0.1 / 3.8 / 173 nA
*
* Junction areas: source/drain strips ~0.3 um long, (ng+1)/2 strips per side.
.subckt buf inp inn outp outn nb_buf buf_en buf_enb vdd vss

* ---- enable: transmission gate from nb_buf to the tail gate line, clamp to vss ----
* NMOS 4u and PMOS 12u: at slow (vdd 1.08 V, nb_buf ~0.69 V, -40 C) the NMOS is nearly off and
* the PMOS (Vsg ~0.69 V) carries the ~0.22 pF of tg; sized so that tg is within 2% ~2 ns after
* buf_en at slow (private run, slow corner).
xsn nb_buf buf_en tg vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.75p ad=0.6p ps=7.2u pd=5.4u
xsp nb_buf buf_enb tg vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.1p ad=1.8p ps=16.2u pd=13.8u
* clamp: 1u is ample to hold tg at vss (only leakage and tail Cgd kicks to sink)
xcl tg buf_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* No decoupling on tg: the tail's own ~0.2 pF gate holds it against the 2f kick of the
* common-source node through the tail's ~16 fF Cgd (~8% of the cs ripple), and tg settles faster.

* ---- tail: 13 NU units (w=4u l=0.26u ng=2 each, 200 uA each at the diode's Vds) ----
* With ~0.2-0.3 V across them (tt, fast) they carry ~2.0-2.2 mA; ~1.7 mA at slow (0.16 V).
xt1  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt2  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt3  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt4  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt5  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt6  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt7  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt8  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt9  cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt10 cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt11 cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt12 cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xt13 cs tg vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u

* ---- pair: W/L = 12u/0.13u (6 fingers of 2u) ----
* Smallest width whose Vgs (~0.75 V at 1.1 mA, tt) still leaves the tail ~0.2 V under vb: a
* smaller gate gives more gain per fF that the tank sees (gm/Cg rises with overdrive).
xm1 outn gp cs vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.1p ad=1.8p ps=16.2u pd=13.8u
xm2 outp gn cs vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.1p ad=1.8p ps=16.2u pd=13.8u

* ---- loads: rppd w=4u l=3.5u, ~245 ohm at tt ----
* The pair is not fully switched by the divided-down tank swing, so the swing is ~gm*R*v_gate:
* R sets the gain. 245 ohm with ~45 fF on each output keeps the output pole near 14 GHz.
xrlp vdd outp vss rppd w=4u l=3.5u
xrln vdd outn vss rppd w=4u l=3.5u

* ---- input coupling: cmim 5u x 5u = 38 fF (tt) ----
* In series with the pair's ~25 fF gate: the tank sees ~14 fF per side and the gate gets ~0.6
* of the tank swing.
xccp inp gp cap_cmim w=5u l=5u
xccn inn gn cap_cmim w=5u l=5u
* gate bias resistors from vb: rppd w=0.5u l=10u, ~5.3 kohm: high-pass corner ~0.5 GHz
xrgp vb gp vss rppd w=0.5u l=10u
xrgn vb gn vss rppd w=0.5u l=10u

* ---- replica bias vb ----
* NU unit on nb_buf (200 uA, live from bias_en) into a PMOS diode; PMOS mirror 6:16 gives ~70 uA
* into the replica diode, a 1/16 copy of one pair side, over rppd rx (~4 kohm: ~0.25 V). Wide PMOS
* (low Vsd needed) so that vb can rise to ~0.1 V below vdd at the slow corner. No clamp on pg: with
* nb_buf at vss the NU unit is off and the PMOS pair carries leakage only.
xrn pg nb_buf vss vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.6p ad=0.6p ps=5.2u pd=5.2u
xrpd pg pg vdd vdd sg13_lv_pmos w=16u l=0.26u ng=16 as=2.6p ad=2.6p ps=33u pd=33u
xrpm vb pg vdd vdd sg13_lv_pmos w=6u l=0.26u ng=6 as=1.05p ad=1.05p ps=12.6u pd=12.6u
* replica diode: 0.75u = 12u/16
xrd vb vb rx vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.23p ad=0.23p ps=2.1u pd=2.1u
xrx rx vss vss rppd w=0.5u l=7.5u
* vb decoupling, small: vb (and with it the gates) is within 1% ~5 ns after its enable at slow
* (first cut's private run, slow corner; the enable is now bias_en, 10 ns before core_en)
xcvb vb vss cap_cmim w=3.5u l=3.5u
.ends buf
