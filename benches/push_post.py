#!/usr/bin/env python3
"""Figures of the supply-pushing benches, from the waveforms that push_body.inc writes (push.dat).

pushing_mhz_per_v = |f(76-80 ns) - f(32-36 ns)| / |V(vdd) after - V(vdd) before|, each frequency a
least-squares fit of the tank's rising crossings (model/meas.py) corrected by the trapezoidal rule's
known error. The supply change is the one measured at the macro's pin, averaged over the same
windows. The windows before each, 28-32 ns and 72-76 ns, must give the same frequency within
0.2 MHz: else the start-up or the response to the step has not settled, and the bench gives no
figure.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import meas  # noqa: E402

BEFORE = (32e-9, 36e-9)
BEFORE_PREVIOUS = (28e-9, 32e-9)
AFTER = (76e-9, 80e-9)
AFTER_PREVIOUS = (72e-9, 76e-9)
SETTLED_HZ = 0.2e6


def frequency(t, v, span):
    tw, vw = meas.window(t, v, *span)
    return meas.trap_corrected_frequency(tw, meas.frequency_lsq(tw, vw, 0.0, 20))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, w = meas.read_wrdata(run / "push.dat", ["vtank", "vdd"])
    f0, f0p = frequency(t, w["vtank"], BEFORE), frequency(t, w["vtank"], BEFORE_PREVIOUS)
    f1, f1p = frequency(t, w["vtank"], AFTER), frequency(t, w["vtank"], AFTER_PREVIOUS)
    print(f"f_before_previous_ghz = {f0p / 1e9:.6f}")
    print(f"f_after_previous_ghz = {f1p / 1e9:.6f}")
    for a, b, name in ((f0p, f0, "before the step"), (f1p, f1, "after the step")):
        if abs(a - b) > SETTLED_HZ:
            raise meas.MeasureError(f"not settled {name}: {a / 1e9:.6f} then {b / 1e9:.6f} GHz")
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
