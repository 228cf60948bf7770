"""Tests of the code-list transient (model/tran.py): the clocked holds, the code inputs' timing, and
the check of the lines read back, on synthetic records with known answers."""
import re

import numpy as np
import pytest

from model import meas, tran
from model.meas import MeasureError

CODES = [(0, 0), (0, 63), (85, 21)]


def deck(codes=CODES, start_ns=21.0, hold_ns=10.0):
    return tran.deck("t", "h.spice", "n.spice", 1.2, codes, start_ns, hold_ns, 1.9462, "x.dat")


def source(text, name):
    found = re.search(rf"(?m)^{name} \S+ 0 PWL\((.*)\)$", text)
    assert found, name
    v = [float(x) for x in found[1].split()]
    return v[0::2], v[1::2]


@pytest.mark.parametrize("start_ns, hold_ns", [(21.0, 6.0), (21.0, 15.0), (20.0, 10.0), (1.0, 10.0), (21.0, 0.0)])
def test_holds_off_the_clock_raise(start_ns, hold_ns):
    with pytest.raises(ValueError):
        deck(start_ns=start_ns, hold_ns=hold_ns)


def test_bad_codes_raise():
    with pytest.raises(ValueError):
        deck(codes=[])
    with pytest.raises(ValueError):
        deck(codes=[(128, 0)])
    with pytest.raises(ValueError):
        deck(codes=[(0, 64)])


def test_one_code_needs_no_hold():
    text = deck(codes=[(64, 32)], start_ns=31.0, hold_ns=3.0)
    assert re.search(r"(?m)^tran 1.9462p 3.100000e-08 ", text)


def test_code_inputs_change_half_a_period_before_their_edge():
    text = deck()
    # coarse bit 0: 0, 0, 1 (85 = 1010101b) -> rises before the edge that loads code 2, at 31 ns
    t, v = source(text, "Vco0")
    assert v[0] == 0 and v[-1] == pytest.approx(1.2)
    assert t[1] == pytest.approx(26e-9) and t[2] == pytest.approx(26.1e-9)
    # fine bit 0: 0, 1, 1 (63, 21) -> rises before the edge at 21 ns that loads code 1, then stays
    t, v = source(text, "Vfi0")
    assert t[1:] == pytest.approx([16e-9, 16.1e-9]) and v == pytest.approx([0, 0, 1.2])
    # fine bit 1: 0, 1, 0 (63 = 111111b, 21 = 010101b): up at 16 ns, down at 26 ns
    t, v = source(text, "Vfi1")
    assert t[1:] == pytest.approx([16e-9, 16.1e-9, 26e-9, 26.1e-9]) and v == pytest.approx([0, 0, 1.2, 1.2, 0])
    # coarse bit 1 stays 0 throughout: a constant source
    t, v = source(text, "Vco1")
    assert t == [0.0] and v == [0.0]


def test_clock_edges_end_the_windows():
    text = deck()
    found = re.search(r"(?m)^Vclk clks 0 PULSE\(0 1.2 (\S+)n 100p 100p (\S+)n (\S+)n\)$", text)
    assert found
    first, period = float(found[1]), float(found[3])
    for i in range(len(CODES)):
        k = (tran.segment_end(i, 21.0, 10.0) * 1e9 - first) / period
        assert k == pytest.approx(round(k)) and round(k) >= 2
    assert re.search(r"(?m)^Xlogic clk rst_n en det coarse0 ", text)
    assert re.search(r"(?m)^wrdata x.dat vtank ccode fcode offrail$", text)


def record(tmp_path, codes, start_ns, hold_ns, f=10.3e9, lines=None, dt=1e-12):
    """A wrdata file: a sine at f, and the lines reading each code from its edge + 0.3 ns on, at their
    rails with a little ripple."""
    t = np.arange(0.0, tran.segment_end(len(codes) - 1, start_ns, hold_ns) + dt / 2, dt)
    cc = np.full(t.size, 127.0)
    fc = np.zeros(t.size)
    edges = [tran.FIRST_EDGE_NS * 1e-9] + [tran.segment_end(i, start_ns, hold_ns) for i in range(len(codes) - 1)]
    for (c, fine), te in zip(codes, edges):
        cc[t >= te + 0.3e-9] = c
        fc[t >= te + 0.3e-9] = fine
    off = 0.05 * np.sin(2 * np.pi * 2 * f * t)
    if lines is not None:
        cc, fc, off = lines(t, cc, fc, off)
    y = 0.4 * np.sin(2 * np.pi * f * t)
    path = tmp_path / "x.dat"
    np.savetxt(path, np.column_stack([t, y, t, cc, t, fc, t, off]))
    return path


def test_frequencies_known_answer(tmp_path):
    path = record(tmp_path, CODES, 21.0, 10.0)
    got = tran.frequencies(path, CODES, 21.0, 10.0, 2.5)
    assert set(got) == set(CODES)
    for f, amp in got.values():
        # an exact sine reads 10.3 GHz; the trapezoidal correction at 1 ps steps adds (w h)^2 / 12
        assert f == pytest.approx(10.3e9 * (1 + (2 * np.pi * 10.3e9 * 1e-12) ** 2 / 12), rel=1e-5)
        assert amp == pytest.approx(0.4, rel=1e-3)


def test_frequencies_fail_when_the_lines_never_move(tmp_path):
    # a missing .vvp: every line low, coarse 127 / fine 0, whatever the code
    path = record(tmp_path, CODES, 21.0, 10.0,
                  lines=lambda t, cc, fc, off: (np.full(t.size, 127.0), np.zeros(t.size), off))
    with pytest.raises(meas.MeasureError):
        tran.frequencies(path, CODES, 21.0, 10.0, 2.5)


def test_frequencies_fail_on_one_wrong_line(tmp_path):
    # one fine line stuck: the last code reads 20 instead of 21
    def stuck(t, cc, fc, off):
        fc = fc.copy()
        fc[t > 31.5e-9] -= 1
        return cc, fc, off
    path = record(tmp_path, CODES, 21.0, 10.0, lines=stuck)
    with pytest.raises(meas.MeasureError):
        tran.frequencies(path, CODES, 21.0, 10.0, 2.5)


def test_frequencies_fail_on_a_line_midway(tmp_path):
    # a line at half swing during the last window: off its rail by 0.5 vdd
    def half(t, cc, fc, off):
        off = off.copy()
        off[t > 40e-9] += 0.5
        return cc, fc, off
    path = record(tmp_path, CODES, 21.0, 10.0, lines=half)
    with pytest.raises(meas.MeasureError):
        tran.frequencies(path, CODES, 21.0, 10.0, 2.5)


def test_frequencies_fail_on_a_garbled_file(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("0 0 0 1 0 2\n1e-12 0.1 1e-12 1 1e-12 2\n")   # the three columns of an older record
    with pytest.raises(meas.MeasureError):
        tran.frequencies(path, CODES, 21.0, 10.0, 2.5)


T = np.linspace(0, 100e-9, 10001)


def vectors(cc, fc, off=0.0):
    return {"ccode": np.asarray(cc, dtype=float) + 0 * T, "fcode": np.asarray(fc, dtype=float) + 0 * T,
            "offrail": np.asarray(off, dtype=float) + 0 * T}


def test_check_code_passes_and_gives_the_distance():
    off = 0.02 + 0.1 * np.sin(2 * np.pi * 2.5e9 * T)    # ripple from the tank, its peaks on samples
    worst, avg = tran.check_code(T, vectors(64, 32, off), (64, 32), 10e-9, 100e-9)
    assert worst == pytest.approx(0.12, abs=1e-3) and avg == pytest.approx(0.02, abs=2e-3)


@pytest.mark.parametrize("cc, fc", [(127, 0), (0, 63), (64, 31), (65, 32), (64, 33)])
def test_check_code_fails_on_other_codes(cc, fc):
    # (127, 0): every line low, as with a missing .vvp; the others: one line off, either way
    with pytest.raises(meas.MeasureError):
        tran.check_code(T, vectors(cc, fc), (64, 32), 10e-9, 100e-9)


def test_check_code_fails_on_a_short_glitch():
    fc = np.where((T > 60e-9) & (T < 61e-9), 31.0, 32.0)   # one line away for 1 ns
    with pytest.raises(meas.MeasureError):
        tran.check_code(T, vectors(64, fc), (64, 32), 10e-9, 100e-9)


@pytest.mark.parametrize("off", [0.15, np.where(T > 50e-9, 0.5, 0.0)])
def test_check_code_fails_off_the_rails(off):
    # lines off their rails on average, or one line halfway for the second half of the window
    with pytest.raises(meas.MeasureError):
        tran.check_code(T, vectors(64, 32, off), (64, 32), 10e-9, 100e-9)


def test_readback_lines_cover_every_line_once():
    text = "\n".join(tran.readback_lines())
    for n in tran.LINES:
        assert len(re.findall(rf"v\({n}\)", text)) == 4   # once in its code, three times in offrail
    assert re.search(r"(?m)^let ccode = 127 - \(1 \* \(v\(c0\) gt vhalf\) \+ 2 \* ", text)


def test_deck_needs_the_compiled_logic(monkeypatch, tmp_path):
    monkeypatch.setattr(tran, "VVP", tmp_path / "missing.vvp")
    with pytest.raises(ValueError):
        deck()


def test_deck_names_the_compiled_logic_by_its_path():
    text = deck()
    assert f'sim_args=["{tran.VVP}"]' in text
    assert not [line for line in text.splitlines() if "$ROOT" in line and not line.startswith("*")]


# the tap's balance (tap_balance) on a two-code record
F = 10.3e9
BAL_CODES = [(0, 0), (127, 63)]


def _records(tmp_path, cm_second):
    """A tank voltage at F through two codes (20 ns + 6 ns); the tap's p and n sides with a common
    mode of 0 in the first code's window and cm_second of the differential in the second's."""
    t = np.arange(0, 26e-9, 1.9462e-12)
    s = np.sin(2 * np.pi * F * t)
    cm = np.where(t > 20e-9, cm_second, 0.0)
    vp, vn = 0.05 * s * (1 + cm), -0.05 * s * (1 - cm)
    held = [np.where(t > 20e-9, c, c0) for c, c0 in ((127, 0), (63, 0))] + [np.zeros_like(t)]   # ccode, fcode, offrail
    cols = [t, 0.4 * s]
    for v in held:
        cols += [t, v]
    np.savetxt(tmp_path / "t.dat", np.column_stack(cols))
    np.savetxt(tmp_path / "tap.dat", np.column_stack((t, 0.77 + vp, t, 0.77 + vn)))
    return tmp_path / "t.dat", tmp_path / "tap.dat"


def test_tap_balance_known_answer(tmp_path):
    # vp = a(1 + c) s, vn = -a(1 - c) s: CM = a c s, DM = 2 a s, so the ratio is c / 2
    tank, tap = _records(tmp_path, 0.04)
    got = tran.tap_balance(tank, tap, BAL_CODES, 20.0, 6.0, 2.5)
    assert got[(0, 0)] < 1e-4
    assert got[(127, 63)] == pytest.approx(0.02, rel=1e-3)


def test_tap_balance_garbled(tmp_path):
    tank, tap = _records(tmp_path, 0.04)
    raw = np.loadtxt(tap)
    np.savetxt(tap, raw[:, :3])                  # a column missing
    with pytest.raises(MeasureError):
        tran.tap_balance(tank, tap, BAL_CODES, 20.0, 6.0, 2.5)
    with pytest.raises(MeasureError):
        tran.tap_balance(tank, tmp_path / "absent.dat", BAL_CODES, 20.0, 6.0, 2.5)
