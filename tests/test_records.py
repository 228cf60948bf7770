"""Tests of the plots' readers and their windowed frequency (model/records.py)."""
import numpy as np
import pytest

from model import meas, records
from model.records import RecordError

AGREE = """# code (0, 0): tran 9.75991 GHz, model 9.83897 GHz, error 0.804 %, model amplitude 0.418 V, model boost 47 uA, tran amplitude 0.448 V (differential peak)
# code (127, 63): tran 10.83109 GHz, model 10.96836 GHz, error 1.251 %, model amplitude 0.418 V, model boost 35 uA, tran amplitude 0.481 V (differential peak)
# fine span at coarse 16: transistors 21.040 MHz, model 22.379 MHz
err_max_pct = 1.2515
"""


def test_agree_lines_known_answer():
    got = records.agree_codes(AGREE, expect=2)
    assert got[0] == (0, 0, pytest.approx(9.75991e9), pytest.approx(9.83897e9))
    assert got[1][:2] == (127, 63)
    assert got[1][2] < got[1][3]                             # tran and model are not swapped


def test_agree_garbled_or_short_fails():
    with pytest.raises(RecordError):
        records.agree_codes(AGREE, expect=16)                # two lines where sixteen are due
    with pytest.raises(RecordError):
        records.agree_codes(AGREE.replace("tran 9.75991 GHz", "tran nan GHz"), expect=2)
    with pytest.raises(RecordError):
        records.agree_codes(AGREE.replace("(127, 63)", "(127 63)"), expect=2)
    with pytest.raises(RecordError):
        records.read_agree("/nonexistent/agree/tt/command.log")


def test_read_table(tmp_path):
    good = np.linspace(9.8e9, 11e9, 128 * 64).reshape(128, 64)
    np.savetxt(tmp_path / "table.csv", good, delimiter=",", fmt="%.1f", header="f[coarse, fine]")
    assert records.read_table(tmp_path / "table.csv")[127, 63] == pytest.approx(11e9)
    np.savetxt(tmp_path / "short.csv", good[:100], delimiter=",", fmt="%.1f")
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "short.csv")
    (tmp_path / "garbled.csv").write_text("1.0,2.0\nabc,4.0\n")
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "garbled.csv", shape=(2, 2))
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "missing.csv")


def chirp(f1, f2, t_step, t_end, dt=1e-12):
    """A phase-continuous sine at f1 that moves to f2 at t_step."""
    t = np.arange(0.0, t_end, dt)
    phase = 2 * np.pi * np.where(t < t_step, f1 * t, f1 * t_step + f2 * (t - t_step))
    return t, 0.4 * np.sin(phase + 0.3)


def test_windowed_frequencies_known_answer():
    t, v = chirp(10.0e9, 10.05e9, 10e-9, 20e-9)
    tc, f = records.windowed_frequencies(t, v, 2e-9, 20e-9, 2e-9)
    assert tc == pytest.approx(np.arange(3e-9, 20e-9, 2e-9))
    assert f[:4] == pytest.approx(10.0e9, rel=1e-6)          # before the step
    assert f[-4:] == pytest.approx(10.05e9, rel=1e-6)        # after it, in the right order
    assert abs(f[0] - 5.0e9) > 1e9                            # not half the frequency


def test_windowed_frequencies_correction_applied():
    t, v = chirp(10.0e9, 10.0e9, 5e-9, 8e-9)
    _, f = records.windowed_frequencies(t, v, 0.0, 8e-9, 2e-9, correct=meas.trap_corrected_frequency)
    # 1 ps trapezoidal steps read 10 GHz low by (w h)^2 / 12 = 0.033%: the correction raises it by that
    assert f == pytest.approx(10.0e9 / (1 - (2 * np.pi * 10e9 * 1e-12) ** 2 / 12), rel=2e-5)


def test_windowed_frequencies_fails_without_cycles():
    t, v = chirp(10.0e9, 10.0e9, 5e-9, 10e-9)
    v[t > 6e-9] = 0.1                                        # the oscillation stops
    with pytest.raises(RecordError):
        records.windowed_frequencies(t, v, 0.0, 10e-9, 2e-9)
    with pytest.raises(RecordError):
        records.windowed_frequencies(t, v, 0.0, 1e-9, 2e-9)  # no whole window


def test_read_waves_garbled(tmp_path):
    (tmp_path / "push.dat").write_text(" 0.0 0.1 0.0 1.2\n 1e-12 0.2 1e-12\n")
    with pytest.raises(RecordError):
        records.read_waves(tmp_path / "push.dat", ["vtank", "vdd"])
    with pytest.raises(RecordError):
        records.read_waves(tmp_path / "none.dat", ["vtank", "vdd"])
