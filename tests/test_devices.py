"""Tests of the device and terminal-pair reader (model/devices.py)."""
import pytest

from model import devices
from model.devices import NetlistError

NETLIST = """
* a two-level top with a kit inverter-like cell and a resistor
.subckt leaf a b vss
XM1 a g vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
XR1 g b vss rppd w=0.5u l=1u
C1 a vss 1f
.ends leaf
.subckt top p n vss
Xl1 p n vss leaf
Xl2 n mid vss leaf
Xc p n cap_cmim w=5u l=5u
.ends top
"""


def test_devices_are_named_as_ngspice_flattens_them():
    subs = devices.subcircuits(NETLIST)
    devs = devices.devices(subs, "top", ["op", "on", "0"], "xdut")
    by_name = {d[0]: d for d in devs}
    assert by_name["xdut.xl1.xm1"][2] == ["op", "xdut.xl1.g", "0", "0"]
    assert by_name["xdut.xl1.xr1"][2] == ["xdut.xl1.g", "on", "0"]
    assert by_name["xdut.xl2.xm1"][2] == ["on", "xdut.xl2.g", "0", "0"]
    assert by_name["xdut.xl2.xr1"][2] == ["xdut.xl2.g", "xdut.mid", "0"]
    assert by_name["xdut.xc"][2] == ["op", "on"]
    assert len(devs) == 5                      # the plain C element is not a device


def test_blocks_limit_the_walk():
    subs = devices.subcircuits(NETLIST)
    devs = devices.devices(subs, "top", ["op", "on", "0"], "xdut", blocks={"xl2"})
    assert sorted(d[0] for d in devs) == ["xdut.xl2.xm1", "xdut.xl2.xr1"]


def test_terminal_pairs_are_unique_and_unordered():
    devs = [("m1", "sg13_lv_nmos", ["a", "g", "0", "0"]), ("r1", "rppd", ["g", "a", "0"])]
    assert devices.terminal_pairs(devs) == [("0", "a"), ("0", "g"), ("a", "g")]


@pytest.mark.parametrize("text", [
    ".subckt top p n vss\nXm p n vss sg13_lv_nmos w=1u l=1u\n.ends top\n",       # three nets on a MOS
    ".subckt top p n vss\nXq p n nosuch\n.ends top\n",                             # unknown cell
    ".subckt top p n vss\nXm p n vss vss sg13_lv_nmos w=1u l=1u\n",                 # no .ends
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        subs = devices.subcircuits(text)
        devices.devices(subs, "top", ["op", "on", "0"], "xdut")


def test_wrong_port_count_fails():
    subs = devices.subcircuits(NETLIST)
    with pytest.raises(NetlistError):
        devices.devices(subs, "top", ["op", "on"], "xdut")
    with pytest.raises(NetlistError):
        devices.devices(subs, "absent", ["op"], "xdut")
