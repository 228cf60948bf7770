"""The whole macro through a list of codes in one transient, and the frequency of each code.

Used by the agree bench (sixteen codes against the model) and by the fine sweep (all 64 fine codes
at one coarse code). The macro (circuits/vastapline.spice, every block as transistors, the drawn
ones extracted) runs enabled from its operating point (vreg settled, the amplitude loop at full
boost); one differential current pulse across the tank (KICK_MA for ~40 ps at 0.5 ns) starts the
oscillation, and each code's window sees the circuit alone. (A white seed from trrandom set a
breakpoint every 10 ps through the whole run, each of which cut the next step: ~1.6 times the time
points; benches/push_body.inc.) The first code holds
until start_ns, each next one hold_ns more; the code lines step with 50 ps edges through 200 ohm.
The step is pinned at step_ps (trapezoidal, which keeps the oscillator's amplitude), and each code's
frequency is a least-squares fit of the tank's rising crossings over the last measure_ns of its hold,
corrected by the trapezoidal rule's known error (model/meas.py; design review R8).
"""
import subprocess
from pathlib import Path

from model import meas
from model.dco import ROOT, SimulationError, coarse_lines, fine_lines

EDGE_PS = 50        # code-line edges
KICK_MA = 1.0       # the start-up kick: ~40 fC, some tens of mV on the tank


def segment_end(i, start_ns, hold_ns):
    """Code i holds until this time (s)."""
    return (start_ns + i * hold_ns) * 1e-9


def _pwl(levels, vdd, start_ns, hold_ns):
    pts = [f"0 {vdd * levels[0]}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = segment_end(i - 1, start_ns, hold_ns)
            pts.append(f"{t:.6e} {vdd * levels[i - 1]}")
            pts.append(f"{t + EDGE_PS * 1e-12:.6e} {vdd * levels[i]}")
    return "PWL(" + " ".join(pts) + ")"


def deck(title, header, netlist, vdd, codes, start_ns, hold_ns, step_ps, out, tap_out=None):
    """The transient deck through `codes` [(coarse, fine), ...], writing the tank's voltage to out
    (and, with tap_out, the fine-bank tap's two node voltages to tap_out)."""
    c_levels = [coarse_lines(c) for c, _ in codes]
    f_levels = [fine_lines(f) for _, f in codes]
    stop = segment_end(len(codes) - 1, start_ns, hold_ns)
    cnames = " ".join(f"c{k}" for k in range(7))
    fnames = " ".join(f"f{j}" for j in range(63))
    lines = [
        title, f".include {header}", f".include {netlist}",
        f".include {ROOT}/circuits/vastapline.spice",
        f".include {ROOT}/benches/iref_src.inc",
        f".include {ROOT}/benches/divload.inc",
        f"Vdd vdd 0 {vdd}", f"Vrs vrsup 0 {vdd}", "Xref iref vrsup iref_src",
        f"Ven ens 0 {vdd}", "Rbe ens bias_en 200", "Rce ens core_en 200", "Rbu ens buf_en 200",
        "Vde des 0 0", "Rde des det_en 200",
    ]
    for k in range(7):
        lines += [f"Vc{k} c{k}s 0 {_pwl([lv[k] for lv in c_levels], vdd, start_ns, hold_ns)}", f"Rc{k} c{k}s c{k} 200"]
    for j in range(63):
        lines += [f"Vf{j} f{j}s 0 {_pwl([lv[j] for lv in f_levels], vdd, start_ns, hold_ns)}", f"Rf{j} f{j}s f{j} 200"]
    lines += [
        f"Xdut vdd 0 iref bias_en core_en buf_en det_en {cnames} {fnames} outp outn det vastapline",
        f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload",
        "* start-up kick: one differential current pulse across the tank",
        f"Ikick xdut.op xdut.on PWL(0 0 0.5n 0 0.52n {KICK_MA}m 0.54n {KICK_MA}m 0.56n 0)",
        "* KLU: with the default sparse solver agree at tt spent 440 of 852 s in factoring in the CI run",
        "* of commit 4479b3b (its pivot order; 15 s at slow and fast), as push_lo did at fast; KLU gave",
        "* the same figures in 255 s (private run at tt)",
        ".options klu",
        ".control", "set num_threads=1",
        f"tran {step_ps}p {stop:.6e} 0 {step_ps}p",
        "let vtank = v(xdut.op) - v(xdut.on)",
        f"wrdata {out} vtank",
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
    if done.returncode != 0 or "too small" in log or "simulation interrupted" in log:
        raise SimulationError(f"the transient failed, see {folder / (name + '.log')}")


def frequencies(path, codes, start_ns, hold_ns, measure_ns):
    """{code: (frequency, differential peak amplitude)} over each code's last measure_ns."""
    t, w = meas.read_wrdata(path, ["vtank"])
    out = {}
    for i, code in enumerate(codes):
        t1 = segment_end(i, start_ns, hold_ns)
        tw, vw = meas.window(t, w["vtank"], t1 - measure_ns * 1e-9, t1)
        f = meas.trap_corrected_frequency(tw, meas.frequency_lsq(tw, vw, 0.0, 20))
        out[code] = (f, float(vw.max() - vw.min()) / 2)
    return out


def tap_balance(path, tap_path, codes, start_ns, hold_ns, measure_ns):
    """{code: common-mode over differential amplitude at the carrier at the fine-bank tap} over each
    code's last measure_ns (model/meas.py, common_mode_ratio, over the window's whole periods at the
    frequency fitted to the tank's crossings). A balanced tank gives ~0; a bank loading one side of
    the line turns part of the tap's differential swing into common mode."""
    t, w = meas.read_wrdata(path, ["vtank"])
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
