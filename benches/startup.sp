vastapline startup: small-signal loop gain of core and tank, fundamental and second mode
* The macro's blocks as in circuits/vastapline.spice, with 0 V probes between the core's drains and
* the line's open end, all enabled and biased (bias from the kit-PMOS reference, tank regulator on).
* A differential AC current drives the open end; then
*   Y_tot  = I / (v(op) - v(on))              (everything at the open end)
*   Y_core = (i(probe p) - i(probe n)) / 2 / (v(op) - v(on))
*   Y_rest = Y_tot - Y_core                   (line, banks, buffer, wiring)
* and at each parallel resonance (a rising zero of Im Y_tot) the loop gain is -Re(Y_core)/Re(Y_rest).
* loop_gain: fundamental, all coarse and fine capacitors on (the locked row startup_margin).
* mode2_loop_gain: the larger of the second-mode (~3f) gains with all capacitors on and all off
* (the second mode is weakest-damped at the top codes, where the banks' loss is gone).
* The second mode against the carrier's third harmonic (architecture, Revision 2), at coarse 0 and
* 127 with fine 0 and 63 (four runs): f2/(3 f1), and |Z(3 f1)|/|Z(f1)| with Z = 1/Y_rest, the
* impedance that the core drives, f1 being the small-signal fundamental of that run:
*   f2_over_3f1_min, z3_ratio_max   the smallest and the largest over the four (printed with each)
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc

Vdd vdd 0 {vdd}
Vrs vrsup 0 {vdd}
Xref iref vrsup iref_src
Ven ens 0 {vdd}
Ren ens en 200
Xien enb en vdd 0 sg13g2_inv_1
Vcv cvs 0 {vdd}
Rcv cvs cv 200
Vfv fvs 0 0
Rfv fvs fv 200

Xbias iref en nb_core nb_buf nb_det vref vdd 0 bias
Xtreg vdd vreg vref en enb 0 treg
Xline op on tp tn vreg line
Vmp op opc 0
Vmn on onc 0
Xcore opc onc nb_core nb_amp en enb 0 core
Xalc op on nb_amp nb_det en enb vdd 0 alc
Cwamp nb_amp 0 15f
Xcbank op on cv cv cv cv cv cv cv vreg 0 cbank
Xfbank tp tn fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv 0 fbank
Xbuf op on outp outn nb_buf en enb vdd 0 buf
Xload outp outn vdd 0 divload
Cwop op 0 10f
Cwon on 0 10f
Cwtp tp 0 5f
Cwtn tn 0 5f
Idrv on op dc 0 ac 1

.control
set num_threads=1
op
print v(vreg) v(xcore.tail) i(vmp)
* the supply's value for the alter lines below (a control block does not evaluate {vdd})
let vsup = v(vdd)
set vsup = $&vsup
set f2rmin = 1e9
set z3rmax = -1
* four states: coarse lines (cv high = bits on) and fine lines (fv low = units on)
* 1: coarse 0 fine 0 (all on); 2: coarse 0 fine 63; 3: coarse 127 fine 0; 4: coarse 127 fine 63 (all off)
foreach st 1 2 3 4
  if $st = 1
    alter Vcv dc = $vsup
    alter Vfv dc = 0
  end
  if $st = 2
    alter Vfv dc = $vsup
  end
  if $st = 3
    alter Vcv dc = 0
    alter Vfv dc = 0
  end
  if $st = 4
    alter Vfv dc = $vsup
  end
  ac lin 4301 2e9 45e9
  let vd = v(op) - v(on)
  let yt = 1 / vd
  let yc = (i(vmp) - i(vmn)) / 2 / vd
  let lg = -real(yc) / real(yt - yc)
  let imt = imag(yt)
  let zr = mag(1 / (yt - yc))
  meas ac f0_s when imt=0 rise=1
  meas ac lg_s find lg at=f0_s
  meas ac f2_s when imt=0 rise=2
  meas ac lg2_s find lg at=f2_s
  let f3_s = 3 * f0_s
  meas ac z1_s find zr at=f0_s
  meas ac z3_s find zr at=f3_s
  let f2r = f2_s / f3_s
  let z3r = z3_s / z1_s
  echo "state $st: f1 $&f0_s Hz, loop gain $&lg_s, f2 $&f2_s Hz, mode-2 loop gain $&lg2_s, f2/(3 f1) $&f2r, |Z(3 f1)|/|Z(f1)| $&z3r"
  if f2r < $f2rmin
    set f2rmin = $&f2r
  end
  if z3r > $z3rmax
    set z3rmax = $&z3r
  end
  if $st = 1
    set lgon = $&lg_s
    set f0on = $&f0_s
    set lg2on = $&lg2_s
    set f2on = $&f2_s
  end
  if $st = 4
    set lgoff = $&lg_s
    set lg2off = $&lg2_s
    set f2off = $&f2_s
  end
end
let m2on = $lg2on
let m2off = $lg2off
let mode2 = m2on
if m2off > m2on
  let mode2 = m2off
end
let f0g = $f0on / 1e9
echo "loop_gain = $lgon"
echo "mode2_loop_gain = $&mode2"
echo "f0_allon_ghz = $&f0g"
echo "loop_gain_alloff = $lgoff"
echo "mode2_allon = $lg2on"
echo "mode2_alloff = $lg2off"
echo "f2_allon_hz = $f2on"
echo "f2_alloff_hz = $f2off"
echo "f2_over_3f1_min = $f2rmin"
echo "z3_ratio_max = $z3rmax"
rusage all
.endc
.end
