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
Xcore opc onc nb_core en enb 0 core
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
ac lin 4301 2e9 45e9
let vd = v(op) - v(on)
let yt = 1 / vd
let yc = (i(vmp) - i(vmn)) / 2 / vd
let lg = -real(yc) / real(yt - yc)
let imt = imag(yt)
meas ac f0_on when imt=0 rise=1
meas ac lg_on find lg at=f0_on
meas ac f2_on when imt=0 rise=2
meas ac lg2_on find lg at=f2_on
* keep the first run's figures in variables: the next analysis opens a new plot
set lgon = $&lg_on
set f0on = $&f0_on
set lg2on = $&lg2_on
set f2on = $&f2_on
* all capacitors off: coarse lines low, fine lines high
alter Vcv dc = 0
alter Vfv dc = {vdd}
ac lin 4301 2e9 45e9
let vd = v(op) - v(on)
let yt = 1 / vd
let yc = (i(vmp) - i(vmn)) / 2 / vd
let lg = -real(yc) / real(yt - yc)
let imt = imag(yt)
meas ac f0_off when imt=0 rise=1
meas ac lg_off find lg at=f0_off
meas ac f2_off when imt=0 rise=2
meas ac lg2_off find lg at=f2_off
let m2on = $lg2on
let mode2 = m2on
if lg2_off > m2on
  let mode2 = lg2_off
end
let f0g = $f0on / 1e9
echo "loop_gain = $lgon"
echo "mode2_loop_gain = $&mode2"
echo "f0_allon_ghz = $&f0g"
echo "loop_gain_alloff = $&lg_off"
echo "mode2_allon = $lg2on"
echo "mode2_alloff = $&lg2_off"
echo "f2_allon_hz = $f2on"
echo "f2_alloff_hz = $&f2_off"
rusage all
.endc
.end
