* iref_src: the bench's reference for vastapline's iref pin, a kit PMOS current source from vdd.
* An ideal 50 uA (the bench's reference, outside the IP) sets a PMOS diode; a matched PMOS copies it
* into the pin, so the pin sees a real transistor's output. In power-down the macro clamps the pin to
* vdd: the copy then has Vds = 0 and carries only leakage (design review R9). The pair is fed from
* its own supply pin, so a deck can tell the reference's current from the macro's.
* sg13_lv_pmos 4u/1u: long L for output resistance; Vsg ~0.55 V at 50 uA, so the copy stays
* saturated down to a pin at vdd - 0.3 V.
.subckt iref_src out vsup
Iset pd 0 50u
XPD pd pd vsup vsup sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u
XPM out pd vsup vsup sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u
.ends iref_src
