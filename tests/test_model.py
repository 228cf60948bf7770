"""Known-answer tests of the frequency model's measurement pieces (model/dco.py)."""
import numpy as np
import pytest

from model import dco
from model.dco import SimulationError


def test_copy_currents_known_admittance_and_harmonic():
    f = dco.F_DRIVE
    w = 2 * np.pi * f
    t = np.linspace(0, 16 / f, 6001)
    a = 0.5
    g, c = 2e-3, 30e-15
    # the copy takes i_d = g v + c dv/dt + 0.1 mA cos(3 w t + 0.4) for v = a sin(w t)
    i_d = g * a * np.sin(w * t) + c * a * w * np.cos(w * t) + 1e-4 * np.cos(3 * w * t + 0.4)
    # the drive's sources carry -i_d on the + side and +i_d on the - side
    y1, h = dco.copy_currents(t, -i_d, i_d, a)
    assert y1.real == pytest.approx(g, rel=1e-3)
    assert y1.imag == pytest.approx(w * c, rel=1e-3)        # a swapped sign gives -w c
    assert abs(h[0]) == pytest.approx(1e-4, rel=1e-3)
    assert np.angle(h[0]) == pytest.approx(0.4, abs=1e-3)
    assert abs(h[1]) < 1e-8


def test_loop_amplitude_known_crossing():
    sense = (dco.A_SENSE - 0.53) * 0.2                       # crosses zero at 0.53 V
    assert dco.loop_amplitude(sense) == pytest.approx(0.53, rel=1e-9)
    with pytest.raises(SimulationError):                     # falling: the wrong sign of the loop
        dco.loop_amplitude(-sense)
    with pytest.raises(SimulationError):                     # never reaches its target
        dco.loop_amplitude(np.full(dco.A_SENSE.size, -0.01))
    with pytest.raises(SimulationError):
        dco.loop_amplitude(np.append(sense[:-1], np.nan))


def test_harmonic_susceptance_lumped_tank():
    # parallel LC: X(n w0) = -n / (w0 C (n^2 - 1)); B_h = sum n |I_n|^2 X_n / A^2
    w0, c, a = 2 * np.pi * 10e9, 500e-15, 0.5
    i_n = np.array([1e-3, 0.5e-3, 0.2e-3])
    x = np.array([-n / (w0 * c * (n * n - 1)) for n in dco.HARMONICS])
    expect = sum(n * i ** 2 * xn for n, i, xn in zip(dco.HARMONICS, i_n, x)) / a ** 2
    got = dco.harmonic_susceptance(i_n, 1j * x, a)
    assert got == pytest.approx(expect, rel=1e-12)
    assert got < 0                                           # a lumped tank is pulled down


@pytest.mark.parametrize("flip", [False, True])
def test_at_interpolates_each_row_at_its_own_frequency(flip):
    grid = np.linspace(10.0, 20.0, 11)
    values = np.array([grid * 2.0, grid * -1.0])
    f = np.array([12.5, 17.25])
    if flip:
        values, f = values[::-1], f[::-1]
    got = dco._at(grid, values, f)
    want = np.array([25.0, -17.25]) if not flip else np.array([-17.25, 25.0])
    assert got == pytest.approx(want)
    with pytest.raises(SimulationError):
        dco._at(grid, values, np.array([9.0, 12.0]))


def test_coarse_lines_and_states():
    assert dco.coarse_lines(0) == [1] * 7                    # code 0: every bit's capacitors on
    assert dco.coarse_lines(127) == [0] * 7
    assert dco.coarse_lines(1) == [0, 1, 1, 1, 1, 1, 1]
    assert dco.coarse_state_lines(0) == [0] * 7
    assert dco.coarse_state_lines(3) == [0, 0, 1, 0, 0, 0, 0]
    assert dco.fine_lines(2)[:3] == [1, 1, 0]


def test_harmonic_phasor_needs_four_periods():
    t = np.linspace(0, 3 / dco.F_DRIVE, 1000)
    with pytest.raises(SimulationError):
        dco.harmonic_phasor(t, np.sin(2 * np.pi * dco.F_DRIVE * t), 1)
