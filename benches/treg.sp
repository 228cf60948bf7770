vastapline treg: return ratio, supply terms and dropout of the tank regulator with its real load
* The blocks of circuits/vastapline.spice around treg: bias from the cascoded kit-PMOS reference
* (benches/iref_src.inc), the line with its short end on vreg, the core enabled and biased from
* nb_core, the coarse bank (drivers on vreg, all bits on), the fine bank at the tap, the buffer with
* the divider's input load, and the top's wire loads, plus the estimated wire of the reference
* current line (vref, 2.8 mm from the bias block at the open end to treg at the short end, 0.35 pF)
* and 15 fF on each gate line. Four supplies at the corner's voltage, so that each term is its own:
* Vdd (core, buffer, banks' lines, inverters), Vdt (treg), Vdb (bias), Vrs (the bench's reference).
*
* Return ratio. treg's loop passes through its level-shift node fb (vreg less the replica's V_gs)
* into the gate of its amplifier's input device. benches/treg.py runs this deck with a probed copy
* of treg, treg_probe, in which that gate sits on fbg, joined to fb by a 0 V source VLP (the loop's
* test point; the product's treg has no such source). Middlebrook's method with both injections there:
*   T_v = -v(fb) / v(fbg)                 with VLP at 1 V AC (voltage injection)
*   T_i = i(VLP) / (1 - i(VLP))           with 1 A AC into fbg (current injection, bench source Iinj)
*   T   = (T_v T_i - 1) / (T_v + T_i + 2) the true return ratio, every load on every node included.
* The gate is a high impedance, so T is within ~2 deg of T_v (private run, tt, 3.5 mA ideal load).
*
* Figures
*   phase_margin_deg       180 + phase(T) at |T| = 1, core enabled (the locked row)
*   phase_margin_idle_deg  the same with the core disabled (the replica's ~22 uA, banks and leakage)
*   ugf_mhz                unity-gain frequency of T, core enabled
*   loop_gain_db           |T| at 1 kHz, core enabled
*   vreg_v                 operating point, core enabled
*   headroom_mv            vdd - vreg at the corner, core enabled
*   dropout_mv             Vdt - vreg where, sweeping treg's supply down from the corner's vdd
*                          (to 10 mV above vreg), vreg first falls 1% below its value at the
*                          corner's vdd
*   a_reg_vv               dvreg/dVdt, treg's own supply term: Vdt at the corner's vdd +- 25 mV, the
*                          other supplies held (operating points, core enabled)
*   a_bias_vv              dvreg/dVdb, the bias block's supply term, the same way
*   a_iref_vv              dvreg/dVrs, the bench reference's supply term, the same way
* Analyses: operating points, AC, DC sweeps; no transient, so no integration method is chosen.
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc

Vdd vdd 0 {vdd}
Vdt vddt 0 {vdd}
Vdb vddb 0 {vdd}
Vrs vrsup 0 {vdd}
Xref iref vrsup iref_src
* enables through 200 ohm, complements from kit inverters as in the top
Ven ens 0 {vdd}
Ren ens en 200
Xien enb en vdd 0 sg13g2_inv_1
Vce ces 0 {vdd}
Rce ces core_en 200
Xice core_enb core_en vdd 0 sg13g2_inv_1
* all coarse bits on (c high), all fine units on (f low)
Vcv cvs 0 {vdd}
Rcv cvs cv 200
Vfv fvs 0 0
Rfv fvs fv 200

Xbias iref en nb_core nb_buf nb_det vref vddb 0 bias
Xtreg vddt vreg vref en enb 0 treg_probe
Iinj 0 xtreg.fbg dc 0 ac 0
Xline op on tp tn vreg line
Xcore op on nb_core nb_amp core_en core_enb 0 core
Xalc op on nb_amp nb_det core_en core_enb vdd 0 alc
Cwamp nb_amp 0 15f
Xcbank op on cv cv cv cv cv cv cv vreg 0 cbank
Xfbank tp tn fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv 0 fbank
Xbuf op on outp outn nb_buf en enb vdd 0 buf
Xload outp outn vdd 0 divload
Cwop op 0 10f
Cwon on 0 10f
Cwtp tp 0 5f
Cwtn tn 0 5f
Cwref vref 0 0.35p
Cwnc nb_core 0 15f
Cwnb nb_buf 0 15f
Cwnd nb_det 0 15f

.control
set num_threads=1
save vreg vref vddt vdd xtreg.fb xtreg.fbg v.xtreg.vlp#branch
* ---- core enabled: operating point ----
op
let vregop = v(vreg)
let vsup = v(vdd)
let vlo = v(vreg) + 0.01
let vm = v(vdd) - 0.025
let vp = v(vdd) + 0.025
let hroom = (v(vdd) - v(vreg)) * 1000
* figures are kept in variables: each analysis opens a new plot
set vreg_s = $&vregop
set hroom_s = $&hroom
set vsup_s = $&vsup
set vlo_s = $&vlo
set vm_s = $&vm
set vp_s = $&vp
* ---- return ratio, core enabled ----
alter @v.xtreg.vlp[acmag] = 1
ac dec 40 1e3 1e9
let tv = -v(xtreg.fb) / v(xtreg.fbg)
set ptv = $curplot
alter @v.xtreg.vlp[acmag] = 0
alter Iinj acmag = 1
ac dec 40 1e3 1e9
alter Iinj acmag = 0
let ti = i(v.xtreg.vlp) / (1 - i(v.xtreg.vlp))
let tvi = {$ptv}.tv
let tl = (tvi * ti - 1) / (tvi + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf_on when tdb=0 fall=1
meas ac ph_on find tph at=ugf_on
meas ac t0_on find tdb at=1e3
let pm_on = ph_on + 180
let ugfm = ugf_on / 1e6
set pm_s = $&pm_on
set ugf_s = $&ugfm
set t0_s = $&t0_on
* ---- supply terms: each supply at vdd -+ 25 mV, the others held ----
dc Vdt $vm_s $vp_s 0.025
let areg = (v(vreg)[2] - v(vreg)[0]) / 0.05
set areg_s = $&areg
dc Vdb $vm_s $vp_s 0.025
let abias = (v(vreg)[2] - v(vreg)[0]) / 0.05
set abias_s = $&abias
dc Vrs $vm_s $vp_s 0.025
let airef = (v(vreg)[2] - v(vreg)[0]) / 0.05
set airef_s = $&airef
* ---- dropout: treg's supply swept down to 10 mV above vreg ----
dc Vdt $vlo_s $vsup_s 0.002
let vtop = v(vreg)[length(v(vreg)) - 1]
let vlim = 0.99 * vtop
meas dc vdt_do when v(vreg)=vlim cross=last
meas dc vreg_do find v(vreg) at=vdt_do
let dropmv = (vdt_do - vreg_do) * 1000
set drop_s = $&dropmv
* ---- core disabled (idle load) ----
alter Vce dc = 0
op
alter @v.xtreg.vlp[acmag] = 1
ac dec 40 1e3 1e9
let tvx = -v(xtreg.fb) / v(xtreg.fbg)
set ptvx = $curplot
alter @v.xtreg.vlp[acmag] = 0
alter Iinj acmag = 1
ac dec 40 1e3 1e9
alter Iinj acmag = 0
let tix = i(v.xtreg.vlp) / (1 - i(v.xtreg.vlp))
let tvxi = {$ptvx}.tvx
let tlx = (tvxi * tix - 1) / (tvxi + tix + 2)
let tidb = db(tlx)
let tiph = 180 / pi * cph(tlx)
meas ac ugf_idle when tidb=0 fall=1
meas ac ph_idle find tiph at=ugf_idle
let pm_idle = ph_idle + 180
echo "phase_margin_deg = $pm_s"
echo "phase_margin_idle_deg = $&pm_idle"
echo "ugf_mhz = $ugf_s"
echo "loop_gain_db = $t0_s"
echo "vreg_v = $vreg_s"
echo "headroom_mv = $hroom_s"
echo "dropout_mv = $drop_s"
echo "a_reg_vv = $areg_s"
echo "a_bias_vv = $abias_s"
echo "a_iref_vv = $airef_s"
rusage all
.endc
.end
