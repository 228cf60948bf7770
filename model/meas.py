"""Measurements on simulated waveforms: crossings, frequency, swing, settling, event times.

Each function takes plain numpy arrays (time in seconds) and raises MeasureError when its input is
missing, garbled or too short to give the figure, so that no bench can print a figure that was not
measured.
"""
import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def _check(t, y, name="signal"):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise MeasureError(f"{name}: time and value arrays differ in shape ({t.shape} vs {y.shape})")
    if t.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time is not strictly increasing")
    return t, y


def window(t, y, t0, t1):
    """The samples with t0 <= t <= t1."""
    t, y = _check(t, y)
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 2:
        raise MeasureError(f"window {t0:g}..{t1:g} s holds fewer than two samples")
    return t[keep], y[keep]


def crossings(t, y, level=0.0, edge="rise"):
    """Times at which y crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    t, y = _check(t, y)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    d = y - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency_lsq(t, y, level=0.0, min_cycles=20):
    """Frequency from a least-squares line through the rising-crossing times: t_k = t_0 + k T.

    The fit over many cycles averages out the integrator's per-step timing error. Raises when
    fewer than min_cycles whole cycles lie in the record.
    """
    tc = crossings(t, y, level, "rise")
    if tc.size < min_cycles + 1:
        raise MeasureError(f"{tc.size} rising crossings, {min_cycles + 1} needed for {min_cycles} cycles")
    k = np.arange(tc.size, dtype=float)
    period, _ = np.polyfit(k, tc, 1)
    if not period > 0:
        raise MeasureError("fitted period is not positive")
    return 1.0 / period


def mean(t, y, t0, t1):
    """Time average of y over t0..t1 (trapezoidal, for unevenly spaced samples)."""
    tw, yw = window(t, y, t0, t1)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def moving_average(t, y, width):
    """Average of y over the preceding `width` seconds, at each time point (shorter at the start)."""
    t, y = _check(t, y)
    if not width > 0:
        raise MeasureError("the averaging width must be positive")
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    t0 = np.maximum(t - width, t[0])
    span = t - t0
    inside = span > 0
    out = y.copy()
    out[inside] = (cum[inside] - np.interp(t0[inside], t, cum)) / span[inside]
    return out


def peak_to_peak(t, y, t0, t1):
    """Peak-to-peak of y over t0..t1."""
    _, yw = window(t, y, t0, t1)
    return float(yw.max() - yw.min())


def envelope(t, y, level=0.0):
    """Cycle-by-cycle peak-to-peak amplitude of an oscillation about level.

    Returns (times, ppk): for each pair of successive rising crossings, the time of the second and
    the max - min of y between them.
    """
    t, y = _check(t, y)
    tc = crossings(t, y, level, "rise")
    if tc.size < 2:
        raise MeasureError("fewer than two rising crossings: no cycle to measure")
    idx = np.searchsorted(t, tc)
    times, ppk = [], []
    for a, b, tb in zip(idx[:-1], idx[1:], tc[1:]):
        seg = y[a:b]
        if seg.size:
            times.append(tb)
            ppk.append(seg.max() - seg.min())
    return np.array(times), np.array(ppk)


def first_time_reaching(t, y, fraction, final):
    """First time at which y reaches fraction * final and stays at or above it to the end."""
    t, y = _check(t, y)
    if not final > 0:
        raise MeasureError("final value must be positive")
    below = np.nonzero(y < fraction * final)[0]
    if below.size == 0:
        return float(t[0])
    last = below[-1]
    if last == t.size - 1:
        raise MeasureError(f"never stays at or above {fraction:g} of the final value")
    return float(t[last + 1])


def settling_time(t, y, t_start, tol=0.02, final=None):
    """Time after t_start until y stays within tol (relative) of its final value.

    final defaults to the last sample. Raises if the record ends outside the band.
    """
    t, y = _check(t, y)
    if final is None:
        final = y[-1]
    if final == 0:
        raise MeasureError("final value is zero: a relative band is undefined")
    band = abs(tol * final)
    after = t >= t_start
    if after.sum() < 2:
        raise MeasureError("no samples after the start time")
    out = np.nonzero(after & (np.abs(y - final) > band))[0]
    if out.size == 0:
        return 0.0
    if out[-1] == t.size - 1:
        raise MeasureError("the record ends outside the settling band")
    return float(t[out[-1] + 1] - t_start)


def event_time(t, y, level, edge="rise", after=0.0):
    """Time of the first crossing of level on the given edge after `after`."""
    tc = crossings(t, y, level, edge)
    tc = tc[tc >= after]
    if tc.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(tc[0])


def coverage_gap(freqs, f_lo, f_hi):
    """Largest distance from any frequency in [f_lo, f_hi] to the nearest of freqs.

    The distance to the nearest code is piecewise linear, so its maximum over the band lies at a
    band edge or midway between two neighbouring codes.
    """
    f = np.sort(np.asarray(freqs, dtype=float).ravel())
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise MeasureError("no finite frequencies")
    if not f_hi > f_lo:
        raise MeasureError("empty band")
    mids = (f[:-1] + f[1:]) / 2
    cand = np.concatenate(([f_lo, f_hi], np.clip(mids, f_lo, f_hi)))
    dist = np.abs(cand[:, None] - f[None, :]).min(axis=1)
    return float(dist.max())


def fine_steps(table):
    """Steps f(c, F+1) - f(c, F) of a table indexed [coarse, fine]; returns (min, max)."""
    tab = np.asarray(table, dtype=float)
    if tab.ndim != 2 or tab.shape[1] < 2 or not np.all(np.isfinite(tab)):
        raise MeasureError("table must be a finite 2-D array with at least two fine codes")
    steps = np.diff(tab, axis=1)
    return float(steps.min()), float(steps.max())


def phasor(t, y, f, periods):
    """Complex amplitude at f of y over exactly the last `periods` periods of 1/f (y = Re(Y e^{j 2 pi f t})),
    by the trapezoidal rule on the samples as they are (a non-uniform step is fine), the window's
    start interpolated."""
    t, y = _check(t, y)
    if not (np.isfinite(f) and f > 0) or int(periods) != periods or periods < 1:
        raise MeasureError(f"phasor: frequency {f} and periods {periods} must be positive, periods whole")
    t1 = t[-1]
    t0 = t1 - periods / f
    if t[0] > t0:
        raise MeasureError(f"phasor: the record is shorter than {periods} periods of {f:g} Hz")
    keep = t > t0
    tw = np.concatenate(([t0], t[keep]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[keep]))
    z = yw * np.exp(-2j * np.pi * f * tw)
    return complex(2 * np.sum(0.5 * (z[1:] + z[:-1]) * np.diff(tw)) / (t1 - t0))


def common_mode_ratio(t, vp, vn, f, periods):
    """|CM| / |DM| at f of a differential pair of node voltages: the common mode (vp + vn) / 2 over
    the differential vp - vn, each the amplitude of its component at f over the last `periods`
    periods. 0 for a balanced pair; a load on one side only turns part of the differential swing
    into common mode at the same frequency."""
    t, vp = _check(t, vp, "vp")
    _, vn = _check(t, vn, "vn")
    dm = abs(phasor(t, vp - vn, f, periods))
    if not dm > 0:
        raise MeasureError("common_mode_ratio: no differential component at f")
    return abs(phasor(t, (vp + vn) / 2, f, periods)) / dm


def read_wrdata(path, names):
    """Reads an ngspice `wrdata` file: columns t, v1, t, v2, ... for the given vector names."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {raw.shape[1]} columns, {2 * len(names)} expected for {names}")
    t = raw[:, 0]
    # ngspice writes a time point twice at some breakpoints (event-driven XSPICE steps): keep the
    # last sample of each repeated time; a time that goes backwards is still an error (_check)
    keep = np.append(t[1:] != t[:-1], True)
    return t[keep], {n: raw[keep, 2 * i + 1] for i, n in enumerate(names)}


def gear2_frequency_error(t, f):
    """Relative frequency error of gear-2 (BDF2) integration of an oscillation at f over the
    simulator's own time points t: -(w h)^2 / 3 per step, weighted by each step's share of the time,
    so the whole window reads low by w^2 sum(h^3) / (3 sum(h)). Returns that (negative) fraction.
    (Characteristic root of (3 y1 - 4 y0 + y-1) / 2h = j w y1: phase per step w h (1 - (w h)^2/3).)
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("the time points must be finite, increasing and at least three")
    if not f > 0:
        raise MeasureError("the frequency must be positive")
    h = np.diff(t)
    w = 2 * np.pi * f
    return float(-(w ** 2) * np.sum(h ** 3) / (3 * np.sum(h)))


def gear2_corrected_frequency(t, f_read):
    """The frequency that a gear-2 run read as f_read over the time points t, corrected by the
    integrator's known error (gear2_frequency_error, applied at the corrected frequency)."""
    f = float(f_read)
    for _ in range(3):                      # the error is evaluated at the true frequency
        f = f_read / (1 + gear2_frequency_error(t, f))
    return f


def trap_frequency_error(t, f):
    """Relative frequency error of trapezoidal integration of an oscillation at f over the time
    points t: the phase per step is 2 atan(w h / 2), so the window reads low by
    w^2 sum(h^3) / (12 sum(h)) to the first order. Returns that (negative) fraction."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("the time points must be finite, increasing and at least three")
    if not f > 0:
        raise MeasureError("the frequency must be positive")
    h = np.diff(t)
    w = 2 * np.pi * f
    return float(-(w ** 2) * np.sum(h ** 3) / (12 * np.sum(h)))


def trap_corrected_frequency(t, f_read):
    """The frequency that a trapezoidal run read as f_read over the time points t, corrected by the
    integrator's known error (trap_frequency_error, at the corrected frequency)."""
    f = float(f_read)
    for _ in range(3):
        f = f_read / (1 + trap_frequency_error(t, f))
    return f


def inrush(t, i_supply, t_on, t_end, i_settled):
    """Wake-up inrush from a supply's current (positive = drawn): the peak current after t_on and
    the charge drawn between t_on and t_end above the settled current i_settled.
    Returns (peak_a, charge_c)."""
    tw, iw = window(t, i_supply, t_on, t_end)
    peak = float(iw.max())
    charge = float(np.sum(0.5 * ((iw[1:] - i_settled) + (iw[:-1] - i_settled)) * np.diff(tw)))
    return peak, charge


def max_pair_voltage(waves, pairs):
    """Largest |v(a) - v(b)| over the record for each pair (a, b) of node names in waves (arrays of
    equal length; a node named '0' is ground). Returns (value, (a, b)) of the worst pair."""
    if not pairs:
        raise MeasureError("no terminal pairs to measure")
    worst, where = -1.0, None
    for a, b in pairs:
        try:
            va = 0.0 if a == "0" else np.asarray(waves[a], dtype=float)
            vb = 0.0 if b == "0" else np.asarray(waves[b], dtype=float)
        except KeyError as exc:
            raise MeasureError(f"no waveform for node {exc}") from exc
        d = np.abs(va - vb)
        if np.ndim(d) == 0 or not np.all(np.isfinite(d)):
            raise MeasureError(f"pair {a}, {b}: no finite waveform")
        m = float(np.max(d))
        if m > worst:
            worst, where = m, (a, b)
    return worst, where


class NeverRose(MeasureError):
    """A logic output that never rose through its level in the record (the detector never fired)."""


def peak_envelope(t, y, level=0.0):
    """The half-cycle peaks of an oscillation about level: for each span between two successive
    crossings of level (either edge), the sample farthest from level, refined by a parabola through
    it and its two neighbours. Returns (t_pos, a_pos, t_neg, a_neg): the times and heights (above
    level, so a_neg > 0 too) of the positive and of the negative peaks."""
    t, y = _check(t, y)
    d = y - level
    pos = d >= 0
    cross = np.nonzero(pos[:-1] != pos[1:])[0] + 1      # the first sample after each crossing
    if cross.size < 5:
        raise MeasureError(f"{cross.size} crossings of {level:g}: too few half cycles for an envelope")
    out = {1: ([], []), -1: ([], [])}
    for a, b in zip(cross[:-1], cross[1:]):
        seg = np.abs(d[a:b])
        k = a + int(np.argmax(seg))
        tk, ak = t[k], abs(d[k])
        if a < k < b - 1:
            # parabola through (t[k-1], t[k], t[k+1]) on an uneven grid: its vertex
            x0, x1, x2 = t[k - 1] - t[k], 0.0, t[k + 1] - t[k]
            y0, y1, y2 = abs(d[k - 1]), abs(d[k]), abs(d[k + 1])
            den = (x0 - x1) * (x0 - x2) * (x1 - x2)
            ca = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
            cb = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
            if ca < 0:
                xv = -cb / (2 * ca)
                if x0 <= xv <= x2:
                    tk, ak = t[k] + xv, y1 + cb * xv + ca * xv * xv
        sign = 1 if d[k] > 0 else -1
        out[sign][0].append(tk)
        out[sign][1].append(ak)
    if len(out[1][0]) < 2 or len(out[-1][0]) < 2:
        raise MeasureError("fewer than two positive or negative peaks: no envelope")
    return (np.array(out[1][0]), np.array(out[1][1]), np.array(out[-1][0]), np.array(out[-1][1]))


def amplitude_at(t, y, t_event, level=0.0):
    """Peak amplitude of an oscillation about level at the time t_event: the positive and the negative
    half-cycle peak envelopes (peak_envelope), each linearly interpolated at t_event, averaged (so a
    constant offset from level cancels). For a differential voltage this is the differential peak
    (half its peak-to-peak). Raises unless t_event lies inside both envelopes."""
    tp, ap, tn, an = peak_envelope(t, y, level)
    lo, hi = max(tp[0], tn[0]), min(tp[-1], tn[-1])
    if not lo <= t_event <= hi:
        raise MeasureError(f"the event at {t_event:g} s lies outside the envelope's {lo:g}..{hi:g} s")
    return float(0.5 * (np.interp(t_event, tp, ap) + np.interp(t_event, tn, an)))


def first_rise(t, logic, level, after=None):
    """Time at which a logic output first rises through level, having been below it from the record's
    start (or from `after`). Raises MeasureError if it starts at or above level, and NeverRose if it
    never rises through it."""
    t, logic = _check(t, logic, "logic")
    start = t[0] if after is None else after
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    if np.interp(start, t, logic) >= level:
        raise MeasureError(f"the output is already at or above {level:g} at {start:g} s")
    rises = crossings(t, logic, level, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise NeverRose(f"never rose through {level:g} (highest {logic.max():.4g}) up to {t[-1]:g} s")
    return float(rises[0])


def amplitude_at_rise(t, y, logic, level, after=None):
    """The detector's measurement: the peak amplitude of the oscillation y (about 0) at the time the
    logic output first rises through level (first_rise, amplitude_at). Returns (amplitude, time)."""
    t_fire = first_rise(t, logic, level, after)
    return amplitude_at(t, y, t_fire), t_fire
