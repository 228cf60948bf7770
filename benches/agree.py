#!/usr/bin/env python3
"""The agree bench: model against transistors at sixteen codes, at one corner.

A command bench (signoff runs it once per corner, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). It
  1. simulates the blocks and builds the model's code table (model/dco.py, as the table bench does);
  2. runs one transient of the whole macro (circuits/vastapline.spice, every block as transistors)
     through sixteen codes: both ends, top codes, and fine 0 and 63 at a low and a high coarse code,
     in the order of their coarse code so that each change asks little of the amplitude loop,
     enabled from the start (its operating point has vreg settled; the oscillation starts from a seed
     and the loop settles before the first code's window); each code is held HOLD_NS, and its
     frequency is a least-squares fit of the tank's rising crossings over its last MEASURE_NS, with the
     step pinned at 0.9731 ps and the trapezoidal rule's known error, (w h)^2/12, corrected (model/meas.py;
     design review R8);
  3. compares them.
Figures:
  err_max_pct        largest |f_tran - f_model| / f_model over the sixteen codes
  tran_f_lo_ghz      transistor frequency at the lowest code (every capacitor on)
  tran_f_hi_ghz      transistor frequency at the highest code (every capacitor off)
  fine_span_err_pct  largest |span_tran - span_model| / span_model of the fine span f(C,63) - f(C,0)
                     at the low and the high coarse code (design review R11)
Where the transistors' fine span has the other sign than the model's, or differs from it by more
than 10%, at either coarse code, the fine bank is not doing in the macro what the model says (a dead
or reversed bank): the bench then prints no figures and exits non-zero.
"""
import os
import subprocess
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, meas  # noqa: E402
from model.dco import ROOT, Blocks, SimulationError, coarse_lines, fine_lines  # noqa: E402

LOW_C, HIGH_C = 16, 112
CODES = [(0, 0), (0, 63), (LOW_C, 0), (LOW_C, 63), (32, 32), (48, 10), (64, 32), (80, 50), (96, 20),
         (104, 40), (HIGH_C, 0), (HIGH_C, 63), (120, 32), (126, 63), (127, 0), (127, 63)]
START_NS = 20.0     # start-up and the loop's settling before the first code's window
HOLD_NS = 6.0       # each code's time: the loop re-settles, then the window
MEASURE_NS = 2.5    # the fit window: the last 2.5 ns of each hold
STEP_PS = 0.9731    # pinned step (trapezoidal); not a divisor of the code edges (doc/failures.md, wake)
EDGE_PS = 50        # code-line edges
SPAN_LIMIT = 0.10   # fine span check


def segment_end(i):
    """Code i holds until this time (s): the first for START_NS, each next one HOLD_NS more."""
    return (START_NS + i * HOLD_NS) * 1e-9


def pwl(levels, vdd):
    """PWL text for one code line that takes levels[i] during code i."""
    pts = [f"0 {vdd * levels[0]}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            t = segment_end(i - 1)
            pts.append(f"{t:.6e} {vdd * levels[i - 1]}")
            pts.append(f"{t + EDGE_PS * 1e-12:.6e} {vdd * levels[i]}")
    return "PWL(" + " ".join(pts) + ")"


def transient_deck(header, netlist, vdd):
    c_levels = [coarse_lines(c) for c, _ in CODES]
    f_levels = [fine_lines(f) for _, f in CODES]
    stop = segment_end(len(CODES) - 1)
    cnames = " ".join(f"c{k}" for k in range(7))
    fnames = " ".join(f"f{j}" for j in range(63))
    lines = [
        "vastapline agree: the whole macro through sixteen codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/vastapline.spice",
        f".include {ROOT}/benches/iref_src.inc",
        f".include {ROOT}/benches/divload.inc",
        f"Vdd vdd 0 {vdd}",
        f"Vrs vrsup 0 {vdd}",
        "Xref iref vrsup iref_src",
        f"Ven ens 0 {vdd}",
        "Rbe ens bias_en 200", "Rce ens core_en 200", "Rbu ens buf_en 200",
        "Vde des 0 0", "Rde des det_en 200",
    ]
    for k in range(7):
        lines += [f"Vc{k} c{k}s 0 {pwl([lv[k] for lv in c_levels], vdd)}", f"Rc{k} c{k}s c{k} 200"]
    for j in range(63):
        lines += [f"Vf{j} f{j}s 0 {pwl([lv[j] for lv in f_levels], vdd)}", f"Rf{j} f{j}s f{j} 200"]
    lines += [
        f"Xdut vdd 0 iref bias_en core_en buf_en det_en {cnames} {fnames} outp outn det vastapline",
        f"Vld vld 0 {vdd}", "Xload outp outn vld 0 divload",
        "* start-up seed: white current across the tank, 10 ps samples (signoff's seed); a fixed 5 uA,",
        "* of the order of the core's own noise as the wake bench sizes it (6.9-8.5 uA)",
        "Inoise xdut.op xdut.on dc 0 trrandom(2 10p 0 5u 0)",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:.6e} 0 {STEP_PS}p",
        "let vtank = v(xdut.op) - v(xdut.on)",
        "wrdata agree.dat vtank",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    blocks = Blocks.simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                             float(env["SIGNOFF_TEMP"]))
    table, amp, cur = blocks.table(with_amplitude=True)
    (folder / "agree.sp").write_text(transient_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd))
    with open(folder / "agree.log", "w") as fh:
        done = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SimulationError(f"the transient failed, see {folder / 'agree.log'}")
    t, w = meas.read_wrdata(folder / "agree.dat", ["vtank"])
    f_tran, amp_tran = {}, {}
    for i, code in enumerate(CODES):
        t1 = segment_end(i)
        tw, vw = meas.window(t, w["vtank"], t1 - MEASURE_NS * 1e-9, t1)
        f_tran[code] = meas.trap_corrected_frequency(tw, meas.frequency_lsq(tw, vw, 0.0, 20))
        amp_tran[code] = meas.peak_to_peak(t, w["vtank"], t1 - MEASURE_NS * 1e-9, t1) / 2
    errors = {code: abs(f_tran[code] - table[code]) / table[code] * 100 for code in CODES}
    # the per-code record first, as comment lines (not figures), so that a failed span check
    # below still leaves the run's frequencies in the log
    for code in CODES:
        print(f"# code {code}: tran {f_tran[code] / 1e9:.5f} GHz, model {table[code] / 1e9:.5f} GHz, "
              f"error {errors[code]:.3f} %, model amplitude {amp[code]:.3f} V, model boost {cur[code] * 1e6:.0f} uA, "
              f"tran amplitude {amp_tran[code]:.3f} V (differential peak)")
    span_err = []
    for c in (LOW_C, HIGH_C):
        span_t = f_tran[(c, 63)] - f_tran[(c, 0)]
        span_m = table[c, 63] - table[c, 0]
        print(f"# fine span at coarse {c}: transistors {span_t / 1e6:.3f} MHz, model {span_m / 1e6:.3f} MHz")
        rel = (span_t - span_m) / span_m
        if span_t * span_m <= 0 or abs(rel) > SPAN_LIMIT:
            raise meas.MeasureError(
                f"fine span at coarse {c}: transistors {span_t / 1e6:.3f} MHz, model {span_m / 1e6:.3f} MHz: "
                "the fine bank does not act in the macro as the model says")
        span_err.append(abs(rel) * 100)
    print(f"err_max_pct = {max(errors.values()):.4f}")
    print(f"tran_f_lo_ghz = {f_tran[(0, 0)] / 1e9:.5f}")
    print(f"tran_f_hi_ghz = {f_tran[(127, 63)] / 1e9:.5f}")
    print(f"fine_span_err_pct = {max(span_err):.3f}")


if __name__ == "__main__":
    bench.run("agree", main)
