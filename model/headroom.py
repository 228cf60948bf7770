"""Revision 2's headroom conditions, measured on the whole macro at its settled oscillation.

The conditions (architecture, Revision 2), each as a margin in volts that must be >= 0:

  1. treg's pass device keeps its loop gain:      V_sd,pass - 0.2 V
  2. each tail device (main and boost) stays saturated at the tail node's troughs:
                                                   min_t V_ds,tail - V_dsat - 0.05 V
     (the same as V_gs,pair + V_dsat,tail + 50 mV <= vreg, taken where the ripple is lowest)
  3. an on bank unit stays in inversion at the trough:
                                                   min_t V_gs,unit - (V_th + 0.1 V)
     which, with the unit's switch node at vss, is vreg - A_side - (V_th + 0.1 V)
  4. nothing takes its headroom from vdd - vreg: every device that stands between vdd and a node
     at the tank's DC level (or one that follows it) keeps  min_t |V_ds| - V_dsat >= 0.

A_side is the peak of one side's excursion below its own mean; the larger of the two sides counts.
V_dsat and V_th come from an operating point of a copy of the same device (the instance line of the
netlist that was simulated) with the kit's models at the same corner, biased at the window's mean
terminal voltages: PSP 103's own vdss and vth, which the kit's OSDI build exposes.

This module holds the measurements (plain numpy on the simulator's records), the reading of the
netlist that finds each device and its nodes in the deck, and the reading of the operating point's
printed values. Every function raises MeasureError on a missing, garbled or too short input, so that
no margin is printed that was not measured.
"""
import re
from dataclasses import dataclass

import numpy as np

from model import meas
from model.meas import MeasureError

PASS_VSD_MIN = 0.2      # V: treg's pass device below this loses its loop gain (condition 1)
TAIL_SPARE = 0.05       # V: the tail devices' saturation margin at the troughs (condition 2)
INVERSION_SPARE = 0.1   # V: an on unit's gate over its threshold at the trough (condition 3)
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


# ---- waveforms ----

def window_min(t, y, t0, t1):
    """Least sample of y over t0..t1 (the troughs of a ripple)."""
    _, yw = meas.window(t, y, t0, t1)
    return float(yw.min())


def side_swing(t, y, t0, t1):
    """Peak of y's excursion below its own time average over t0..t1: one side's swing A_side."""
    _, yw = meas.window(t, y, t0, t1)
    a = meas.mean(t, y, t0, t1) - float(yw.min())
    if not a > 0:
        raise MeasureError(f"no excursion below the mean over {t0:g}..{t1:g} s")
    return a


def settled(name, early, late, tol_abs=None, tol_rel=None):
    """The value `late` of the last window, once it agrees with `early`, the window before, within
    tol_abs (V) or tol_rel (of late); else MeasureError (still moving)."""
    if (tol_abs is None) == (tol_rel is None):
        raise MeasureError("settled: give one tolerance, absolute or relative")
    if not (np.isfinite(early) and np.isfinite(late)):
        raise MeasureError(f"{name}: a window gave no finite value")
    tol = tol_abs if tol_abs is not None else tol_rel * abs(late)
    if abs(late - early) > tol:
        raise MeasureError(f"{name} has not settled: {early:.5f} then {late:.5f} over successive windows")
    return float(late)


def vdsat_from_sweep(vds, ids, fit_lo, fit_hi, short=0.02):
    """V_ds at which a device's current falls `short` (2%) below its saturated value, from a sweep
    of V_ds (increasing, from ~0) and the current's magnitude: the saturated value is a straight line
    through the sweep between fit_lo and fit_hi (the saturation region, where the output conductance
    is taken as constant), and V_dsat the highest V_ds below fit_lo where the current crosses
    (1 - short) of that line, by linear interpolation. For I = K (2 Vov V - V^2) (1 + lam V) below
    Vov and K Vov^2 (1 + lam V) above it, this is (1 - sqrt(short)) Vov.
    """
    v = np.asarray(vds, dtype=float)
    i = np.abs(np.asarray(ids, dtype=float))
    if v.ndim != 1 or v.shape != i.shape or v.size < 10:
        raise MeasureError("vdsat_from_sweep: the sweep must be two equal arrays of ten points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or np.any(np.diff(v) <= 0):
        raise MeasureError("vdsat_from_sweep: the sweep is not finite and increasing in V_ds")
    if not (0 < short < 1 and v[0] < fit_lo < fit_hi <= v[-1]):
        raise MeasureError(f"vdsat_from_sweep: fit window {fit_lo:g}..{fit_hi:g} V outside the sweep")
    fit = (v >= fit_lo) & (v <= fit_hi)
    if fit.sum() < 3:
        raise MeasureError("vdsat_from_sweep: fewer than three points in the fit window")
    slope, icept = np.polyfit(v[fit], i[fit], 1)
    line = slope * v + icept
    if not np.all(line[v <= fit_hi] > 0):
        raise MeasureError("vdsat_from_sweep: the saturated line is not positive below the fit window")
    ratio = i / line
    below = np.nonzero((ratio < 1 - short) & (v < fit_lo))[0]
    if below.size == 0:
        raise MeasureError("vdsat_from_sweep: the current never falls short of its saturated value")
    k = below[-1]
    if k + 1 >= v.size or ratio[k + 1] < 1 - short:
        raise MeasureError("vdsat_from_sweep: no crossing below the fit window")
    r0, r1 = ratio[k], ratio[k + 1]
    return float(v[k] + (1 - short - r0) / (r1 - r0) * (v[k + 1] - v[k]))


# ---- the operating point's printed record ----

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(text, names):
    """{name: value} from lines 'name = number' of a simulator's log; each name must appear exactly
    once with a finite number."""
    out = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(hits) != 1:
            raise MeasureError(f"the record has {len(hits)} lines for {name}, one expected")
        if not re.fullmatch(NUMBER, hits[0]):
            raise MeasureError(f"the record's {name} is not a number: {hits[0]!r}")
        value = float(hits[0])
        if not np.isfinite(value):
            raise MeasureError(f"the record's {name} is not finite")
        out[name] = value
    return out


# ---- the netlist: devices and their nodes in the deck ----

@dataclass(frozen=True)
class Device:
    """One MOS instance of a block: its name, its terminals (d, g, s, b: the block's net names), the
    kit's model and the rest of its instance line (w, l, ng, areas, ...)."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: str

    @property
    def kind(self):
        return MOS_MODELS[self.model]


def _lines(text):
    """The netlist's logical lines: '+' continuations joined, comments and blanks left out."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(text, name):
    """(ports, body lines) of .subckt `name` in a netlist; exactly one definition."""
    lines = _lines(text)
    heads = [k for k, ln in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(name)}(\s|$)", ln)]
    if len(heads) != 1:
        raise MeasureError(f"the netlist defines .subckt {name} {len(heads)} times, once expected")
    k = heads[0]
    ports = lines[k].split()[2:]
    body = []
    for ln in lines[k + 1:]:
        if re.match(r"(?i)^\.ends", ln):
            return ports, body
        if re.match(r"(?i)^\.subckt", ln):
            raise MeasureError(f".subckt {name} holds another .subckt before its .ends")
        body.append(ln)
    raise MeasureError(f".subckt {name} has no .ends")


def devices(text, name):
    """The MOS instances (kit sg13_lv_nmos / sg13_lv_pmos) of .subckt `name`."""
    _, body = subckt(text, name)
    out = []
    for ln in body:
        f = ln.split()
        if not f[0].lower().startswith("x"):
            continue
        models = [k for k, tok in enumerate(f) if tok.lower() in MOS_MODELS]
        if not models:
            continue
        if models[0] != 5:
            raise MeasureError(f"{name}: a MOS instance without four terminals: {ln!r}")
        out.append(Device(f[0].lower(), *[x.lower() for x in f[1:5]], f[5].lower(), " ".join(f[6:])))
    return out


def by_name(devs, name):
    """The device called `name` (case-insensitive)."""
    hit = [d for d in devs if d.name == name.lower()]
    if len(hit) != 1:
        raise MeasureError(f"{len(hit)} devices named {name}, one expected")
    return hit[0]


def by_nets(devs, gate, channel):
    """The one device whose gate is `gate` and whose drain and source are the two nets of
    `channel` (in either order: an extractor may swap them)."""
    want = sorted(x.lower() for x in channel)
    hit = [d for d in devs if d.g == gate.lower() and sorted((d.d, d.s)) == want]
    if len(hit) != 1:
        raise MeasureError(f"{len(hit)} devices with gate {gate} between {' and '.join(channel)}, one expected")
    return hit[0]


def oriented(dev):
    """The device with its drain and source named as they act: for an NMOS the source is the lower
    net, so a device listed with vss as its 'drain' is turned round (nets named vss or 0)."""
    low = ("vss", "0")
    if dev.kind == "n" and dev.d in low and dev.s not in low:
        return Device(dev.name, dev.s, dev.g, dev.d, dev.b, dev.model, dev.params)
    return dev


class Hierarchy:
    """Deck node names of nets inside the macro: the deck's instance line of the top (its nets in
    the order of the top's ports), the top's subcircuit (circuits/vastapline.spice) and each block's
    subcircuit in the netlist simulated (for its ports)."""

    def __init__(self, top_text, top_name, dut_line, netlist_text):
        self.top_ports, body = subckt(top_text, top_name)
        f = dut_line.split()
        if len(f) != len(self.top_ports) + 2 or f[-1].lower() != top_name.lower():
            raise MeasureError(f"the deck's instance of {top_name} does not fit its {len(self.top_ports)} ports")
        self.dut = f[0].lower()
        self.top_nets = dict(zip((p.lower() for p in self.top_ports), (x.lower() for x in f[1:-1])))
        self.blocks = {}
        for ln in body:
            g = ln.split()
            if g[0].lower().startswith("x"):
                self.blocks[g[0].lower()] = ([x.lower() for x in g[1:-1]], g[-1].lower())
        self.netlist = netlist_text

    def top_node(self, net):
        """A net of the top, as the deck names it."""
        net = net.lower()
        return self.top_nets.get(net, f"{self.dut}.{net}")

    def node(self, inst, net):
        """A net of block instance `inst` (e.g. 'xtreg'), as the deck names it."""
        inst, net = inst.lower(), net.lower()
        if inst not in self.blocks:
            raise MeasureError(f"the top has no instance {inst}")
        conns, cell = self.blocks[inst]
        ports = [p.lower() for p in subckt(self.netlist, cell)[0]]
        if len(ports) != len(conns):
            raise MeasureError(f"{inst}: {len(conns)} connections for {cell}'s {len(ports)} ports")
        if net in ports:
            return self.top_node(conns[ports.index(net)])
        return f"{self.dut}.{inst}.{net}"

    def cell(self, inst):
        """The subcircuit that instance `inst` of the top is."""
        if inst.lower() not in self.blocks:
            raise MeasureError(f"the top has no instance {inst}")
        return self.blocks[inst.lower()][1]


# ---- the margins ----

def level(waves, node, t0, t1, how):
    """A node's least ('min') or mean ('mean') value over t0..t1 from waves (time, {node: values});
    ground ('0') is 0."""
    if node == "0":
        return 0.0
    t, w = waves
    if node not in w:
        raise MeasureError(f"the record has no waveform for {node}")
    if how == "min":
        return window_min(t, w[node], t0, t1)
    if how == "mean":
        return meas.mean(t, w[node], t0, t1)
    raise MeasureError(f"level: unknown reduction {how!r}")


def channel_least(waves, d_node, s_node, kind, t0, t1):
    """The least |V_ds| over t0..t1 in the device's conducting sense: min(v(d) - v(s)) for an NMOS,
    min(v(s) - v(d)) for a PMOS."""
    t, w = waves
    vd = np.zeros_like(t) if d_node == "0" else w.get(d_node)
    vs = np.zeros_like(t) if s_node == "0" else w.get(s_node)
    if vd is None or vs is None:
        raise MeasureError(f"the record has no waveform for {d_node if vd is None else s_node}")
    v = vd - vs if kind == "n" else vs - vd
    return window_min(t, v, t0, t1)
