"""Known-answer tests of the headroom measurements (model/headroom.py)."""
import numpy as np
import pytest

from model import headroom
from model.meas import MeasureError

F = 10e9


def ripple(t1=4e-9, dt=1e-12, dc=0.35, amp=0.04, f=2 * F):
    t = np.arange(0.0, t1 + dt / 2, dt)
    return t, dc + amp * np.cos(2 * np.pi * f * t)


# ---- the least value over a window ----

def test_window_min_reads_the_troughs():
    t, y = ripple(dc=0.35, amp=0.04)
    assert headroom.window_min(t, y, 1e-9, 3e-9) == pytest.approx(0.31, abs=1e-6)


def test_window_min_only_inside_the_window():
    t = np.linspace(0, 4e-9, 401)
    y = np.where(t < 2e-9, 0.1, 0.3)          # a dip before the window must not count
    assert headroom.window_min(t, y, 2.5e-9, 4e-9) == pytest.approx(0.3)
    assert headroom.window_min(t, y, 0, 4e-9) == pytest.approx(0.1)


def test_window_min_refuses_an_empty_window():
    t, y = ripple()
    with pytest.raises(MeasureError):
        headroom.window_min(t, y, 5e-9, 6e-9)


def test_window_min_refuses_garbled_samples():
    t, y = ripple()
    y[100] = np.nan
    with pytest.raises(MeasureError):
        headroom.window_min(t, y, 0, 4e-9)


# ---- one side's swing ----

def test_side_swing_is_the_excursion_below_the_mean():
    # a side at 0.87 V DC with 0.24 V at f and a 2f common mode of 0.03 V that deepens the trough
    t = np.arange(0.0, 2e-9, 0.25e-12)
    y = 0.87 + 0.24 * np.cos(2 * np.pi * F * t) + 0.03 * np.cos(2 * np.pi * 2 * F * t + np.pi)
    # the trough at cos = -1: 0.87 - 0.24 - 0.03; the mean is 0.87 over whole periods
    assert headroom.side_swing(t, y, 0, 2e-9) == pytest.approx(0.27, abs=1e-5)


def test_side_swing_is_not_the_peak_to_peak_nor_the_peak_above():
    t = np.arange(0.0, 2e-9, 0.25e-12)
    y = 0.8 + 0.2 * np.cos(2 * np.pi * F * t) + 0.05 * np.cos(2 * np.pi * 2 * F * t)
    # above the mean the peak is 0.25 (x = 0); below it, the least of 0.2 cos x + 0.05 cos 2x
    a = headroom.side_swing(t, y, 0, 2e-9)
    x = np.linspace(0, 2 * np.pi, 200001)
    want = -(0.2 * np.cos(x) + 0.05 * np.cos(2 * x)).min()
    assert a == pytest.approx(want, abs=1e-5)
    assert abs(a - 0.25) > 0.05 and abs(a - 0.4) > 0.1


def test_side_swing_refuses_a_flat_side():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        headroom.side_swing(t, np.full_like(t, 0.87), 0, 1e-9)


# ---- settling between two windows ----

def test_settled_passes_and_fails_in_both_orders():
    assert headroom.settled("x", 0.240, 0.241, tol_rel=0.01) == 0.241
    with pytest.raises(MeasureError):
        headroom.settled("x", 0.240, 0.250, tol_rel=0.01)
    with pytest.raises(MeasureError):
        headroom.settled("x", 0.250, 0.240, tol_rel=0.01)
    assert headroom.settled("v", 0.8740, 0.8745, tol_abs=0.002) == 0.8745
    with pytest.raises(MeasureError):
        headroom.settled("v", 0.870, 0.875, tol_abs=0.002)
    with pytest.raises(MeasureError):
        headroom.settled("v", float("nan"), 0.875, tol_abs=0.002)


# ---- V_dsat from a swept curve ----

def square_law(v, vov, k=1e-3, lam=0.4):
    v = np.asarray(v, dtype=float)
    tri = k * (2 * vov * v - v ** 2)
    return np.where(v < vov, tri, k * vov ** 2) * (1 + lam * v)


@pytest.mark.parametrize("vov", [0.1, 0.2, 0.3])
def test_vdsat_from_sweep_known_answer(vov):
    v = np.arange(0.0, 1.2 + 1e-9, 1e-3)
    got = headroom.vdsat_from_sweep(v, square_law(v, vov), 1.5 * vov, 2.5 * vov)
    # 2% short: 1 - (1 - x)^2 = 0.98, x = 1 - sqrt(0.02)
    assert got == pytest.approx((1 - np.sqrt(0.02)) * vov, rel=2e-3)


def test_vdsat_from_sweep_catches_a_factor_two_and_the_current_sign():
    v = np.arange(0.0, 1.2 + 1e-9, 1e-3)
    a = headroom.vdsat_from_sweep(v, square_law(v, 0.2), 0.3, 0.5)
    b = headroom.vdsat_from_sweep(v, -square_law(v, 0.2), 0.3, 0.5)  # a source's current is negative
    c = headroom.vdsat_from_sweep(v, square_law(v, 0.1), 0.3, 0.5)
    assert a == pytest.approx(b)
    assert c == pytest.approx(a / 2, rel=5e-3)


def test_vdsat_from_sweep_refuses_what_does_not_saturate():
    v = np.arange(0.0, 1.2 + 1e-9, 1e-3)
    with pytest.raises(MeasureError):       # a resistor: never short of its own line
        headroom.vdsat_from_sweep(v, v / 1e3, 0.6, 1.0)
    with pytest.raises(MeasureError):       # the fit window outside the sweep
        headroom.vdsat_from_sweep(v, square_law(v, 0.2), 0.6, 1.5)
    with pytest.raises(MeasureError):       # garbled: time reversed, nan
        headroom.vdsat_from_sweep(v[::-1], square_law(v, 0.2)[::-1], 0.3, 0.5)
    bad = square_law(v, 0.2)
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        headroom.vdsat_from_sweep(v, bad, 0.3, 0.5)
    with pytest.raises(MeasureError):       # too short a record
        headroom.vdsat_from_sweep(v[:5], square_law(v[:5], 0.2), 0.002, 0.004)


# ---- the printed record ----

def test_read_values_reads_each_name_once():
    log = "noise\nq0_vdss = 2.174262e-01\nq0_ids = 5.609e-04\nqu_vth = 4.2856e-01\n"
    got = headroom.read_values(log, ["q0_vdss", "q0_ids", "qu_vth"])
    assert got == {"q0_vdss": pytest.approx(0.2174262), "q0_ids": pytest.approx(5.609e-4), "qu_vth": pytest.approx(0.42856)}


@pytest.mark.parametrize("log", [
    "q0_ids = 5.6e-04\n",                                # missing
    "q0_vdss = \nq0_ids = 5.6e-04\n",                    # empty
    "q0_vdss = 2.17e-01x\nq0_ids = 5.6e-04\n",           # garbled
    "q0_vdss = nan\nq0_ids = 5.6e-04\n",                 # not finite
    "q0_vdss = 0.2\nq0_vdss = 0.3\nq0_ids = 5.6e-04\n",  # twice
])
def test_read_values_refuses_a_garbled_or_missing_record(log):
    with pytest.raises(MeasureError):
        headroom.read_values(log, ["q0_vdss", "q0_ids"])


# ---- the netlist ----

TOP = """* a top
.subckt top vdd vss a
Xb a m vdd vss blk
Xc m vss cb
.ends top
"""
NET = """* blocks as simulated
.subckt blk p q vdd vss
XM2 vss gb q vss sg13_lv_nmos w=1u l=0.13u
XM1 q gm vss vss sg13_lv_nmos w=2u
+ l=0.26u ng=2
XP1 q gp vdd vdd sg13_lv_pmos w=4u l=0.13u
R1 q p 1k
.ends blk
.subckt cb x vss
XU s1 x s1 vss sg13_lv_nmos w=0.4u l=0.3u
.ends cb
"""


def test_devices_and_their_lookups():
    devs = headroom.devices(NET, "blk")
    assert [d.name for d in devs] == ["xm2", "xm1", "xp1"]
    m1 = headroom.by_nets(devs, "gm", ("q", "vss"))
    assert (m1.d, m1.g, m1.s, m1.b, m1.params) == ("q", "gm", "vss", "vss", "w=2u l=0.26u ng=2")
    # an extractor's swapped drain and source is found and turned round
    m2 = headroom.oriented(headroom.by_nets(devs, "gb", ("q", "vss")))
    assert (m2.d, m2.s) == ("q", "vss")
    assert headroom.by_name(devs, "XP1").kind == "p"
    with pytest.raises(MeasureError):
        headroom.by_nets(devs, "gx", ("q", "vss"))
    with pytest.raises(MeasureError):
        headroom.by_name(devs, "XM9")
    u = headroom.by_nets(headroom.devices(NET, "cb"), "x", ("s1", "s1"))
    assert u.d == u.s == "s1"


def test_hierarchy_names_nets_as_the_deck_does():
    h = headroom.Hierarchy(TOP, "top", "Xdut vdd 0 n1 top", NET)
    assert h.top_node("vdd") == "vdd" and h.top_node("vss") == "0" and h.top_node("a") == "n1"
    assert h.top_node("m") == "xdut.m"
    assert h.node("xb", "q") == "xdut.m"          # a port, through the top's net
    assert h.node("xb", "p") == "n1"
    assert h.node("xb", "vss") == "0"
    assert h.node("xb", "gm") == "xdut.xb.gm"     # an inner net
    assert h.node("xc", "s1") == "xdut.xc.s1"
    with pytest.raises(MeasureError):
        h.node("xz", "q")
    with pytest.raises(MeasureError):
        headroom.Hierarchy(TOP, "top", "Xdut vdd 0 top", NET)  # the instance misses a port


def test_subckt_refuses_a_missing_or_open_definition():
    with pytest.raises(MeasureError):
        headroom.subckt(NET, "nothere")
    with pytest.raises(MeasureError):
        headroom.subckt(".subckt open a b\nR1 a b 1k\n", "open")


# ---- a channel's least voltage in its conducting sense ----

def test_channel_least_for_both_kinds():
    t = np.linspace(0, 2e-9, 2001)
    vdd = np.full_like(t, 1.08)
    vreg = 0.874 + 0.002 * np.sin(2 * np.pi * 1e9 * t)
    tail = 0.35 + 0.04 * np.cos(2 * np.pi * 2e10 * t)
    waves = (t, {"vdd": vdd, "vreg": vreg, "tail": tail})
    assert headroom.channel_least(waves, "vreg", "vdd", "p", 0, 2e-9) == pytest.approx(1.08 - 0.876, abs=1e-6)
    assert headroom.channel_least(waves, "tail", "0", "n", 0, 2e-9) == pytest.approx(0.31, abs=1e-6)
    with pytest.raises(MeasureError):
        headroom.channel_least(waves, "nothere", "0", "n", 0, 2e-9)
