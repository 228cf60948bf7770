"""vastapline's frequency model: code -> frequency, from block runs and the line as netlisted.

At the open end the differential admittance is

    Y_open(f; C, F) = Y_line(f; Y_tap(f; F)) + Y_fixed(f) + Y_coarse(f; C)

where Y_line is the shorted ladder seen from the open end with the fine bank's admittance Y_tap
across the tap (model/ladder.py, ABCD matrices), Y_fixed the core, the buffer's input (loaded by
the divider) and the open-end wiring, and Y_coarse the coarse bank at code C. The oscillation is at
the parallel resonance, where Im Y_open = 0. Each block admittance comes from an AC run of that
block alone at the same corner (and mismatch sample), with its real bias: block_deck() writes it.
Large signal: the core, the buffer's input and the coarse bank are also driven by a differential
sine of amplitude A (peak, differential) at F_DRIVE in transient block runs; the fundamental of
each one's current gives its describing function Y1(A). Its departure from the small-signal
admittance at F_DRIVE, dY(A) = Y1(A) - Y(F_DRIVE), is taken as a capacitance dY/(jw) and a
conductance, flat across the band, and added to the small-signal blocks. For each code the model
then finds, on the grid of amplitudes, the resonance f(A) (Im Y_open = 0) and the loss Re Y_open
there; the oscillation is where the loss vanishes (the core's describing-function conductance
cancels the tank's), interpolated between the two amplitudes that bracket it. The harmonic
(Groszkowski) term is not in it yet.

Codes: coarse C in 0..127 and fine F in 0..63, higher codes give higher frequencies.
Coarse line c[k] = NOT bit k of C (high = bit's capacitors on); fine line f[j] = (j < F).
"""
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.ladder import Line, spice_number

ROOT = Path(__file__).resolve().parents[1]
N_COARSE, N_FINE = 128, 64
F_GRID = np.linspace(8.0e9, 13.0e9, 101)    # AC points of the block runs
L_FEED = 1e-6                                # DC feed of each copy from vreg, per side
F_DRIVE = 10.3e9                             # frequency of the large-signal block runs
A_GRID = np.array([0.05, 0.3, 0.5, 0.7, 0.85, 1.0, 1.15, 1.3])   # V, differential peak
LS_STATES = 8                                # coarse bank: all off, then bit k alone on (k = 0..6)


class SimulationError(RuntimeError):
    """A block run failed or gave no usable result."""


def wire_caps(top_text):
    """Wiring estimates of the analog top: (open end, tap), each per side in farads."""
    caps = dict((m[0].lower(), spice_number(m[1])) for m in re.findall(r"(?im)^(cw\w+)\s+\S+\s+\S+\s+(\S+)", top_text))
    try:
        return caps["cwop"], caps["cwtp"]
    except KeyError as exc:
        raise SimulationError(f"no wiring estimate {exc} in circuits/vastapline.spice") from exc


def coarse_lines(code):
    """Levels (0/1) of c[0..6] for coarse code C: c[k] = NOT bit k."""
    return [1 - ((code >> k) & 1) for k in range(7)]


def fine_lines(code):
    """Levels (0/1) of f[0..62] for fine code F: f[j] = (j < F)."""
    return [1 if j < code else 0 for j in range(N_FINE - 1)]


def _bias_lines(title, header, netlist, vdd):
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
    ]


def block_deck(header, netlist, vdd, top_text):
    """The deck of the block runs: the fixed open-end load, the coarse bank at every coarse code
    and the fine bank at every fine code, each a copy fed at DC from the regulated vreg through
    1 uH per side and driven by a differential AC current of 1 A."""
    c_open, c_tap = wire_caps(top_text)
    c_init, f_init = coarse_lines(0), fine_lines(0)
    lines = _bias_lines("vastapline block runs for the frequency model", header, netlist, vdd) + [
        "* fixed open-end load: core, buffer (loaded by the divider) and wiring",
        f"Lap vreg ap {L_FEED}", f"Lan vreg an {L_FEED}",
        "Xcore ap an nb_core en enb 0 core",
        "Xbuf ap an outp outn nb_buf en enb vdd 0 buf",
        f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload",
        f"Cwap ap 0 {c_open}", f"Cwan an 0 {c_open}",
        "Ia an ap dc 0 ac 1",
        "* coarse bank",
        f"Lbp vreg bp {L_FEED}", f"Lbn vreg bn {L_FEED}",
        "Xcb bp bn " + " ".join(f"c{k}" for k in range(7)) + " vreg 0 cbank",
        *[f"Vc{k} c{k} 0 {vdd * lv}" for k, lv in enumerate(c_init)],
        "Ib bn bp dc 0 ac 1",
        "* fine bank and the tap's wiring",
        f"Ltp vreg tq {L_FEED}", f"Ltn vreg tr {L_FEED}",
        "Xfb tq tr " + " ".join(f"f{j}" for j in range(N_FINE - 1)) + " 0 fbank",
        *[f"Vf{j} f{j} 0 {vdd * lv}" for j, lv in enumerate(f_init)],
        f"Cwtq tq 0 {c_tap}", f"Cwtr tr 0 {c_tap}",
        "It tr tq dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    ac = f"ac lin {F_GRID.size} {F_GRID[0]} {F_GRID[-1]}"
    out = ("let ya = 1/(v(ap)-v(an))", "let yb = 1/(v(bp)-v(bn))", "let yt = 1/(v(tq)-v(tr))")
    state_c, state_f = list(c_init), list(f_init)
    for code in range(N_COARSE):
        for k, lv in enumerate(coarse_lines(code)):
            if lv != state_c[k]:
                lines.append(f"alter Vc{k} dc = {vdd * lv}")
                state_c[k] = lv
        if code < N_FINE:
            for j, lv in enumerate(fine_lines(code)):
                if lv != state_f[j]:
                    lines.append(f"alter Vf{j} dc = {vdd * lv}")
                    state_f[j] = lv
        lines += [ac, *out,
                  "let yar = real(ya)", "let yai = imag(ya)", "let ybr = real(yb)", "let ybi = imag(yb)",
                  "let ytr = real(yt)", "let yti = imag(yt)",
                  f"wrdata blk_{code}.dat yar yai ybr ybi ytr yti"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_block(path):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    if raw.shape != (F_GRID.size, 7) or not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: {raw.shape}, expected {(F_GRID.size, 7)} finite values")
    if not np.allclose(raw[:, 0], F_GRID, rtol=1e-9):
        raise SimulationError(f"{path}: frequencies differ from the grid")
    return raw[:, 1] + 1j * raw[:, 2], raw[:, 3] + 1j * raw[:, 4], raw[:, 5] + 1j * raw[:, 6]


def large_signal_deck(header, netlist, vdd, amplitude):
    """A transient of the core, the buffer (loaded by the divider) and the coarse bank in its eight
    states, each copy driven at its two nodes by vreg +- amplitude/2 sin(2 pi F_DRIVE t)."""
    half = amplitude / 2
    period = 1 / F_DRIVE
    lines = _bias_lines("vastapline large-signal block runs for the frequency model", header, netlist, vdd)

    def drive(tag):
        return [f"V{tag}p {tag}p vreg SIN(0 {half} {F_DRIVE} 0 0 0)",
                f"V{tag}n {tag}n vreg SIN(0 {half} {F_DRIVE} 0 0 180)"]

    lines += drive("a") + ["Xcore ap an nb_core en enb 0 core"]
    lines += drive("u") + ["Xbuf up un outp outn nb_buf en enb vdd 0 buf",
                           f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload"]
    for st in range(LS_STATES):
        levels = [0] * 7 if st == 0 else [1 if k == st - 1 else 0 for k in range(7)]
        lines += drive(f"b{st}")
        lines.append(f"Xcb{st} b{st}p b{st}n " + " ".join(f"c{st}_{k}" for k in range(7)) + " vreg 0 cbank")
        lines += [f"Vc{st}_{k} c{st}_{k} 0 {vdd * lv}" for k, lv in enumerate(levels)]
    names = ["i(Vap)", "i(Van)", "i(Vup)", "i(Vun)"] + [f"i(Vb{st}{side})" for st in range(LS_STATES) for side in "pn"]
    stop = 12 * period
    lines += [".control", "set num_threads=1", f"tran 0.5p {stop:.6e} 0 0.5p",
              "linearize", "wrdata ls.dat " + " ".join(names), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fundamental_admittance(t, i_p, i_n, amplitude):
    """Describing function of a copy: the fundamental of its differential current over the last
    four whole drive periods, over the drive's differential phasor (amplitude, sine phase).
    The source currents flow into the source's + node, so the copy takes -i."""
    period = 1 / F_DRIVE
    keep = t >= t[-1] - 4 * period
    tw = t[keep]
    i_d = -(i_p[keep] - i_n[keep]) / 2
    w = 2 * np.pi * F_DRIVE
    basis = np.exp(-1j * w * tw)
    weights = np.gradient(tw)
    phasor = 2 * np.sum(i_d * basis * weights) / np.sum(weights)   # complex amplitude of i_d
    v_phasor = amplitude * np.exp(-1j * np.pi / 2)                  # A sin(wt) = Re(A e^{j(wt - pi/2)})
    return phasor / v_phasor


def run_large_signal(folder, header, netlist, vdd):
    """dY(A) of the core, the buffer and the coarse bank's states: arrays over A_GRID."""
    y_core, y_buf, y_cb = [], [], []
    for n, amplitude in enumerate(A_GRID):
        sub = Path(folder) / f"ls_{n}"
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "ls.sp").write_text(large_signal_deck(header, netlist, vdd, amplitude))
        with open(sub / "ls.log", "w") as fh:
            done = subprocess.run(["ngspice", "-b", "ls.sp"], cwd=sub, stdout=fh, stderr=subprocess.STDOUT)
        text = (sub / "ls.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted", text):
            raise SimulationError(f"large-signal block run failed, see {sub / 'ls.log'}")
        raw = np.loadtxt(sub / "ls.dat", ndmin=2)
        cols = 4 + 2 * LS_STATES
        if raw.shape[1] != 2 * cols or not np.all(np.isfinite(raw)):
            raise SimulationError(f"{sub / 'ls.dat'}: {raw.shape[1]} columns, {2 * cols} expected")
        t = raw[:, 0]
        cur = raw[:, 1::2]
        y_core.append(fundamental_admittance(t, cur[:, 0], cur[:, 1], amplitude))
        y_buf.append(fundamental_admittance(t, cur[:, 2], cur[:, 3], amplitude))
        y_cb.append([fundamental_admittance(t, cur[:, 4 + 2 * st], cur[:, 5 + 2 * st], amplitude)
                     for st in range(LS_STATES)])
    return np.array(y_core), np.array(y_buf), np.array(y_cb)


class Blocks:
    """The model's parameters: small-signal admittances on F_GRID (less the 1 uH feeds), the
    large-signal departures dY over A_GRID, and the line as netlisted."""

    def __init__(self, y_fixed, y_coarse, y_tap, line, dy_core=None, dy_buf=None, dy_cb=None):
        self.y_fixed, self.y_coarse, self.y_tap, self.line = y_fixed, y_coarse, y_tap, line
        zero = np.zeros(A_GRID.size, dtype=complex)
        self.dy_core = zero if dy_core is None else dy_core
        self.dy_buf = zero if dy_buf is None else dy_buf
        self.dy_cb = np.zeros((A_GRID.size, LS_STATES), dtype=complex) if dy_cb is None else dy_cb

    @classmethod
    def simulate(cls, folder, header, netlist, vdd, temp_c, large_signal=True):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        top = (ROOT / "circuits" / "vastapline.spice").read_text()
        (folder / "blocks.sp").write_text(block_deck(header, netlist, vdd, top))
        log = folder / "blocks.log"
        with open(log, "w") as fh:
            done = subprocess.run(["ngspice", "-b", "blocks.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no such vector", text):
            raise SimulationError(f"block runs failed, see {log}")
        feed = 1 / (1j * 2 * np.pi * F_GRID * 2 * L_FEED)
        ya, yb, yt = [], [], []
        for code in range(N_COARSE):
            a, b, t = read_block(folder / f"blk_{code}.dat")
            ya.append(a - feed)
            yb.append(b - feed)
            if code < N_FINE:
                yt.append(t - feed)
        line = Line(Path(netlist).read_text(), temp_c)
        if not large_signal:
            return cls(np.mean(ya, axis=0), np.array(yb), np.array(yt), line)
        y_core, y_buf, y_cb = run_large_signal(folder, header, netlist, vdd)
        # departures from the smallest drive, which stands for the small-signal admittance
        return cls(np.mean(ya, axis=0), np.array(yb), np.array(yt), line,
                   y_core - y_core[0], y_buf - y_buf[0], y_cb - y_cb[0])

    def dy_coarse(self, code):
        """Large-signal departure of the coarse bank at a code, over A_GRID: the all-off state plus,
        for each bit that is on, that bit's own departure over the all-off one."""
        dy = self.dy_cb[:, 0].copy()
        for k, on in enumerate(coarse_lines(code)):
            if on:
                dy += self.dy_cb[:, k + 1] - self.dy_cb[:, 0]
        return dy

    def table(self, with_amplitude=False):
        """f[C, F] in Hz for every code (and the differential peak amplitude, if asked)."""
        f, amp = _table(self)
        return (f, amp) if with_amplitude else f


def _as_capacitance(y):
    """Splines of Y/(jw) over F_GRID, which vary slowly (capacitances and small losses)."""
    w = 2 * np.pi * F_GRID
    return CubicSpline(F_GRID, y / (1j * w), axis=-1)


def _resonances(fine_grid, im, re):
    """Rising zero of im along the last axis, by linear interpolation; re at that point."""
    rising = (im[..., :-1] < 0) & (im[..., 1:] >= 0)
    has = rising.any(axis=-1)
    i = np.argmax(rising, axis=-1)
    a = np.take_along_axis(im, i[..., None], -1)[..., 0]
    b = np.take_along_axis(im, i[..., None] + 1, -1)[..., 0]
    x = -a / (b - a)
    f = fine_grid[i] + (fine_grid[1] - fine_grid[0]) * x
    ra = np.take_along_axis(re, i[..., None], -1)[..., 0]
    rb = np.take_along_axis(re, i[..., None] + 1, -1)[..., 0]
    return np.where(has, f, np.nan), np.where(has, ra + (rb - ra) * x, np.nan)


def _table(blocks):
    """For each amplitude of A_GRID the resonance f(A) of every code and the net conductance there;
    the oscillation's amplitude is where that conductance crosses zero (growing below, decaying
    above), and its frequency f(A) interpolated there."""
    fine_grid = np.arange(F_GRID[0], F_GRID[-1], 1e6)
    w = 2 * np.pi * fine_grid
    wd = 2 * np.pi * F_DRIVE
    c_fixed = _as_capacitance(blocks.y_fixed)(fine_grid)
    c_coarse = _as_capacitance(blocks.y_coarse)(fine_grid)           # (128, n)
    c_tap = _as_capacitance(blocks.y_tap)(fine_grid)                 # (64, n)
    dy_c = np.array([blocks.dy_coarse(c) for c in range(N_COARSE)])  # (128, nA)
    dy = dy_c + (blocks.dy_core + blocks.dy_buf)[None, :]
    d_cap, d_g = dy.imag / wd, dy.real                               # (128, nA)
    n_a = A_GRID.size
    f_a = np.full((n_a, N_COARSE, N_FINE), np.nan)
    g_a = np.full((n_a, N_COARSE, N_FINE), np.nan)
    for fc in range(N_FINE):
        y_line = blocks.line.y_open(fine_grid, 1j * w * c_tap[fc])
        base = y_line + 1j * w * (c_fixed + c_coarse)                # (128, n)
        for ia in range(n_a):
            y = base + 1j * w * d_cap[:, ia, None] + d_g[:, ia, None]
            f_a[ia, :, fc], g_a[ia, :, fc] = _resonances(fine_grid, y.imag, y.real)
    if not np.all(np.isfinite(f_a)):
        raise SimulationError("some codes have no resonance in the model's band (8-13 GHz)")
    if np.allclose(blocks.dy_core, 0) and np.allclose(blocks.dy_buf, 0) and np.allclose(blocks.dy_cb, 0):
        return f_a[0], np.full((N_COARSE, N_FINE), np.nan)
    table = np.full((N_COARSE, N_FINE), np.nan)
    amp = np.full((N_COARSE, N_FINE), np.nan)
    for c in range(N_COARSE):
        for fc in range(N_FINE):
            g = g_a[:, c, fc]
            if g[0] >= 0:
                raise SimulationError(f"code ({c}, {fc}) does not start in the model: net conductance "
                                      f"{g[0] * 1e3:.3f} mS at the smallest amplitude")
            up = np.nonzero(g >= 0)[0]
            k = up[0] if up.size else n_a - 1          # beyond the grid: extrapolate from the last two
            x = -g[k - 1] / (g[k] - g[k - 1])
            amp[c, fc] = A_GRID[k - 1] + x * (A_GRID[k] - A_GRID[k - 1])
            table[c, fc] = f_a[k - 1, c, fc] + x * (f_a[k, c, fc] - f_a[k - 1, c, fc])
    return table, amp
