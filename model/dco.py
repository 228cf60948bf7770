"""vastapline's frequency model: code -> frequency, from block runs and the line as netlisted.

At the open end the differential admittance is

    Y(f; C, F, I) = Y_line(f; Y_tap(f; F)) + Y_load(f) + Y_coarse(f; C) + Y_core(f; I)

Y_line is the shorted ladder seen from the open end with the fine bank's admittance across the tap
(model/ladder.py, ABCD matrices); Y_load is the buffer's input (loaded by the divider), the
amplitude loop's sensor and the open-end wiring; Y_coarse the coarse bank at code C, the sum of its
seven bits' admittances (each bit is a separate pair of devices on the tank, so the bank is exactly
the sum of its bits in small signal: one run with every bit off and one with each bit on); Y_core
the core with its boost tail carrying the current I that the amplitude loop sets.

Small signal: every admittance comes from an AC run of that block alone at the same corner (and
mismatch sample), fed at DC from the regulated vreg, over the carrier's band (8-13 GHz) and over
the band of its 3rd to 7th harmonics (24-92 GHz).

Large signal, at the carrier: the amplitude loop holds the tank's differential peak amplitude at
A_loop, where its sensor's output equals its target: a block run of the loop's sensor (the alc
block) driven by a sine of each amplitude of A_SENSE gives v(hs) - v(r0) against A, and A_loop is its
zero. The core (for each boost current I), the buffer, the loop's sensor and the coarse bank's eight
states are then driven by a differential sine of amplitude A_loop at F_DRIVE; the fundamental of
each one's current gives its describing function Y1, and its departure from the block's small-signal
admittance at F_DRIVE, Y1(A_loop) - Y(F_DRIVE), is added as a capacitance and a conductance flat
across the band.

Harmonics: the core also gives its n-th harmonic currents I_n(A, I). For a current source whose
harmonics flow into the impedance Z(n f) = 1/Y(n f) of everything at the open end, the reactive
powers of all harmonics balance (sum over n of n |I_n|^2 Im Z(n f) = 0 for a memoryless source;
checked against a transient of an LC tank with a tanh conductance, where the sum over n = 3..21 gave
-111.7 MHz for the simulated -114.0 MHz), so the carrier settles where

    Im Y(f) = B_h(f) = sum_{n = 3, 5, 7} n |I_n|^2 Im Z(n f) / A^2.

The open end's common mode at 2f: the copies are symmetric, so their even harmonics flow in the
common mode. A block run that drives a copy from ideal sources pins that mode at zero, while in the
macro the core's tail pulls the open end's common mode at 2f (some 25-65 mV over the codes at tt on
the extracted transistors), and that ripple moves every nonlinear copy's fundamental (the coarse
bank's and the core's capacitances, the sensor's output). The model takes it in three steps:

    V_cm(2f) = -(I_core + I_load + I_coarse) / (Y_cm,line(2f; Y_cm,tap(F)) + Y_cm,load + Y_cm,core + Y_cm,coarse)

where each I is the copy's common-mode current at 2f in its large-signal run (every copy at zero
common mode) and each Y_cm the copy's common-mode admittance from an AC run (both nodes driven
together, 12-28 GHz), Y_cm,line the line's common mode (model/ladder.py: both strips in parallel,
their caps to ground in shunt, the short end on vreg's decoupling as its ground) with the fine
bank's common-mode admittance at the tap (its two end codes, the units adding in between). The
copies then run again with the common mode V_ref of the mid code on both nodes; each copy's change
of Y1 over V_ref is its term per volt, dY1 = (Y1(V_ref) - Y1(0)) / V_ref x V_cm (first order in the
common mode at a fixed carrier phase), and the sensor's output moves by dS / V_ref x V_cm, which the
loop answers with an amplitude A = A_loop - Re(dS / V_ref x V_cm) / (dS/dA). The describing
functions are taken at that amplitude between the runs at A_loop and at A_STEP x A_loop.

The oscillation at a code: at the loop's amplitude, the boost current I at which Re Y vanishes at
that resonance (the loop's integrator leaves no static error). Where no I of I_GRID reaches it, the loop
would sit at its end stop: the model then stops with an error, since the design means the loop to
hold every code at every corner.

Codes: coarse C in 0..127 and fine F in 0..63, higher codes give higher frequencies.
Coarse line c[k] = NOT bit k of C (high = bit's capacitors on); fine line f[j] = (j < F).
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import numpy as np
from scipy.interpolate import CubicSpline

from model.ladder import Line, spice_number

ROOT = Path(__file__).resolve().parents[1]
N_COARSE, N_FINE = 128, 64
F_AC = np.linspace(8.0e9, 92.0e9, 337)          # one AC sweep, 0.25 GHz apart
F_FUND = F_AC[F_AC <= 14.0e9]                    # its points at the carrier
F_HARM = F_AC[F_AC >= 24.0e9]                    # and at the 3rd to 7th harmonics
HARMONICS = (3, 5, 7)
F_CM = np.linspace(12.0e9, 28.0e9, 65)          # the common mode's band: twice the carrier (6-14 GHz)
L_FEED = 1e-6                                    # DC feed of each copy from vreg, per side
F_DRIVE = 10.3e9                                 # frequency of the large-signal block runs
A_SENSE = np.linspace(0.2, 0.8, 7)              # V, differential peak: the loop sensor's run (A_loop ~0.42 at tt)
I_GRID = np.array([0.0, 30e-6, 60e-6, 100e-6, 150e-6, 210e-6, 280e-6])  # into the boost's diode
LS_STATES = 8                                    # coarse bank: all off, then bit k alone on
I_MACRO = 100e-6                                 # treg's own load: one core at this boost current
CM_REF_BOOST = 30e-6                             # the boost current of the common mode's reference run
A_STEP = 1.12                                    # the second large-signal amplitude, over A_loop
DIODE = "sg13_lv_nmos w=8u l=0.26u ng=4 ad=1.52p pd=9.52u as=2.12p ps=14.12u"  # the loop's 2-NU diode


class SimulationError(RuntimeError):
    """A block run failed or gave no usable result."""


@dataclass(frozen=True)
class Supplies:
    """Where the block runs' supplies and the copies' DC sit. The default is the model as the table
    and agree benches run it; the pushing terms (model/pushing.py) move one thing at a time.

    vdd_step   every supply of the runs (treg, bias, the bench's reference, buffer, divider load, the
               loop's sensor, the enables), V; the code lines stay at their levels
    line_step  the code lines' high level, V (the banks' runs), the supplies held
    vreg_step  vregc = vreg + vreg_step: the copies' DC (core, buffer, sensor, banks), V
    vreg_hold  vregc held at this value (V) instead of following treg's vreg
    """
    vdd_step: float = 0.0
    line_step: float = 0.0
    vreg_step: float = 0.0
    vreg_hold: Optional[float] = None

    def vregc_lines(self):
        """The deck lines that make vregc, the copies' DC feed."""
        if self.vreg_hold is not None:
            return [f"Vvc vregc 0 {self.vreg_hold:.9f}"]
        if self.vreg_step:
            return ["Evc vregc vsh vreg 0 1", f"Vsh vsh 0 {self.vreg_step:.6f}"]
        return ["Evc vregc 0 vreg 0 1"]

    def bank_vreg(self, vreg_op):
        """The banks' DC (their run has no treg): vreg_op from the load run, moved or held."""
        return self.vreg_hold if self.vreg_hold is not None else vreg_op + self.vreg_step


NOMINAL = Supplies()


def wire_caps(top_text):
    """Wiring estimates of the analog top: (open end, tap), each per side in farads; 0 where the
    top carries none (a drawn block's extraction holds its wiring)."""
    caps = dict((m[0].lower(), spice_number(m[1])) for m in re.findall(r"(?im)^(cw\w+)\s+\S+\s+\S+\s+(\S+)", top_text))
    return caps.get("cwop", 0.0), caps.get("cwtp", 0.0)


def coarse_lines(code):
    """Levels (0/1) of c[0..6] for coarse code C: c[k] = NOT bit k."""
    return [1 - ((code >> k) & 1) for k in range(7)]


def fine_lines(code):
    """Levels (0/1) of f[0..62] for fine code F: f[j] = (j < F)."""
    return [1 if j < code else 0 for j in range(N_FINE - 1)]


def coarse_state_lines(state):
    """c[0..6] of a coarse bank state: 0 = every bit off, k = bit k-1 alone on."""
    return [0] * 7 if state == 0 else [1 if k == state - 1 else 0 for k in range(7)]


def _bias_lines(title, header, netlist, vdd, supplies=NOMINAL):
    """Opening of a block-run deck: models, blocks, the bench's reference, bias and vreg from treg."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/iref_src.inc",
        f".include {ROOT}/benches/divload.inc",
        f"Vdd vdd 0 {vdd}",
        f"Vrs vrsup 0 {vdd}",
        "Xref iref vrsup iref_src",
        f"Ven en 0 {vdd}",
        "Venb enb 0 0",
        "Xbias iref en nb_core nb_buf nb_det vref vdd 0 bias",
        "Xtreg vdd vreg vref en enb 0 treg",
        "* treg carries what it carries in the macro: one core at a mid boost current (I_MACRO). The",
        "* copies below are fed from vregc, a copy of vreg's voltage that supplies their current: with",
        "* them on treg itself (seven cores) vreg sat 29 mV low at tt (0.746 V against 0.775 V).",
        *_boost("m", I_MACRO), "Lmp vreg mp 1u", "Lmn vreg mn 1u", "Xcm mp mn nb_core nbam en enb 0 core",
        *supplies.vregc_lines(),
    ]


def _boost(tag, current):
    """The loop's output stage as the block runs stand it in: a fixed current into the loop's 2-NU
    diode, whose gate line feeds a core copy's boost tail."""
    return [f"Ib{tag} vdd nba{tag} dc {current}", f"XD{tag} nba{tag} nba{tag} 0 0 {DIODE}"]


def _port(tag):
    """A copy's DC feed from vregc (vreg's voltage), 1 uH per side."""
    return [f"L{tag}p vregc {tag}p {L_FEED}", f"L{tag}n vregc {tag}n {L_FEED}"]


def _ac_lines(ports, out):
    """One AC sweep over F_AC and the admittance of each port into file `out`."""
    lines = [f"ac lin {F_AC.size} {F_AC[0]} {F_AC[-1]}"]
    names = []
    for p in ports:
        lines += [f"let y = 1/(v({p}p)-v({p}n))", f"let {p}_r = real(y)", f"let {p}_i = imag(y)"]
        names += [f"{p}_r", f"{p}_i"]
    return lines + [f"wrdata {out} " + " ".join(names)]


def _cm_sources(p):
    """A port's two common-mode sources (1 A into each node, off until the common-mode run)."""
    return [f"I{p}c 0 {p}p dc 0 ac 0", f"I{p}e 0 {p}n dc 0 ac 0"]


def _cm_ac_lines(ports, out):
    """One AC sweep over F_CM with every port's differential source off and its common-mode
    sources on, the common-mode admittance of each port (total current 2 A over the nodes' mean
    voltage) into file `out`, and the sources back as they were."""
    lines = [f"alter I{p} acmag = 0" for p in ports]
    lines += [f"alter I{p}{s} acmag = 1" for p in ports for s in "ce"]
    lines += [f"ac lin {F_CM.size} {F_CM[0]} {F_CM[-1]}"]
    names = []
    for p in ports:
        lines += [f"let y = 4/(v({p}p)+v({p}n))", f"let {p}_r = real(y)", f"let {p}_i = imag(y)"]
        names += [f"{p}_r", f"{p}_i"]
    lines += [f"wrdata {out} " + " ".join(names)]
    lines += [f"alter I{p}{s} acmag = 0" for p in ports for s in "ce"]
    return lines + [f"alter I{p} acmag = 1" for p in ports]


def load_deck(header, netlist, vdd, top_text, supplies=NOMINAL):
    """AC block run of the fixed open-end load (port ld: buffer loaded by the divider, the loop's
    sensor, wiring) and of a core copy for each boost current (ports k0..), on the real bias and
    vreg from treg; its operating point also gives vreg for the banks' run."""
    c_open, _ = wire_caps(top_text)
    lines = _bias_lines("vastapline block runs for the frequency model: load and core", header, netlist, vdd,
                        supplies)
    lines += ["* fixed open-end load: buffer (loaded by the divider), the loop's sensor, wiring", *_port("ld"),
              "Xbuf ldp ldn outp outn nb_buf en enb vdd 0 buf",
              f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload",
              "Xal ldp ldn nbadummy nb_det en enb vdd 0 alc",
              f"Cwldp ldp 0 {c_open}", f"Cwldn ldn 0 {c_open}", "Ild ldn ldp dc 0 ac 1", *_cm_sources("ld")]
    for k, cur in enumerate(I_GRID):
        lines += [f"* core copy {k}: boost current {cur}", *_port(f"k{k}"), *_boost(k, cur),
                  f"Xc{k} k{k}p k{k}n nb_core nba{k} en enb 0 core", f"Ik{k} k{k}n k{k}p dc 0 ac 1",
                  *_cm_sources(f"k{k}")]
    ports = ["ld"] + [f"k{k}" for k in range(I_GRID.size)]
    lines += [".control", "set num_threads=1", "op", 'echo "vreg_op = $&v(vreg)"',
              *_ac_lines(ports, "blk_load.dat"), *_cm_ac_lines(ports, "blk_load_cm.dat"),
              "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", ports


def bank_deck(header, netlist, vdd, top_text, vreg):
    """AC block runs of the coarse bank in its eight states (port cb) and the fine bank at every fine
    code with the tap's wiring (port tq), each fed at DC through 1 uH per side from vreg at the
    value that the load run's treg gave (the banks draw no DC current from it)."""
    _, c_tap = wire_caps(top_text)
    lines = [f"vastapline block runs for the frequency model: banks", f".include {header}", f".include {netlist}",
             f"Vreg vregc 0 {vreg:.6f}"]
    lines += ["* coarse bank", *_port("cb"),
              "Xcb cbp cbn " + " ".join(f"c{k}" for k in range(7)) + " vregc 0 cbank",
              *[f"Vc{k} c{k} 0 0" for k in range(7)], "Icb cbn cbp dc 0 ac 1", *_cm_sources("cb"),
              "* fine bank and the tap's wiring", *_port("tq"),
              "Xfb tqp tqn " + " ".join(f"f{j}" for j in range(N_FINE - 1)) + " 0 fbank",
              *[f"Vf{j} f{j} 0 0" for j in range(N_FINE - 1)],
              f"Cwtqp tqp 0 {c_tap}", f"Cwtqn tqn 0 {c_tap}", "Itq tqn tqp dc 0 ac 1", *_cm_sources("tq"),
              ".control", "set num_threads=1"]
    state_c, state_f = [0] * 7, [0] * (N_FINE - 1)
    for it in range(N_FINE):
        if it < LS_STATES:
            for k, lv in enumerate(coarse_state_lines(it)):
                if lv != state_c[k]:
                    lines.append(f"alter Vc{k} dc = {vdd * lv}")
                    state_c[k] = lv
        for j, lv in enumerate(fine_lines(it)):
            if lv != state_f[j]:
                lines.append(f"alter Vf{j} dc = {vdd * lv}")
                state_f[j] = lv
        lines += _ac_lines(["cb", "tq"] if it < LS_STATES else ["tq"], f"blk_bank_{it}.dat")
        # the common mode: the coarse states, and the fine bank at its two ends (its units add)
        if it < LS_STATES or it == N_FINE - 1:
            lines += _cm_ac_lines(["cb", "tq"] if it < LS_STATES else ["tq"], f"blk_bank_cm_{it}.dat")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_ports(path, n_ports, grid, feed, what):
    """The admittances of n_ports ports over `grid` from an AC run's wrdata file, less the feed."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape != (grid.size, 4 * n_ports) or not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: {raw.shape}, expected {(grid.size, 4 * n_ports)} finite values")
    if not np.allclose(raw[:, 0], grid, rtol=1e-9):
        raise SimulationError(f"{path}: frequencies differ from the {what} grid")
    return [raw[:, 4 * p + 1] + 1j * raw[:, 4 * p + 3] - feed for p in range(n_ports)]


def _read_ac(path, n_ports):
    """The differential admittances of n_ports ports over F_AC, less the two 1 uH feeds in series."""
    return _read_ports(path, n_ports, F_AC, 1 / (1j * 2 * np.pi * F_AC * 2 * L_FEED), "model's")


def _read_ac_cm(path, n_ports):
    """The common-mode admittances of n_ports ports over F_CM, less the two 1 uH feeds in parallel."""
    return _read_ports(path, n_ports, F_CM, 2 / (1j * 2 * np.pi * F_CM * L_FEED), "common mode's")


def _drive(tag, amplitude, cm=0j):
    """A copy's two nodes driven by vregc (vreg's voltage) +- amplitude/2 sin(2 pi F_DRIVE t), and,
    with a phasor cm, both of them by a common mode Re(cm e^{j 4 pi F_DRIVE t}) as well."""
    half = amplitude / 2
    ref = "vregc"
    out = []
    if cm:
        # |cm| cos(2wt + arg cm) = |cm| sin(2wt + arg cm + 90 deg)
        out = [f"V{tag}c {tag}c vregc SIN(0 {abs(cm):.6e} {2 * F_DRIVE} 0 0 {np.degrees(np.angle(cm)) + 90:.4f})"]
        ref = f"{tag}c"
    return out + [f"V{tag}p {tag}p {ref} SIN(0 {half} {F_DRIVE} 0 0 0)",
                  f"V{tag}n {tag}n {ref} SIN(0 {half} {F_DRIVE} 0 0 180)"]


def sensor_deck(header, netlist, vdd, supplies=NOMINAL):
    """A transient of the loop's sensor (the alc block) driven at each amplitude of A_SENSE: its
    output v(hs) - v(r0), which the loop's integrator holds at zero."""
    lines = _bias_lines("vastapline block run of the amplitude loop's sensor", header, netlist, vdd, supplies)
    names = []
    for m, amplitude in enumerate(A_SENSE):
        lines += _drive(f"s{m}", amplitude) + [f"Xal{m} s{m}p s{m}n nbadummy{m} nb_det en enb vdd 0 alc"]
        names += [f"v(xal{m}.hs)", f"v(xal{m}.r0)"]
    # 32 periods: its output settles to ~0.1 mV in ~30 (0.3 mV of A_loop); 40, with the large-signal
    # runs at 10 periods, moved the table by under 0.6 MHz (table bench at tt, private runs)
    stop = 32 / F_DRIVE
    # 2 ps, ~48 points a period: the rectifier's mean, the figure, moved by under 0.5 mV of A_loop
    # against a 1 ps run (table bench, tt), at 40% less CPU time with 0.2-0.8 V for 0.2-1.0 V
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.6e} 0 2p",
              "linearize", "wrdata sense.dat " + " ".join(names), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(names)


def sensor_cm_deck(header, netlist, vdd, amplitude, cm, supplies=NOMINAL):
    """Two copies of the loop's sensor driven at `amplitude`, the second also with the common mode
    cm at 2f (as the large-signal runs drive it): the change of the sensor's output with the open
    end's common mode."""
    lines = _bias_lines("vastapline block run of the loop's sensor with the open end's common mode", header,
                        netlist, vdd, supplies)
    lines += _drive("s0", amplitude) + ["Xal0 s0p s0n nbadummy0 nb_det en enb vdd 0 alc"]
    lines += _drive("s1", amplitude, cm) + ["Xal1 s1p s1n nbadummy1 nb_det en enb vdd 0 alc"]
    names = ["v(xal0.hs)", "v(xal0.r0)", "v(xal1.hs)", "v(xal1.r0)"]
    stop = 32 / F_DRIVE            # as the sensor's own run
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.6e} 0 2p",
              "linearize", "wrdata sense_cm.dat " + " ".join(names), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(names)


def run_sensor_cm(folder, header, netlist, vdd, amplitude, cm, supplies=NOMINAL):
    """The sensor's output with the common mode cm less its output without it, at `amplitude`."""
    sub = Path(folder) / "sense_cm"
    sub.mkdir(parents=True, exist_ok=True)
    text, cols = sensor_cm_deck(header, netlist, vdd, amplitude, cm, supplies)
    (sub / "sense_cm.sp").write_text(text)
    run_ngspice(sub, "sense_cm")
    t, col = _read_columns(sub / "sense_cm.dat", cols)
    keep = t >= t[-1] - 4 / F_DRIVE
    return float(np.mean(col[keep, 2] - col[keep, 3]) - np.mean(col[keep, 0] - col[keep, 1]))


def sensor_slope(sense, a_loop):
    """d(sensor output)/dA at A_loop, over the grid interval that holds it."""
    k = int(np.clip(np.searchsorted(A_SENSE, a_loop) - 1, 0, A_SENSE.size - 2))
    return float((sense[k + 1] - sense[k]) / (A_SENSE[k + 1] - A_SENSE[k]))


def large_signal_deck(header, netlist, vdd, amplitude, top_text, supplies=NOMINAL, lines_high=None, cm=0j):
    """A transient of the core at every boost current, the buffer (loaded by the divider, with the
    open end's wiring as in the load's AC run), the loop's sensor and the coarse bank in its eight
    states, each copy driven at its two nodes by vreg +- amplitude/2 sin(2 pi F_DRIVE t). The coarse
    bank's lines sit at 0 or lines_high (default vdd). With a phasor cm, every copy's two nodes also
    carry that common mode at twice F_DRIVE."""
    c_open, _ = wire_caps(top_text)
    high = vdd if lines_high is None else lines_high
    lines = _bias_lines("vastapline large-signal block runs for the frequency model", header, netlist, vdd,
                        supplies)
    names = []
    for k, cur in enumerate(I_GRID):
        lines += _drive(f"k{k}", amplitude, cm) + _boost(k, cur) + [f"Xc{k} k{k}p k{k}n nb_core nba{k} en enb 0 core"]
        names += [f"i(Vk{k}p)", f"i(Vk{k}n)"]
    lines += _drive("u", amplitude, cm) + ["Xbuf up un outp outn nb_buf en enb vdd 0 buf", f"Vld vld 0 {vdd}",
                                       "Xload outp outn vld 0 divload", f"Cwup up 0 {c_open}",
                                       f"Cwun un 0 {c_open}"]
    lines += _drive("s", amplitude, cm) + ["Xal sp sn nbadummy nb_det en enb vdd 0 alc"]
    names += ["i(Vup)", "i(Vun)", "i(Vsp)", "i(Vsn)"]
    for st in range(LS_STATES):
        lines += _drive(f"b{st}", amplitude, cm)
        lines.append(f"Xcb{st} b{st}p b{st}n " + " ".join(f"c{st}_{k}" for k in range(7)) + " vregc 0 cbank")
        lines += [f"Vc{st}_{k} c{st}_{k} 0 {high * lv}" for k, lv in enumerate(coarse_state_lines(st))]
        names += [f"i(Vb{st}p)", f"i(Vb{st}n)"]
    stop = 8 / F_DRIVE             # the copies settle in ~3 periods; the last four are read
    # 1 ps, ~97 points a period (14 at the 7th harmonic): the table moved by at most 0.1 MHz against
    # 0.5 ps (table bench, tt)
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.6e} 0 1p",
              "linearize", "wrdata ls.dat " + " ".join(names), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(names)


def harmonic_phasor(t, x, n):
    """Complex amplitude of the n-th harmonic of x over exactly the last four drive periods
    (x = Re(X e^{j n w t})), by the trapezoidal rule with the window's start interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    t1 = t[-1]
    t0 = t1 - 4 / F_DRIVE
    if t[0] > t0:
        raise SimulationError("the record is shorter than four drive periods")
    keep = t > t0
    tw = np.concatenate(([t0], t[keep]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[keep]))
    y = xw * np.exp(-1j * n * 2 * np.pi * F_DRIVE * tw)
    return 2 * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tw)) / (t1 - t0)


def copy_currents(t, i_p, i_n, amplitude):
    """A driven copy's describing function Y1 (fundamental of its differential current over the
    drive's phasor) and its harmonic currents I_n (n in HARMONICS). The source currents flow into
    the source's + node, so the copy takes -i."""
    i_d = -(i_p - i_n) / 2
    v_phasor = amplitude * np.exp(-1j * np.pi / 2)          # A sin(wt) = Re(A e^{j(wt - pi/2)})
    y1 = harmonic_phasor(t, i_d, 1) / v_phasor
    return y1, np.array([harmonic_phasor(t, i_d, n) for n in HARMONICS])


def copy_cm_current(t, i_p, i_n):
    """The common-mode current that a driven copy draws at twice F_DRIVE (total of both nodes)."""
    return harmonic_phasor(t, -(np.asarray(i_p) + np.asarray(i_n)), 2)


def run_ngspice(folder, name):
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no such vector|too small", text):
        raise SimulationError(f"{name}.sp failed, see {log}")
    return text


def _read_columns(path, cols):
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape[1] != 2 * cols or not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: {raw.shape[1]} columns, {2 * cols} expected")
    return raw[:, 0], raw[:, 1::2]


def run_sensor(folder, header, netlist, vdd, supplies=NOMINAL):
    """The loop's sensor output v(hs) - v(r0) over A_SENSE (mean over the last four periods)."""
    sub = Path(folder) / "sense"
    sub.mkdir(parents=True, exist_ok=True)
    text, cols = sensor_deck(header, netlist, vdd, supplies)
    (sub / "sense.sp").write_text(text)
    run_ngspice(sub, "sense")
    t, col = _read_columns(sub / "sense.dat", cols)
    keep = t >= t[-1] - 4 / F_DRIVE
    return np.array([np.mean(col[keep, 2 * m] - col[keep, 2 * m + 1]) for m in range(A_SENSE.size)])


def run_large_signal(folder, header, netlist, vdd, amplitudes, top_text, supplies=NOMINAL, lines_high=None,
                     cm=0j, tag="ls"):
    """Describing functions at each amplitude: core Y1 and I_n for every boost current, and the
    buffer's, the sensor's and the coarse states' Y1; and each copy's common-mode current at 2f.
    With a phasor cm, the copies carry that common mode (large_signal_deck)."""
    n_i, n_a = I_GRID.size, len(amplitudes)
    core_y = np.zeros((n_a, n_i), complex)
    core_h = np.zeros((n_a, n_i, len(HARMONICS)), complex)
    buf_y, sens_y = np.zeros(n_a, complex), np.zeros(n_a, complex)
    cb_y = np.zeros((n_a, LS_STATES), complex)
    core_c, cb_c = np.zeros((n_a, n_i), complex), np.zeros((n_a, LS_STATES), complex)
    buf_c, sens_c = np.zeros(n_a, complex), np.zeros(n_a, complex)
    for a, amplitude in enumerate(amplitudes):
        sub = Path(folder) / f"{tag}_{a}"
        sub.mkdir(parents=True, exist_ok=True)
        text, cols = large_signal_deck(header, netlist, vdd, amplitude, top_text, supplies, lines_high, cm)
        (sub / "ls.sp").write_text(text)
        run_ngspice(sub, "ls")
        t, col = _read_columns(sub / "ls.dat", cols)
        for k in range(n_i):
            core_y[a, k], core_h[a, k] = copy_currents(t, col[:, 2 * k], col[:, 2 * k + 1], amplitude)
            core_c[a, k] = copy_cm_current(t, col[:, 2 * k], col[:, 2 * k + 1])
        c = 2 * n_i
        buf_y[a] = copy_currents(t, col[:, c], col[:, c + 1], amplitude)[0]
        buf_c[a] = copy_cm_current(t, col[:, c], col[:, c + 1])
        sens_y[a] = copy_currents(t, col[:, c + 2], col[:, c + 3], amplitude)[0]
        sens_c[a] = copy_cm_current(t, col[:, c + 2], col[:, c + 3])
        for st in range(LS_STATES):
            cb_y[a, st] = copy_currents(t, col[:, c + 4 + 2 * st], col[:, c + 5 + 2 * st], amplitude)[0]
            cb_c[a, st] = copy_cm_current(t, col[:, c + 4 + 2 * st], col[:, c + 5 + 2 * st])
    return {"core_y": core_y, "core_h": core_h, "buf_y": buf_y, "sens_y": sens_y, "cb_y": cb_y,
            "core_c": core_c, "buf_c": buf_c, "sens_c": sens_c, "cb_c": cb_c}


def loop_amplitude(sense):
    """A_loop: the amplitude at which the loop's sensor output crosses zero (rising with A), by
    linear interpolation on A_SENSE. Raises unless it crosses exactly once inside the grid."""
    sense = np.asarray(sense, dtype=float)
    if sense.shape != A_SENSE.shape or not np.all(np.isfinite(sense)):
        raise SimulationError("the loop's sensor gave no finite output over A_SENSE")
    up = np.nonzero((sense[:-1] < 0) & (sense[1:] >= 0))[0]
    down = np.nonzero((sense[:-1] >= 0) & (sense[1:] < 0))[0]
    if up.size != 1 or down.size:
        raise SimulationError(f"the loop's sensor does not cross its target once, rising, inside A_SENSE: {sense}")
    k = up[0]
    return float(A_SENSE[k] + (A_SENSE[k + 1] - A_SENSE[k]) * (-sense[k]) / (sense[k + 1] - sense[k]))


class Blocks:
    """The model's parameters: small-signal admittances on F_FUND and F_HARM (less the 1 uH feeds),
    the loop's amplitude A_loop (from its sensor's run over A_SENSE), the large-signal describing
    functions at A_loop (the core's for every boost current of I_GRID), and the line as netlisted."""

    def __init__(self, ss, ls, a_loop, line):
        self.ss, self.ls, self.a_loop, self.line = ss, ls, a_loop, line

    @classmethod
    def simulate(cls, folder, header, netlist, vdd, temp_c, supplies=NOMINAL, amplitude=None):
        """The block runs at the corner's supply vdd. supplies moves one of them for the pushing
        terms (default: none moved); amplitude, when given, holds the loop's amplitude there in
        place of the sensor's run."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        top = (ROOT / "circuits" / "vastapline.spice").read_text()
        lines_high = vdd + supplies.line_step
        vdd = vdd + supplies.vdd_step
        text, ports = load_deck(header, netlist, vdd, top, supplies)
        (folder / "blocks_load.sp").write_text(text)
        found = re.search(r"(?m)^vreg_op = (\S+)", run_ngspice(folder, "blocks_load"))
        if not found or not 0.3 < float(found[1]) < vdd:
            raise SimulationError(f"the load run gave no usable vreg (see {folder / 'blocks_load.log'})")
        vreg = float(found[1])
        # the banks' run has no supply: its vdd argument is the code lines' high level
        (folder / "blocks_bank.sp").write_text(bank_deck(header, netlist, lines_high, top, supplies.bank_vreg(vreg)))
        run_ngspice(folder, "blocks_bank")
        y_load = _read_ac(folder / "blk_load.dat", len(ports))
        cb, tq = [], []
        for it in range(N_FINE):
            ys = _read_ac(folder / f"blk_bank_{it}.dat", 2 if it < LS_STATES else 1)
            if it < LS_STATES:
                cb.append(ys[0])
            tq.append(ys[-1])
        fund, harm = F_AC <= F_FUND[-1], F_AC >= F_HARM[0]
        ss = {}
        for band, sel in (("f", fund), ("h", harm)):
            ss[band] = {"load": y_load[0][sel], "core": np.array([y[sel] for y in y_load[1:]]),
                        "cb": np.array([y[sel] for y in cb]), "tap": np.array([y[sel] for y in tq])}
        if amplitude is None:
            sense = run_sensor(folder, header, netlist, vdd, supplies)
            a_loop = loop_amplitude(sense)
        else:
            a_loop = float(amplitude)
        y_cm = _read_ac_cm(folder / "blk_load_cm.dat", len(ports))
        cb_cm, tap_cm = [], []
        for it in range(LS_STATES):
            ys = _read_ac_cm(folder / f"blk_bank_cm_{it}.dat", 2)
            cb_cm.append(ys[0])
            if it == 0:
                tap_cm.append(ys[1])
        tap_cm.append(_read_ac_cm(folder / f"blk_bank_cm_{N_FINE - 1}.dat", 1)[0])
        ss["cm"] = {"load": y_cm[0], "core": np.array(y_cm[1:]), "cb": np.array(cb_cm), "tap": np.array(tap_cm)}
        ls = run_large_signal(folder, header, netlist, vdd, [a_loop], top, supplies, lines_high)
        blocks = cls(ss, ls, a_loop, Line(Path(netlist).read_text(), temp_c))
        blocks.vreg = vreg
        # the open end's common mode at 2f: the copies' 2f currents into the common-mode admittance of
        # everything there (module docstring); the copies then run again with that common mode at the
        # mid code, and each one's change of Y1 per volt of it is the common mode's term
        c_mid, f_mid = N_COARSE // 2, N_FINE // 2
        k_ref = int(np.argmin(np.abs(I_GRID - CM_REF_BOOST)))
        v_ref = complex(blocks.cm_voltage(np.array([c_mid]), f_mid, k_ref, np.array([2 * F_DRIVE]))[0])
        if not (np.isfinite(v_ref) and abs(v_ref) > 0):
            raise SimulationError(f"no common mode at the open end at the mid code: {v_ref}")
        blocks.cm_ref = v_ref
        blocks.ls_cm = run_large_signal(folder, header, netlist, vdd, [a_loop], top, supplies, lines_high,
                                        cm=v_ref, tag="lscm")
        # the loop's amplitude with that common mode: the sensor's output moves with it, and the loop
        # holds the amplitude at which the output is back at its target (not when the amplitude is held)
        if amplitude is None:
            ds = run_sensor_cm(folder, header, netlist, vdd, a_loop, v_ref, supplies)
            blocks.cm_sense = ds / v_ref / sensor_slope(sense, a_loop)
        else:
            blocks.cm_sense = 0j
        # and the copies at a second amplitude, for the describing functions' slope in A
        blocks.a1 = a_loop * A_STEP
        blocks.ls_a1 = run_large_signal(folder, header, netlist, vdd, [blocks.a1], top, supplies, lines_high,
                                        tag="lsa")
        return blocks

    @staticmethod
    def coarse_sum(per_state, code):
        """A coarse code's value of a per-state quantity (state 0: every bit off; k: bit k-1 alone
        on), every on bit adding its own change: per_state (8, ...), code an array of codes."""
        per_state = np.asarray(per_state)
        out = np.broadcast_to(per_state[0], np.shape(code) + per_state.shape[1:]).copy()
        for k in range(7):
            on = ((np.asarray(code) >> k) & 1) == 0
            out[on] = out[on] + per_state[k + 1] - per_state[0]
        return out

    def cm_voltage(self, codes, fine, k, f2):
        """The open end's common-mode phasor at 2f (f2 = twice each code's frequency) for coarse codes
        `codes` (array), fine code `fine` and boost index k: V = -I / Y, I the copies' 2f currents
        (core, buffer, sensor, coarse bank at its code) and Y the common-mode admittance of the line
        (its fine bank at the tap) and of the same blocks."""
        cm = self.ss["cm"]
        x = fine / (N_FINE - 1)
        tap = cm["tap"][0] + x * (cm["tap"][1] - cm["tap"][0])
        y_line = self.line.y_open_cm(F_CM, tap)
        y_fixed = y_line + cm["load"] + cm["core"][k]
        y = (np.interp(f2, F_CM, y_fixed.real) + 1j * np.interp(f2, F_CM, y_fixed.imag)
             + _at(F_CM, self.coarse_sum(cm["cb"], codes), f2))
        ls = self.ls
        i = ls["core_c"][0][k] + ls["buf_c"][0] + ls["sens_c"][0] + self.coarse_sum(ls["cb_c"][0], codes)
        return -i / y

    def cm_dy1(self, codes, k, v):
        """The change of every copy's Y1 at the open end with the common mode v (per code), from the
        run at cm_ref: linear in the common mode's phasor at a fixed carrier phase."""
        ls, lc = self.ls, self.ls_cm
        per_v = ((lc["core_y"][0][k] - ls["core_y"][0][k]) + (lc["buf_y"][0] - ls["buf_y"][0])
                 + (lc["sens_y"][0] - ls["sens_y"][0])) / self.cm_ref
        cb = self.coarse_sum((lc["cb_y"][0] - ls["cb_y"][0]) / self.cm_ref, codes)
        return (per_v + cb) * v

    def coarse(self, band, code):
        """Coarse bank's admittance at code C: all bits off plus each on bit's own change."""
        y = self.ss[band]["cb"]
        out = y[0].copy()
        for k, on in enumerate(coarse_lines(code)):
            if on:
                out = out + y[k + 1] - y[0]
        return out

    def table(self, with_amplitude=False):
        """f[C, F] in Hz for every code (and the differential peak amplitude, and the boost current)."""
        f, amp, cur = _table(self)
        return (f, amp, cur) if with_amplitude else f


def _spline(grid, y):
    """Splines of Y/(jw) over a grid, which vary slowly (capacitances and small losses)."""
    return CubicSpline(grid, y / (1j * 2 * np.pi * grid), axis=-1)


def _resonances(fine_grid, im, re):
    """Rising zero of im along the last axis, by linear interpolation: (f, re there, d im/df,
    d re/df)."""
    rising = (im[..., :-1] < 0) & (im[..., 1:] >= 0)
    has = rising.any(axis=-1)
    i = np.argmax(rising, axis=-1)
    step = fine_grid[1] - fine_grid[0]
    a = np.take_along_axis(im, i[..., None], -1)[..., 0]
    b = np.take_along_axis(im, i[..., None] + 1, -1)[..., 0]
    x = -a / (b - a)
    f = fine_grid[i] + step * x
    ra = np.take_along_axis(re, i[..., None], -1)[..., 0]
    rb = np.take_along_axis(re, i[..., None] + 1, -1)[..., 0]
    nan = np.nan
    return (np.where(has, f, nan), np.where(has, ra + (rb - ra) * x, nan),
            np.where(has, (b - a) / step, nan), np.where(has, (rb - ra) / step, nan))


def _at(grid, values, f):
    """values[..., grid] linearly interpolated at f[...] (one frequency per row; uniform grid)."""
    step = grid[1] - grid[0]
    pos = (f - grid[0]) / step
    if np.any(~np.isfinite(pos)) or np.any(pos < 0) or np.any(pos > grid.size - 1):
        raise SimulationError(f"a frequency of {np.nanmin(f) / 1e9:.3f}-{np.nanmax(f) / 1e9:.3f} GHz falls outside "
                              f"the model's band of {grid[0] / 1e9:.1f}-{grid[-1] / 1e9:.1f} GHz")
    i0 = np.minimum(pos.astype(int), grid.size - 2)
    x = pos - i0
    lo = np.take_along_axis(values, i0[..., None], -1)[..., 0]
    hi = np.take_along_axis(values, i0[..., None] + 1, -1)[..., 0]
    return lo * (1 - x) + hi * x


def harmonic_susceptance(i_n, z_n, amplitude):
    """B_h = sum over the harmonics n of n |I_n|^2 Im Z(n f) / A^2 (module docstring)."""
    return sum(n * np.abs(i_n[..., m]) ** 2 * z_n[..., m].imag for m, n in enumerate(HARMONICS)) / amplitude ** 2


def _table(blocks):
    """For each code and boost current: the resonance at A_loop with the harmonic term, and the net
    conductance there; the oscillation is where that conductance crosses zero in the boost current."""
    b = blocks
    fine_grid = np.arange(F_FUND[0], F_FUND[-1], 2e6)
    w = 2 * np.pi * fine_grid
    wd = 2 * np.pi * F_DRIVE
    a = b.a_loop
    c_load = _spline(F_FUND, b.ss["f"]["load"])(fine_grid)
    c_core = _spline(F_FUND, b.ss["f"]["core"])(fine_grid)                           # (nI, n)
    c_tap = _spline(F_FUND, b.ss["f"]["tap"])(fine_grid)                             # (64, n)
    c_coarse = np.array([_spline(F_FUND, b.coarse("f", c))(fine_grid) for c in range(N_COARSE)])
    # large-signal departures at A_loop from the small-signal admittance at F_DRIVE, as a capacitance
    # and a conductance flat across the band
    def at_drive(y):
        y = np.atleast_2d(y)
        return np.array([np.interp(F_DRIVE, F_FUND, r.real) + 1j * np.interp(F_DRIVE, F_FUND, r.imag) for r in y])

    def departures(ls):
        d_core = ls["core_y"][0] - at_drive(b.ss["f"]["core"])                             # (nI,)
        d_load = ls["buf_y"][0] + ls["sens_y"][0] - at_drive(b.ss["f"]["load"])[0]
        d_cb = b.coarse_sum(ls["cb_y"][0] - at_drive(b.ss["f"]["cb"]), np.arange(N_COARSE))  # (128,)
        return d_core, d_load, d_cb, ls["core_h"][0]

    d_core, d_load, d_cb, h_core = departures(b.ls)
    d_core1, d_load1, d_cb1, h_core1 = departures(b.ls_a1)
    yh_cb = np.array([b.coarse("h", c) for c in range(N_COARSE)])                    # (128, n_h)
    n_i = I_GRID.size
    f_ci = np.full((n_i, N_COARSE, N_FINE), np.nan)
    g_ci = np.full((n_i, N_COARSE, N_FINE), np.nan)
    vcm_ci = np.full((n_i, N_COARSE, N_FINE), np.nan)
    amp_ci = np.full((n_i, N_COARSE, N_FINE), np.nan)
    codes = np.arange(N_COARSE)
    for fc in range(N_FINE):
        y_line = b.line.y_open(fine_grid, 1j * w * c_tap[fc])
        y_line_h = b.line.y_open(F_HARM, b.ss["h"]["tap"][fc])
        for k in range(n_i):
            d = d_core[k] + d_load + d_cb                                              # (128,)
            y = ((y_line + 1j * w * (c_load + c_core[k]))[None, :] + 1j * w[None, :] * c_coarse
                 + 1j * w[None, :] * (d.imag / wd)[:, None] + d.real[:, None])
            f0 = _resonances(fine_grid, y.imag, y.real)[0]
            if np.any(~np.isfinite(f0)):
                raise SimulationError("some codes have no resonance in the model's band (8-13 GHz)")
            # the open end's common mode at twice that resonance, the loop's amplitude with it, and
            # every copy's Y1 at that amplitude with the common mode's term
            v_cm = b.cm_voltage(codes, fc, k, 2 * f0)
            amp_k = a - (b.cm_sense * v_cm).real                                       # (128,)
            x = (amp_k - a) / (b.a1 - a)
            d = (d_core[k] + x * (d_core1[k] - d_core[k]) + d_load + x * (d_load1 - d_load)
                 + d_cb + x * (d_cb1 - d_cb) + b.cm_dy1(codes, k, v_cm))
            h_k = h_core[k][None, :] + x[:, None] * (h_core1[k] - h_core[k])[None, :]
            y = ((y_line + 1j * w * (c_load + c_core[k]))[None, :] + 1j * w[None, :] * c_coarse
                 + 1j * w[None, :] * (d.imag / wd)[:, None] + d.real[:, None])
            f0, g0, s_im, s_re = _resonances(fine_grid, y.imag, y.real)
            vcm_ci[k, :, fc] = np.abs(v_cm)
            amp_ci[k, :, fc] = amp_k
            z_h = 1 / ((y_line_h + b.ss["h"]["load"] + b.ss["h"]["core"][k])[None, :] + yh_cb)
            z_n = np.stack([_at(F_HARM, z_h, n * f0) for n in HARMONICS], axis=-1)       # (128, nh)
            b_h = harmonic_susceptance(h_k, z_n, amp_k)
            df = b_h / s_im                        # Im Y(f) = B_h: one Newton step from f0
            f_ci[k, :, fc], g_ci[k, :, fc] = f0 + df, g0 + s_re * df
    if not np.all(np.isfinite(f_ci)):
        raise SimulationError("some codes have no resonance in the model's band (8-13 GHz)")
    table = np.full((N_COARSE, N_FINE), np.nan)
    cur = np.full((N_COARSE, N_FINE), np.nan)
    vcm = np.full((N_COARSE, N_FINE), np.nan)
    amp = np.full((N_COARSE, N_FINE), np.nan)
    for c in range(N_COARSE):
        for fc in range(N_FINE):
            g = g_ci[:, c, fc]
            down = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
            if not down.size:
                raise SimulationError(
                    f"code ({c}, {fc}): the loop cannot hold {a:.3f} V with a boost current in "
                    f"{I_GRID[0] * 1e6:.0f}-{I_GRID[-1] * 1e6:.0f} uA (net conductance {g[0] * 1e3:.3f} to "
                    f"{g[-1] * 1e3:.3f} mS)")
            k = down[0]
            x = g[k] / (g[k] - g[k + 1])
            table[c, fc] = f_ci[k, c, fc] + x * (f_ci[k + 1, c, fc] - f_ci[k, c, fc])
            cur[c, fc] = I_GRID[k] + x * (I_GRID[k + 1] - I_GRID[k])
            vcm[c, fc] = vcm_ci[k, c, fc] + x * (vcm_ci[k + 1, c, fc] - vcm_ci[k, c, fc])
            amp[c, fc] = amp_ci[k, c, fc] + x * (amp_ci[k + 1, c, fc] - amp_ci[k, c, fc])
    blocks.cm_table = vcm
    return table, amp, cur
