#!/usr/bin/env python3
"""Figures of the supply-pushing benches, from the waveforms that push_body.inc writes (push.dat).

pushing_mhz_per_v = |f(24-28 ns) - f(10-14 ns)| / |V(vdd) after - V(vdd) before|, each frequency a
least-squares fit of the tank's rising crossings (model/meas.py). The supply change is the one
measured at the macro's pin, averaged over the same windows. The window before it, 20-24 ns, must
give the same frequency within 0.2 MHz: else the response to the step has not settled, and the bench
gives no figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import meas  # noqa: E402

BEFORE = (10e-9, 14e-9)
AFTER = (24e-9, 28e-9)
PREVIOUS = (20e-9, 24e-9)
SETTLED_HZ = 0.2e6


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, w = meas.read_wrdata(run / "push.dat", ["vtank", "vdd"])
    f0 = meas.frequency_lsq(*meas.window(t, w["vtank"], *BEFORE), 0.0, 20)
    f1 = meas.frequency_lsq(*meas.window(t, w["vtank"], *AFTER), 0.0, 20)
    fp = meas.frequency_lsq(*meas.window(t, w["vtank"], *PREVIOUS), 0.0, 20)
    print(f"f_previous_ghz = {fp / 1e9:.6f}")
    if abs(f1 - fp) > SETTLED_HZ:
        raise meas.MeasureError(f"not settled: {fp / 1e9:.6f} GHz at 20-24 ns, {f1 / 1e9:.6f} GHz at 24-28 ns")
    v0 = meas.mean(t, w["vdd"], *BEFORE)
    v1 = meas.mean(t, w["vdd"], *AFTER)
    if abs(v1 - v0) < 0.02:
        raise meas.MeasureError(f"the supply moved only {abs(v1 - v0) * 1e3:.1f} mV: no step to measure")
    push = (f1 - f0) / (v1 - v0) / 1e6
    print(f"pushing_mhz_per_v = {abs(push):.2f}")
    print(f"pushing_signed_mhz_per_v = {push:.2f}")
    print(f"f_before_ghz = {f0 / 1e9:.6f}")
    print(f"f_after_ghz = {f1 / 1e9:.6f}")
    print(f"swing_mvppd = {meas.peak_to_peak(t, w['vtank'], *AFTER) * 1e3:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, KeyError) as exc:
        print(f"push_post: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
