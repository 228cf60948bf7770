"""Tests of the finger merge of Magic's extraction (layout/merge_fingers.py)."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

NETLIST = """* core, extracted by Magic
.subckt pair op on tail vss
X0 tail g1 op vss sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X1 op g1 tail vss sg13_lv_nmos ad=0.1p pd=0.5u as=0 ps=0 w=2u l=0.13u pre_layout=0
X2 on g2 tail vss sg13_lv_nmos ad=0.3p pd=2u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
X4 on g2 tail vss sg13_lv_nmos ad=0 ps=0 as=0 pd=0 w=2u l=0.26u pre_layout=0
XR1 op g2 vss rppd w=4.65u l=0.5u
C0 op vss 1.5f
.ends pair
"""


def _devices(text):
    return [ln.split() for ln in text.splitlines() if ln.startswith("XM")]


def test_fingers_merge_with_areas_per_net():
    out = mf.merge(NETLIST)
    devs = _devices(out)
    assert len(devs) == 3                         # X0+X1 merge; X2 and X4 differ in L; X3 dropped
    m0 = dict(t.split("=") for t in devs[0][6:])
    assert devs[0][1:6] == ["tail", "g1", "op", "vss", "sg13_lv_nmos"]
    assert m0["w"] == "4u" and m0["ng"] == "2" and m0["l"] == "0.13u"
    # drain net tail: X0's as... X0 drain is tail (0.5p), X1's source is tail (0): 0.5p; op: 0.2 + 0.1
    assert m0["ad"] == "0.5p" and m0["as"] == "0.3p"
    assert m0["pd"] == "3u" and m0["ps"] == "1.5u"
    assert "XR1 op g2 vss rppd w=4.65u l=0.5u" in out and "C0 op vss 1.5f" in out
    assert out.rstrip().endswith(".ends pair")


def test_shorted_dummy_dropped_and_other_lengths_kept_apart():
    devs = _devices(mf.merge(NETLIST))
    assert not any(d[1] == d[2] == d[3] == d[4] for d in devs)
    lengths = sorted(dict(t.split("=") for t in d[6:])["l"] for d in devs)
    assert lengths == ["0.13u", "0.13u", "0.26u"]


@pytest.mark.parametrize("bad", [
    NETLIST.replace(".ends pair\n", ""),                                   # no .ends
    NETLIST.replace("w=2u l=0.13u pre_layout=0\nX1", "w=2u pre_layout=0\nX1"),   # no l=
    NETLIST.replace("X2 on g2 tail vss sg13_lv_nmos ad=0.3p", "X2 on g2 tail vss sg13_lv_nmos ng=2 ad=0.3p"),
    NETLIST.replace("as=0.2p", "as=zz"),
])
def test_garbled_input_fails(bad):
    with pytest.raises(mf.MergeError):
        mf.merge(bad)
