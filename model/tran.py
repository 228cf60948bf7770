"""The whole macro through a list of codes in one transient, and the frequency of each code.

Used by the agree bench (sixteen codes against the model), by the fine sweep (all 64 fine codes at
one coarse code) and by any bench that needs the macro's frequency at a list of codes. The macro
(circuits/vastapline.spice, every block as transistors, the drawn ones extracted) runs enabled from
its operating point (vreg settled, the amplitude loop at full boost); one differential current
pulse across the tank (KICK_MA for ~40 ps at 0.5 ns) starts the oscillation, and each code's window
sees the circuit alone. (A white seed from trrandom set a breakpoint every 10 ps through the whole
run, each of which cut the next step: ~1.6 times the time points; benches/push_body.inc.)

The codes reach the banks as in the product: through the code row (rtl/vastapline_code.sv), run by
Icarus in ngspice's d_cosim with the sequencer beside it (benches/logic_cosim.inc, one instance per
deck), whose registers load the code at each rising edge of the 100 MHz reference and drive each of
the 70 bank lines through its own kit inverter on vdd. The reference comes through 50 ohm with
100 ps edges, its first rising edge at FIRST_EDGE_NS; rst_n (through 50 ohm) holds the code row at
its reset code until RST_NS. The 13 code inputs are logic levels through 200 ohm with 100 ps edges;
each code is put on them half a period before the edge that loads it, the first from the operating
point. So code 0 reaches the lines at the first edge, code i (i >= 1) at start_ns + (i - 1) hold_ns,
and each hold, the first one's from FIRST_EDGE_NS to start_ns included, is a whole number of clock
periods (deck() raises otherwise). A window that ends at start_ns + i hold_ns ends on the edge that
loads the next code, ~0.3 ns before the lines move (clock receiver, 150 ps clock-to-output, the
bridge's edge, the inverter).
The sequencer's en is held low through 200 ohm, so it stays in OFF: the macro's enables are high
through 200 ohm from the operating point instead (vreg settled from the start; from power-down
vreg takes ~40-52 ns, which the wake bench covers), and the sequencer's six outputs, driven by
their kit inverters, are left unloaded by the macro here. Its det input is the macro's det output
(held low with det_en low), so det carries its real load.

The step is pinned at step_ps (trapezoidal, which keeps the oscillator's amplitude), and each code's
frequency is a least-squares fit of the tank's rising crossings over the last measure_ns of its hold,
corrected by the trapezoidal rule's known error (model/meas.py; design review R8). The run also
writes the code read back from the 70 lines, each taken at vdd/2, and the lines' distance from their
rails (readback_lines), and frequencies() stops with an error when a window's lines do not hold that
window's code at their rails (check_code): lines that never move (a missing .vvp leaves them all
low) give no figure, and neither does a run in which d_cosim could not load the logic (run()).
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from model import meas
from model.dco import ROOT, SimulationError

KICK_MA = 1.0       # the start-up kick: ~40 fC, some tens of mV on the tank
PERIOD_NS = 10.0    # the 100 MHz reference, which loads the code row
FIRST_EDGE_NS = 1.0 # its first rising edge, which loads code 0
RST_NS = 0.3        # rst_n released: the code row's reset code reaches the lines ~0.3 ns in
EDGE_PS = 100       # edges of the reference, rst_n and the code inputs
R_CODE = 200        # source impedance of the code inputs and of the enables
VVP = ROOT / "build" / "cosim" / "vastapline_logic.vvp"   # make cosim
LINES = [f"c{k}" for k in range(7)] + [f"f{j}" for j in range(63)]
READBACK = ["ccode", "fcode", "offrail"]   # what readback_lines() computes, in this order
OFFRAIL_MEAN = 0.1  # the lines' distance from their rails, summed over the 70 in units of vdd and
                    # averaged over a window: one line halfway gives 0.5; the tank's ripple on the
                    # lines, in phase on all 70, reached 0.24 at its peaks and averages out (agree, tt)


def segment_end(i, start_ns, hold_ns):
    """Code i holds until this time (s)."""
    return (start_ns + i * hold_ns) * 1e-9


def _periods(ns, what):
    """ns as a whole number (>= 1) of clock periods; raises ValueError otherwise."""
    n = round(ns / PERIOD_NS)
    if n < 1 or abs(ns - n * PERIOD_NS) > 1e-6:
        raise ValueError(f"{what} of {ns:g} ns is not a whole number of {PERIOD_NS:g} ns clock periods")
    return n


def _pwl(levels, vdd, start_ns, hold_ns):
    """A code input through the list: code i (i >= 1) put on it half a period before its edge."""
    pts = [f"0 {vdd * levels[0]}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = segment_end(i - 1, start_ns, hold_ns) - PERIOD_NS * 0.5e-9
            pts.append(f"{t:.6e} {vdd * levels[i - 1]}")
            pts.append(f"{t + EDGE_PS * 1e-12:.6e} {vdd * levels[i]}")
    return "PWL(" + " ".join(pts) + ")"


def logic_include():
    """benches/logic_cosim.inc with the compiled logic's path filled in (ngspice does not expand
    $ROOT; signoff does so only in the decks that it runs itself). Raises ValueError when the .vvp
    has not been built."""
    if not VVP.is_file():
        raise ValueError(f"{VVP} is missing: run make cosim first")
    text = (ROOT / "benches" / "logic_cosim.inc").read_text()
    name = "$ROOT/build/cosim/vastapline_logic.vvp"
    if text.count(name) != 1:
        raise ValueError(f"benches/logic_cosim.inc does not name {name} once")
    return text.replace(name, str(VVP))


def readback_lines():
    """Control lines (after tran) that read the code back from the 70 bank lines, each line taken
    at vdd/2: ccode = 127 - sum 2^k [c_k > vdd/2] and fcode = sum [f_j > vdd/2] (c[k] = NOT
    coarse[k], f[j] = (j < fine)), and offrail, the sum over the 70 lines of each one's distance
    from the rail that it is nearer, over vdd (0 with every line at its rail, 0.5 for one line
    halfway; signed, so that ripple averages out)."""
    out = ["* the code read back from the 70 bank lines (model/tran.py, readback_lines)",
           "let vhalf = v(vdd) / 2",
           "let ccode = 127 - (" + " + ".join(f"{1 << k} * (v(c{k}) gt vhalf)" for k in range(7)) + ")",
           "let fcode = " + " + ".join(f"(v(f{j}) gt vhalf)" for j in range(63)),
           "let offrail = 0 * vhalf"]
    out += [f"let offrail = offrail + (v({n}) - (v({n}) gt vhalf) * v(vdd)) * (1 - 2 * (v({n}) gt vhalf)) / v(vdd)"
            for n in LINES]
    return out


def check_code(t, w, code, t0, t1):
    """Raises MeasureError unless the lines read back (w: READBACK vectors over t) hold code
    (coarse, fine) at every sample of t0..t1, with their distance from the rails within OFFRAIL_MEAN
    on average. Returns the largest and the mean distance."""
    for name, want in (("ccode", code[0]), ("fcode", code[1])):
        _, got = meas.window(t, w[name], t0, t1)
        if np.any(np.abs(got - want) >= 0.5):
            bad = got[np.argmax(np.abs(got - want))]
            raise meas.MeasureError(f"the {'coarse' if name == 'ccode' else 'fine'} lines read {bad:.0f}, not {want}, "
                                    f"in {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns")
    tl, off = meas.window(t, w["offrail"], t0, t1)
    worst, avg = float(np.max(off)), meas.mean(tl, off, t0, t1)
    if avg > OFFRAIL_MEAN:
        raise meas.MeasureError(f"the lines stand off their rails by {avg:.3f} vdd on average and {worst:.3f} at most "
                                f"(sum over the 70) in {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns")
    return worst, avg


def deck(title, header, netlist, vdd, codes, start_ns, hold_ns, step_ps, out, tap_out=None):
    """The transient deck through `codes` [(coarse, fine), ...], writing the tank's voltage and the
    code read back from the lines to out (and, with tap_out, the fine-bank tap's two node voltages to
    tap_out). Raises ValueError when start_ns - FIRST_EDGE_NS or (with
    more than one code) hold_ns is not a whole number of clock periods."""
    if not codes:
        raise ValueError("no codes")
    for c, f in codes:
        if not (0 <= c <= 127 and 0 <= f <= 63):
            raise ValueError(f"code {(c, f)} is outside coarse 0..127, fine 0..63")
    _periods(start_ns - FIRST_EDGE_NS, f"the first code's hold (start_ns - {FIRST_EDGE_NS:g} ns)")
    if len(codes) > 1:
        _periods(hold_ns, "the hold")
    bits_c = [[(c >> k) & 1 for c, _ in codes] for k in range(7)]
    bits_f = [[(f >> k) & 1 for _, f in codes] for k in range(6)]
    stop = segment_end(len(codes) - 1, start_ns, hold_ns)
    cnames = " ".join(f"c{k}" for k in range(7))
    fnames = " ".join(f"f{j}" for j in range(63))
    edge = f"{EDGE_PS}p"
    lines = [
        title, f".include {header}", f".include {netlist}",
        f".include {ROOT}/circuits/vastapline.spice",
        logic_include().rstrip("\n"),
        f".include {ROOT}/benches/iref_src.inc",
        f".include {ROOT}/benches/divload.inc",
        f"Vdd vdd 0 {vdd}", f"Vrs vrsup 0 {vdd}", "Xref iref vrsup iref_src",
        f"Ven ens 0 {vdd}", f"Rbe ens bias_en {R_CODE}", f"Rce ens core_en {R_CODE}", f"Rbu ens buf_en {R_CODE}",
        "Vde des 0 0", f"Rde des det_en {R_CODE}",
        "* the 100 MHz reference and rst_n through 50 ohm; the sequencer's en low (it stays in OFF)",
        f"Vclk clks 0 PULSE(0 {vdd} {FIRST_EDGE_NS}n {edge} {edge} {PERIOD_NS / 2 - EDGE_PS * 1e-3:g}n {PERIOD_NS:g}n)",
        "Rclk clks clk 50",
        f"Vrst rsts 0 PULSE(0 {vdd} {RST_NS}n {edge} {edge} 1 2)",
        "Rrst rsts rst_n 50",
        f"Rsen des en {R_CODE}",
        "* the code inputs, logic levels through 200 ohm",
    ]
    for k in range(7):
        lines += [f"Vco{k} coarse{k}s 0 {_pwl(bits_c[k], vdd, start_ns, hold_ns)}", f"Rco{k} coarse{k}s coarse{k} {R_CODE}"]
    for k in range(6):
        lines += [f"Vfi{k} fine{k}s 0 {_pwl(bits_f[k], vdd, start_ns, hold_ns)}", f"Rfi{k} fine{k}s fine{k} {R_CODE}"]
    lines += [
        "* the logic: the code row drives the 70 bank lines; the sequencer's outputs are left unloaded",
        "Xlogic clk rst_n en det coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 sq_bias_en sq_core_en sq_buf_en sq_det_en sq_ready sq_fail",
        f"+ {cnames} {fnames} vdd 0 logic_cosim",
        f"Xdut vdd 0 iref bias_en core_en buf_en det_en {cnames} {fnames} outp outn det vastapline",
        f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload",
        "* start-up kick: one differential current pulse across the tank",
        f"Ikick xdut.op xdut.on PWL(0 0 0.5n 0 0.52n {KICK_MA}m 0.54n {KICK_MA}m 0.56n 0)",
        "* KLU: with the default sparse solver agree at tt spent 440 of 852 s in factoring in the CI run",
        "* of commit 4479b3b (its pivot order; 15 s at slow and fast), as push_lo did at fast; KLU gave",
        "* the same figures in 255 s (private run at tt)",
        ".options klu",
        ".control", "set num_threads=1",
        "* trtol 7, ngspice's default and this deck's before the logic joined it: with any XSPICE device",
        "* (d_cosim, the bridges) in a circuit ngspice lowers trtol to 1 for the whole of it. At tt over",
        "* 0-20 ns, trtol 1 gave 13,773 time points (2,062 rejected) in 96 s, trtol 7 10,333 (2) in 75 s,",
        "* with the same frequency (within 0.01 MHz) and amplitude (0.1 mV) from 9.5 to 20 ns (private runs)",
        "set xtrtol=7",
        "* only what the figures need: the tank and the lines",
        "save v(xdut.op) v(xdut.on) v(vdd) " + " ".join(f"v(c{k})" for k in range(7)),
        "save " + " ".join(f"v(f{j})" for j in range(32)),
        "save " + " ".join(f"v(f{j})" for j in range(32, 63)),
        *(["save v(xdut.tp) v(xdut.tn)"] if tap_out else []),
        f"tran {step_ps}p {stop:.6e} 0 {step_ps}p",
        "let vtank = v(xdut.op) - v(xdut.on)",
        *readback_lines(),
        f"wrdata {out} vtank {' '.join(READBACK)}",
        *([f"wrdata {tap_out} v(xdut.tp) v(xdut.tn)"] if tap_out else []),
        "rusage all", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Writes and runs a deck in folder; raises SimulationError when ngspice fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as fh:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    # d_cosim runs on when it cannot load the logic ("Unable to open input file", then port
    # counts of 0): that run is void too
    bad = re.search(r"(?im)too small|simulation interrupted|unable to open input file|mismatched xspice|d_cosim failed", log)
    if done.returncode != 0 or bad:
        raise SimulationError(f"the transient failed ({bad[0] if bad else done.returncode}), see {folder / (name + '.log')}")


def frequencies(path, codes, start_ns, hold_ns, measure_ns):
    """{code: (frequency, differential peak amplitude)} over each code's last measure_ns. Raises
    MeasureError when the lines read back in a window do not hold that window's code (check_code)."""
    t, w = meas.read_wrdata(path, ["vtank"] + READBACK)
    out = {}
    for i, code in enumerate(codes):
        t1 = segment_end(i, start_ns, hold_ns)
        t0 = t1 - measure_ns * 1e-9
        try:
            check_code(t, w, code, t0, t1)
        except meas.MeasureError as exc:
            raise meas.MeasureError(f"code {code}: {exc}") from exc
        tw, vw = meas.window(t, w["vtank"], t0, t1)
        f = meas.trap_corrected_frequency(tw, meas.frequency_lsq(tw, vw, 0.0, 20))
        out[code] = (f, float(vw.max() - vw.min()) / 2)
    return out


def tap_balance(path, tap_path, codes, start_ns, hold_ns, measure_ns):
    """{code: common-mode over differential amplitude at the carrier at the fine-bank tap} over each
    code's last measure_ns (model/meas.py, common_mode_ratio, over the window's whole periods at the
    frequency fitted to the tank's crossings). A balanced tank gives ~0; a bank loading one side of
    the line turns part of the tap's differential swing into common mode."""
    t, w = meas.read_wrdata(path, ["vtank"] + READBACK)
    tt, tap = meas.read_wrdata(tap_path, ["tp", "tn"])
    out = {}
    for i, code in enumerate(codes):
        t1 = segment_end(i, start_ns, hold_ns)
        tw, vw = meas.window(t, w["vtank"], t1 - measure_ns * 1e-9, t1)
        f = meas.frequency_lsq(tw, vw, 0.0, 20)
        tq, vp = meas.window(tt, tap["tp"], t1 - measure_ns * 1e-9, t1)
        _, vn = meas.window(tt, tap["tn"], t1 - measure_ns * 1e-9, t1)
        out[code] = meas.common_mode_ratio(tq, vp, vn, f, int(measure_ns * 1e-9 * f * 0.9))
    return out
