vastapline blk_core: small-signal loop gain of the core alone on a fixed load that stands for the tank
* The core as signoff hands it (the extracted layout in signoff/core.toml), enabled (core_en = vdd,
* core_enb = 0), its main tail mirror fed from the bias block's nb_core diode (NU: sg13_lv_nmos
* 4u/0.26u ng=2, 200 uA from an ideal source) and its boost device from the amplitude loop's 2-NU
* diode on nb_amp (sg13_lv_nmos 8u/0.26u ng=4) at 150 uA, the loop's full-boost current at slow, the
* least of the corners (120-240 uA): the start-up state, before the swing builds. Its drains sit at
* vreg = 0.80 V through the load's inductors (Revision 2's tank DC; 0.67-0.87 V over the corners). The load
* is the tank at its worst for start-up (fast corner, 85 C, every coarse capacitor on): 450 ohm
* differential, the tank's parallel resistance that the macro's startup bench implies there (its
* loop_gain 2.24 at fast over this core's -Re(Y) of 5.0 mS at fast on its schematic), in parallel with
* 0.523 nH from each side to vreg and 180 fF across, which resonate with the core's own ~100 fF near
* 9.3 GHz. The load is the same at every corner, so the row measures the core alone.
* The plan's estimate of that resistance was 350 ohm (design review R4); loop_gain_350 is the loop
* gain that the same core would have there (-Re(Y_core) x 350 ohm), printed for the plan, not judged.
* 0 V probes sit between the load and the core's drains. A differential AC current of 1 A drives
* the load; then
*   Y_tot  = I / (v(op) - v(on))
*   Y_core = (i(Vmp) - i(Vmn)) / 2 / (v(op) - v(on))
*   loop_gain = -Re(Y_core) / Re(Y_tot - Y_core) at the parallel resonance (Im Y_tot rising through 0)
* Figures: loop_gain, f0_ghz (that resonance), gneg_ms (-Re Y_core there, mS), core_cdiff_ff (the
* core's differential capacitance there, Im Y_core / 2 pi f0, fF), itail_ma (the tail's current at
* the operating point), loop_gain_350. The meas results (m_*) print too, under their own names.
* A failed meas leaves its figure at -1 (set in the AC plot before it), so the row fails.
Vdd vdd 0 {vdd}
Vreg vreg 0 0.80
Inb vdd nb 200u
XNU nb nb 0 0 sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
Inba vdd nba 150u
XNA nba nba 0 0 sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
Ven core_en 0 {vdd}
Venb core_enb 0 0
Lp op vreg 0.523n
Ln on vreg 0.523n
Rl op on 450
Cl op on 180f
Idrv on op dc 0 ac 1
Vmp op opc 0
Vmn on onc 0
Xdut opc onc nb nba core_en core_enb 0 core

.control
set num_threads=1
op
let it = (i(vmp) + i(vmn)) * 1e3
set itail = $&it
ac lin 2001 6e9 14e9
let vd = v(op) - v(on)
let yt = 1 / vd
let yc = (i(vmp) - i(vmn)) / 2 / vd
let lg = -real(yc) / real(yt - yc)
let gn = -real(yc) * 1e3
let cc = imag(yc) / (2 * pi * frequency) * 1e15
let imt = imag(yt)
let m_f0 = -1e9
let m_lg = -1
let m_gn = -1
let m_cc = -1
meas ac m_f0 when imt=0 rise=1
meas ac m_lg find lg at=m_f0
meas ac m_gn find gn at=m_f0
meas ac m_cc find cc at=m_f0
let f0g = m_f0 / 1e9
let lg350 = m_gn * 0.35
if m_gn < 0
  let lg350 = -1
end
let itail = $itail
echo "loop_gain = $&m_lg"
echo "f0_ghz = $&f0g"
echo "gneg_ms = $&m_gn"
echo "core_cdiff_ff = $&m_cc"
echo "itail_ma = $&itail"
echo "loop_gain_350 = $&lg350"
rusage all
.endc
.end
