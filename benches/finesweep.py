#!/usr/bin/env python3
"""The fine sweep: all 64 fine codes at one coarse code, on transistors, in one transient.

A command bench of sweeps/finesweep.toml (outside CI: `make finesweep`), run as
`python3 benches/finesweep.py COARSE` once per corner, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. The macro runs through fine codes 0..63 at the coarse code (model/tran.py): start-up
and the loop's settling for START_NS, then HOLD_NS per code (whole clock periods: the codes reach
the lines through the code row's registers), each frequency fitted over the last MEASURE_NS. It writes fine.csv (code, frequency, step to the next code) in $SIGNOFF_DIR and prints:
  step_min_mhz, step_max_mhz   the smallest and largest of the 63 steps f(F+1) - f(F)
  reversed_steps               how many of them are at or below 0
  span_mhz                     f(63) - f(0)
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, meas, tran  # noqa: E402

# Holds are whole periods of the 100 MHz reference that loads the code row (model/tran.py): these
# were 20 / 3 / 2 ns with the lines from ideal-edge sources. A fine step changes the tank's loss by
# ~0.1%, so the loop barely moves: one period per code is more than it needs, and the shortest hold
# that the clocked lines allow.
START_NS = 21.0      # 1 ns (first edge) + 2 periods, as the agree bench
HOLD_NS = 10.0
MEASURE_NS = 2.0
STEP_PS = 0.9731


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit() or not 0 <= int(sys.argv[1]) <= 127:
        raise meas.MeasureError("usage: finesweep.py COARSE (0..127)")
    coarse = int(sys.argv[1])
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    codes = [(coarse, f) for f in range(64)]
    text = tran.deck(f"vastapline finesweep: fine 0..63 at coarse {coarse}", env["SIGNOFF_HEADER"],
                     env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), codes, START_NS, HOLD_NS, STEP_PS,
                     "fine.dat")
    tran.run(folder, "fine", text)
    got = tran.frequencies(folder / "fine.dat", codes, START_NS, HOLD_NS, MEASURE_NS)
    f = np.array([got[c][0] for c in codes])
    steps = np.diff(f)
    rows = ["fine,f_hz,step_to_next_hz"] + [f"{k},{f[k]:.1f},{steps[k] if k < 63 else float('nan'):.1f}" for k in range(64)]
    (folder / "fine.csv").write_text("\n".join(rows) + "\n")
    for k in range(63):
        print(f"# fine {k} -> {k + 1}: {steps[k] / 1e6:.4f} MHz")
    print(f"step_min_mhz = {steps.min() / 1e6:.4f}")
    print(f"step_max_mhz = {steps.max() / 1e6:.4f}")
    print(f"reversed_steps = {int(np.sum(steps <= 0))}")
    print(f"span_mhz = {(f[-1] - f[0]) / 1e6:.3f}")


if __name__ == "__main__":
    bench.run("finesweep", main)
