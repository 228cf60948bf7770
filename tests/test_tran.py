"""model/tran.py's measurements on synthetic records written as ngspice's wrdata writes them."""
import numpy as np
import pytest

from model import tran
from model.meas import MeasureError

F = 10.3e9
CODES = [(0, 0), (127, 63)]


def _records(tmp_path, cm_second):
    """A tank voltage at F through two codes (20 ns + 6 ns); the tap's p and n sides with a common
    mode of 0 in the first code's window and cm_second of the differential in the second's."""
    t = np.arange(0, 26e-9, 1.9462e-12)
    s = np.sin(2 * np.pi * F * t)
    cm = np.where(t > 20e-9, cm_second, 0.0)
    vp, vn = 0.05 * s * (1 + cm), -0.05 * s * (1 - cm)
    np.savetxt(tmp_path / "t.dat", np.column_stack((t, 0.4 * s)))
    np.savetxt(tmp_path / "tap.dat", np.column_stack((t, 0.77 + vp, t, 0.77 + vn)))
    return tmp_path / "t.dat", tmp_path / "tap.dat"


def test_tap_balance_known_answer(tmp_path):
    # vp = a(1 + c) s, vn = -a(1 - c) s: CM = a c s, DM = 2 a s, so the ratio is c / 2
    tank, tap = _records(tmp_path, 0.04)
    got = tran.tap_balance(tank, tap, CODES, 20.0, 6.0, 2.5)
    assert got[(0, 0)] < 1e-4
    assert got[(127, 63)] == pytest.approx(0.02, rel=1e-3)


def test_tap_balance_garbled(tmp_path):
    tank, tap = _records(tmp_path, 0.04)
    raw = np.loadtxt(tap)
    np.savetxt(tap, raw[:, :3])                  # a column missing
    with pytest.raises(MeasureError):
        tran.tap_balance(tank, tap, CODES, 20.0, 6.0, 2.5)
    with pytest.raises(MeasureError):
        tran.tap_balance(tank, tmp_path / "absent.dat", CODES, 20.0, 6.0, 2.5)
