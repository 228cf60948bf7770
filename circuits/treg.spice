* treg: tank regulator of vastapline. PMOS LDO from vdd to vreg (the line's short end), regulating
* vreg to vref (from the bias block). Load: the core's tail current (~3 mA) through the line, and
* the coarse bank's drivers.
*
* Loop: a five-transistor error amplifier (NMOS pair M1/M2, PMOS mirror M3/M4) whose output o1 sits
* at the level of its own diode node dm, joined to it by R1. o1 drives a small PMOS MG2 that copies
* the mirror's current (so its gate-source voltage, like the amplifier's, is referred to vdd), an
* NMOS mirror DN:MN (1:16) and the gate diode PD, of which the pass device MP is a 64:1 copy.
*   - Every node but vreg is low-impedance: o1 through R1, n1 through DN, g through PD. The loop's
*     dominant pole is vreg with its 642 pF of cap_cmim, so it stays stable from no load to full
*     load: MG2, DN/MN, PD and MP all scale their gm with the load current, which moves the
*     unity-gain frequency and the gate pole together.
*   - The amplifier is symmetric (o1 and dm both ~Vsg below vdd), so drain-induced and
*     channel-length effects cancel between its two sides and do not turn supply steps into error.
*     (A first cut that referred o1 to a grounded NMOS diode gave only 19 dB of supply rejection
*     with 26 dB of loop gain: see doc/failures.md, treg.)
*   - Large-signal: when vreg falls, MG2 and MN pull the pass gate down with many times their
*     quiescent current (no current limit in that direction).
* signoff sim treg (benches/treg.sp, core load): phase margin 64.1 / 66.5 / 63.9 deg at tt / slow /
* fast, unity gain at 24-26 MHz, DC supply rejection 28.4-28.9 dB, dropout 138 mV at slow. The phase
* margin is set by o1's pole (R1 with ~30 fF, ~85 MHz) and the gate pole against the unity-gain
* frequency, which rises at cold (ff, -40 C, 1.32 V: 45 MHz, the smallest margin found); R1, the
* tail current and the cap_cmim count were chosen on private runs of that bench at tt, slow, fast
* and the crossings (ss 85 C 1.08 V, ff -40 C 1.32 V, ff 85 C 1.08 V, ss -40 C 1.32 V). There the
* margin was 48.5 to 77.5 deg; DC rejection 24.9 dB at ss 85 C 1.08 V and 25.8 dB at ff 85 C 1.08 V
* (under the 26 dB that the pushing budget assumes), 31.8-32.1 dB at the cold crossings.
* Power-down current (private transient, en low, fast 85 C): 1.5 uA, the pass device's leakage,
* over the 0.5 uA budget (doc/failures.md, treg).
* Tail: resistor R_T from the pair's common source, so the tail current follows
* (vref - Vgs1) / R_T ~ 24 uA with no bias line: treg has no port for one.
* Quiescent current at tt: tail 24 uA + MG2 ~3.5 uA + PD ~50 uA (1/64 of the load) + minimum
* load 20 uA ~ 100 uA.
* Power-down (en low, enb high): the tail switch opens, the pass gate g and o1 are pulled to vdd and
* n1 to vss (MG2, MN, PD and MP off); vreg then falls through the minimum-load resistor.
.subckt treg vdd vreg vref en enb vss
* ---- pass device: 480u/0.13u, 48 fingers of 10 um (the kit's PMOS model is not valid beyond ~12 um
* a finger: a 32 um finger gave 1/30 of the current of the same width in 4 fingers). Sized for the
* dropout at slow: 3.6 mA at Vsd ~0.15 V with the gate at ~0.4 V.
XMP vreg g vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48 ad=91.2p pd=498.2u as=94.2p ps=518.8u
* ---- gate diode: 1/64 of MP, ~50 uA at full load; its gm against MP's gate is the gate pole
* (~190 MHz at full load). 1/48 raised that pole but cost dropout and offset.
XPD g g vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p pd=15.68u as=2.55p ps=15.68u
* ---- NMOS mirror 1:16 (l = 0.26 um): MN pulls the gate; DN takes MG2's ~3.5 uA, small so its
* node n1 has little capacitance (pole ~300 MHz).
XMN g n1 vss vss sg13_lv_nmos w=4.2u l=0.26u ng=1 ad=1.428p pd=9.08u as=1.428p ps=9.08u
XDN n1 n1 vss vss sg13_lv_nmos w=0.26u l=0.26u ng=1 ad=0.0884p pd=1.2u as=0.0884p ps=1.2u
* ---- MG2: gate o1, source vdd; 2.7u/0.26u against M3's 16u/0.5u at 12 uA sets ~3.5 uA when
* o1 = dm, i.e. the amplifier is balanced near the core's load. Short L keeps o1's capacitance
* small.
XMG2 n1 o1 vdd vdd sg13_lv_pmos w=2.7u l=0.26u ng=1 ad=0.918p pd=6.08u as=0.918p ps=6.08u
* ---- error amplifier: vreg on M1 (the diode side), vref on M2 (the output side): vreg low ->
* o1 low -> more MG2 current -> gate low -> more pass current.
* Pair 2u/2u: o1 must stay above vref - Vth(M2); long L for little drain-induced offset.
XM1 dm vreg tl vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM2 o1 vref tl vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* Mirror 16u/0.5u, two fingers: low Vsg, so dm stays high enough for M1 at slow, where the
* headroom vdd - vref is smallest; its Vsg (with M2's Vth) sets the dropout (~140 mV at slow).
XM3 dm dm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
XM4 o1 dm vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p pd=16.76u as=5.44p ps=33.36u
* R1: sets the amplifier's gain and, with o1's capacitance, its pole; 115 kohm cost 8 deg of
* margin at tt and 14 at ff -40 C for 1 dB of rejection. rppd 0.5u x 163.5u (~85 kohm at tt).
XR1 o1 dm vss rppd w=0.5u l=163.5u
* Tail resistor, rppd 0.5u x 36u (~18.7 kohm at tt), and its enable switch (2u/0.13u).
XRT tl ts vss rppd w=0.5u l=36u
XSW ts en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* ---- minimum load: rppd 0.5u x 81.7u (~42.5 kohm at tt), 20 uA at 0.85 V. Without it, with the
* core off, the pass device's subthreshold current has nowhere to go and vreg rose to vdd (bench
* treg, tt, core disabled: 1.197 V). It keeps MP conducting, so the loop stays closed at idle.
XRB vreg vss vss rppd w=0.5u l=81.7u
* ---- power-down clamps (en low): pass gate and o1 to vdd.
XPU g en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XPO o1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* (enb high): n1 to vss, so MN is off even while MG2 leaks.
XNO n1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* ---- decoupling at the short end: 76 x cap_cmim 75u x 75u (the kit's largest MIM device,
* 5625 um2, ~8.45 pF each): 642 pF, 0.43 mm2. It is the loop's dominant pole and holds vreg while
* the loop catches a load step. 64 (541 pF) left 42 deg at ff, -40 C, 1.32 V.
XC00 vreg vss cap_cmim w=75u l=75u
XC01 vreg vss cap_cmim w=75u l=75u
XC02 vreg vss cap_cmim w=75u l=75u
XC03 vreg vss cap_cmim w=75u l=75u
XC04 vreg vss cap_cmim w=75u l=75u
XC05 vreg vss cap_cmim w=75u l=75u
XC06 vreg vss cap_cmim w=75u l=75u
XC07 vreg vss cap_cmim w=75u l=75u
XC08 vreg vss cap_cmim w=75u l=75u
XC09 vreg vss cap_cmim w=75u l=75u
XC10 vreg vss cap_cmim w=75u l=75u
XC11 vreg vss cap_cmim w=75u l=75u
XC12 vreg vss cap_cmim w=75u l=75u
XC13 vreg vss cap_cmim w=75u l=75u
XC14 vreg vss cap_cmim w=75u l=75u
XC15 vreg vss cap_cmim w=75u l=75u
XC16 vreg vss cap_cmim w=75u l=75u
XC17 vreg vss cap_cmim w=75u l=75u
XC18 vreg vss cap_cmim w=75u l=75u
XC19 vreg vss cap_cmim w=75u l=75u
XC20 vreg vss cap_cmim w=75u l=75u
XC21 vreg vss cap_cmim w=75u l=75u
XC22 vreg vss cap_cmim w=75u l=75u
XC23 vreg vss cap_cmim w=75u l=75u
XC24 vreg vss cap_cmim w=75u l=75u
XC25 vreg vss cap_cmim w=75u l=75u
XC26 vreg vss cap_cmim w=75u l=75u
XC27 vreg vss cap_cmim w=75u l=75u
XC28 vreg vss cap_cmim w=75u l=75u
XC29 vreg vss cap_cmim w=75u l=75u
XC30 vreg vss cap_cmim w=75u l=75u
XC31 vreg vss cap_cmim w=75u l=75u
XC32 vreg vss cap_cmim w=75u l=75u
XC33 vreg vss cap_cmim w=75u l=75u
XC34 vreg vss cap_cmim w=75u l=75u
XC35 vreg vss cap_cmim w=75u l=75u
XC36 vreg vss cap_cmim w=75u l=75u
XC37 vreg vss cap_cmim w=75u l=75u
XC38 vreg vss cap_cmim w=75u l=75u
XC39 vreg vss cap_cmim w=75u l=75u
XC40 vreg vss cap_cmim w=75u l=75u
XC41 vreg vss cap_cmim w=75u l=75u
XC42 vreg vss cap_cmim w=75u l=75u
XC43 vreg vss cap_cmim w=75u l=75u
XC44 vreg vss cap_cmim w=75u l=75u
XC45 vreg vss cap_cmim w=75u l=75u
XC46 vreg vss cap_cmim w=75u l=75u
XC47 vreg vss cap_cmim w=75u l=75u
XC48 vreg vss cap_cmim w=75u l=75u
XC49 vreg vss cap_cmim w=75u l=75u
XC50 vreg vss cap_cmim w=75u l=75u
XC51 vreg vss cap_cmim w=75u l=75u
XC52 vreg vss cap_cmim w=75u l=75u
XC53 vreg vss cap_cmim w=75u l=75u
XC54 vreg vss cap_cmim w=75u l=75u
XC55 vreg vss cap_cmim w=75u l=75u
XC56 vreg vss cap_cmim w=75u l=75u
XC57 vreg vss cap_cmim w=75u l=75u
XC58 vreg vss cap_cmim w=75u l=75u
XC59 vreg vss cap_cmim w=75u l=75u
XC60 vreg vss cap_cmim w=75u l=75u
XC61 vreg vss cap_cmim w=75u l=75u
XC62 vreg vss cap_cmim w=75u l=75u
XC63 vreg vss cap_cmim w=75u l=75u
XC64 vreg vss cap_cmim w=75u l=75u
XC65 vreg vss cap_cmim w=75u l=75u
XC66 vreg vss cap_cmim w=75u l=75u
XC67 vreg vss cap_cmim w=75u l=75u
XC68 vreg vss cap_cmim w=75u l=75u
XC69 vreg vss cap_cmim w=75u l=75u
XC70 vreg vss cap_cmim w=75u l=75u
XC71 vreg vss cap_cmim w=75u l=75u
XC72 vreg vss cap_cmim w=75u l=75u
XC73 vreg vss cap_cmim w=75u l=75u
XC74 vreg vss cap_cmim w=75u l=75u
XC75 vreg vss cap_cmim w=75u l=75u
.ends treg
