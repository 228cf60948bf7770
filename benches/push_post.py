#!/usr/bin/env python3
"""Figures of the supply-pushing benches, from the waveforms that push_body.inc writes (push.dat).

The deck runs two copies of the same bench side by side: one whose supply steps at 20 ns (the
"stepped" copy) and a twin whose supply does not. Both start alike and drift alike while the
oscillator settles, so the difference of their frequencies in one window is the step's effect alone:

    pushing_mhz_per_v = |f_stepped(52-56 ns) - f_twin(52-56 ns)| / |V_stepped - V_twin|

each frequency a least-squares fit of the tank's rising crossings (model/meas.py) corrected by the
trapezoidal rule's known error, each supply the mean at the copy's macro pin over the same window.

    drift_mhz = |f_twin(52-56 ns) - f_twin(16-20 ns)|

is the oscillator's own change between the window before the step and the reading window: what a
reading of one run before and after the step would have added to the step's effect.

The bench gives no figure when the copies differ before the step by more than 0.01 MHz (they are
not twins), when the supplies' difference does not rise within 0.3 ns of 20 ns (the step is not
where the windows expect it), or when the step's effect in 48-52 ns and in 52-56 ns differs by more
than 0.2 MHz (the response to the step has not settled).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import meas  # noqa: E402

T_STEP = 20e-9             # the deck's tstep
STEP_AT_TOL = 0.3e-9
BEFORE = (16e-9, 20e-9)
AFTER_PREVIOUS = (48e-9, 52e-9)
AFTER = (52e-9, 56e-9)
SETTLED_HZ = 0.2e6
TWINS_HZ = 0.01e6
MIN_STEP_V = 0.02
COLUMNS = ["vstepped", "vtwin", "vdd_stepped", "vdd_twin"]


def frequency(t, v, span):
    tw, vw = meas.window(t, v, *span)
    return meas.trap_corrected_frequency(tw, meas.frequency_lsq(tw, vw, 0.0, 20))


def step_time(t, dv, threshold):
    """First time at which |dv| reaches threshold (the supplies part there)."""
    over = np.flatnonzero(np.abs(np.asarray(dv)) >= threshold)
    if over.size == 0:
        raise meas.MeasureError("the two copies' supplies never part: no step to measure")
    return float(np.asarray(t)[over[0]])


def figures(t, w):
    """Figures from the columns of push.dat (COLUMNS); raises MeasureError where none can be given."""
    dv = np.asarray(w["vdd_stepped"]) - np.asarray(w["vdd_twin"])
    t_part = step_time(t, dv, MIN_STEP_V / 2)
    if abs(t_part - T_STEP) > STEP_AT_TOL:
        raise meas.MeasureError(f"the supplies part at {t_part * 1e9:.2f} ns, not at {T_STEP * 1e9:.1f} ns")
    fs0, ft0 = frequency(t, w["vstepped"], BEFORE), frequency(t, w["vtwin"], BEFORE)
    if abs(fs0 - ft0) > TWINS_HZ:
        raise meas.MeasureError(f"the copies differ before the step: {fs0 / 1e9:.6f} and {ft0 / 1e9:.6f} GHz")
    fs, ft = frequency(t, w["vstepped"], AFTER), frequency(t, w["vtwin"], AFTER)
    fsp, ftp = frequency(t, w["vstepped"], AFTER_PREVIOUS), frequency(t, w["vtwin"], AFTER_PREVIOUS)
    effect, effect_previous = fs - ft, fsp - ftp
    if abs(effect - effect_previous) > SETTLED_HZ:
        raise meas.MeasureError(f"not settled after the step: the step's effect {effect_previous / 1e6:+.3f} "
                                f"then {effect / 1e6:+.3f} MHz")
    v_step = meas.mean(t, dv, *AFTER)
    if abs(v_step) < MIN_STEP_V:
        raise meas.MeasureError(f"the supplies differ by only {abs(v_step) * 1e3:.1f} mV: no step to measure")
    push = effect / v_step / 1e6
    drift = ft - ft0
    return {
        "pushing_mhz_per_v": abs(push),
        "pushing_signed_mhz_per_v": push,
        "drift_mhz": abs(drift) / 1e6,
        "drift_signed_mhz": drift / 1e6,
        "step_effect_previous_mhz": effect_previous / 1e6,
        "step_mv": v_step * 1e3,
        "f_before_ghz": ft0 / 1e9,
        "f_twin_ghz": ft / 1e9,
        "f_stepped_ghz": fs / 1e9,
        "swing_mvppd": meas.peak_to_peak(t, w["vstepped"], *AFTER) * 1e3,
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t, w = meas.read_wrdata(run / "push.dat", COLUMNS)
    got = figures(t, w)
    for name in ("pushing_mhz_per_v", "pushing_signed_mhz_per_v", "drift_mhz", "drift_signed_mhz",
                 "step_effect_previous_mhz", "step_mv"):
        print(f"{name} = {got[name]:.3f}")
    for name in ("f_before_ghz", "f_twin_ghz", "f_stepped_ghz"):
        print(f"{name} = {got[name]:.6f}")
    print(f"swing_mvppd = {got['swing_mvppd']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, KeyError) as exc:
        print(f"push_post: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
