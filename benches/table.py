#!/usr/bin/env python3
"""The table bench: the full 128 x 64 code table from block runs and the ladder's ABCD matrices.

A command bench: signoff runs it once for each corner and mismatch sample, from the project's root,
with $SIGNOFF_HEADER (the corner's models), $SIGNOFF_NETLIST (the listed blocks) and $SIGNOFF_DIR.
Figures:
  gap_mhz            largest distance from any frequency in 10.0-10.6 GHz to the nearest code
  fine_step_max_mhz  largest fine step f(C, F+1) - f(C, F) over every coarse code
  fine_step_min_mhz  smallest such step (negative = a reversed step)
and, for the record: the step of one unit at the open end (coarse bit 0 at coarse 64, fine 32) and
of the same unit at the tap (fine 32 -> 33), and their ratio (the capacitance-position technique).
Exits non-zero, with no figures, when a block run fails or a figure cannot be formed.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, meas  # noqa: E402
from model.dco import Blocks  # noqa: E402


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    blocks = Blocks.simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                             float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    table, amp, cur = blocks.table(with_amplitude=True)
    np.savetxt(folder / "table.csv", table, delimiter=",", fmt="%.1f",
               header="f[coarse, fine] in Hz (rows: coarse 0..127; columns: fine 0..63)")
    step_min, step_max = meas.fine_steps(table)
    gap = meas.coverage_gap(table, 10.0e9, 10.6e9)
    print(f"gap_mhz = {gap / 1e6:.4f}")
    print(f"fine_step_max_mhz = {step_max / 1e6:.4f}")
    print(f"fine_step_min_mhz = {step_min / 1e6:.4f}")
    print(f"f_lowest_ghz = {table[0, 0] / 1e9:.4f}")
    print(f"f_highest_ghz = {table[-1, -1] / 1e9:.4f}")
    print(f"f_mid_model_ghz = {table[64, 32] / 1e9:.4f}")
    # the technique: one unit's step at the open end (coarse bit 0) and at the tap (one fine unit)
    step_open = table[65, 32] - table[64, 32]
    step_tap = table[64, 33] - table[64, 32]
    print(f"unit_step_open_mhz = {step_open / 1e6:.4f}")
    print(f"unit_step_tap_mhz = {step_tap / 1e6:.4f}")
    print(f"unit_step_tap_over_open = {step_tap / step_open:.5f}")
    print(f"amp_loop_vpk = {blocks.a_loop:.4f}")
    print(f"boost_lowest_code_ua = {cur[0, 0] * 1e6:.1f}")
    print(f"boost_highest_code_ua = {cur[-1, -1] * 1e6:.1f}")
    coarse_lsb = np.diff(table[:, 0])
    print(f"coarse_lsb_max_mhz = {coarse_lsb.max() / 1e6:.3f}")
    print(f"fine_span_min_lsb = {np.min((table[:-1, -1] - table[:-1, 0]) / coarse_lsb):.3f}")


if __name__ == "__main__":
    bench.run("table", main)
