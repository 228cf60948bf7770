"""vastapline's frequency model: code -> frequency, from block runs and the line as netlisted.

At the open end the differential admittance is

    Y_open(f; C, F) = Y_line(f; Y_tap(f; F)) + Y_fixed(f) + Y_coarse(f; C)

where Y_line is the shorted ladder seen from the open end with the fine bank's admittance Y_tap
across the tap (model/ladder.py, ABCD matrices), Y_fixed the core, the buffer's input (loaded by
the divider) and the open-end wiring, and Y_coarse the coarse bank at code C. The oscillation is at
the parallel resonance, where Im Y_open = 0. Each block admittance comes from an AC run of that
block alone at the same corner (and mismatch sample), with its real bias: block_deck() writes it.
This first cut is small-signal: the core's describing function and the harmonic (Groszkowski) term
are not in it yet.

Codes: coarse C in 0..127 and fine F in 0..63, higher codes give higher frequencies.
Coarse line c[k] = NOT bit k of C (high = bit's capacitors on); fine line f[j] = (j < F).
"""
import os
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


def block_deck(header, netlist, vdd, top_text):
    """The deck of the block runs: the fixed open-end load, the coarse bank at every coarse code
    and the fine bank at every fine code, each a copy fed at DC from the regulated vreg through
    1 uH per side and driven by a differential AC current of 1 A."""
    c_open, c_tap = wire_caps(top_text)
    c_init, f_init = coarse_lines(0), fine_lines(0)
    lines = [
        "vastapline block runs for the frequency model",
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
    lines += ["rusage totaltime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_block(path):
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    if raw.shape != (F_GRID.size, 7) or not np.all(np.isfinite(raw)):
        raise SimulationError(f"{path}: {raw.shape}, expected {(F_GRID.size, 7)} finite values")
    if not np.allclose(raw[:, 0], F_GRID, rtol=1e-9):
        raise SimulationError(f"{path}: frequencies differ from the grid")
    return raw[:, 1] + 1j * raw[:, 2], raw[:, 3] + 1j * raw[:, 4], raw[:, 5] + 1j * raw[:, 6]


class Blocks:
    """Admittances of the blocks on F_GRID, less the 1 uH feeds: the model's parameters."""

    def __init__(self, y_fixed, y_coarse, y_tap, line):
        self.y_fixed, self.y_coarse, self.y_tap, self.line = y_fixed, y_coarse, y_tap, line

    @classmethod
    def simulate(cls, folder, header, netlist, vdd, temp_c):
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
        netlist_text = Path(netlist).read_text()
        return cls(np.mean(ya, axis=0), np.array(yb), np.array(yt), Line(netlist_text, temp_c))

    def table(self):
        """f[C, F] in Hz for every code: the parallel resonance nearest the band."""
        return np.array([[resonance(self, c, fc) for fc in range(N_FINE)] for c in range(N_COARSE)]) \
            if False else _table(self)


def _as_capacitance(y):
    """Splines of Y/(jw) over F_GRID, which vary slowly (capacitances and small losses)."""
    w = 2 * np.pi * F_GRID
    return CubicSpline(F_GRID, y / (1j * w), axis=-1)


def _table(blocks):
    """Resonance of every code: the rising zero of Im Y_open on a 1 MHz grid, then refined by
    interpolation of Im Y_open between the two grid points that bracket it."""
    fine_grid = np.arange(F_GRID[0], F_GRID[-1], 1e6)
    w = 2 * np.pi * fine_grid
    c_fixed = _as_capacitance(blocks.y_fixed)(fine_grid)
    c_coarse = _as_capacitance(blocks.y_coarse)(fine_grid)           # (128, n)
    c_tap = _as_capacitance(blocks.y_tap)(fine_grid)                 # (64, n)
    table = np.full((N_COARSE, N_FINE), np.nan)
    for fc in range(N_FINE):
        y_line = blocks.line.y_open(fine_grid, 1j * w * c_tap[fc])
        im = (y_line + 1j * w * (c_fixed + c_coarse)).imag          # (128, n)
        rising = (im[:, :-1] < 0) & (im[:, 1:] >= 0)
        for c in range(N_COARSE):
            idx = np.nonzero(rising[c])[0]
            if idx.size == 0:
                continue
            i = idx[0]
            a, b = im[c, i], im[c, i + 1]
            table[c, fc] = fine_grid[i] + (fine_grid[i + 1] - fine_grid[i]) * (-a) / (b - a)
    if not np.all(np.isfinite(table)):
        raise SimulationError("some codes have no resonance in the model's band (8-13 GHz)")
    return table
