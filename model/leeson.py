"""Phase noise of the DCO at a code: Leeson's equation on the tank, the core's noise and the swing.

At a code the open end sees the differential admittance

    Y(f) = G(f) + j B(f)

of everything on the tank except the core's negative conductance: the line with the fine bank at
its tap, the coarse bank, the buffer with the divider's load, the amplitude loop's sensor and the
open end's wiring, each as the frequency model composes it (model/dco.py: small-signal block runs
plus each block's large-signal departure at the loop's amplitude), and the core's susceptance at the
boost current that the model gives at that code (its capacitance stores the tank's energy too; its
conductance, negative, is what cancels G). At the resonance f0, where B(f0) = 0:

    Q_L   = f0 / (2 G(f0)) dB/df(f0)                          loaded Q
    R_p   = 1 / G(f0)                                          the tank's parallel loss, differential
    F     = 1 + S_i / (4 k T G(f0))                            the core's noise factor
    P_s   = A^2 / (2 R_p)                                      power in the tank at a differential peak A
    L(df) = 10 log10[ (2 F k T / P_s) (1 + (f0 / (2 Q_L df))^2) ]     dBc/Hz at the offset df

S_i is the core's differential noise current density (one-sided, A^2/Hz) at f0, from ngspice's
.noise of the core at its DC operating point: a stationary density, standing for the core's
cyclostationary noise over the oscillation's cycle, which ngspice (no periodic noise analysis) does
not give. The estimate has no flicker corner: the upconversion of the devices' 1/f noise into
close-in phase noise (the 1/df^3 region) is not modelled by an estimate from stationary .noise, so
L(df) holds only where thermal noise dominates (the 1/df^2 region, which 100 kHz to 1 MHz is
assumed to lie in).

Every function raises LeesonError (a ValueError) on a missing, non-finite, non-positive or garbled
input, so that no figure is formed from a number that was not there.
"""
import numbers

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from model import dco, meas

K_B = 1.380649e-23          # J/K, Boltzmann's constant
KELVIN = 273.15             # 0 C in K


class LeesonError(ValueError):
    """An input cannot give the estimate."""


def _number(name, x):
    """x as a finite float; None, a bool, a string or a non-real number raises."""
    if x is None or isinstance(x, (bool, np.bool_, str, bytes)) or not isinstance(x, numbers.Real):
        raise LeesonError(f"{name}: {x!r} is not a number")
    x = float(x)
    if not np.isfinite(x):
        raise LeesonError(f"{name}: {x} is not finite")
    return x


def _positive(name, x):
    x = _number(name, x)
    if not x > 0:
        raise LeesonError(f"{name}: {x} is not positive")
    return x


def resonance(f, y):
    """The tank's resonance from its admittance y = G + jB sampled at increasing frequencies f:
    (f0, G(f0), dB/df at f0), f0 being the one rising zero of B in the record (a parallel
    resonance). B and G are cubic splines over the samples."""
    try:
        f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise LeesonError(f"the frequencies or the admittance are not numbers: {exc}") from exc
    if f.ndim != 1 or f.size < 4:
        raise LeesonError("the frequencies must be a 1-D array of at least four samples")
    if y.shape != f.shape:
        raise LeesonError(f"the admittance has shape {y.shape}, the frequencies {f.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise LeesonError("non-finite frequencies or admittances")
    if not f[0] > 0 or np.any(np.diff(f) <= 0):
        raise LeesonError("the frequencies must be positive and strictly increasing")
    b, g = y.imag, y.real
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size != 1:
        raise LeesonError(f"{rising.size} rising zeros of B in {f[0] / 1e9:.3f}-{f[-1] / 1e9:.3f} GHz, one expected")
    b_s, g_s = CubicSpline(f, b), CubicSpline(f, g)
    k = rising[0]
    f0 = brentq(b_s, f[k], f[k + 1], xtol=1e-6 * (f[k + 1] - f[k]))
    g0, slope = float(g_s(f0)), float(b_s(f0, 1))
    if not g0 > 0:
        raise LeesonError(f"G(f0) = {g0:g} S: the tank without the core is not lossy at its resonance")
    if not slope > 0:
        raise LeesonError(f"dB/df = {slope:g} S/Hz at f0: not a parallel resonance")
    return float(f0), g0, slope


def loaded_q(f0, g, db_df):
    """Q_L = f0 / (2 G) dB/df."""
    return _positive("f0", f0) / (2 * _positive("G", g)) * _positive("dB/df", db_df)


def noise_factor(s_i, g, temp_k):
    """F = 1 + S_i / (4 k T G): S_i the core's noise current density (A^2/Hz, one-sided) across the
    tank, 4 k T G the density of the tank's own loss at T."""
    s_i = _number("S_i", s_i)
    if s_i < 0:
        raise LeesonError(f"S_i: {s_i} is negative")
    return 1 + s_i / (4 * K_B * _positive("T", temp_k) * _positive("G", g))


def signal_power(amplitude, r_p):
    """P_s = A^2 / (2 R_p): A the differential peak swing, R_p the tank's differential loss."""
    return _positive("A", amplitude) ** 2 / (2 * _positive("R_p", r_p))


def leeson(df, f0, q_l, f_noise, temp_k, p_s):
    """L(df) = 10 log10[(2 F k T / P_s)(1 + (f0 / (2 Q_L df))^2)] in dBc/Hz, no flicker corner."""
    df, f0, q_l = _positive("df", df), _positive("f0", f0), _positive("Q_L", q_l)
    f_noise = _positive("F", f_noise)
    if f_noise < 1:
        raise LeesonError(f"F: {f_noise} is below 1")
    floor = 2 * f_noise * K_B * _positive("T", temp_k) / _positive("P_s", p_s)
    return float(10 * np.log10(floor * (1 + (f0 / (2 * q_l * df)) ** 2)))


def settled_amplitude(t, v, read_s, window_s, tol):
    """The differential peak amplitude (max - min) / 2 of v over the record's last read_s, once the
    swing has settled: its amplitudes over the last two successive windows of window_s must agree
    within tol (relative), else meas.MeasureError (the swing is still growing or decaying)."""
    read_s, window_s, tol = _positive("read_s", read_s), _positive("window_s", window_s), _positive("tol", tol)
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise meas.MeasureError("the record has fewer than two samples")
    t1 = float(t[-1])
    if t1 - t[0] < max(read_s, 2 * window_s):
        raise meas.MeasureError("the record is shorter than its windows")
    amp = lambda t0, t_end: meas.peak_to_peak(t, v, t0, t_end) / 2
    late, early = amp(t1 - window_s, t1), amp(t1 - 2 * window_s, t1 - window_s)
    if not (late > 0 and early > 0):
        raise meas.MeasureError("no swing in the last windows")
    if abs(late - early) > tol * late:
        raise meas.MeasureError(f"the swing has not settled: {early:.4f} then {late:.4f} V over "
                                f"successive {window_s * 1e9:g} ns windows (tolerance {tol:.1%})")
    return amp(t1 - read_s, t1)


# ---- the model's admittance at a code ----

def _at_drive(y):
    """A block's small-signal admittance on dco.F_FUND, at dco.F_DRIVE."""
    return np.interp(dco.F_DRIVE, dco.F_FUND, y.real) + 1j * np.interp(dco.F_DRIVE, dco.F_FUND, y.imag)


def _block(y, f):
    """A block's admittance from dco.F_FUND at f, through a spline of Y/(jw) as the model takes it."""
    return 1j * 2 * np.pi * f * CubicSpline(dco.F_FUND, y / (1j * 2 * np.pi * dco.F_FUND))(f)


def tank_admittance(blocks, coarse, fine, boost, f):
    """Y(f) at the open end at code (coarse, fine), without the core's conductance (module
    docstring), with the model's blocks (dco.Blocks) composed as model/dco.py's table does: small
    signal plus each block's large-signal departure at the loop's amplitude, as a flat capacitance
    and conductance; the core's susceptance interpolated linearly in its boost current (A, into the
    loop's diode, as dco.I_GRID)."""
    for name, code, top in (("coarse", coarse, dco.N_COARSE), ("fine", fine, dco.N_FINE)):
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, numbers.Integral) or not 0 <= code < top:
            raise LeesonError(f"{name} code {code!r} is not an integer in 0..{top - 1}")
    boost = _number("boost current", boost)
    if not dco.I_GRID[0] <= boost <= dco.I_GRID[-1]:
        raise LeesonError(f"boost current {boost:g} A lies outside the model's grid")
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or not np.all(np.isfinite(f)) or not (f[0] >= dco.F_FUND[0] and f[-1] <= dco.F_FUND[-1]):
        raise LeesonError("the frequencies must be finite and inside the model's carrier band")
    w, wd = 2 * np.pi * f, 2 * np.pi * dco.F_DRIVE
    ss, ls = blocks.ss["f"], blocks.ls
    flat = lambda d: d.real + 1j * w * d.imag / wd          # a departure at F_DRIVE, flat across the band
    y = blocks.line.y_open(f, _block(ss["tap"][fine], f))
    y = y + _block(ss["load"], f) + flat(ls["buf_y"][0] + ls["sens_y"][0] - _at_drive(ss["load"]))
    d_cb = ls["cb_y"][0] - np.array([_at_drive(s) for s in ss["cb"]])
    d_code = d_cb[0] + sum(d_cb[k + 1] - d_cb[0] for k, on in enumerate(dco.coarse_lines(coarse)) if on)
    y = y + _block(blocks.coarse("f", coarse), f) + flat(d_code)
    b_core = np.array([(_block(ss["core"][k], f) + flat(ls["core_y"][0][k] - _at_drive(ss["core"][k]))).imag
                       for k in range(dco.I_GRID.size)])
    k = min(int(np.searchsorted(dco.I_GRID, boost, side="right")) - 1, dco.I_GRID.size - 2)
    x = (boost - dco.I_GRID[k]) / (dco.I_GRID[k + 1] - dco.I_GRID[k])
    return y + 1j * ((1 - x) * b_core[k] + x * b_core[k + 1])
