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


def test_copy_cm_current_known_answer():
    f = dco.F_DRIVE
    w = 2 * np.pi * f
    t = np.linspace(0, 16 / f, 8001)
    # the copy draws 0.3 mA cos(2wt + 0.7) in the common mode, half through each node, and a
    # differential current that must not count
    i_cm = 0.3e-3 * np.cos(2 * w * t + 0.7)
    i_dm = 1e-3 * np.sin(w * t)
    got = dco.copy_cm_current(t, -(i_cm / 2 + i_dm), -(i_cm / 2 - i_dm))   # the sources carry -i
    assert abs(got) == pytest.approx(0.3e-3, rel=1e-3)
    assert np.angle(got) == pytest.approx(0.7, abs=1e-3)
    # the same current the other way round flips its sign
    assert dco.copy_cm_current(t, i_cm / 2, i_cm / 2) == pytest.approx(-got, rel=1e-6)


def test_drive_common_mode_phase():
    # Re(cm e^{j 2 w t}) = |cm| cos(2 w t + arg cm) = |cm| sin(2 w t + arg cm + 90 deg)
    lines = dco._drive("k0", 0.4, 0.03 * np.exp(1j * np.radians(-30)))
    assert lines[0].startswith("Vk0c k0c vregc SIN(0 3.000000e-02")
    assert lines[0].rstrip(")").split()[-1] == "60.0000"
    assert lines[1].startswith("Vk0p k0p k0c ") and lines[2].startswith("Vk0n k0n k0c ")
    assert dco._drive("k0", 0.4)[0].startswith("Vk0p k0p vregc ")


def test_coarse_sum_bits_add():
    per_state = np.array([1.0, 10, 20, 40, 80, 160, 320, 640]) + 0.0
    # code 127: every bit set, every line low, every bit off: state 0 alone
    assert dco.Blocks.coarse_sum(per_state, np.array([127]))[0] == 1.0
    # code 0: every bit on: state 0 plus each bit's change
    assert dco.Blocks.coarse_sum(per_state, np.array([0]))[0] == pytest.approx(1 + sum(per_state[1:] - 1))
    # code 126: bit 0 clear, so bit 0's capacitors on
    assert dco.Blocks.coarse_sum(per_state, np.array([126]))[0] == pytest.approx(10.0)


def test_sensor_slope():
    sense = (dco.A_SENSE - 0.43) * 0.25 + 0.02 * (dco.A_SENSE - 0.43) ** 2
    k = np.searchsorted(dco.A_SENSE, 0.43) - 1
    expect = (sense[k + 1] - sense[k]) / (dco.A_SENSE[k + 1] - dco.A_SENSE[k])
    assert dco.sensor_slope(sense, 0.43) == pytest.approx(expect)
    assert dco.sensor_slope(sense, 0.43) == pytest.approx(0.25, rel=0.05)


def test_read_ac_cm_feed_and_garbled(tmp_path):
    f = dco.F_CM
    y = 1e-3 + 1j * 2 * np.pi * f * 100e-15
    feed = 2 / (1j * 2 * np.pi * f * dco.L_FEED)
    tot = y + feed
    np.savetxt(tmp_path / "cm.dat", np.column_stack((f, tot.real, f, tot.imag)))
    got = dco._read_ac_cm(tmp_path / "cm.dat", 1)[0]
    assert got == pytest.approx(y, rel=1e-9)
    np.savetxt(tmp_path / "bad.dat", np.column_stack((f[:-1], tot.real[:-1], f[:-1], tot.imag[:-1])))
    with pytest.raises(SimulationError):
        dco._read_ac_cm(tmp_path / "bad.dat", 1)
