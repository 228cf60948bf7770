* iref_src: the bench's reference for vastapline's iref pin, a cascoded kit-PMOS current source of
* 50 uA from its own supply pin vsup (the deck that includes it decides which supply feeds it).
* An ideal 50 uA (the bench's own reference, outside the IP) sinks from the input stack; two kit PMOS
* in series (XPM main, XPC cascode) copy it into the pin, so the macro sees a real cascoded source.
* Input stack, self-biased cascode: XPD (gate b) and XPE (gate a) carry the 50 uA, with rppd XRB
* (~5 kohm) between b and a; XPD's gate is b, the bottom of XPE, so the stack is a diode, and the
* cascode gates sit I x R ~0.25 V below the main gates, which holds XPD and XPM at V_sd ~0.2 V (above
* their V_dsat) and lets the pin rise to vsup - ~0.4 V.
*   XPD/XPM 80u/1u (8 fingers of 10 um): long and wide, low V_dsat and high output resistance.
*   XPE/XPC 40u/0.26u: a short cascode keeps the charge on the node between XPM and XPC small; when
*   the macro releases the pin from its power-down clamp (the pin at vsup, the output stack off),
*   that charge is what overshoots into the iref diode (80u/1u cascodes held nb_det and the gate
*   lines off their final value for ~40 ns).
* Supply coefficient of the output current, pin at the macro's own iref voltage (op runs, vsup at
* the corner's supply +-25 mV, iref_src into the bias block; deck iref_pin.sp of
* doc/pushing_budget.md): 0.50 / 0.95 / 0.41 %/V at tt / slow / fast, 0.29-1.08 %/V at the four
* crossings (worst ss, -40 C, 1.08 V, bcs). The pin sits at 0.52-0.62 V. Output 49.97-50.15 uA.
* In power-down the macro clamps the pin to vdd: the output stack then has V_sd = 0 and carries only
* leakage (design review R9); it overshoots to ~0.14-0.34 mA for ~1-2 ns when the clamp releases.
.subckt iref_src out vsup
Iset a 0 50u
XPD c1 b vsup vsup sg13_lv_pmos w=80u l=1u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
XPE b a c1 vsup sg13_lv_pmos w=40u l=0.26u ng=4 ad=7.6p pd=41.52u as=10.6p ps=62.12u
XRB b a 0 rppd w=1u l=19.2u
XPM c2 b vsup vsup sg13_lv_pmos w=80u l=1u ng=8 ad=15.2p pd=83.04u as=18.2p ps=103.6u
XPC out a c2 vsup sg13_lv_pmos w=40u l=0.26u ng=4 ad=7.6p pd=41.52u as=10.6p ps=62.12u
.ends iref_src
