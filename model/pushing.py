"""The model's supply pushing, term by term (architecture, Revision 2):

    pushing = S_reg x dvreg/dvdd + S_amp + S_direct,      dvreg/dvdd = k x a_ref + a_reg

Every term comes from block runs at the corner (model/dco.py's runs, moved one thing at a time, and
one DC run of treg with its reference on separate supplies), and every frequency from the model's
table recomputed on them:

S_reg     df/dvreg at the loop's amplitude: the copies' DC vregc moved by +-VREG_STEP (core, buffer,
          sensor and both banks), the code lines at their logic levels and every supply held.
a_reg     dvreg/dvdd of treg's own supply, with its reference current and every other supply held.
a_ref     dV_R/dvdd: the reference voltage that treg forms (V_R = I_r R1, its node vr) per volt of
          the bias block's and the bench reference's supplies together, treg's supply held.
k         dvreg/dV_R: treg's gain from its reference to vreg (a current stepped into vr).
S_amp     df/dA x dA_loop/dvdd: the model's frequency per volt of the loop's amplitude (the large-
          signal runs at A_loop +- AMP_STEP) times the amplitude that the loop's sensor holds per
          volt of supply, dA_loop/dvdd = dA/dvdd at a fixed vregc + dA/dvregc x dvreg/dvdd.
S_direct  the supplies' own paths at a fixed vregc and amplitude, S_blocks + S_lines:
          S_blocks  every supply of the runs stepped by +-VDD_STEP (the buffer and the divider's
                    load, the loop's sensor on the tank, the bias lines into the core and the
                    buffer, the enables, treg and the reference), vregc held at the corner's vreg;
          S_lines   the code lines' high level stepped by +-VDD_STEP (the coarse bank's drivers
                    and the fine units' switch nodes), every supply held.

Each derivative is a central difference, (x(+step) - x(-step)) / (2 step).

Left out (no block run gives them here): the detector (it sits on the buffer's outputs, not on the
tank); the kit buffers that drive the code lines in the macro (their output resistance; the block
runs hold each line at an ideal level); the amplitude loop's integrator (its offset against the
supply: A_loop is taken at the sensor's zero); the core's current through the loop other than at the
describing functions' balance; anything dynamic (the supply step's edge, treg's rejection above DC);
mismatch (the terms are at the corner's nominal devices).
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import dco
from model.dco import ROOT, SimulationError, Supplies

VDD_STEP = 0.025      # V, each supply term's step (Revision 2: block runs at vdd +- 25 mV)
VREG_STEP = 0.010     # V, the copies' DC for S_reg
AMP_STEP = 0.020      # V, the loop's amplitude (differential peak, ~0.42 V) for df/dA
IREF_STEP = 1e-6      # A, into treg's reference node vr for k (~4.4 mV of V_R)


def pushing(s_reg, k, a_ref, a_reg, s_amp, s_direct):
    """Revision 2's equation: S_reg x (k x a_ref + a_reg) + S_amp + S_direct (MHz/V or Hz/V, as
    the S terms are given; k, a_ref and a_reg in V/V). Works on numbers and on tables alike."""
    return s_reg * (k * a_ref + a_reg) + s_amp + s_direct


def slope(x_minus, x_plus, step):
    """Central difference (x_plus - x_minus) / (2 step), for numbers or tables; raises on a
    non-finite value or a non-positive step."""
    if not step > 0:
        raise ValueError(f"the step must be positive, not {step!r}")
    lo = np.asarray(x_minus, dtype=float)
    hi = np.asarray(x_plus, dtype=float)
    if lo.shape != hi.shape:
        raise ValueError(f"the two runs differ in shape ({lo.shape} vs {hi.shape})")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
        raise ValueError("a run gave a non-finite value")
    out = (hi - lo) / (2 * step)
    return float(out) if out.ndim == 0 else out


# ---- treg with its reference on separate supplies (DC runs) ----

SUPPLY_FIGURES = ("vreg_op", "vr_op", "dvreg_dvdt", "dvreg_dvdb", "dvreg_dvrs", "dvr_dvdb", "dvr_dvrs",
                  "dvreg_dvr", "dvreg_dvdd")


def supply_deck(header, netlist, vdd):
    """DC block runs of treg, the bias block and the bench's reference, each on its own supply (Vdt,
    Vdb, Vrs), treg loaded as in the model's runs (one core copy at I_MACRO, fed from vreg, its gate
    line held at the bias block's operating point so that the core's current does not follow the
    bias block's supply). Each supply is stepped by +-VDD_STEP with the others held; then all three
    together (the sum that the split must give); then a current of +-IREF_STEP into treg's node vr."""
    lo, hi = vdd - VDD_STEP, vdd + VDD_STEP
    span = 2 * VDD_STEP
    lines = [
        "vastapline block runs for the model's pushing: treg, the bias block and the bench's reference on their own supplies",
        f".include {header}", f".include {netlist}", f".include {ROOT}/benches/iref_src.inc",
        "* held: the core copy's boost source and the enables", f"Vdd vdd 0 {vdd}",
        f"Vdt vddt 0 {vdd}", f"Vdb vddb 0 {vdd}", f"Vrs vrsup 0 {vdd}",
        "Xref iref vrsup iref_src", f"Ven en 0 {vdd}", "Venb enb 0 0",
        "Xbias iref en nb_core nb_buf nb_det vref vddb 0 bias",
        "Xtreg vddt vreg vref en enb 0 treg",
        "* treg's load: one core copy at I_MACRO, as in the model's runs; its gate line nbch is set to",
        "* nb_core's operating point after the first op and then held",
        *dco._boost("m", dco.I_MACRO), "Lmp vreg mp 1u", "Lmn vreg mn 1u", "Xcm mp mn nbch nbam en enb 0 core",
        "Vnch nbch 0 0",
        "* treg's reference node vr (V_R = I_r R1): a current stepped into it gives k = dvreg/dV_R",
        "Ikr 0 xtreg.vr dc 0",
        ".control", "set num_threads=1",
        "op", "let vnc = v(nb_core)", "set vnc_ = $&vnc", "alter vnch dc = $vnc_",
        "op", 'echo "vreg_op = $&v(vreg)"', 'echo "vr_op = $&v(xtreg.vr)"',
    ]
    for src, tag in (("Vdt", "dvdt"), ("Vdb", "dvdb"), ("Vrs", "dvrs")):
        lines += [f"dc {src} {lo:.6f} {hi:.6f} {VDD_STEP:.6f}",
                  f"let a = (v(vreg)[2] - v(vreg)[0]) / {span}", f'echo "dvreg_{tag} = $&a"',
                  f"let b = (v(xtreg.vr)[2] - v(xtreg.vr)[0]) / {span}", f'echo "dvr_{tag} = $&b"']
    lines += [f"alter vdt dc = {lo:.6f}", f"alter vdb dc = {lo:.6f}", f"alter vrs dc = {lo:.6f}", "op",
              "let vlo = v(vreg)", "set vlo_ = $&vlo",
              f"alter vdt dc = {hi:.6f}", f"alter vdb dc = {hi:.6f}", f"alter vrs dc = {hi:.6f}", "op",
              f"let a = (v(vreg) - $vlo_) / {span}", 'echo "dvreg_dvdd = $&a"',
              f"alter vdt dc = {vdd}", f"alter vdb dc = {vdd}", f"alter vrs dc = {vdd}",
              f"dc Ikr {-IREF_STEP:.3e} {IREF_STEP:.3e} {IREF_STEP:.3e}",
              "let a = (v(vreg)[2] - v(vreg)[0]) / (v(xtreg.vr)[2] - v(xtreg.vr)[0])", 'echo "dvreg_dvr = $&a"',
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_supply_log(text):
    """The supply run's figures: each of SUPPLY_FIGURES printed exactly once as 'name = number'."""
    out = {}
    for name in SUPPLY_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise SimulationError(f"the supply run printed {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise SimulationError(f"the supply run printed {name} = {found[0]!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"the supply run printed {name} = {found[0]}")
        out[name] = value
    return out


@dataclass(frozen=True)
class RegulatorTerms:
    """dvreg/dvdd split as Revision 2 writes it, from the supply run (V/V)."""
    a_reg: float        # treg's own supply
    a_ref: float        # dV_R/dvdd, the bias block's and the bench reference's supplies
    k: float            # dvreg/dV_R
    a_bias: float       # dvreg/dvdd of the bias block's supply alone (for the record)
    a_iref: float       # dvreg/dvdd of the bench reference's supply alone (for the record)
    measured: float     # dvreg/dvdd with all three supplies stepped together

    @property
    def dvreg_dvdd(self):
        """k x a_ref + a_reg."""
        return self.k * self.a_ref + self.a_reg

    @property
    def residual(self):
        """What the split leaves out: the measured sum less k x a_ref + a_reg (the reference
        current's other paths into treg, such as its amplifier's tail copy, and the cross terms)."""
        return self.measured - self.dvreg_dvdd


def regulator_terms(figures):
    """RegulatorTerms from parse_supply_log's figures."""
    return RegulatorTerms(a_reg=figures["dvreg_dvdt"], a_ref=figures["dvr_dvdb"] + figures["dvr_dvrs"],
                          k=figures["dvreg_dvr"], a_bias=figures["dvreg_dvdb"], a_iref=figures["dvreg_dvrs"],
                          measured=figures["dvreg_dvdd"])


def run_supply(folder, header, netlist, vdd):
    """Runs the supply deck in folder and returns its RegulatorTerms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "supply.sp").write_text(supply_deck(header, netlist, vdd))
    return regulator_terms(parse_supply_log(dco.run_ngspice(folder, "supply")))


# ---- the model's tables on moved block runs ----

@dataclass
class PushingTerms:
    """The terms at every code (tables [coarse, fine] in Hz/V; da_dvdd in V/V) and the regulator's."""
    s_reg: np.ndarray
    s_blocks: np.ndarray
    s_lines: np.ndarray
    df_da: np.ndarray          # Hz per volt of the loop's amplitude
    da_dvdd_fixed: float       # dA_loop/dvdd at a fixed vregc
    da_dvreg: float            # dA_loop/dvregc
    reg: RegulatorTerms

    @property
    def da_dvdd(self):
        """dA_loop/dvdd: its own supply paths and its tank's DC through dvreg/dvdd."""
        return self.da_dvdd_fixed + self.da_dvreg * self.reg.dvreg_dvdd

    @property
    def s_amp(self):
        return self.df_da * self.da_dvdd

    @property
    def s_direct(self):
        return self.s_blocks + self.s_lines

    def total(self):
        """The model's pushing at every code (Hz/V)."""
        r = self.reg
        return pushing(self.s_reg, r.k, r.a_ref, r.a_reg, self.s_amp, self.s_direct)


def simulate(folder, header, netlist, vdd, temp_c, base):
    """Every run of the terms, each in a folder of its own under folder, around the corner's own
    block runs `base` (a dco.Blocks from Blocks.simulate at the same corner, with its vreg)."""
    folder = Path(folder)
    a0, vreg0 = base.a_loop, base.vreg

    def table(name, supplies=dco.NOMINAL, amplitude=a0):
        blocks = dco.Blocks.simulate(folder / name, header, netlist, vdd, temp_c, supplies, amplitude)
        return blocks.table()

    def loop_amplitude(name, supplies):
        return dco.loop_amplitude(dco.run_sensor(folder / name, header, netlist, vdd + supplies.vdd_step, supplies))

    s_reg = slope(table("vreg_m", Supplies(vreg_step=-VREG_STEP)), table("vreg_p", Supplies(vreg_step=VREG_STEP)),
                  VREG_STEP)
    s_blocks = slope(table("vdd_m", Supplies(vdd_step=-VDD_STEP, vreg_hold=vreg0)),
                     table("vdd_p", Supplies(vdd_step=VDD_STEP, vreg_hold=vreg0)), VDD_STEP)
    s_lines = slope(table("lines_m", Supplies(line_step=-VDD_STEP)), table("lines_p", Supplies(line_step=VDD_STEP)),
                    VDD_STEP)
    df_da = slope(table("amp_m", amplitude=a0 - AMP_STEP), table("amp_p", amplitude=a0 + AMP_STEP), AMP_STEP)
    da_dvdd_fixed = slope(loop_amplitude("sense_vdd_m", Supplies(vdd_step=-VDD_STEP, vreg_hold=vreg0)),
                          loop_amplitude("sense_vdd_p", Supplies(vdd_step=VDD_STEP, vreg_hold=vreg0)), VDD_STEP)
    da_dvreg = slope(loop_amplitude("sense_vreg_m", Supplies(vreg_step=-VREG_STEP)),
                     loop_amplitude("sense_vreg_p", Supplies(vreg_step=VREG_STEP)), VREG_STEP)
    reg = run_supply(folder / "supply", header, netlist, vdd)
    return PushingTerms(s_reg, s_blocks, s_lines, df_da, da_dvdd_fixed, da_dvreg, reg)


def code_end_rows(terms, codes):
    """Rows (term, unit, value at each code of codes, how it is formed) of the pushing terms, for
    the table bench's pushing.csv and its printed figures."""
    def at(table):
        return [float(table[c]) / 1e6 for c in codes]

    r = terms.reg
    total = terms.total()
    return [
        ("s_reg", "MHz/V", at(terms.s_reg), "df/dvreg at the loop's amplitude: vregc +-10 mV"),
        ("k", "V/V", [r.k] * len(codes), "dvreg/dV_R: a current of +-1 uA into treg's node vr"),
        ("a_ref", "V/V", [r.a_ref] * len(codes), "dV_R/dvdd: the bias block's and the bench reference's supplies +-25 mV"),
        ("a_reg", "V/V", [r.a_reg] * len(codes), "dvreg/dvdd: treg's own supply +-25 mV"),
        ("dvreg_dvdd", "V/V", [r.dvreg_dvdd] * len(codes), "k x a_ref + a_reg"),
        ("dvreg_dvdd_measured", "V/V", [r.measured] * len(codes), "the three supplies together +-25 mV (the split's check)"),
        ("a_bias", "V/V", [r.a_bias] * len(codes), "dvreg/dvdd: the bias block's supply alone"),
        ("a_iref", "V/V", [r.a_iref] * len(codes), "dvreg/dvdd: the bench reference's supply alone"),
        ("s_reg_term", "MHz/V", at(terms.s_reg * r.dvreg_dvdd), "S_reg x (k x a_ref + a_reg)"),
        ("df_da", "MHz/V", at(terms.df_da), "df/dA_loop: the loop's amplitude +-20 mV"),
        ("da_dvdd", "V/V", [terms.da_dvdd] * len(codes), "dA_loop/dvdd (sensor's supplies +-25 mV, vregc +-10 mV)"),
        ("s_amp", "MHz/V", at(terms.s_amp), "df/dA x dA_loop/dvdd"),
        ("s_blocks", "MHz/V", at(terms.s_blocks), "every supply +-25 mV, vregc and the amplitude held"),
        ("s_lines", "MHz/V", at(terms.s_lines), "the code lines' high level +-25 mV"),
        ("s_direct", "MHz/V", at(terms.s_direct), "S_blocks + S_lines"),
        ("pushing", "MHz/V", at(total), "S_reg x (k x a_ref + a_reg) + S_amp + S_direct"),
    ]
