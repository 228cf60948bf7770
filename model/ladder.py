"""The stripline as netlisted: its sections read from the line's subcircuit, as ABCD matrices.

Differential mode. A section k of circuits/line.spice is, per strip, R'/2 + jwL'/2 in series,
then across the pair C' || G' and, from each strip, Cg to ground, which the differential mode sees
as Cg/2 across. For a section:

    Z_k = (Rp_k + Rn_k) (1 + tc1 (T - 27)) + jw (Lp_k + Ln_k)
    Y_k = G_k + jw (C_k + CGP_k CGN_k / (CGP_k + CGN_k))
    (V_k, I_k) = ABCD_k (V_{k-1}, I_{k-1}),   ABCD_k = [[1, 0], [Y_k, 1]] @ [[1, Z_k], [0, 1]]

with I_k the current that node k sends down the line towards the short: the series Z_k carries
I_{k-1} up from node k-1 (V_k = V_{k-1} + Z_k I_{k-1}), then node k adds its own shunt
(I_k = I_{k-1} + Y_k V_k). Node 0 is the short end (vs); V = 0 there in the differential mode, so a
shunt there would carry nothing, and the open end (node n) carries section n's full shunt.
(The first model multiplied the two matrices the other way round, which put each section's shunt at
its lower node: the open end lost one section's C' and G' (4.8 fF) and every shunt sat 50 um nearer
the short. The model's frequencies then ran 0.7-1.3% above the transistors'; an AC run of the line
alone with 150 fF at its open end gave 11.0014 GHz against the model's 11.1130, 11.0014 after the
fix; tests/test_ladder.py. The product of the sections' matrices also ran in the wrong order, which
the line's equal sections hid.)
"""
import re

import numpy as np

_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m[1]) * _UNITS.get(m[2] or "", 1.0)


def subckt_lines(netlist_text, name):
    """The element lines of subcircuit `name` (continuations joined, comments dropped)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    ports = m[1].split()
    body = [ln.strip() for ln in m[2].split("\n") if ln.strip() and not ln.strip().startswith("*")]
    return ports, body


def _abcd(z, y):
    """A section's matrix, series z then shunt y at its upper node: (V_k, I_k) = M (V_{k-1}, I_{k-1})."""
    m = np.empty((np.size(z), 2, 2), dtype=complex)
    m[:, 0, 0] = 1
    m[:, 0, 1] = z
    m[:, 1, 0] = y
    m[:, 1, 1] = 1 + z * y
    return m


class Line:
    """The line's sections, in order from the short end, with the tap's section index."""

    def __init__(self, netlist_text, temp_c=27.0):
        ports, body = subckt_lines(netlist_text, "line")
        if ports[:5] != ["op", "on", "tp", "tn", "vs"]:
            raise ValueError(f"line ports {ports} are not op on tp tn vs")
        el = {}
        for ln in body:
            w = ln.split()
            name = w[0].lower()
            value = spice_number(w[3])
            tc1 = 0.0
            for extra in w[4:]:
                if extra.lower().startswith("tc1="):
                    tc1 = float(extra.split("=")[1])
            el[name] = (w[1].lower(), w[2].lower(), value, tc1)
        n = 0
        while f"c{n + 1}" in el:
            n += 1
        if n == 0:
            raise ValueError("no sections found in the line")
        self.n = n
        scale = lambda e: e[2] * (1 + e[3] * (temp_c - 27.0))
        self.z_r = np.array([scale(el[f"rp{k}"]) + scale(el[f"rn{k}"]) for k in range(1, n + 1)])
        self.z_l = np.array([el[f"lp{k}"][2] + el[f"ln{k}"][2] for k in range(1, n + 1)])
        self.y_g = np.array([1 / el[f"rg{k}"][2] for k in range(1, n + 1)])
        # the common mode: both strips in parallel in series, their caps to ground in shunt
        zs = lambda s, k: (scale(el[f"r{s}{k}"]), el[f"l{s}{k}"][2])
        self.cm_r, self.cm_l = [], []
        for k in range(1, n + 1):
            (rp, lp), (rn, ln) = zs("p", k), zs("n", k)
            self.cm_r.append((rp, rn))
            self.cm_l.append((lp, ln))
        self.cm_c = np.array([el[f"cgp{k}"][2] + el[f"cgn{k}"][2] for k in range(1, n + 1)])
        self.y_c = np.array([el[f"c{k}"][2] + el[f"cgp{k}"][2] * el[f"cgn{k}"][2] /
                             (el[f"cgp{k}"][2] + el[f"cgn{k}"][2]) for k in range(1, n + 1)])
        taps = [k for k in range(1, n + 1) if el[f"c{k}"][:2] == ("tp", "tn")]
        opens = [k for k in range(1, n + 1) if el[f"c{k}"][:2] == ("op", "on")]
        if len(taps) != 1 or opens != [n]:
            raise ValueError("the line must have one tap node and its open end at the last section")
        self.tap = taps[0]
        self.length_mm = None

    def section(self, k, w):
        """ABCD of section k (1-based) at angular frequencies w, shape (len(w), 2, 2)."""
        z = self.z_r[k - 1] + 1j * w * self.z_l[k - 1]
        y = self.y_g[k - 1] + 1j * w * self.y_c[k - 1]
        return _abcd(z, y)

    def section_cm(self, k, w):
        """ABCD of section k in the common mode (total current of both strips, their mean voltage):
        the strips' series impedances in parallel, then both strips' caps to ground; C' and G'
        across the pair carry no common-mode current."""
        (rp, rn), (lp, ln) = self.cm_r[k - 1], self.cm_l[k - 1]
        zp, zn = rp + 1j * w * lp, rn + 1j * w * ln
        z = zp * zn / (zp + zn)
        y = 1j * w * self.cm_c[k - 1]
        return _abcd(z, y)

    def y_open_cm(self, f, y_tap_cm):
        """Common-mode admittance at the open end (total current over mean voltage) with y_tap_cm
        across the tap to ground, the short end (vs, on vreg's decoupling) taken as the common
        mode's ground."""
        w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        low = np.broadcast_to(np.eye(2, dtype=complex), (w.size, 2, 2)).copy()
        for k in range(1, self.tap + 1):
            low = self.section_cm(k, w) @ low
        up = np.broadcast_to(np.eye(2, dtype=complex), (w.size, 2, 2)).copy()
        for k in range(self.tap + 1, self.n + 1):
            up = self.section_cm(k, w) @ up
        yt = low[:, 1, 1] / low[:, 0, 1] + y_tap_cm
        return (up[:, 1, 0] + up[:, 1, 1] * yt) / (up[:, 0, 0] + up[:, 0, 1] * yt)

    def chain(self, k0, k1, w):
        """ABCD of sections k0+1 .. k1 (node k0 to node k1): (V_k1, I_k1) = chain (V_k0, I_k0), each
        later section's matrix on the left."""
        m = np.broadcast_to(np.eye(2, dtype=complex), (w.size, 2, 2)).copy()
        for k in range(k0 + 1, k1 + 1):
            m = self.section(k, w) @ m
        return m

    def parts(self, f):
        """(Y_low, M_up): the admittance looking from the tap into the shorted lower part, and the
        ABCD from the tap to the open end, at frequencies f (Hz)."""
        w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
        low = self.chain(0, self.tap, w)
        # V_tap = B I_short, I_tap = D I_short (V_short = 0): Y_low = D / B
        y_low = low[:, 1, 1] / low[:, 0, 1]
        return y_low, self.chain(self.tap, self.n, w)

    def y_open(self, f, y_tap):
        """Admittance at the open end with y_tap across the tap."""
        y_low, up = self.parts(f)
        yt = y_low + y_tap
        # (V_open, I_open) = M_up (V_tap, I_tap) with I_tap = yt V_tap
        return (up[:, 1, 0] + up[:, 1, 1] * yt) / (up[:, 0, 0] + up[:, 0, 1] * yt)
