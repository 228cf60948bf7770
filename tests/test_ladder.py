"""model/ladder.py against hand-worked ladders: the open end's admittance of one and two sections."""
import numpy as np
import pytest

from model.ladder import Line


def _line(sections, tap):
    """A line netlist in circuits/line.spice's form: per section k, per strip R/2 and L/2 in series
    from node k-1 to node k, then C, G and Cg at node k; the tap at node `tap`."""
    node = lambda k, s: "vs" if k == 0 else ("op" if s == "p" else "on") if k == sections else \
        ("tp" if s == "p" else "tn") if k == tap else f"{s}{k}"
    out = [".subckt line op on tp tn vs"]
    for k in range(1, sections + 1):
        r, l, c, g, cg = 0.05 * k, 8e-12 * k, 5e-15 * k, 1e-5 * k, 0.3e-15 * k   # unequal sections
        for s in "pn":
            out += [f"R{s}{k} {node(k - 1, s)} {s}m{k} {r}", f"L{s}{k} {s}m{k} {node(k, s)} {l}",
                    f"CG{s.upper()}{k} {node(k, s)} 0 {cg}"]
        out += [f"C{k} {node(k, 'p')} {node(k, 'n')} {c}", f"RG{k} {node(k, 'p')} {node(k, 'n')} {1 / g}"]
    return "\n".join(out + [".ends line"]) + "\n"


def _zy(k, w):
    z = 2 * (0.05 * k + 1j * w * 8e-12 * k)                       # both strips in series
    y = 1e-5 * k + 1j * w * (5e-15 * k + 0.3e-15 * k / 2)          # C' and Cg/2 across
    return z, y


def test_two_sections_with_tap_known_answer():
    f = np.array([9e9, 10.3e9, 12e9])
    w = 2 * np.pi * f
    y_tap = 1j * w * 2e-15 + 1e-4
    z1, y1 = _zy(1, w)
    z2, y2 = _zy(2, w)
    # short - Z1 - node 1 (tap: Y1 + y_tap) - Z2 - node 2 (open end: Y2)
    expect = y2 + 1 / (z2 + 1 / (y1 + y_tap + 1 / z1))
    got = Line(_line(2, 1)).y_open(f, y_tap)
    assert got == pytest.approx(expect, rel=1e-12)
    # the shunts at the lower nodes instead (the first model's slip) differ by a whole section's C
    slip = 1 / (z2 + 1 / (y2 + y_tap + 1 / (z1 + 1 / y1)))
    assert not np.allclose(got, slip, rtol=1e-3)


def test_three_sections_open_end_shunt():
    f = np.array([10.3e9])
    w = 2 * np.pi * f
    z = [_zy(k, w)[0] for k in (1, 2, 3)]
    y = [_zy(k, w)[1] for k in (1, 2, 3)]
    expect = y[2] + 1 / (z[2] + 1 / (y[1] + 1 / (z[1] + 1 / (y[0] + 1 / z[0]))))
    got = Line(_line(3, 1)).y_open(f, np.zeros(1))
    assert got == pytest.approx(expect, rel=1e-12)


def test_garbled_line():
    with pytest.raises(ValueError):
        Line(".subckt line op on tp tn vs\n.ends line\n")
    with pytest.raises(ValueError):
        Line(_line(2, 1).replace(".subckt line op on tp tn vs", ".subckt line on op tp tn vs"))


def test_common_mode_two_sections_known_answer():
    f = np.array([20.6e9])
    w = 2 * np.pi * f
    y_tap = 1j * w * 60e-15
    def zy(k):
        zs = 0.05 * k + 1j * w * 8e-12 * k                       # per strip
        return zs / 2, 1j * w * 2 * 0.3e-15 * k                 # strips in parallel; both caps to ground
    z1, y1 = zy(1)
    z2, y2 = zy(2)
    expect = y2 + 1 / (z2 + 1 / (y1 + y_tap + 1 / z1))
    assert Line(_line(2, 1)).y_open_cm(f, y_tap) == pytest.approx(expect, rel=1e-12)
