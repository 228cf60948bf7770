vastapline treg: loop gain and phase margin of the tank regulator with its real load
* The blocks of circuits/vastapline.spice around treg: bias from the kit-PMOS reference
* (benches/iref_src.inc), the line with its short end on vreg, the core enabled and biased from
* nb_core, the coarse bank (drivers on vreg, all bits on), the fine bank at the tap, the buffer with
* the divider's input load, and the top's wire loads. treg has its own supply source (Vdt, same
* voltage as vdd) so that its supply rejection and dropout are its own.
*
* Loop gain. treg's loop closes inside the block (vreg drives the amplifier's input gate directly),
* so no series probe can be placed in it from a bench. The reference enters the same differential
* pair as the feedback, and the feedback factor is 1, so the closed-loop transfer from vref to vreg is
* H = T / (1 + T) with T the loop's return ratio, loaded by everything on vreg here; the bench injects
* an AC voltage in series with vref (Vinj, between the bias block's output and treg's input gate,
* 0 V at DC) and takes T = H / (1 - H), H = v(vreg) / v(treg's vref pin). A private run of a copy of
* treg with the amplifier's input gate brought out (true series voltage injection at that gate, a
* 3-3.5 mA ideal load with 20 pF) gave phase margins within 1.3 deg of this method: this one 0.6-1.0
* deg lower at tt, slow and fast, 1.3 deg higher at ff, -40 C, 1.32 V (45.3 against 46.5).
*
* Figures
*   phase_margin_deg       180 + phase(T) at |T| = 1, core enabled (the locked row)
*   phase_margin_idle_deg  the same with the core disabled (treg's own 20 uA minimum load, banks, leakage)
*   ugf_mhz                unity-gain frequency of T, core enabled
*   loop_gain_db           |T| at 1 kHz, core enabled
*   dc_rejection_db        -20 log10 |v(vreg) / v(treg supply)| at 10 Hz (AC on Vdt only)
*   vreg_v, vref_v         operating point, core enabled
*   dropout_mv             Vdt - vreg where, sweeping treg's supply down from the corner's vdd,
*                          vreg first falls 1% below its value at the corner's vdd
*   headroom_mv            vdd - vreg at the corner (how far the corner sits from that edge)
* Analyses: operating point, AC, DC sweep; no transient, so no integration method is chosen.
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc

Vdd vdd 0 {vdd}
Vdt vddt 0 dc {vdd} ac 0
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

Xbias iref en nb_core nb_buf nb_det vrefb vdd 0 bias
Vinj vrefb vref dc 0 ac 0
Xtreg vddt vreg vref en enb 0 treg
Xline op on tp tn vreg line
Xcore op on nb_core core_en core_enb 0 core
Xcbank op on cv cv cv cv cv cv cv vreg 0 cbank
Xfbank tp tn fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv fv 0 fbank
Xbuf op on outp outn nb_buf en enb vdd 0 buf
Xload outp outn vdd 0 divload
Cwop op 0 10f
Cwon on 0 10f
Cwtp tp 0 5f
Cwtn tn 0 5f

.control
set num_threads=1
save vreg vref vrefb vddt vdd
* ---- core enabled ----
op
let vregop = v(vreg)
let vrefop = v(vref)
let vsup = v(vdd)
let vlo = v(vdd) - 0.35
let hroom = (v(vdd) - v(vreg)) * 1000
* figures are kept in variables: each analysis opens a new plot
set vreg_s = $&vregop
set vref_s = $&vrefop
set hroom_s = $&hroom
set vsup_s = $&vsup
set vlo_s = $&vlo
alter Vinj acmag = 1
ac dec 40 1e3 1e9
let h = v(vreg) / v(vref)
let tl = h / (1 - h)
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
* ---- supply rejection, core enabled ----
alter Vinj acmag = 0
alter Vdt acmag = 1
ac dec 10 10 1e9
let rj = -db(v(vreg) / v(vddt))
meas ac rej_dc find rj at=10
set rej_s = $&rej_dc
alter Vdt acmag = 0
* ---- dropout: treg's supply swept down to 0.35 V below the corner's ----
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
alter Vinj acmag = 1
ac dec 40 1e3 1e9
let hi = v(vreg) / v(vref)
let ti = hi / (1 - hi)
let tidb = db(ti)
let tiph = 180 / pi * cph(ti)
meas ac ugf_idle when tidb=0 fall=1
meas ac ph_idle find tiph at=ugf_idle
let pm_idle = ph_idle + 180
echo "phase_margin_deg = $pm_s"
echo "phase_margin_idle_deg = $&pm_idle"
echo "ugf_mhz = $ugf_s"
echo "loop_gain_db = $t0_s"
echo "dc_rejection_db = $rej_s"
echo "vreg_v = $vreg_s"
echo "vref_v = $vref_s"
echo "dropout_mv = $drop_s"
echo "headroom_mv = $hroom_s"
rusage all
.endc
.end
