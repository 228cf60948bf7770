"""The detector's firing record (benches/detfire.py) and the summary of its mismatch samples
(sweeps/detfire_samples.py).

Each run of the bench writes detfire.rec in its folder: one 'name = value' a line, with
    outcome = fired    fire_vpk, loop_vpk, fire_over_loop, cpu_s
    outcome = never    loop_vpk, ramp_max_vpk, cpu_s  (det never rose through vdd/2 on the ramp)
    outcome = idle     loop_vpk, cpu_s  (det rose before the tank swung at all: a dead core's fire)
A record that is missing, holds an unknown or repeated name, misses a figure of its outcome, or whose
figures are not finite and positive, or whose ratio disagrees with its two amplitudes, is an error:
no summary is made from it.

It also holds the estimate of what a sample's firing swing means for ready on the wake bench's
nominal record (ready_estimate, sweeps/detfire_wake.py).
"""
import math
import re
from pathlib import Path

import numpy as np

from model import meas

RECORD = "detfire.rec"
FIGURES = {"fired": ("fire_vpk", "loop_vpk", "fire_over_loop", "cpu_s"),
           "never": ("loop_vpk", "ramp_max_vpk", "cpu_s"),
           "idle": ("loop_vpk", "cpu_s")}
LINE = re.compile(r"^([a-z_]+) = (\S+)$")
EARLY = 0.90      # a sample firing below EARLY x loop_vpk can raise ready before the swing's 90% point
LATE = 0.95       # one firing above LATE x loop_vpk leaves ready to the loop's overshoot


class RecordError(ValueError):
    """A detfire record or a set of samples that is missing, garbled or incomplete."""


def record_text(outcome, **figures):
    """The text of a record: the outcome, then its figures in FIGURES' order."""
    if outcome not in FIGURES or set(figures) != set(FIGURES[outcome]):
        raise RecordError(f"a {outcome!r} record takes {FIGURES.get(outcome)}, not {sorted(figures)}")
    return "".join([f"outcome = {outcome}\n"] + [f"{n} = {figures[n]:.6g}\n" for n in FIGURES[outcome]])


def parse_record(text):
    """A record's outcome and figures: {'outcome': 'fired' | 'never', name: float, ...}."""
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            raise RecordError(f"a record line that does not parse: {line!r}")
        if m[1] in got:
            raise RecordError(f"{m[1]} is given twice")
        got[m[1]] = m[2]
    outcome = got.pop("outcome", None)
    if outcome not in FIGURES:
        raise RecordError(f"no known outcome in the record (got {outcome!r})")
    if set(got) != set(FIGURES[outcome]):
        raise RecordError(f"a {outcome} record has {sorted(got)}, expected {sorted(FIGURES[outcome])}")
    out = {"outcome": outcome}
    for name, value in got.items():
        try:
            v = float(value)
        except ValueError:
            raise RecordError(f"{name} = {value!r} is not a number") from None
        if not (math.isfinite(v) and v > 0):
            raise RecordError(f"{name} = {value} is not finite and positive")
        out[name] = v
    if outcome == "fired" and not math.isclose(out["fire_over_loop"], out["fire_vpk"] / out["loop_vpk"], rel_tol=1e-4):
        raise RecordError(f"fire_over_loop {out['fire_over_loop']} is not fire_vpk / loop_vpk")
    return out


def read_record(folder):
    """The record of one run's folder."""
    path = Path(folder) / RECORD
    try:
        text = path.read_text()
    except OSError as exc:
        raise RecordError(f"cannot read {path}: {exc}") from exc
    return parse_record(text)


def read_samples(folder, corner, expect):
    """{sample number: record} of the folders CORNER_sample_K under `folder` (signoff's layout for
    `signoff sim ... --samples N`), which must be exactly 1..expect."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder} is not a folder")
    found = {}
    for sub in folder.iterdir():
        m = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", sub.name)
        if m and sub.is_dir():
            found[int(m[1])] = read_record(sub)
    if sorted(found) != list(range(1, expect + 1)):
        raise RecordError(f"{folder}: samples {sorted(found)} at {corner}, expected 1..{expect}")
    return dict(sorted(found.items()))


def summary(records):
    """Figures over the samples {k: record}: the smallest and largest fire_over_loop with their
    samples, the samples that never fired and those that fired with no swing (each listed), those
    firing below EARLY and above LATE of the loop's swing, the spreads of fire_vpk and loop_vpk, and
    the CPU seconds summed."""
    if not records:
        raise RecordError("no samples")
    fired = {k: r for k, r in records.items() if r["outcome"] == "fired"}
    never = sorted(k for k, r in records.items() if r["outcome"] == "never")
    idle = sorted(k for k, r in records.items() if r["outcome"] == "idle")
    out = {"samples": len(records), "fired": len(fired), "never": never, "idle": idle,
           "cpu_s": sum(r["cpu_s"] for r in records.values()),
           "loop_vpk_min": min(r["loop_vpk"] for r in records.values()),
           "loop_vpk_max": max(r["loop_vpk"] for r in records.values())}
    if fired:
        ratio = {k: r["fire_over_loop"] for k, r in fired.items()}
        k_lo, k_hi = min(ratio, key=ratio.get), max(ratio, key=ratio.get)
        out.update(ratio_min=ratio[k_lo], ratio_min_sample=k_lo, ratio_max=ratio[k_hi], ratio_max_sample=k_hi,
                   fire_vpk_min=min(r["fire_vpk"] for r in fired.values()),
                   fire_vpk_max=max(r["fire_vpk"] for r in fired.values()),
                   early=sorted(k for k, v in ratio.items() if v < EARLY),
                   late=sorted(k for k, v in ratio.items() if v > LATE))
        mean = sum(ratio.values()) / len(ratio)
        out["ratio_mean"] = mean
        out["ratio_sigma"] = (math.sqrt(sum((v - mean) ** 2 for v in ratio.values()) / (len(ratio) - 1))
                              if len(ratio) > 1 else 0.0)
    return out


# ---- what a sample's firing swing means for ready, on the wake bench's nominal record ----
# The estimate (sweeps/detfire_wake.py): the wake bench's nominal run at the corner gives the tank's
# envelope A(t), the time det rose, the time ready rose and the clock edges. A sample whose det fires
# (on detfire's slow ramp) at the swing x in place of the nominal's x_nom is taken to rise at
#     t_det(x) = t_det_nom + (t_A(x) - t_A(x_nom)),     t_A(x) the first time A(t) >= x,
# that is with the nominal's lag behind the swing and on the nominal's envelope; the sequencer takes
# the first clock edge at or after t_det (and not before the first edge that counts, the one after
# det_en), and raises ready two edges later: ready moves by whole clock periods from the nominal's.
# The start-up's own phase against the clock is not the wake bench's to choose (the oscillation
# builds from noise some tens of ns after core_en), so worst_phase_margin also gives the margin over
# the 90% point for the phase at which det rises just as an edge samples it: the whole start-up
# (det and the 90% point alike) moved against the clock, det caught at once.


def envelope(t, y):
    """The differential peak against time of an oscillation about 0: at each positive half-cycle
    peak, the mean of that peak and the negative peaks' envelope interpolated there
    (model/meas.py, peak_envelope)."""
    tp, ap, tn, an = meas.peak_envelope(t, y)
    keep = (tp >= tn[0]) & (tp <= tn[-1])
    if keep.sum() < 2:
        raise meas.MeasureError("the positive and negative peaks do not overlap in time")
    return tp[keep], 0.5 * (ap[keep] + np.interp(tp[keep], tn, an))


def time_reaching(t_env, a_env, x):
    """The first time the envelope reaches x (linear between its points), or None if it never does."""
    t_env, a_env = np.asarray(t_env, float), np.asarray(a_env, float)
    if a_env[0] >= x:
        return float(t_env[0])
    k = np.nonzero(a_env >= x)[0]
    if k.size == 0:
        return None
    k = k[0]
    return float(t_env[k - 1] + (x - a_env[k - 1]) / (a_env[k] - a_env[k - 1]) * (t_env[k] - t_env[k - 1]))


def ready_estimate(t_env, a_env, x, x_nom, t_det_nom, ready_nom, edges, t_first):
    """Estimated ready time for a sample whose det fires at the swing x (module section above), or
    None where the envelope never reaches x or det would rise after the last edge of the record.
    edges: the clock's rising edges (times at which the synchroniser samples det); t_first: the
    first edge whose sample can count (the edge after det_en)."""
    edges = np.sort(np.asarray(edges, float))
    t_nom = time_reaching(t_env, a_env, x_nom)
    if t_nom is None:
        raise RecordError(f"the nominal envelope never reaches the nominal firing swing {x_nom:g} V")

    def edge(t):
        k = np.nonzero(edges >= max(t, t_first))[0]
        return None if k.size == 0 else float(edges[k[0]])

    e_nom = edge(t_det_nom)
    if e_nom is None:
        raise RecordError("the nominal det rose after the record's last clock edge")
    t_x = time_reaching(t_env, a_env, x)
    if t_x is None:
        return None
    e_x = edge(t_det_nom + (t_x - t_nom))
    return None if e_x is None else ready_nom + (e_x - e_nom)


def worst_phase_margin(t_env, a_env, x, x_nom, t_det_nom, ready_nom, edge_nom, t90):
    """ready - t90 for a sample firing at the swing x when the start-up falls at the clock phase that
    gives the least margin: det (at t_det(x), as in ready_estimate) caught by an edge at once, and
    ready the nominal's delay after that edge (ready_nom - edge_nom, two periods and the output's
    delay). None where the envelope never reaches x."""
    t_nom = time_reaching(t_env, a_env, x_nom)
    if t_nom is None:
        raise RecordError(f"the nominal envelope never reaches the nominal firing swing {x_nom:g} V")
    if not ready_nom > edge_nom >= t_det_nom:
        raise RecordError("the nominal's det, sampling edge and ready are not in that order")
    t_x = time_reaching(t_env, a_env, x)
    return None if t_x is None else t_det_nom + (t_x - t_nom) + (ready_nom - edge_nom) - t90
