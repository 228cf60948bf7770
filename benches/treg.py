#!/usr/bin/env python3
"""The treg bench: return ratio, supply terms and dropout of the tank regulator with its real load.

A command bench (signoff runs it once per corner, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). The regulator's loop closes inside the block (vreg -> replica
-> level-shift node fb -> the amplifier's input gate -> pass device -> vreg), so the test point for
Middlebrook's double injection has to sit inside it. The product's treg has none: this script writes
a probed copy, treg_probe, from the treg subcircuit of the netlist being simulated, in which the
gate of the amplifier's input device XMA2 is moved from fb to a node fbg joined to fb by a 0 V
source VLP; benches/treg.sp places treg_probe, injects there and prints the figures. Everything else
in the copy is the product's treg, unchanged. The script prints the deck's figures and exits
non-zero, with no figures, when the run fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["phase_margin_deg", "phase_margin_idle_deg", "ugf_mhz", "loop_gain_db", "vreg_v", "headroom_mv",
           "dropout_mv", "a_reg_vv", "a_bias_vv", "a_iref_vv"]


def probed_copy(netlist_text):
    """treg_probe: the treg subcircuit with XMA2's gate on fbg and VLP (0 V) from fbg to fb."""
    m = re.search(r"(?ims)^\.subckt\s+treg\s.*?^\.ends\b[^\n]*", netlist_text)
    if not m:
        raise meas.MeasureError("no .subckt treg in the netlist")
    text = m[0]
    lines = text.split("\n")
    hits = [i for i, ln in enumerate(lines) if re.match(r"(?i)^xma2\s", ln)]
    if len(hits) != 1:
        raise meas.MeasureError("treg has no single XMA2 (the amplifier's input device on fb)")
    w = lines[hits[0]].split()
    if w[2].lower() != "fb":
        raise meas.MeasureError(f"XMA2's gate is {w[2]}, not fb")
    w[2] = "fbg"
    lines[hits[0]] = " ".join(w)
    lines[0] = re.sub(r"(?i)^\.subckt\s+treg\b", ".subckt treg_probe", lines[0])
    lines[-1] = ".ends treg_probe"
    lines.insert(-1, "VLP fbg fb dc 0 ac 0")
    return "\n".join(lines) + "\n"


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (run / "treg_probe.spice").write_text(probed_copy(Path(netlist).read_text()))
    deck = (ROOT / "benches" / "treg.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = deck.split("\n", 1)
    (run / "treg.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n.include treg_probe.spice\n{rest}")
    with open(run / "treg.log", "w") as fh:
        done = subprocess.run(["ngspice", "-b", "treg.sp"], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    log = (run / "treg.log").read_text(errors="replace")
    bad = re.search(r"(?im)^\s*error.*$|simulation interrupted.*$|too small.*$", log)
    if done.returncode != 0 or bad:
        raise meas.MeasureError(f"treg.sp failed ({bad[0] if bad else done.returncode}), see {run / 'treg.log'}")
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise meas.MeasureError(f"the run printed {len(found)} values of {name}")
        value = float(found[0])
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("treg", main)
