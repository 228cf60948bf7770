"""Known-answer tests of the phase-noise estimate (model/leeson.py); no simulator."""
import math

import numpy as np
import pytest

from model import leeson, meas
from model.leeson import LeesonError

K = 1.380649e-23


def parallel_rlc(r, c, f0, f):
    """Y(f) of R || C || L with L chosen to resonate at f0: Q = w0 R C."""
    w, w0 = 2 * np.pi * f, 2 * np.pi * f0
    l_ = 1 / (w0 ** 2 * c)
    return 1 / r + 1j * w * c + 1 / (1j * w * l_)


@pytest.mark.parametrize("r, c", [(550.0, 300e-15), (200.0, 100e-15)])
def test_loaded_q_of_a_parallel_rlc(r, c):
    f0 = 10.3e9
    q = 2 * np.pi * f0 * r * c                      # 10.68 and 1.29
    f = np.arange(9.8e9, 10.8e9, 10e6)              # coarser than the bench's 1 MHz
    got_f0, g, slope = leeson.resonance(f, parallel_rlc(r, c, f0, f))
    assert got_f0 == pytest.approx(f0, rel=1e-6)
    assert 1 / g == pytest.approx(r, rel=1e-4)
    assert leeson.loaded_q(got_f0, g, slope) == pytest.approx(q, rel=0.01)


def test_resonance_rejects_a_series_resonance_and_no_resonance():
    f = np.arange(9.8e9, 10.8e9, 10e6)
    y = parallel_rlc(550.0, 300e-15, 10.3e9, f)
    with pytest.raises(LeesonError):                # B falls through zero: the sign swapped
        leeson.resonance(f, y.real - 1j * y.imag)
    with pytest.raises(LeesonError):                # the resonance lies outside the record
        leeson.resonance(f, parallel_rlc(550.0, 300e-15, 12e9, f))
    with pytest.raises(LeesonError):                # a gain, not a loss, at the resonance
        leeson.resonance(f, -y.real + 1j * y.imag)


def test_resonance_rejects_garbled_records():
    f = np.arange(9.8e9, 10.8e9, 10e6)
    y = parallel_rlc(550.0, 300e-15, 10.3e9, f)
    bad_y = y.copy()
    bad_y[3] = np.nan
    for args in [(f, bad_y), (f[::-1], y[::-1]), (f, y[:-1]), (f[:3], y[:3]), (None, y),
                 (f, None), (["a"] * f.size, y), (-f, y)]:
        with pytest.raises(LeesonError):
            leeson.resonance(*args)


def test_leeson_hand_computed():
    # 2 F k T / P_s = 4 x 1.380649e-23 x 300 / 1e-3 = 1.65678e-17 (-167.807 dB);
    # (f0 / (2 Q df))^2 = (1e10 / 2e7)^2 = 250000, + 1 (+53.979 dB): -113.828 dBc/Hz
    got = leeson.leeson(1e6, 10e9, 10.0, 2.0, 300.0, 1e-3)
    assert got == pytest.approx(-113.828, abs=0.05)
    doubled_q = leeson.leeson(1e6, 10e9, 20.0, 2.0, 300.0, 1e-3)
    assert got - doubled_q == pytest.approx(6.02, abs=0.01)
    # a tenth of the offset: +20 dB; twice the power: -3 dB; twice F: +3 dB
    assert leeson.leeson(1e5, 10e9, 10.0, 2.0, 300.0, 1e-3) - got == pytest.approx(20.0, abs=0.01)
    assert leeson.leeson(1e6, 10e9, 10.0, 2.0, 300.0, 2e-3) - got == pytest.approx(-3.01, abs=0.01)
    assert leeson.leeson(1e6, 10e9, 10.0, 4.0, 300.0, 1e-3) - got == pytest.approx(3.01, abs=0.01)


def test_leeson_floor_far_out():
    # far beyond f0 / (2 Q): the floor 2 F k T / P_s alone
    floor = 10 * math.log10(2 * 3.0 * K * 250.0 / 2e-4)
    assert leeson.leeson(1e12, 10e9, 10.0, 3.0, 250.0, 2e-4) == pytest.approx(floor, abs=1e-3)


def test_noise_factor_known_density():
    # G = 2 mS at 300 K: 4 k T G = 3.3136e-23 A^2/Hz; a core 1.5 times that gives F = 2.5
    assert leeson.noise_factor(4.9703e-23, 2e-3, 300.0) == pytest.approx(2.5, rel=1e-4)
    assert leeson.noise_factor(0.0, 2e-3, 300.0) == 1.0
    # twice the conductance (half R_p) halves the excess
    assert leeson.noise_factor(4.9703e-23, 4e-3, 300.0) == pytest.approx(1.75, rel=1e-4)


def test_signal_power_and_loaded_q_known_answers():
    assert leeson.signal_power(0.45, 550.0) == pytest.approx(0.45 ** 2 / 1100, rel=1e-12)   # 184.1 uW
    assert leeson.signal_power(0.9, 550.0) == pytest.approx(4 * leeson.signal_power(0.45, 550.0))
    assert leeson.loaded_q(10e9, 2e-3, 4e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -1.0, 0.0, "1e-3", True])
def test_every_function_raises_on_a_bad_input(bad):
    with pytest.raises(LeesonError):
        leeson.leeson(bad, 10e9, 10.0, 2.0, 300.0, 1e-3)
    with pytest.raises(LeesonError):
        leeson.leeson(1e6, 10e9, bad, 2.0, 300.0, 1e-3)
    with pytest.raises(LeesonError):
        leeson.leeson(1e6, 10e9, 10.0, 2.0, 300.0, bad)
    with pytest.raises(LeesonError):
        leeson.loaded_q(10e9, bad, 4e-12)
    with pytest.raises(LeesonError):
        leeson.signal_power(bad, 550.0)
    with pytest.raises(LeesonError):
        leeson.noise_factor(1e-23, 2e-3, bad)
    with pytest.raises(LeesonError):
        leeson.noise_factor(1e-23, bad, 300.0)


def test_noise_factor_and_leeson_reject_impossible_values():
    with pytest.raises(LeesonError):
        leeson.noise_factor(-1e-23, 2e-3, 300.0)       # a negative density
    with pytest.raises(LeesonError):
        leeson.noise_factor(None, 2e-3, 300.0)
    with pytest.raises(LeesonError):
        leeson.leeson(1e6, 10e9, 10.0, 0.5, 300.0, 1e-3)  # F below 1


def sine_record(amp, f=10.3e9, t1=16e-9, dt=1.9462e-12, growth=0.0):
    t = np.arange(0.0, t1, dt)
    return t, amp * (1 + growth * t / t1) * np.sin(2 * np.pi * f * t)


def test_settled_amplitude_known_swing():
    t, v = sine_record(0.45)
    assert leeson.settled_amplitude(t, v, 2.5e-9, 2e-9, 0.01) == pytest.approx(0.45, rel=2e-3)


def test_settled_amplitude_rejects_a_growing_or_short_swing():
    t, v = sine_record(0.45, growth=0.2)            # ~2.5% between the 2 ns windows
    with pytest.raises(meas.MeasureError):
        leeson.settled_amplitude(t, v, 2.5e-9, 2e-9, 0.01)
    t, v = sine_record(0.45, growth=-0.2)           # decaying
    with pytest.raises(meas.MeasureError):
        leeson.settled_amplitude(t, v, 2.5e-9, 2e-9, 0.01)
    t, v = sine_record(0.45, t1=3e-9)
    with pytest.raises(meas.MeasureError):
        leeson.settled_amplitude(t, v, 2.5e-9, 2e-9, 0.01)
    t, v = sine_record(0.45)
    v[-10] = np.nan
    with pytest.raises(meas.MeasureError):
        leeson.settled_amplitude(t, v, 2.5e-9, 2e-9, 0.01)


@pytest.mark.parametrize("coarse, fine, boost", [(128, 32, 50e-6), (64, -1, 50e-6), (64, 32.0, 50e-6),
                                                 (64, 32, -1e-6), (64, 32, 1e-3), (64, 32, None)])
def test_tank_admittance_rejects_bad_codes_and_currents(coarse, fine, boost):
    with pytest.raises(LeesonError):
        leeson.tank_admittance(None, coarse, fine, boost, np.linspace(10e9, 10.5e9, 11))
