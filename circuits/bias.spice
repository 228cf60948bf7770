* bias: reference distribution of vastapline. The iref pin sinks the bench's 50 uA into a diode NMOS;
* from it come three gate lines of diode-connected NMOS with fixed unit conventions, and vref for treg.
*
*   nb_det  : gate of the ND diode (sg13_lv_nmos 2u/0.5u) that iref itself feeds, 50 uA per ND unit.
*   nb_core : gate of one NU diode (sg13_lv_nmos 4u/0.26u ng=2) fed 200 uA by its own local branch.
*   nb_buf  : gate of one NU diode, own 200 uA branch.
*   vref    : a copy of iref (~46 uA) into rppd ~18.4 kohm: 0.847 V at tt, 0.80 at slow, 0.86 at fast.
* The local branches come from one PMOS gate line pg: a PMOS diode fed 50 uA by an ND copy of
* nb_det, mirrored 4:1 into each NU diode and 1:1 into the vref resistor. The 200 uA branches are
* there so that each line charges its load in a few ns (design review R2).
* Current: iref 50 + pg branch 50 + nb_core 200 + nb_buf 200 + vref 50 (nominal) = 550 uA; a
* private transient of this block (bench reference of benches/iref_src.inc, loads below) read
* 526 uA at tt, 462 at slow, 578 at fast, iref pin included. The two fixed 200 uA branches and iref
* alone are 450 uA; the pg branch is 50 uA because a 25 uA one did not settle nb_core in 5 ns at
* slow (see doc/failures.md, bias).
* Gate-line settling to 2% after bias_en (kit inverters' edge), loaded by 18 NU gates + 20 fF
* (nb_core), 13 NU + 20 fF (nb_buf), 4 ND + 20 fF (nb_det), a 2u/2u gate + 20 fF (vref), same
* private run: slow 3.1 / 3.0 / 0.9 / 6.0 ns, tt 2.9 / 2.8 / 0.7 / 5.9 ns, fast 2.8 / 2.7 / 0.7 /
* 5.7 ns for nb_core / nb_buf / nb_det / vref. Power-down (bias_en low, fast, 85 C): 0.10 uA from
* vdd and the iref pin together.
* No start-up circuit: the block has no self-biased loop; it is driven by the external reference, and
* every node starts from its power-down clamp.
* Power-down (bias_en low): the iref pin is clamped to vdd (the bench's PMOS source then has
* Vds = 0), the ND diode loses its gate-drain connection and nb_det is clamped to vss, pg is clamped
* to vdd (every PMOS source off), nb_core and nb_buf are clamped to vss, vref falls to vss through
* its resistor. bias_enb is made here by a small inverter, so the block needs only bias_en.
.subckt bias iref bias_en nb_core nb_buf nb_det vref vdd vss
* ---- enable complement: minimum inverter, it drives only four clamp gates and one switch gate ----
XIP benb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XIN benb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* ---- iref path ----
* ND diode: drain at the pin, gate on nb_det; the gate-drain connection is the switch below, which
* carries no DC current, so the pin sits at nb_det (~0.5-0.67 V) and the bench's PMOS source keeps
* its headroom.
XND iref nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Diode connection: transmission gate. The PMOS passes the ~0.6 V node at slow where the NMOS
* (gate at 1.08 V) is nearly off; 2u/0.13u each so the 50 uA charges nb_det's ~0.1 pF without a
* noticeable drop.
XSP nb_det benb iref vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XSN nb_det bias_en iref vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Clamps: pin to vdd, nb_det to vss (small: they only hold nodes in power-down).
XCI iref bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XCD nb_det benb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- PMOS gate line pg ----
* ND copy sinks 50 uA from a PMOS diode; l = 0.26 um on every PMOS of the line (short, for little
* gate charge on pg, long enough for its output resistance), 10 uA/um.
XNK pg nb_det vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XPG pg pg vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 ad=1.7p pd=10.68u as=1.7p ps=10.68u
XCG pg bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- nb_core: 4x copy (200 uA) into one NU diode ----
XPC nb_core pg vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
XNC nb_core nb_core vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XCC nb_core benb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- nb_buf: the same, own branch ----
XPB nb_buf pg vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
XNB nb_buf nb_buf vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XCB nb_buf benb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- vref: 1x copy of the pg line into rppd 0.5u x 36.1u (~18.4 kohm at tt) ----
* The copy is not exact: XNK's drain sits at pg (~0.4-0.55 V) against the ND diode's ~0.6 V, and
* XPV's drain at vref against XPG's diode; with l = 0.26 um the vref branch carries ~46 uA at tt.
* The length is set for vref = 0.85 V at tt (private run of this block with the bench's reference:
* 0.835 V at 35.4 um, 0.847 V at 36.1 um). The other corners then give ~0.79 V at slow (the bench's source gives
* 48 uA there and the PMOS copy loses 15%; the rppd wcs corner is +10%) and ~0.85 V at fast.
* No filter: vref's load is treg's input gate, and it must settle with the gate lines at wake.
XPV vref pg vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 ad=1.7p pd=10.68u as=1.7p ps=10.68u
XRV vref vss vss rppd w=0.5u l=36.1u
.ends bias
