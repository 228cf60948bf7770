"""Tests of the pushing benches' reading (benches/push_post.py): a stepped copy against its twin."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import push_post  # noqa: E402
from model import meas  # noqa: E402

H = 0.5e-12
F0 = 10.0e9


def records(effect_hz=-1.0e6, dv=0.05, drift_hz_per_s=10e3 / 1e-9, t_step=20e-9, tau=3e-9,
            twin_offset_hz=0.0, vdd=1.2):
    """Two tanks: a twin at F0 drifting linearly, and a stepped copy whose frequency moves by
    effect_hz after its supply steps by dv at t_step (first order, time constant tau)."""
    t = np.arange(0.0, 56e-9, H)
    f_twin = F0 + drift_hz_per_s * t + twin_offset_hz
    after = t > t_step + 0.2e-9
    f_stepped = F0 + drift_hz_per_s * t + np.where(after, effect_hz * (1 - np.exp(-(t - t_step - 0.2e-9) / tau)), 0)
    phase = lambda f: 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * H)))  # noqa: E731
    vdd_s = vdd + dv * np.clip((t - t_step) / 0.2e-9, 0, 1)
    return t, {"vstepped": 0.6 * np.sin(phase(f_stepped)), "vtwin": 0.6 * np.sin(phase(f_twin)),
               "vdd_stepped": vdd_s, "vdd_twin": np.full_like(t, vdd)}


def test_known_pushing_and_drift():
    got = push_post.figures(*records())
    # -1 MHz for +50 mV: -20 MHz/V; the twin drifts 10 kHz/ns over 36 ns between the windows' centres
    assert got["pushing_signed_mhz_per_v"] == pytest.approx(-20.0, rel=2e-3)
    assert got["pushing_mhz_per_v"] == pytest.approx(20.0, rel=2e-3)
    assert got["drift_signed_mhz"] == pytest.approx(0.36, rel=2e-3)
    assert got["drift_mhz"] == pytest.approx(0.36, rel=2e-3)
    assert got["step_mv"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("effect, dv, signed", [(1.0e6, 0.05, 20.0), (1.0e6, -0.05, -20.0),
                                                (-0.5e6, -0.05, 10.0), (2.0e6, 0.05, 40.0)])
def test_sign_and_size_follow_the_step(effect, dv, signed):
    got = push_post.figures(*records(effect_hz=effect, dv=dv))
    assert got["pushing_signed_mhz_per_v"] == pytest.approx(signed, rel=2e-3)


def test_drift_is_taken_out_whatever_its_sign():
    up = push_post.figures(*records(drift_hz_per_s=+20e3 / 1e-9))
    down = push_post.figures(*records(drift_hz_per_s=-20e3 / 1e-9))
    for got in (up, down):
        assert got["pushing_signed_mhz_per_v"] == pytest.approx(-20.0, rel=2e-3)
        assert got["drift_mhz"] == pytest.approx(0.72, rel=2e-3)
    assert up["drift_signed_mhz"] > 0 > down["drift_signed_mhz"]


def test_a_one_run_reading_would_have_read_the_drift():
    # the twin's drift over the windows, as a reading of the stepped copy alone would have added it
    t, w = records(drift_hz_per_s=10e3 / 1e-9)
    one_run = (push_post.frequency(t, w["vstepped"], push_post.AFTER)
               - push_post.frequency(t, w["vstepped"], push_post.BEFORE)) / 0.05 / 1e6
    got = push_post.figures(t, w)
    assert one_run - got["pushing_signed_mhz_per_v"] == pytest.approx(0.36 / 0.05, rel=5e-3)


def test_unsettled_response_gives_no_figure():
    with pytest.raises(meas.MeasureError, match="not settled"):
        push_post.figures(*records(effect_hz=-8.0e6, tau=20e-9))


def test_copies_that_are_not_twins_give_no_figure():
    with pytest.raises(meas.MeasureError, match="differ before the step"):
        push_post.figures(*records(twin_offset_hz=0.1e6))


@pytest.mark.parametrize("t_step", [30e-9, 10e-9])
def test_step_elsewhere_gives_no_figure(t_step):
    with pytest.raises(meas.MeasureError, match="part at"):
        push_post.figures(*records(t_step=t_step))


def test_no_step_gives_no_figure():
    with pytest.raises(meas.MeasureError, match="never part"):
        push_post.figures(*records(dv=0.0, effect_hz=0.0))


def test_missing_column_gives_no_figure():
    t, w = records()
    del w["vtwin"]
    with pytest.raises(KeyError):
        push_post.figures(t, w)


@pytest.mark.parametrize("text", ["", "0 1 0 1\n1e-9 1 1e-9 1\n", "0 1 0 x 0 1 0 1\n"])
def test_garbled_file_fails_the_bench(tmp_path, text):
    (tmp_path / "push.dat").write_text(text)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "push_post.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 1
    assert "no figures" in run.stderr
