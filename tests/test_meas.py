"""Known-answer tests of the measurement code (model/meas.py)."""
import math

import numpy as np
import pytest

from model import meas
from model.meas import MeasureError


def sine(f, amp=1.0, t1=3e-9, dt=0.5e-12, phase=0.0, offset=0.0):
    t = np.arange(0.0, t1, dt)
    return t, offset + amp * np.sin(2 * np.pi * f * t + phase)


def test_crossings_rise_and_fall_are_not_swapped():
    t, y = sine(1e9, t1=3.2e-9, dt=1e-12, phase=-0.3)
    rise = meas.crossings(t, y, 0.0, "rise")
    fall = meas.crossings(t, y, 0.0, "fall")
    # sin(wt - 0.3) rises through zero at wt = 0.3 + 2 pi k and falls at 0.3 + pi + 2 pi k
    t_r = 0.3 / (2 * np.pi * 1e9)
    assert rise[0] == pytest.approx(t_r, abs=1e-15)
    assert fall[0] == pytest.approx(t_r + 0.5e-9, abs=1e-15)
    assert rise.size == 4 and fall.size == 3  # 3.2 ns: rises at 0.05, 1.05, 2.05, 3.05 ns


def test_crossings_at_a_level():
    t = np.linspace(0, 1, 101)
    y = 2.0 * t
    assert meas.crossings(t, y, 0.5, "rise")[0] == pytest.approx(0.25)
    assert meas.crossings(t, y, 0.5, "fall").size == 0


def test_frequency_lsq_known_answer():
    t, y = sine(10.3e9, amp=0.4, t1=3e-9, phase=0.7)
    assert meas.frequency_lsq(t, y, 0.0, 20) == pytest.approx(10.3e9, rel=1e-6)


def test_frequency_lsq_catches_factor_two():
    t, y = sine(5.15e9, t1=6e-9)
    f = meas.frequency_lsq(t, y, 0.0, 20)
    assert f == pytest.approx(5.15e9, rel=1e-6)
    assert abs(f - 10.3e9) > 1e9


def test_frequency_lsq_needs_twenty_cycles():
    t, y = sine(10.3e9, t1=1.5e-9)  # about 15 cycles
    with pytest.raises(MeasureError):
        meas.frequency_lsq(t, y, 0.0, 20)


def test_frequency_lsq_on_an_offset_signal():
    t, y = sine(10.0e9, amp=0.3, offset=0.85, t1=3e-9)
    assert meas.frequency_lsq(t, y, 0.85, 20) == pytest.approx(10.0e9, rel=1e-6)
    with pytest.raises(MeasureError):  # the level misses the signal entirely
        meas.frequency_lsq(t, y, 0.0, 20)


def test_peak_to_peak_known_answer():
    t, y = sine(10e9, amp=0.4, t1=2e-9)
    assert meas.peak_to_peak(t, y, 0.5e-9, 2e-9) == pytest.approx(0.8, rel=1e-4)


def test_envelope_follows_growth():
    t = np.arange(0, 4e-9, 0.5e-12)
    amp = 0.5 * (1 - np.exp(-t / 0.5e-9))
    y = amp * np.sin(2 * np.pi * 10e9 * t)
    te, ppk = meas.envelope(t, y)
    assert ppk[-1] == pytest.approx(1.0, rel=2e-3)
    assert np.all(np.diff(ppk) > 0)
    # 90% of the final 1.0 V ppd: t = -tau ln(0.1) = 1.151 ns; a cycle's ppk is stamped at its end,
    # so the figure lags by up to two 0.1 ns cycles (a factor-2 error in tau would give 2.3 ns)
    t90 = meas.first_time_reaching(te, ppk, 0.9, 1.0)
    assert 0.5e-9 * math.log(10) <= t90 <= 0.5e-9 * math.log(10) + 0.2e-9


def test_first_time_reaching_ignores_an_early_excursion():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.5, 0.95, 1.0])
    assert meas.first_time_reaching(t, y, 0.9, 1.0) == 3.0
    with pytest.raises(MeasureError):
        meas.first_time_reaching(t, np.array([0, 1, 1, 1, 0.5]), 0.9, 1.0)


def test_settling_time_of_first_order_step():
    tau = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    y = 0.5 * (1 - np.exp(-t / tau))
    ts = meas.settling_time(t, y, 0.0, tol=0.02, final=0.5)
    assert ts == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settling_time_fails_when_unsettled():
    t = np.linspace(0, 1, 11)
    y = np.where(t < 0.95, 1.0, 2.0)
    with pytest.raises(MeasureError):
        meas.settling_time(t, y, 0.0, final=1.0)


def test_event_time_edges():
    t = np.linspace(0, 10, 1001)
    y = np.where((t > 2) & (t < 6), 1.2, 0.0)
    assert meas.event_time(t, y, 0.6, "rise") == pytest.approx(2.0, abs=0.02)
    assert meas.event_time(t, y, 0.6, "fall") == pytest.approx(6.0, abs=0.02)
    with pytest.raises(MeasureError):
        meas.event_time(t, y, 0.6, "rise", after=7.0)


@pytest.mark.parametrize("order", [1, -1])
def test_coverage_gap_worst_in_either_order(order):
    codes = np.array([10.0000, 10.0020, 10.0060, 10.0070])[::order]
    assert meas.coverage_gap(codes, 10.0, 10.007) == pytest.approx(0.002)


def test_coverage_gap_band_edges():
    codes = [10.003, 10.004]
    assert meas.coverage_gap(codes, 10.0, 10.004) == pytest.approx(0.003)
    assert meas.coverage_gap([9.9, 10.7], 10.0, 10.6) == pytest.approx(0.4)


@pytest.mark.parametrize("flip", [False, True])
def test_fine_steps_min_and_max(flip):
    rows = [[0.0, 1.0, 2.5, 2.4], [0.0, 0.5, 1.0, 1.5]]
    if flip:
        rows = rows[::-1]
    lo, hi = meas.fine_steps(rows)
    assert lo == pytest.approx(-0.1)
    assert hi == pytest.approx(1.5)


@pytest.mark.parametrize("t,y", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0]), np.array([1.0])),
])
def test_garbled_input_fails(t, y):
    with pytest.raises(MeasureError):
        meas.crossings(t, y)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        meas.read_wrdata(tmp_path / "absent.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasureError):
        meas.read_wrdata(bad, ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text("time value\nnot numbers\n")
    with pytest.raises(MeasureError):
        meas.read_wrdata(text, ["a"])


def test_fine_steps_and_gap_reject_garbage():
    with pytest.raises(MeasureError):
        meas.fine_steps([[1.0], [2.0]])
    with pytest.raises(MeasureError):
        meas.coverage_gap([], 10.0, 10.6)
    with pytest.raises(MeasureError):
        meas.coverage_gap([10.1, np.nan], 10.0, 10.6)


def test_mean_of_uneven_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 3.0, 4.0])  # y = t: mean over 0..4 is 2
    assert meas.mean(t, y, 0.0, 4.0) == pytest.approx(2.0)
    assert meas.mean(t, 2 * y, 0.0, 4.0) == pytest.approx(4.0)


def test_read_wrdata_drops_repeated_time_points(tmp_path):
    path = tmp_path / "rep.dat"
    path.write_text("0 0.0\n1 1.0\n1 1.5\n2 2.0\n")
    t, w = meas.read_wrdata(path, ["a"])
    assert list(t) == [0.0, 1.0, 2.0]
    assert list(w["a"]) == [0.0, 1.5, 2.0]
    back = tmp_path / "back.dat"
    back.write_text("0 0.0\n2 1.0\n1 1.5\n")
    t, w = meas.read_wrdata(back, ["a"])
    with pytest.raises(MeasureError):
        meas.crossings(t, w["a"])


def test_moving_average_known_answers():
    t = np.linspace(0.0, 10.0, 10001)
    assert np.allclose(meas.moving_average(t, np.full_like(t, 0.7), 1.0), 0.7)
    ramp = meas.moving_average(t, 2.0 * t, 1.0)       # mean of 2t over [t-1, t] is 2t - 1
    assert ramp[-1] == pytest.approx(19.0, rel=1e-6)
    assert ramp[5000] == pytest.approx(9.0, rel=1e-6)
    ripple = meas.moving_average(t, 1.0 + np.sin(2 * np.pi * t), 1.0)   # one whole period
    assert np.allclose(ripple[t >= 1.0], 1.0, atol=1e-5)
    with pytest.raises(MeasureError):
        meas.moving_average(t, t, 0.0)
    with pytest.raises(MeasureError):
        meas.moving_average(t, t[:-1], 1.0)


def _bdf2_oscillator(f, h, n):
    """x'' = -w^2 x integrated by BDF2 (gear-2) at a fixed step h: times and x."""
    w = 2 * np.pi * f
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    y = [np.array([0.0, w]), None]
    y[1] = np.linalg.solve(np.eye(2) - h * a, y[0])          # one backward-Euler start step
    ident = np.eye(2)
    for _ in range(n):
        y.append(np.linalg.solve(3 * ident - 2 * h * a, 4 * y[-1] - y[-2]))
    x = np.array([v[0] for v in y])
    return np.arange(x.size) * h, x


def test_gear2_correction_known_answer():
    f, h = 10.3e9, 1e-12
    t, x = _bdf2_oscillator(f, h, 6000)
    f_read = meas.frequency_lsq(t[1000:], x[1000:], 0.0, 20)
    # gear-2 reads low by (w h)^2/3 = 0.14% at 1 ps: 14.4 MHz at 10.3 GHz
    assert (f - f_read) / f == pytest.approx((2 * np.pi * f * h) ** 2 / 3, rel=0.02)
    # the next order, (w h)^4, leaves ~8e-6 (0.08 MHz of the 14.4 MHz read low)
    assert meas.gear2_corrected_frequency(t[1000:], f_read) == pytest.approx(f, rel=1e-5)
    # a factor of 2 in the step is a factor of 4 in the error: not corrected by the other step's figure
    assert meas.gear2_corrected_frequency(t[1000::2], f_read) != pytest.approx(f, rel=2e-4)


def test_gear2_error_weights_the_long_steps():
    t = np.concatenate((np.arange(0, 100) * 1e-12, 99e-12 + np.arange(1, 51) * 0.5e-12))
    w = 2 * np.pi * 10e9
    expect = -(w ** 2) * (99 * 1e-36 + 50 * 0.125e-36) / (3 * (99e-12 + 25e-12))
    assert meas.gear2_frequency_error(t, 10e9) == pytest.approx(expect, rel=1e-9)
    assert meas.gear2_frequency_error(t[::-1][::-1], 10e9) < 0
    with pytest.raises(MeasureError):
        meas.gear2_frequency_error(t[::-1], 10e9)
    with pytest.raises(MeasureError):
        meas.gear2_frequency_error(t[:2], 10e9)
    with pytest.raises(MeasureError):
        meas.gear2_frequency_error(t, 0.0)


def test_inrush_peak_and_charge():
    t = np.linspace(0, 50e-9, 50001)
    i = 2e-3 + 40e-3 * np.exp(-t / 5e-9)            # 40 mA decaying with 5 ns over a 2 mA floor
    peak, q = meas.inrush(t, i, 0.0, 50e-9, 2e-3)
    assert peak == pytest.approx(42e-3, rel=1e-6)
    assert q == pytest.approx(40e-3 * 5e-9 * (1 - np.exp(-10)), rel=1e-5)   # 0.2 nC, not 0.4
    with pytest.raises(MeasureError):
        meas.inrush(t, i, 60e-9, 70e-9, 2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_max_pair_voltage_worst_in_either_order(order):
    t = np.linspace(0, 1e-9, 1001)
    waves = {"a": 0.8 + 0.4 * np.sin(2 * np.pi * 10e9 * t), "b": np.full_like(t, 0.3), "c": np.full_like(t, 1.2)}
    pairs = [("a", "0"), ("a", "b"), ("c", "b")][::order]
    v, where = meas.max_pair_voltage(waves, pairs)
    assert v == pytest.approx(1.2, abs=1e-4)      # a against ground peaks at 1.2 V; c - b is 0.9 V
    assert where == ("a", "0")


def test_max_pair_voltage_fails_on_missing_nodes():
    with pytest.raises(MeasureError):
        meas.max_pair_voltage({"a": np.zeros(3)}, [("a", "z")])
    with pytest.raises(MeasureError):
        meas.max_pair_voltage({}, [])
    with pytest.raises(MeasureError):
        meas.max_pair_voltage({"a": np.array([0.0, np.nan])}, [("a", "0")])


def _trap_oscillator(f, h, n):
    """x'' = -w^2 x integrated by the trapezoidal rule at a fixed step h: times and x."""
    w = 2 * np.pi * f
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    m = np.linalg.solve(np.eye(2) - h / 2 * a, np.eye(2) + h / 2 * a)
    y = [np.array([0.0, w])]
    for _ in range(n):
        y.append(m @ y[-1])
    return np.arange(n + 1) * h, np.array([v[0] for v in y])


def test_trap_correction_known_answer():
    f, h = 10.3e9, 1e-12
    t, x = _trap_oscillator(f, h, 6000)
    f_read = meas.frequency_lsq(t, x, 0.0, 20)
    # the trapezoidal rule reads low by (w h)^2/12 = 0.035% at 1 ps: 3.6 MHz at 10.3 GHz
    assert (f - f_read) / f == pytest.approx((2 * np.pi * f * h) ** 2 / 12, rel=0.02)
    assert meas.trap_corrected_frequency(t, f_read) == pytest.approx(f, rel=1e-6)
    # the gear-2 correction, four times larger, would overshoot by ~0.1%
    assert meas.gear2_corrected_frequency(t, f_read) != pytest.approx(f, rel=5e-4)
    with pytest.raises(MeasureError):
        meas.trap_corrected_frequency(t[::-1], f_read)


def test_phasor_known_answer():
    t = np.sort(np.concatenate((np.linspace(0, 2e-9, 4001), [1.23456e-10, 7.70031e-10])))   # a non-uniform step
    f = 10.3e9
    y = 0.4 * np.cos(2 * np.pi * f * t + 0.3) + 0.1 * np.cos(2 * np.pi * 3 * f * t) + 0.05
    z = meas.phasor(t, y, f, 10)
    assert abs(z) == pytest.approx(0.4, rel=2e-3)
    assert np.angle(z) == pytest.approx(0.3, abs=2e-3)
    assert abs(meas.phasor(t, y, 3 * f, 30)) == pytest.approx(0.1, rel=5e-3)
    with pytest.raises(MeasureError):
        meas.phasor(t, y, f, 100)          # longer than the record
    with pytest.raises(MeasureError):
        meas.phasor(t, y, -f, 10)
    with pytest.raises(MeasureError):
        meas.phasor(t, y, f, 2.5)


def test_common_mode_ratio_known_answer():
    t = np.linspace(0, 2e-9, 8001)
    f = 10.3e9
    s = np.sin(2 * np.pi * f * t)
    # vp = 1.0 s, vn = -0.8 s: CM 0.1 s, DM 1.8 s
    assert meas.common_mode_ratio(t, 0.8 + 1.0 * s, 0.8 - 0.8 * s, f, 10) == pytest.approx(0.1 / 1.8, rel=2e-3)
    # the sides swapped: the same ratio; a balanced pair: none
    assert meas.common_mode_ratio(t, 0.8 - 0.8 * s, 0.8 + 1.0 * s, f, 10) == pytest.approx(0.1 / 1.8, rel=2e-3)
    assert meas.common_mode_ratio(t, 0.8 + s, 0.8 - s, f, 10) < 1e-6
    # a common mode at 2f only (the core's even harmonics) is not counted at f
    cm2 = 0.3 * np.cos(2 * np.pi * 2 * f * t)
    assert meas.common_mode_ratio(t, s + cm2, -s + cm2, f, 10) < 1e-3
    with pytest.raises(MeasureError):
        meas.common_mode_ratio(t, 0.8 + s, 0.8 + s, f, 10)      # no differential swing
    with pytest.raises(MeasureError):
        meas.common_mode_ratio(t, s, -s[:-1], f, 10)
    bad = s.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        meas.common_mode_ratio(t, bad, -s, f, 10)
