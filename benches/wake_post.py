#!/usr/bin/env python3
"""Figures of the wake bench, from the waveforms that benches/wake.sp writes (wake.dat).

Runs as the bench's post script, from the project's root, with SIGNOFF_DIR and SIGNOFF_VDD set.
Any waveform that cannot give its figure stops the script with a non-zero exit and no figure.
"""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import meas  # noqa: E402

NAMES = ["vdiff", "vtank", "en", "ready", "bias_en", "core_en", "buf_en", "det_en",
         "tailg", "nb_buf", "nb_det", "i_vdd", "i_iref", "det"]
SETTLED_NS = 5.0       # the last 5 ns: ~50 cycles at 10.3 GHz
AVG_NS = 1.0           # moving average for the gate lines: removes the oscillation's ripple


def moving_average(t, y, width):
    """Average of y over the preceding `width` seconds, on the same time points."""
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    t0 = np.maximum(t - width, t[0])
    c0 = np.interp(t0, t, cum)
    span = t - t0
    out = np.where(span > 0, (cum - c0) / np.where(span > 0, span, 1), y)
    return out


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, w = meas.read_wrdata(run / "wake.dat", NAMES)
    t_end = t[-1]
    t_set = t_end - SETTLED_NS * 1e-9

    t_en = meas.event_time(t, w["en"], vdd / 2, "rise")
    t_ready = meas.event_time(t, w["ready"], vdd / 2, "rise", after=t_en)
    tw, vw = meas.window(t, w["vdiff"], t_set, t_end)
    f = meas.frequency_lsq(tw, vw, 0.0, 20)
    swing = meas.peak_to_peak(t, w["vdiff"], t_set, t_end)

    te, ppk = meas.envelope(t, w["vdiff"])
    settled = ppk[te >= t_set]
    if settled.size < 20:
        raise meas.MeasureError("fewer than 20 settled cycles")
    final = float(np.median(settled))
    t90 = meas.first_time_reaching(te, ppk, 0.9, final)

    i_avg = meas.mean(t, -w["i_vdd"], t_set, t_end) + meas.mean(t, np.abs(w["i_iref"]), t_set, t_end)
    power_mw = vdd * i_avg * 1e3

    print(f"f_mid_ghz = {f / 1e9:.5f}")
    print(f"out_swing_mvppd = {swing * 1e3:.1f}")
    print(f"tank_swing_mvppd = {meas.peak_to_peak(t, w['vtank'], t_set, t_end) * 1e3:.1f}")
    print(f"ready_ns = {(t_ready - t_en) * 1e9:.2f}")
    print(f"ready_margin_ns = {(t_ready - t90) * 1e9:.2f}")
    print(f"swing90_ns = {(t90 - t_en) * 1e9:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    for line, enable in (("tailg", "core_en"), ("nb_buf", "buf_en"), ("nb_det", "det_en")):
        t_on = meas.event_time(t, w[enable], vdd / 2, "rise")
        avg = moving_average(t, w[line], AVG_NS * 1e-9)
        settle = meas.settling_time(t, avg, t_on, tol=0.02, final=float(avg[-1]))
        print(f"{line}_settle_ns = {settle * 1e9:.2f}")
    ru = resource.getrusage(resource.RUSAGE_SELF)
    print(f"post_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, KeyError) as exc:
        print(f"wake_post: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
