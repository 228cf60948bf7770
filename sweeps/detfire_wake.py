#!/usr/bin/env python3
"""What make detfire's samples mean for ready: an estimate on the wake bench's nominal record.

    python3 sweeps/detfire_wake.py WAKE_DIR DETFIRE_DIR CORNER N

WAKE_DIR is the folder of one wake run at CORNER (`signoff sim signoff/vastapline.toml wake --corner
CORNER --out RUN`: RUN/spec/wake/CORNER, with wake.dat and header.spice); DETFIRE_DIR the detfire
bench's folder of the same corner (RUN/spec/detfire: the nominal CORNER and the N samples
CORNER_sample_K). From the wake record (benches/wake.py's vectors, read as wake.py reads them): the
tank's envelope, det's rise after det_en, ready's rise, the output swing's 90% point (as wake.py
takes it) and the clock's rising edges (benches/wake.sp's Vclk). Each sample's ready time is then
estimated from its firing swing (model/detfire.py, ready_estimate: the nominal's envelope and lag,
whole clock periods from the nominal's ready). Prints, times from en rising:
  wake_det_ns, wake_ready_ns, wake_swing90_ns, wake_ready_margin_ns   the nominal wake run
  ready_ns_min, ready_ns_max         the estimated ready over the samples
  margin_ns_min                      the least estimated ready - swing90
  wake_sampling_edge_ns              the clock edge that first sampled the nominal's det high
  worst_phase_margin_nominal_ns      ready - swing90 at the start-up's worst phase against the
                                     clock (model/detfire.py, worst_phase_margin), nominal detector
  worst_phase_margin_min_ns          the same, the least over the samples (with its sample)
  worst_phase_negative               the samples whose worst-phase margin is below 0 (listed)
  early_samples                      the samples whose estimated ready comes before swing90 (listed)
  late_samples                       those past 100 ns, or whose det would not rise in the record
and, for each sample, a comment line with its firing swing and estimated ready.
Fails, with no figures, when a record is missing or garbled.
"""
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import detfire, meas  # noqa: E402

WAKE_LIMIT_NS = 100.0            # wake_to_ready


def wake_names():
    """The wake bench's vector names and settled window, from benches/wake.py itself."""
    spec = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.NAMES, mod.SETTLED_NS


def clock_edges(vdd, t_end):
    """Rising edges of the wake deck's clock (its Vclk PULSE, at half its rise) up to t_end."""
    text = (ROOT / "benches" / "wake.sp").read_text()
    m = re.search(r"(?m)^Vclk\s+\S+\s+\S+\s+PULSE\(0 \{vdd\} (\S+)n (\S+)p \S+p \S+n (\S+)n\)", text)
    if not m:
        raise detfire.RecordError("benches/wake.sp has no Vclk PULSE line of the expected form")
    td, tr, per = float(m[1]) * 1e-9, float(m[2]) * 1e-12, float(m[3]) * 1e-9
    return np.arange(td + tr / 2, t_end, per)


def corner_vdd(folder):
    text = (Path(folder) / "header.spice").read_text()
    m = re.search(r"(?m)^\.param vdd=(\S+)\s*$", text)
    if not m:
        raise detfire.RecordError(f"{folder}/header.spice has no .param vdd line")
    return float(m[1])


def main(argv):
    if len(argv) != 5 or not argv[4].isdigit():
        raise detfire.RecordError("usage: detfire_wake.py WAKE_DIR DETFIRE_DIR CORNER N")
    wake_dir, det_dir, corner, n = Path(argv[1]), Path(argv[2]), argv[3], int(argv[4])
    names, settled_ns = wake_names()
    vdd = corner_vdd(wake_dir)
    t, w = meas.read_wrdata(wake_dir / "wake.dat", names)
    t_en = meas.event_time(t, w["en"], vdd / 2, "rise")
    t_det_en = meas.event_time(t, w["det_en"], vdd / 2, "rise")
    t_det = meas.event_time(t, w["det"], vdd / 2, "rise", after=t_det_en)
    t_ready = meas.event_time(t, w["ready"], vdd / 2, "rise", after=t_en)
    # the output swing's 90% point, as benches/wake.py takes it
    te, ppk = meas.envelope(t, w["vdiff"])
    settled = ppk[te >= t[-1] - settled_ns * 1e-9]
    if settled.size < 20:
        raise meas.MeasureError("fewer than 20 settled cycles in the wake record")
    t90 = meas.first_time_reaching(te, ppk, 0.9, float(np.median(settled)))
    t_env, a_env = detfire.envelope(t, w["vtank"])
    edges = clock_edges(vdd, t[-1])
    t_first = float(edges[edges > t_det_en][0])
    nominal = detfire.read_record(det_dir / corner)
    if nominal["outcome"] != "fired":
        raise detfire.RecordError(f"the nominal detfire run at {corner} did not fire")
    recs = detfire.read_samples(det_dir, corner, n)
    ns = 1e9
    print(f"wake_det_ns = {(t_det - t_en) * ns:.2f}")
    print(f"wake_ready_ns = {(t_ready - t_en) * ns:.2f}")
    print(f"wake_swing90_ns = {(t90 - t_en) * ns:.2f}")
    print(f"wake_ready_margin_ns = {(t_ready - t90) * ns:.2f}")
    print(f"# nominal firing swing {nominal['fire_vpk']:.4f} V, reached by the wake envelope at "
          f"{(detfire.time_reaching(t_env, a_env, nominal['fire_vpk']) - t_en) * ns:.2f} ns")
    e_nom = float(edges[edges >= max(t_det, t_first)][0])
    m_nom = detfire.worst_phase_margin(t_env, a_env, nominal["fire_vpk"], nominal["fire_vpk"], t_det, t_ready,
                                       e_nom, t90)
    print(f"wake_sampling_edge_ns = {(e_nom - t_en) * ns:.2f}")
    print(f"worst_phase_margin_nominal_ns = {m_nom * ns:.2f}")
    ready, early, late, worst = {}, [], [], {}
    for k, r in recs.items():
        est = None
        x = r["fire_vpk"] if r["outcome"] == "fired" else (0.0 if r["outcome"] == "idle" else None)
        if x is not None:
            est = detfire.ready_estimate(t_env, a_env, x, nominal["fire_vpk"], t_det, t_ready, edges, t_first)
            m = detfire.worst_phase_margin(t_env, a_env, x, nominal["fire_vpk"], t_det, t_ready, e_nom, t90)
            if m is not None:
                worst[k] = m
        if est is None or est - t_en > WAKE_LIMIT_NS * 1e-9:
            late.append(k)
        if est is not None:
            ready[k] = est
            if est < t90:
                early.append(k)
        swing = f"{r['fire_vpk']:.4f} V" if r["outcome"] == "fired" else r["outcome"]
        shown = "none in the record" if est is None else f"{(est - t_en) * ns:.2f} ns"
        wp = f", worst-phase margin {worst[k] * ns:.2f} ns" if k in worst else ""
        print(f"# sample {k}: fires at {swing}, ready estimated at {shown}{wp}")
    if ready:
        print(f"ready_ns_min = {(min(ready.values()) - t_en) * ns:.2f}")
        print(f"ready_ns_max = {(max(ready.values()) - t_en) * ns:.2f}")
        print(f"margin_ns_min = {(min(ready.values()) - t90) * ns:.2f}")
    if worst:
        k_w = min(worst, key=worst.get)
        print(f"worst_phase_margin_min_ns = {worst[k_w] * ns:.2f}  # sample {k_w}")
    listed = lambda ks: " ".join(map(str, ks)) if ks else "none"  # noqa: E731
    print(f"worst_phase_negative = {sum(1 for m in worst.values() if m < 0)}  "
          f"# {listed(sorted(k for k, m in worst.items() if m < 0))}")
    print(f"early_samples = {len(early)}  # {listed(early)}")
    print(f"late_samples = {len(late)}  # {listed(late)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (detfire.RecordError, meas.MeasureError, OSError) as exc:
        print(f"detfire_wake: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
