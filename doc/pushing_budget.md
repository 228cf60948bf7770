# Pushing budget: the tank's DC, its headroom and its supply terms (treg, bias, bench reference)

Revision 2 of the architecture sets the pushing sum as S_reg x dvreg/dvdd + S_amp + S_direct, with
dvreg/dvdd the sum of the bias block's, treg's own and the bench reference's supply terms, each
<= 0.01 V/V and together <= 0.02 V/V at every corner (with S_reg ~400 MHz/V, <= 8 MHz/V of pushing).
This page records the tank DC that circuits/treg.spice and circuits/bias.spice now set, the
headroom it leaves at every corner and crossing, and the three supply terms, each from runs named
below. S_amp and S_direct are not measured here (core, buffer, detector, code lines), and neither is
the pushing itself: push_lo and push_hi were not run for this page.

## How vreg is set

vreg = V_R + V_gs,rep. The bias block sends a current I_r (~47 uA, an ND copy of iref through a
regulated NMOS cascode and a cascoded PMOS mirror) on the vref line; treg passes it through a diode
into R1 (rppd, ~4.4 kohm), so V_R = I_r x R1 ~0.205 V at tt, formed at the short end. The replica
(sg13_lv_nmos 2u/0.13u at ~11 uA/um, the core pair's device at ~1.05 mA per side) sits between vreg
and the amplifier's feedback input, so vreg follows the pair's V_gs over process and temperature;
R1's corner (+-10%) is the one term that vreg follows and the pair does not.

## Headroom

Operating points of benches/iref_src.inc + bias + treg with the core's load as an ideal current
from vreg (3.5 mA and 1.0 mA), one supply; the pair's V_gs from a 96u/0.13u device (48 fingers of
2 um) with gate and drain at vreg and an ideal source current of 1.0 or 1.5 mA (deck headroom.sp
below; the 1.0 mA load is the same deck with `.param iload=1m`):

    PROJECT=/work/wt_reg python3 /tmp/tools/prun.py CORNER headroom.sp

CORNER: tt, slow (ss, -40 C, 1.08 V, wcs), fast (ff, 85 C, 1.32 V, bcs), ss,1.08,85,wcs,wcs,
ff,1.08,-40,bcs,bcs, ss,1.08,-40,bcs,bcs, ff,1.32,85,wcs,wcs.

Columns (mV unless stated): vdd - vreg; pass sat = the pass device's V_sd less its V_dsat (the kit
model's vdss at the operating point); pair 1.0 / 1.5 = vreg - V_gs,pair at 1.0 / 1.5 mA per side;
copy = the bias block's output pair XPV / XPVC, V_sd less V_dsat; bank = vreg - 0.25 V - (V_th +
0.1 V) of a bank unit (sg13_lv_nmos 0.4u/0.3u, the model's vth at V_gs 0.5 V).

| corner | load (mA) | vreg (V) | vdd - vreg | pass sat | pair 1.0 | pair 1.5 | copy | bank |
|---|---|---|---|---|---|---|---|---|
| tt | 3.5 | 0.769 | 431 | 234 | 206 | 177 | 70 / 253 | 94 |
| slow | 3.5 | 0.871 | 210 | 34 | 221 | 193 | 52 / 118 | 95 |
| fast | 3.5 | 0.667 | 653 | 436 | 192 | 161 | 84 / 400 | 94 |
| ss,1.08,85,wcs,wcs | 3.5 | 0.816 | 264 | 40 | 228 | 196 | 66 / 43 | 114 |
| ff,1.08,-40,bcs,bcs | 3.5 | 0.724 | 356 | 185 | 182 | 154 | 59 / 239 | 75 |
| ss,1.08,-40,bcs,bcs | 3.5 | 0.824 | 256 | 82 | 178 | 151 | 53 / 162 | 49 |
| ff,1.32,85,wcs,wcs | 3.5 | 0.711 | 609 | 392 | 232 | 201 | 84 / 355 | 138 |
| tt | 1.0 | 0.780 | 420 | 274 | 217 | 187 | 70 / 253 | 106 |
| slow | 1.0 | 0.879 | 201 | 79 | 228 | 200 | 52 / 118 | 104 |
| fast | 1.0 | 0.683 | 637 | 471 | 207 | 176 | 84 / 400 | 110 |
| ss,1.08,85,wcs,wcs | 1.0 | 0.828 | 252 | 85 | 239 | 208 | 66 / 43 | 127 |
| ff,1.08,-40,bcs,bcs | 1.0 | 0.735 | 345 | 222 | 192 | 164 | 59 / 239 | 86 |
| ss,1.08,-40,bcs,bcs | 1.0 | 0.835 | 246 | 124 | 188 | 160 | 53 / 162 | 59 |
| ff,1.32,85,wcs,wcs | 1.0 | 0.725 | 596 | 430 | 244 | 213 | 84 / 355 | 151 |

Limits: vdd - vreg >= 200 mV with the pass device saturated; pair >= ~150 mV; copy > 0; bank >= 0
(asked at slow). All hold. The tightest: vdd - vreg at slow with the 1 mA load (201 mV), the pair
at 1.5 mA per side at ss, -40 C, 1.08 V, bcs with the 3.5 mA load (151 mV). The two pull against
each other through R1's corner (V_R moves +-0.02 V between wcs and bcs while the transistors stay
at ss): the window at ss, -40 C is 52 mV wide and R1 takes 40 of it. vreg at tt is 0.769 V (3.5 mA)
to 0.780 V (1.0 mA): the 0.78-0.80 V aimed at would put the slow corner under 200 mV. Load
regulation from 1 to 3.5 mA: 8-14 mV.

## Supply terms

Block runs: the same blocks with three supply sources (Vdt for treg, Vdb for the bias block, Vrs for
the bench reference), each stepped by +-25 mV around the corner's supply with the other two held,
operating points, ideal 3.5 mA load on vreg (deck supply.sp below):

    PROJECT=/work/wt_reg python3 /tmp/tools/prun.py CORNER supply.sp

| corner | a_reg (treg) | a_bias (bias block) | a_iref (bench reference) | sum (V/V) |
|---|---|---|---|---|
| tt | 0.0035 | 0.0032 | 0.0016 | 0.0083 |
| slow | 0.0048 | 0.0081 | 0.0032 | 0.0161 |
| fast | 0.0052 | 0.0028 | 0.0013 | 0.0093 |
| ss,1.08,85,wcs,wcs | 0.0088 | 0.0062 | 0.0031 | 0.0182 |
| ff,1.08,-40,bcs,bcs | 0.0033 | 0.0042 | 0.0023 | 0.0098 |
| ss,1.08,-40,bcs,bcs | 0.0046 | 0.0065 | 0.0033 | 0.0144 |
| ff,1.32,85,wcs,wcs | 0.0041 | 0.0032 | 0.0010 | 0.0084 |

Budget: each term <= 0.01, sum <= 0.02 V/V: held at every corner and crossing. The worst sum, 0.018
at ss, 85 C, 1.08 V, wcs, gives ~7 MHz/V of pushing with S_reg = 400 MHz/V.

The same terms in the treg bench (benches/treg.sp: the line, core, banks and buffer as load, the
bias block's supply Vdb also feeding the nb_core and nb_buf branches and so the core's current):

    signoff sim signoff/vastapline.toml treg --corner tt|slow|fast

| corner | a_reg_vv | a_bias_vv | a_iref_vv |
|---|---|---|---|
| tt | 0.0033 | 0.0003 | 0.0016 |
| slow | 0.0049 | 0.0043 | 0.0031 |
| fast | 0.0047 | 0.0005 | 0.0012 |

In the bench a_bias is smaller than in the block runs: a higher bias supply also raises the core's
tail current through nb_core, which lowers vreg through the first-cut core's load line. The block
runs, with an ideal load, are the figures to budget.

How each term arises:
- a_reg: treg's own. The pass device's output conductance (2.8 mS at slow, V_sd ~0.22 V) would pass
  vdd to vreg through a gate referred to vdd; PD's drain is held at vreg by a cascode at slow (where
  it matters), so the 20:1 mirror holds as vdd moves, and what is left is divided by the loop's DC
  gain (~60 dB at slow in block runs).
- a_bias: I_r's supply coefficient (1.0 / 2.0 / 0.9 %/V at tt / slow / fast, the pin held; the
  regulated cascode holds the ND copy's drain to 13-29 mV/V) times V_R, plus the replica's
  logarithmic share.
- a_iref: the bench reference's own coefficient (below) times the same.

## The bench reference

benches/iref_src.inc: 50 uA from two kit PMOS in series (80u/1u main, 40u/0.26u cascode) with a
self-biased cascode input stack; the ideal 50 uA is only the bench's reference at its input.
Output current change per volt of its supply pin vsup, the pin at the macro's own iref voltage
(deck irefcoef.sp below):

    PROJECT=/work/wt_reg python3 /tmp/tools/prun.py CORNER irefcoef.sp

| corner | pin (V) | I (uA) | dI/I (%/V) |
|---|---|---|---|
| tt | 0.564 | 50.05 | 0.50 |
| slow | 0.618 | 49.97 | 0.95 |
| fast | 0.515 | 50.15 | 0.41 |
| ss,1.08,85,wcs,wcs | 0.620 | 49.99 | 0.89 |
| ff,1.08,-40,bcs,bcs | 0.515 | 50.06 | 0.76 |
| ss,1.08,-40,bcs,bcs | 0.618 | 49.97 | 1.08 |
| ff,1.32,85,wcs,wcs | 0.515 | 50.12 | 0.29 |

Limit 1.25 %/V: held.

## Wake and power-down (the same blocks, for the headers of bias and treg)

Transient from power-down (deck wake.sp below): bias_en through two kit inverters at 5 ns, the
gate lines loaded by 18 NU gates (nb_core), 14 NU (nb_buf), 4 ND (nb_det) and 15 fF each, 0.35 pF
on the vref line, the core's current from 15 ns (2 ns ramp, falling off below ~0.2 V of vreg as a
tail would). Times after bias_en's 50% point. The first cut's blocks ran in the same deck (its
circuits and its uncascoded bench reference from the commit before this work, vref wired as its
voltage line; the save list and the waveform dump trimmed to the nodes it has).

    PROJECT=/work/wt_reg python3 /tmp/tools/prun.py CORNER wake.sp

| corner | nb_core / nb_buf / nb_det within 2% (ns) | vref line within 2% (ns) | vreg within 1% (ns) | vreg peak (V) | first cut: vreg within 1% (ns) |
|---|---|---|---|---|---|
| tt | 5.2 / 5.2 / 5.0 | 27.2 | 57.0 | 0.783 | 33.1 |
| slow | 4.9 / 4.9 / 4.6 | 35.4 | 64.7 | 0.885 | 46.2 |
| fast | 5.8 / 5.8 / 5.6 | 22.7 | 53.1 | 0.684 | 31.0 |

Gate lines: within 5 ns at slow (4.9 ns), the limit; over it at tt and fast (the bench reference's
release from its power-down clamp overshoots into the iref diode; the first cut's lines took
~3 ns). vreg wakes 20-24 ns later than the first cut's: not met (doc/failures.md, treg and bias).

Power-down (deck powerdown.sp below: bias_en low, transient of 40 ns, averages over the last 10 ns):

    PROJECT=/work/wt_reg python3 /tmp/tools/prun.py fast powerdown.sp

fast (ff, 85 C, 1.32 V): treg 0.41 uA, bias 0.13 uA, the iref pin 0.018 uA (at 1.32 V: clamped to
vdd), vreg 0.2 mV. The whole macro's powerdown_current row: 0.79 uA at fast (signoff sim
signoff/vastapline.toml pd --corner fast; the first cut's sign-off run: 1.87 uA).

wake.sp:

```
wake from power-down: gate lines and vreg after bias_en; the core's load on vreg from core_en
.include $ROOT/benches/iref_src.inc
Vdd vdd 0 {vdd}
Xref iref0 vdd iref_src
Vmi iref0 iref 0
Vbe bes 0 PWL(0 0 5n 0 5.1n {vdd})
Xi1 be1 bes vdd 0 sg13g2_inv_1
Xi2 bias_en be1 vdd 0 sg13g2_inv_1
Xi3 enb bias_en vdd 0 sg13g2_inv_1
Xbias iref bias_en nb_core nb_buf nb_det vref vdd 0 bias
Xtreg vdd vreg vref bias_en enb 0 treg
Cwref vref 0 0.35p
Vtd td 0 0.25
XLC td nb_core 0 0 sg13_lv_nmos w=72u l=0.26u ng=36
XLB td nb_buf 0 0 sg13_lv_nmos w=56u l=0.26u ng=28
XLD td nb_det 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
Cwc nb_core 0 15f
Cwb nb_buf 0 15f
Cwd nb_det 0 15f
* the core's current from core_en (15 ns, 2 ns ramp), falling off below 0.2 V of vreg as a tail would
Bl vreg 0 I = {iload} * min(max((time-15n)/2n, 0), 1) * tanh(max(v(vreg), 0) / 0.1)
.param iload=3.5m
.control
save nb_core nb_buf nb_det vreg vref bias_en iref i(vmi) xbias.pg xbias.pr xbias.gc xtreg.vr xtreg.fb xtreg.o1 xtreg.g
tran 0.05n 400n 0 0.05n
meas tran t50 when v(bias_en)=0.5 rise=1
let fc = v(nb_core)[length(v(nb_core))-1]
let fb = v(nb_buf)[length(v(nb_buf))-1]
let fd = v(nb_det)[length(v(nb_det))-1]
let fr = v(vreg)[length(v(vreg))-1]
let fv = v(vref)[length(v(vref))-1]
let ec = abs(v(nb_core) - fc) / fc
let eb = abs(v(nb_buf) - fb) / fb
let ed = abs(v(nb_det) - fd) / fd
let er = abs(v(vreg) - fr) / fr
let ev = abs(v(vref) - fv) / fv
meas tran sc when ec=0.02 cross=last
meas tran sb when eb=0.02 cross=last
meas tran sd when ed=0.02 cross=last
meas tran sv when ev=0.02 cross=last
meas tran sr when er=0.01 cross=last
meas tran vmax max v(vreg)
meas tran imax max i(vmi)
let nbc = (sc - t50)*1e9
let nbb = (sb - t50)*1e9
let nbd = (sd - t50)*1e9
let nbv = (sv - t50)*1e9
let vw = (sr - t50)*1e9
print nbc nbb nbd nbv vw fr vmax imax
wrdata wake2.dat v(nb_det) i(vmi) v(xbias.pg) v(nb_core) v(vref) v(xbias.pr) v(xbias.gc) v(xtreg.vr) v(vreg) v(xtreg.fb) v(xtreg.o1) v(xtreg.g)
.endc
.end
```

powerdown.sp:

```
power-down currents of treg, bias and the iref pin (bias_en low), with the core's tail as the line load
.include $ROOT/benches/iref_src.inc
Vdt vddt 0 {vdd}
Vdb vddb 0 {vdd}
Vrs vrsup 0 {vdd}
Xref iref0 vrsup iref_src
Vmi iref0 iref 0
Ven en 0 0
Xinv enb en vddb 0 sg13g2_inv_1
Xbias iref en nb_core nb_buf nb_det vref vddb 0 bias
Xtreg vddt vreg vref en enb 0 treg
Cwref vref 0 0.35p
.control
tran 0.1n 40n
meas tran it avg i(Vdt) from=30n to=40n
meas tran ib avg i(Vdb) from=30n to=40n
meas tran ii avg i(Vmi) from=30n to=40n
meas tran vr avg v(vreg) from=30n to=40n
meas tran vi avg v(iref) from=30n to=40n
let itu = -it*1e6
let ibu = -ib*1e6
let iiu = ii*1e6
print itu ibu iiu vr vi
.endc
.end
```

## Decks

These decks ran through /tmp/tools/prun.py (the kit's corner header and every circuits/*.spice of
PROJECT prepended, `num_threads=1`). They are recorded here so that each figure above can be
regenerated; they are not sign-off benches.

headroom.sp:

```
headroom: iref_src + bias + treg with the core's load as an ideal current; the pair's V_gs at vreg
.include $ROOT/benches/iref_src.inc
.param iload=3.5m
Vrs vrsup 0 {vdd}
Vdd vdd 0 {vdd}
Xref iref vrsup iref_src
Ven en 0 {vdd}
Venb enb 0 0
Xbias iref en nb_core nb_buf nb_det vref vdd 0 bias
Xtreg vdd vreg vref en enb 0 treg
Il vreg 0 {iload}
* the pair's device (96u/0.13u, 48 fingers of 2 um), gate and drain at vreg, ideal source current
Evp vp 0 vreg 0 1
XM1 vp vp s1 0 sg13_lv_nmos w=96u l=0.13u ng=48
I1 s1 0 1.0m
XM2 vp vp s2 0 sg13_lv_nmos w=96u l=0.13u ng=48
I2 s2 0 1.5m
* a bank unit at its on state for its threshold (PSP's vth at the operating point)
Vbu bu 0 0.5
XBU 0 bu 0 0 sg13_lv_nmos w=0.4u l=0.3u ng=1
.control
save all @n.xtreg.xmp.nsg13_lv_pmos[vdss] @n.xbias.xpv.nsg13_lv_pmos[vdss] @n.xbias.xpvc.nsg13_lv_pmos[vdss] @n.xbu.nsg13_lv_nmos[vth] @n.xtreg.xmrep.nsg13_lv_nmos[ids]
op
let vsup = v(vdd)
let vgs1 = v(vreg) - v(s1)
let vgs15 = v(vreg) - v(s2)
let hpair = v(s2)
let hpass = v(vdd) - v(vreg) - @n.xtreg.xmp.nsg13_lv_pmos[vdss]
let hxpv = v(vdd) - v(xbias.c2) - @n.xbias.xpv.nsg13_lv_pmos[vdss]
let hxpvc = v(xbias.c2) - v(vref) - @n.xbias.xpvc.nsg13_lv_pmos[vdss]
let dd = v(vdd) - v(vreg)
let bank = v(vreg) - 0.25 - @n.xbu.nsg13_lv_nmos[vth] - 0.1
print v(vreg) dd vgs1 vgs15 hpair hpass hxpv hxpvc bank v(xtreg.vr) v(xtreg.fb) @n.xtreg.xmrep.nsg13_lv_nmos[ids] @n.xbu.nsg13_lv_nmos[vth]
.endc
.end
```

supply.sp:

```
block runs: iref_src + bias + treg, ideal load on vreg; operating point, supply terms, loop by voltage injection at VLP
.include $ROOT/benches/iref_src.inc

.param iload=3.5m
Vrs vrsup 0 {vdd}
Vdb vddb 0 {vdd}
Vdt vddt 0 {vdd}
Xref iref vrsup iref_src
Ven en 0 {vdd}
Venb enb 0 0
Xbias iref en nb_core nb_buf nb_det vref vddb 0 bias
Xtreg vddt vreg vref en enb 0 treg
Il vreg 0 {iload}
.control
save all @n.xbias.xnr.nsg13_lv_nmos[ids] @n.xbias.xnr.nsg13_lv_nmos[vdss] @n.xbias.xpv.nsg13_lv_pmos[vdss] @n.xbias.xpvc.nsg13_lv_pmos[vdss] @n.xtreg.xmp.nsg13_lv_pmos[vdss] @n.xtreg.xma1.nsg13_lv_pmos[ids] @n.xtreg.xma2.nsg13_lv_pmos[ids] @n.xtreg.xma2.nsg13_lv_pmos[gm] @n.xtreg.xm5.nsg13_lv_nmos[ids] @n.xbias.xnrc.nsg13_lv_nmos[vdss] @n.xbias.xpr.nsg13_lv_pmos[vdss]
op
print v(vreg) v(vref) v(xtreg.vr) v(xtreg.fb) v(xtreg.o1) v(xtreg.dm) v(xtreg.s5) v(xtreg.g) v(xtreg.q) v(xtreg.vcg) v(xtreg.ts) v(xtreg.pt)
print v(xbias.k1) v(xbias.gc) v(xbias.pr) v(xbias.c1) v(xbias.c2) v(nb_det) v(xbias.pg)
print @n.xbias.xnr.nsg13_lv_nmos[ids] @n.xbias.xnr.nsg13_lv_nmos[vdss] @n.xbias.xnrc.nsg13_lv_nmos[vdss] @n.xbias.xpr.nsg13_lv_pmos[vdss] @n.xbias.xpv.nsg13_lv_pmos[vdss] @n.xbias.xpvc.nsg13_lv_pmos[vdss] @n.xtreg.xmp.nsg13_lv_pmos[vdss] @n.xtreg.xma1.nsg13_lv_pmos[ids] @n.xtreg.xma2.nsg13_lv_pmos[ids] @n.xtreg.xma2.nsg13_lv_pmos[gm] @n.xtreg.xm5.nsg13_lv_nmos[ids]
print i(Vdt) i(Vdb)
let vs = v(vddt)
let vlo = vs - 0.025
let vhi = vs + 0.025
set vlo_ = $&vlo
set vhi_ = $&vhi
dc Vdt $vlo_ $vhi_ 0.025
let areg = (v(vreg)[2]-v(vreg)[0])/0.05
dc Vdb $vlo_ $vhi_ 0.025
let abias = (v(vreg)[2]-v(vreg)[0])/0.05
dc Vrs $vlo_ $vhi_ 0.025
let aref = (v(vreg)[2]-v(vreg)[0])/0.05
print dc1.areg dc2.abias dc3.aref
alter @v.xtreg.vlp[acmag] = 1
ac dec 20 1e3 1e9
let tl = -v(xtreg.fb) / v(xtreg.fbg)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac ph find tph at=ugf
meas ac t0 find tdb at=1e3
let pm = ph + 180
print pm t0
.endc
.end
```

irefcoef.sp:

```
bench reference into the macro's iref pin: pin voltage and the source's supply coefficient
.include $ROOT/benches/iref_src.inc
Vrs vrsup 0 {vdd}
Vdd vdd 0 {vdd}
Xref iref1 vrsup iref_src
Vm iref1 iref 0
Ven en 0 {vdd}
Xbias iref en nb_core nb_buf nb_det vref vdd 0 bias
Vpin vref 0 0.6
.control
op
let vpin = v(iref)
let vs = v(vrsup)
let vlo = vs - 0.025
let vhi = vs + 0.025
set vlo_ = $&vlo
set vhi_ = $&vhi
dc Vrs $vlo_ $vhi_ 0.025
let io = i(Vm)
let coef = (io[2]-io[0])/0.05/io[1]*100
print op1.vpin io[1] coef
.endc
.end
```

## Pushing at the lowest code at slow, term by term (drawn-core revision)

The figures of this section are readings of one run, before and after the step (32-36 and 76-80
ns), as push_lo and push_hi were then: they include the oscillator's own drift over those 40 ns
(+0.49 MHz at slow's low code, ~10 MHz/V of the step; doc/failures.md), which the benches now take
out with a no-step twin. The rows were not run again against twins.

push_lo at slow gave 42.87 MHz/V against 40 (`signoff sim signoff/vastapline.toml push_lo --corner
slow`, core, cbank and fbank extracted, the coarse bank's first drivers). The terms were measured
apart on private copies of that run's deck (the run folder's run.sp and cells.spice, ngspice run
in the copy's folder, figures by benches/push_post.py there): in each copy one group of instances
of the top runs from a second source held at the corner's supply (`.global vddh`, `Vhold vddh 0
{vdd}`) while everything else steps by 50 mV at 36 ns. The copies after the first three start from
the current kick that the benches now use (the same figure: 42.67 MHz/V against 42.87).

| held at the corner's supply | push_lo at slow (MHz/V) | vreg before / after (V) | nb_core before / after (V) |
|---|---|---|---|
| nothing (the bench as run) | 42.87 | - | - |
| nothing, current kick | 42.67 | 0.87665 / 0.87735 | 0.68370 / 0.68803 |
| alc | 40.97 | 0.87664 / 0.87734 | 0.68371 / 0.68804 |
| bias, treg and the bench reference | 56.53 | 0.87669 / 0.87672 | 0.68390 / 0.68390 |
| buffer, detector and the three enable inverters | 58.38 | 0.87666 / 0.87736 | 0.68379 / 0.68811 |
| every block (only the code lines' kit buffers step) | 68.17 | 0.87669 / 0.87671 | 0.68390 / 0.68390 |
| the code lines' kit buffers (every block steps) | -20.03 | 0.87665 / 0.87733 | 0.68370 / 0.68804 |

So at the lowest code the code lines alone give +68 MHz/V and everything else -20 MHz/V: vreg moves
by 0.014 V/V (S_reg x dvreg/dvdd a few MHz/V), nb_core by 0.087 V/V, and the supply terms of the
blocks partly cancel each other (holding bias, treg and the reference, or the buffer and the
detector, raises the figure). The code-line term: with every bit on, each bit's switch node is held
at vss by its driver's NMOS, whose on-resistance, set by the code line's high level (the supply),
carries the bit's common-mode current and so moves its capacitance. With the driver NMOS four times
wider (a private copy of the extracted bank with the NMOS widths scaled), the code lines alone gave
43.0 MHz/V and push_lo 21.05 MHz/V. Drawn that way (circuits/cbank.spice, layout/draw_core.py),
push_lo at slow gives 28.38 MHz/V and push_hi 20.95 MHz/V (`signoff sim ... --corner slow`,
extracted; the same in the CI run of commit 6fc1426). The rest of the code-line term comes from the fine bank's lines, held low by the kit
buffers. tt and fast were not split this way.

## Headroom on the settled macro: the split tail with the amplitude loop settled

Revision 2's four headroom conditions, checked above by block runs with an ideal load, measured here
on the whole macro at its settled oscillation (core, cbank and fbank extracted, the other blocks on
their schematics): benches/headroom.py through sweeps/headroom.toml (the macro's configuration, the
four crossings of doc/crossings.md and one row per condition), outside CI. At each code one transient
of model/tran.py's deck (enabled from the operating point, the current kick at 0.5 ns, trapezoidal
at a pinned 1.9462 ps, KLU) of 30 ns; the side swing, vreg's mean and the tail node's least value
agreed between 26-28 and 28-30 ns (within 1%, 2 mV and 2 mV: checked by the bench, held at every
corner and code), and 28-30 ns is the window measured. Codes: lo = coarse 0, fine 0 (every unit on);
hi = coarse 127, fine 63 (every unit off); hi1 = coarse 126, fine 63 (bit 0 alone on: the highest
code with a coarse unit on, where condition 3 is judged, since hi has none).

How each figure is got:
- (1) treg's pass device: V_sd = least of v(vdd) - v(vreg) over the window; margin = V_sd - 0.2 V.
- (2) the tails: V_ds = least of the tail node over the window (the troughs of its 2f ripple), against
  V_dsat = PSP 103's vdss (the kit's OSDI build exposes it) from an operating point of a copy of each
  device as extracted (main XM5, 16u/0.26u ng=8 on tailg; boost XM0, 120u/0.26u ng=60 on nb_amp), its
  gate at the window's mean gate voltage and V_ds at the tail node's mean: the copy's current there
  is the settled current (main 0.58-0.72 mA, boost 0.52-1.21 mA over the corners and codes); margin
  = V_ds - V_dsat - 0.05 V. Beside it the bench prints a sweep's cross-check: the V_ds where the
  copy's current falls 2% short of a line through its sweep between 1.5 and 2.5 x vdss (main
  0.251-0.373 V, 1.15-1.22 x vdss; boost 0.97-1.11 x vdss). It is not the figure (doc/failures.md,
  headroom bench), but with it the main tail at slow would miss the 50 mV by 3 mV.
- (3) an on unit: V_gs = least of v(op) - v(s_k) and v(on) - v(s_k) over the window and the on bits
  k (the extracted cbank's switch nodes), against PSP's vth of a copy of that bit's device at that
  V_gs (drain = source at the switch node's mean, bulk at vss); margin = V_gs - V_th - 0.1 V.
  A_side (the larger side's excursion below its own mean) is printed beside it.
- (4) the devices between vdd and a node at the tank's DC level or one that follows it: treg's pass
  device XMP, its copy XPD, its amplifier tail XMTL, the bias block's vref copy XPV and cascode XPVC
  (design review W2), the amplitude loop's error-amplifier tails xta and xtb; each one's least |V_ds|
  over the window against PSP's vdss of a copy at the window's mean bias; margin = the least of
  |V_ds| - V_dsat over them (each device's figure is printed as a comment in command.log).

Command lines, from the project's root (the runs were made on commit 3fb244a; two side by side,
one ngspice thread each, on 8 cores shared with other runs):

    make headroom HEADROOM_RUN=/tmp/h_hr_run

which runs, for C in slow fast, then ss_hot ff_cold_low, then ss_passives_fast ff_passives_slow:

    signoff sim sweeps/headroom.toml headroom --corner C --samples 0 -j 1 --out /tmp/h_hr_run/C

Figures (V, margins in mV; >= 0 holds), as the bench printed them:

| corner | code | vreg | pass V_sd | (1) margin | tail V_ds least | main vdss | boost vdss | (2) main margin | (2) boost margin | A_side | unit V_gs trough | unit V_th | (3) margin | (4) margin (least device) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | lo | 0.877 | 0.203 | +3 | 0.298 | 0.218 | 0.125 | +30 | +123 | 0.296 | 0.587 | 0.425 | +61 | -16 (xalc.xtb) |
| slow | hi | 0.877 | 0.203 | +3 | 0.312 | 0.218 | 0.127 | +44 | +135 | 0.362 | no unit on | - | - | -17 (xalc.xtb) |
| slow | hi1 | 0.877 | 0.203 | +3 | 0.313 | 0.218 | 0.126 | +45 | +136 | 0.356 | 0.541 | 0.425 | +15 | -17 (xalc.xtb) |
| fast | lo | 0.678 | 0.642 | +442 | 0.224 | 0.306 | 0.183 | -133 | -9 | 0.222 | 0.456 | 0.223 | +132 | +84 (xbias.xpv) |
| fast | hi | 0.678 | 0.641 | +441 | 0.236 | 0.306 | 0.179 | -120 | +7 | 0.264 | no unit on | - | - | +84 (xbias.xpv) |
| fast | hi1 | 0.678 | 0.641 | +441 | 0.237 | 0.306 | 0.179 | -120 | +8 | 0.261 | 0.427 | 0.223 | +103 | +84 (xbias.xpv) |
| ss_hot | lo | 0.823 | 0.257 | +57 | 0.261 | 0.283 | 0.190 | -73 | +21 | 0.269 | 0.560 | 0.351 | +108 | -63 (xalc.xta) |
| ss_hot | hi | 0.824 | 0.256 | +56 | 0.277 | 0.283 | 0.187 | -56 | +40 | 0.310 | no unit on | - | - | -64 (xalc.xtb) |
| ss_hot | hi1 | 0.824 | 0.256 | +56 | 0.278 | 0.283 | 0.187 | -55 | +41 | 0.311 | 0.531 | 0.351 | +80 | -64 (xalc.xtb) |
| ff_cold_low | lo | 0.734 | 0.346 | +146 | 0.253 | 0.230 | 0.120 | -27 | +83 | 0.248 | 0.489 | 0.299 | +90 | +59 (xbias.xpv) |
| ff_cold_low | hi | 0.733 | 0.347 | +147 | 0.261 | 0.230 | 0.121 | -18 | +90 | 0.305 | no unit on | - | - | +59 (xbias.xpv) |
| ff_cold_low | hi1 | 0.733 | 0.347 | +147 | 0.263 | 0.230 | 0.121 | -17 | +92 | 0.302 | 0.446 | 0.299 | +47 | +59 (xbias.xpv) |
| ss_passives_fast | lo | 0.833 | 0.247 | +47 | 0.257 | 0.218 | 0.118 | -10 | +90 | 0.250 | 0.588 | 0.425 | +63 | +15 (xalc.xtb) |
| ss_passives_fast | hi | 0.833 | 0.247 | +47 | 0.268 | 0.218 | 0.118 | +0 | +100 | 0.303 | no unit on | - | - | +14 (xalc.xtb) |
| ss_passives_fast | hi1 | 0.833 | 0.247 | +47 | 0.269 | 0.218 | 0.118 | +1 | +101 | 0.300 | 0.551 | 0.425 | +26 | +14 (xalc.xtb) |
| ff_passives_slow | lo | 0.719 | 0.601 | +401 | 0.255 | 0.306 | 0.191 | -101 | +14 | 0.260 | 0.459 | 0.223 | +136 | +84 (xbias.xpv) |
| ff_passives_slow | hi | 0.719 | 0.601 | +401 | 0.268 | 0.306 | 0.189 | -89 | +29 | 0.308 | no unit on | - | - | +84 (xbias.xpv) |
| ff_passives_slow | hi1 | 0.719 | 0.601 | +401 | 0.269 | 0.306 | 0.189 | -88 | +30 | 0.306 | 0.423 | 0.223 | +100 | +84 (xbias.xpv) |

The worst of the three codes (the rows of sweeps/headroom.toml), and ngspice's and the script's CPU
seconds (cpu_s: three transients of 65-82 s of analysis each, and the device copies' operating
points and sweeps, about 1 s a code):

| corner | (1) pass device | (2) tails | (3) bank unit | (4) supply side | cpu_s |
|---|---|---|---|---|---|
| slow | +3 | +30 | +15 | -17 | 230.8 |
| fast | +441 | -133 | +103 | +84 | 227.1 |
| ss_hot | +56 | -73 | +80 | -64 | 204.6 |
| ff_cold_low | +146 | -27 | +47 | +59 | 208.7 |
| ss_passives_fast | +47 | -10 | +26 | +14 | 210.3 |
| ff_passives_slow | +401 | -101 | +100 | +84 | 210.2 |

1292 CPU-seconds (21.5 CPU-minutes) over the six corners; `make headroom` took 11.0 minutes.

Which hold:
- (1) holds at every corner; at slow by 3 mV (V_sd 0.203 V; the pass device's own V_sd - vdss is
  73 mV there). vreg at slow is 0.877 V on the settled macro, between the block runs' 0.871 V (3.5 mA
  ideal load) and 0.879 V (1.0 mA): the pass device carries 1.3-1.4 mA at the settled state.
- (2) holds at slow only (main tail +30 mV, boost +123 mV). It fails at fast, ss_hot, ff_cold_low,
  ss_passives_fast (at lo) and ff_passives_slow, always on the main tail: at fast, ss_hot and
  ff_passives_slow its V_ds at the troughs lies below vdss itself (by 82, 23 and 51 mV: out of
  saturation), at ff_cold_low and ss_passives_fast it is saturated with 23 and 40 mV to spare, under
  the 50 mV. The boost tail holds everywhere but at fast, lo (-9 mV; saturated by 41 mV).
  doc/failures.md, headroom on the settled macro.
- (3) holds at every corner at lo and hi1; the tightest are slow (+15 mV) and ss_passives_fast
  (+26 mV) at hi1. A_side is 0.30-0.36 V at the top codes, more than the loop's target per side
  (~0.22-0.25 V), because the open end's 2f common mode deepens each side's trough: at slow, hi the
  sides rise 0.21-0.22 V above their mean and fall 0.36 V below it, the common mode spanning
  0.79-0.96 V. The block-run table above took 0.25 V. At hi1 bit 0's switch node follows the trough
  by ~20 mV (V_gs 0.541 V against vreg - A_side = 0.521 V at slow).
- (4) fails at slow (-17 mV) and ss_hot (-64 mV): the amplitude loop's error-amplifier tails xta and
  xtb (3.2u/0.5u, ~16 uA) at V_sd 0.19 V (slow) and 0.20 V (ss_hot) against vdss 0.205 and
  0.267 V; holds at the other four corners (+14 to +84 mV). The other devices keep at least: XMP
  +70 mV, XPD +51, XMTL +126, XPVC +43 (each at ss_hot), XPV +52 (slow). doc/failures.md.
