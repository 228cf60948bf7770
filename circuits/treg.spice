* treg: tank regulator of vastapline. PMOS LDO from vdd to vreg (the line's short end). Load: the
* core's tail current (~1-3.5 mA) through the line, and the coarse bank's drivers.
*
* Target: vreg = V_R + V_gs,rep (design plan, section 1).
*   - V_R = I_r x R1: the bias block sends a current I_r (~47 uA) on the vref line (the port keeps its
*     name: it carries a current, not a voltage); here it flows through the diode MBD into R1
*     (rppd ~4.4 kohm), V_R ~0.205 V at tt. No high-impedance voltage runs the 2.8 mm from the bias
*     block; the pin is a diode node. V_R follows R1's corner (+-10%) and nothing else.
*   - V_gs,rep: MREP, a diode-connected sg13_lv_nmos 2u/0.13u (the core pair's device and length) at
*     ~22 uA (11 uA/um, the pair's density at ~1.05 mA per side), in the feedback path: fb = vreg -
*     V_gs,rep, with its source at ~0.2 V like the pair's common source, so body effect matches too.
*     vreg then follows the pair's V_gs over process and temperature.
*   - Unity feedback (no divider): the amplifier compares fb with V_R directly. Its inputs sit at
*     ~0.2 V: a PMOS input pair (MA1 on vr, MA2 on fb) with bulks on their common source.
*   - The level-shift node fb (replica source, R2 to vss, MA2's ~0.3 pF of gate) is decoupled to vreg
*     by CLS (0.6 pF), which cancels its pole (~150 MHz) against a zero, so it adds no lag near the
*     loop's unity gain (without CLS the margin fell by 7-8 deg in block runs; a larger CLS slows
*     the wake, since it feeds vreg's slope into fb).
* Loop: PMOS pair -> NMOS mirror MLD/MLO with RO from o1 to the diode node dm (gain and o1's pole) ->
*   M5 (cascoded by MC5, gate on the reference pin) -> PD, the pass device's 1/20 copy, as a diode
*   through the cascode MQ -> MP. The dominant pole is vreg with its 642 pF.
*   Supply rejection: MQ holds PD's drain at vreg (its gate sits one V_sg below vreg, from the small
*   diode MK fed by M5B, 1/8 of M5), so PD sees the pass device's own V_sd and the 20:1 ratio holds as
*   vdd moves: the pass device's output conductance (2.8 mS at slow, V_sd 0.22 V) no longer reaches
*   vreg through the gate drive. At tt and fast, where the gate sits above vreg, MQ runs in triode and
*   PD falls back to a plain diode; there the pass device has V_sd >= 0.43 V and a low conductance.
* Figures, signoff sim signoff/vastapline.toml treg --corner tt|slow|fast (benches/treg.sp: line,
* core, banks, buffer as load; true return ratio by Middlebrook's double injection at XMA2's gate, in a probed copy that
* benches/treg.py writes):
*   phase margin 54.2 / 50.5 / 56.7 deg core enabled, 80.9 / 77.5 / 94.0 deg core disabled; unity
*   gain 37.5 / 43.4 / 32.5 MHz; vreg 0.773 / 0.874 / 0.673 V; vdd - vreg 427 / 206 / 647 mV;
*   dropout 46 / 26 / 94 mV; treg's own supply term a_reg 0.0033 / 0.0049 / 0.0047 V/V.
*   Crossings (PROJECT=/work/wt_reg python3 /tmp/tools/prun.py CORNER benches/treg.sp, corners
*   ss,1.08,85,wcs,wcs  ff,1.08,-40,bcs,bcs  ss,1.08,-40,bcs,bcs  ff,1.32,85,wcs,wcs
*   ff,1.32,-40,bcs,bcs): phase margin 51.6-56.3 deg enabled, >= 77.7 deg disabled; a_reg <= 0.0085.
* Block runs (ideal 3.5 mA load, doc/pushing_budget.md): a_reg 0.0035 / 0.0048 / 0.0052 V/V.
* Quiescent current (tt, 3.5 mA load): ~400 uA from vdd (tail 137, PD 175 at full load, reference
* copy 47, replica 22, MK 22), plus I_r (47 uA, from the bias block's supply).
* Power-down (en low, enb high; fast, 85 C; transient, last 10 ns of 40 ns): 0.41 uA, of which the
* pass device's subthreshold leakage is 0.32 uA (700u at l = 0.26 um: 4.6 nA per 10 um at V_ds
* 1.32 V, a sixth of the first cut's l = 0.13 um); vreg held at 0.2 mV by XPDN.
* Power-down: the tail line pt and the pass gate g are pulled to vdd, o1 and the pin to vss, vreg to
* vss; MBS opens the tail copy's drain (it leaked 0.22 uA at V_ds = 1.32 V, fast, 85 C).
.subckt treg vdd vreg vref en enb vss
* ---- reference: I_r (from the bias block on vref) through MBD into R1 ----
* MBD 10u/1u at ~47 uA (weak inversion): the pin sits only V_gs ~0.33-0.47 V above V_R, which keeps
* the bias block's cascoded source in saturation at slow.
XMBD vref vref vr vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u
* R1: rppd 1u x 16.75u (~4.4 kohm), V_R = 0.205 V at tt; set for vdd - vreg >= 0.2 V at slow with a
* 1 mA load and vreg - V_gs,pair >= 0.15 V at the bcs crossings (headroom table).
XR1 vr vss vss rppd w=1u l=16.75u
* CR: cap_cmim 25u x 25u (~0.9 pF) on vr: keeps the gate-drive swing (through MC5's gate on the pin)
* out of the reference; with 12u x 12u the margin fell by 13-15 deg (block runs).
XCR vr vss cap_cmim w=25u l=25u
* ---- tail bias: MBC, a degenerated copy of MBD/R1 (~47 uA), into the PMOS line pt ----
XMBC pb vref vt vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u
* MBS: series switch; stacked with MBC it cuts the copy's leakage in power-down.
XMBS pt en pb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XR1C vt vss vss rppd w=1u l=16.75u
* MPT 20u/1u diode, MTL 60u/1u: tail ~137 uA (3x); long L for output resistance (the tail's supply
* dependence only reaches vreg through the amplifier's balance, divided by its gain).
XMPT pt pt vdd vdd sg13_lv_pmos w=20u l=1u ng=2 ad=3.8p pd=20.76u as=6.8p ps=41.36u
XMTL ts pt vdd vdd sg13_lv_pmos w=60u l=1u ng=6 ad=11.4p pd=62.28u as=14.4p ps=82.88u
XCPT pt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- amplifier: PMOS pair, inputs at ~0.2 V ----
* MA1/MA2 60u/0.5u, 6 fingers of 10 um, ~68 uA each (weak inversion, gm ~0.9 mS): low V_sg keeps
* ts at 0.58-0.76 V, so the tail keeps >= 0.3 V at slow. Bulks on ts (own n-well), no body term.
XMA1 dm vr ts ts sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.4p pd=62.28u as=14.4p ps=82.88u
XMA2 o1 fb ts ts sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.4p pd=62.28u as=14.4p ps=82.88u
* Mirror 8u/0.5u: dm at 0.36-0.48 V; l = 0.5 um for output resistance at o1.
XMLD dm dm vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p pd=16.68u as=2.72p ps=16.68u
XMLO o1 dm vss vss sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p pd=16.68u as=2.72p ps=16.68u
* RO: rppd 1u x 140u (~36 kohm) from o1 to dm: stage gain ~14 and o1's pole; 56u (14.5 kohm) left a_reg at
* 0.01-0.02 V/V in block runs, more than 140u costs margin at the cold corners.
XRO o1 dm vss rppd w=1u l=140u
XCO1 o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* ---- gate drive ----
* M5 60u/0.13u: at the full-load 175 uA its V_gs (0.35-0.54 V) lies near dm, so o1 balances with
* few mV of offset; short L for current at wake (o1 reaches only ~0.62-0.7 V: the pair's swing).
XM5 s5 o1 vss vss sg13_lv_nmos w=60u l=0.13u ng=6 ad=11.4p pd=62.28u as=14.4p ps=82.88u
* MC5 40u/0.26u cascode, gate on the reference pin (0.53-0.69 V): holds M5's drain at ~0.2 V, so the
* pass gate's swing with vdd does not modulate M5's current (l = 0.13 um M5 has little output
* resistance). On a separate bias diode the loop gained gain and lost margin, and a_reg doubled.
XMC5 g vref s5 vss sg13_lv_nmos w=40u l=0.26u ng=4 ad=7.6p pd=41.52u as=10.6p ps=62.12u
* PD 35u/0.26u, 1/20 of MP: ~175 uA at full load, its gm against MP's ~2.5 pF of gate is the gate
* pole (~200 MHz, estimated).
XPD q g vdd vdd sg13_lv_pmos w=35u l=0.26u ng=4 ad=6.65p pd=36.52u as=9.275p ps=54.62u
* MQ: PD's cascode, same size; MK 4.4u/0.26u (1/8 of MQ) is its bias diode from vreg, fed by M5B
* (1/8 of M5), so MQ's source q sits at vreg when the gate sits below vreg (slow).
XMQ g vcg q vdd sg13_lv_pmos w=35u l=0.26u ng=4 ad=6.65p pd=36.52u as=9.275p ps=54.62u
XMK vcg vcg vreg vdd sg13_lv_pmos w=4.4u l=0.26u ng=1 ad=1.496p pd=9.48u as=1.496p ps=9.48u
XM5B vcg o1 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p pd=15.68u as=2.55p ps=15.68u
* ---- pass device: 700u/0.26u, 70 fingers of 10 um (the kit's PMOS model is not valid beyond ~12 um a
* finger). l = 0.26 um: a sixth of l = 0.13 um's leakage per width at fast, 85 C, for ~8% less
* current at slow near threshold. Sized for saturation at slow: 3.5 mA at V_sd ~0.21 V with V_dsat
* ~0.17 V (headroom table).
XMP vreg g vdd vdd sg13_lv_pmos w=700u l=0.26u ng=70 ad=133p pd=726.6u as=136p ps=747.2u
XPU g en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* ---- replica level shift ----
* MREP 2u/0.13u at V_R/R2 ~22 uA (11 uA/um); it is also vreg's minimum load (keeps MP conducting with
* the core disabled).
XMREP vreg vreg fb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* R2: rppd 1u x 34.6u (~9 kohm): the replica's current follows V_R/R (iref's own corner).
XR2 fb vss vss rppd w=1u l=34.6u
XCLS vreg fb cap_cmim w=20u l=20u
* ---- power-down pull-downs (enb high): vreg, and the reference pin (stops the copies' leakage) ----
XPDN vreg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XPNC vref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
* ---- decoupling at the short end: 76 x cap_cmim 75u x 75u (~8.45 pF each): 642 pF, 0.43 mm2, the
* loop's dominant pole (as in the first cut).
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
