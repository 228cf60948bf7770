#!/usr/bin/env python3
"""The pn bench: a Leeson estimate of the phase noise at the mid code, at one corner.

A command bench (signoff runs it once per corner, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD and $SIGNOFF_TEMP). At the mid code (coarse 64,
fine 32) it
  1. simulates the blocks for the frequency model (model/dco.py, as the table bench does) and takes
     from the model the boost current at that code and the open end's admittance without the
     core's conductance (model/leeson.py): the resonance f0, the loaded Q and R_p;
  2. runs .noise on a copy of the core at that boost current (the model's stand-in for the loop's
     output: that current into the loop's 2-NU diode), on the real bias block, its drains held at
     vreg, the oscillation's DC level, through 10 ohm each, noiseless; the noise current density
     across the drains at f0, referred to a differential current source there (so the 20 ohm and
     the core's own admittance divide nothing out), gives the noise factor. The sparse solver: KLU
     does not run .noise;
  3. runs a transient of the whole macro at that code (model/tran.py's deck: from its operating
     point and a current kick, trapezoidal at a pinned 1.9462 ps step; KLU, as push_lo and push_hi)
     and reads the differential peak swing at the tank over the last 2.5 ns, once the last two
     successive 2 ns windows agree within 1%;
  4. forms Leeson's estimate at 1 MHz and 100 kHz.
Figures:
  pn_1mhz_dbc, pn_100khz_dbc  L(df) in dBc/Hz, no flicker corner
  q_loaded                    the tank's loaded Q at f0 (model)
  noise_factor                F = 1 + S_i / (4 k T G) (the core's .noise, the model's G)
  swing_vpk                   differential peak swing at the tank (transistors, transient)
  p_s_uw                      A^2 / (2 R_p) in uW
  f0_ghz                      where the model's B vanishes (the model's table adds the harmonic pull)
  cpu_s                       this script's and its simulators' CPU seconds
The core, the banks and their wiring are their extracted netlists where signoff's configuration
gives them, the other blocks their schematics. A run or figure that fails stops the bench with a
non-zero exit and no figures (model/bench.py).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, dco, leeson, meas, tran  # noqa: E402
from model.dco import Blocks, SimulationError  # noqa: E402

CODE = (64, 32)         # the mid code
OFFSETS = {"pn_1mhz_dbc": 1e6, "pn_100khz_dbc": 1e5}
BAND = 0.4e9            # the resonance is sought within this of the model's frequency at the code
F_STEP = 1e6            # the admittance's samples
START_NS = 21.0         # the transient's length: start-up from the kick and the amplitude loop's settling (16 ns left
                        # the swing 1.3% apart between its last two 2 ns windows at fast, still rising)
STEP_PS = 1.9462        # pinned step (trapezoidal), as the wake bench
READ_NS = 2.5           # the swing is read over the last 2.5 ns (~26 cycles)
SETTLE_NS = 2.0         # settled: the last two successive 2 ns windows
SETTLE_TOL = 0.01       # agree within 1%
R_HOLD = 10             # ohm, each drain to vreg in the noise run, noiseless


def noise_deck(header, netlist, vdd, boost, f0):
    """.noise of a core copy at the boost current `boost`, drains at vreg through R_HOLD each."""
    lines = dco._bias_lines("vastapline pn: noise of the core at the mid code's boost current", header, netlist, vdd)
    lines += [
        ".options sparse",
        "* the core under test, its boost tail fed as in the model's block runs",
        *dco._boost("n", boost),
        f"Rnp vregc nqp {R_HOLD} noisy=0",
        f"Rnn vregc nqn {R_HOLD} noisy=0",
        "Inq nqn nqp dc 0 ac 1",
        "Xnc nqp nqn nb_core nban en enb 0 core",
        ".control",
        "set num_threads=1",
        "op",
        f"let i_core = (2 * v(vregc) - v(nqp) - v(nqn)) / {R_HOLD}",
        'echo "core_dc_a = $&i_core"',
        'echo "drain_dc_v = $&v(nqp) $&v(nqn)"',
        f"noise v(nqp,nqn) Inq lin 1 {f0:.6e} {f0:.6e}",
        'echo "core_noise_a_rthz = $&inoise_spectrum"',
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def core_noise(folder, header, netlist, vdd, boost, f0):
    """(S_i in A^2/Hz at f0, the core's DC current, its drains' DC levels) from the noise run."""
    folder = Path(folder)
    (folder / "pn_noise.sp").write_text(noise_deck(header, netlist, vdd, boost, f0))
    log = dco.run_ngspice(folder, "pn_noise")
    if not re.search(r"(?m)^Using SPARSE", log) or re.search(r"(?m)^Using KLU", log):
        raise SimulationError("the noise run did not use the sparse solver")
    found = {k: re.search(rf"(?m)^{k} = (.+)$", log) for k in ("core_dc_a", "drain_dc_v", "core_noise_a_rthz")}
    missing = [k for k, m in found.items() if not m]
    if missing:
        raise SimulationError(f"the noise run printed no {', '.join(missing)}")
    i_n = float(found["core_noise_a_rthz"][1])
    if not i_n > 0:
        raise SimulationError(f"the core's noise density {i_n} is not positive")
    drains = [float(x) for x in found["drain_dc_v"][1].split()]
    return i_n ** 2, float(found["core_dc_a"][1]), drains


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temp_c = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    temp_k = temp_c + leeson.KELVIN

    # 1. the model: the boost current at the code, the tank's admittance, its resonance
    blocks = Blocks.simulate(folder, header, netlist, vdd, temp_c)
    table, _, cur = blocks.table(with_amplitude=True)
    f_model, boost = float(table[CODE]), float(cur[CODE])
    f = dco.F_FUND[0] + F_STEP * np.arange(int((dco.F_FUND[-1] - dco.F_FUND[0]) / F_STEP) + 1)
    f = f[abs(f - f_model) <= BAND]
    y = leeson.tank_admittance(blocks, *CODE, boost, f)
    f0, g0, db_df = leeson.resonance(f, y)
    q_l, r_p = leeson.loaded_q(f0, g0, db_df), 1 / g0

    # 2. the core's noise at f0
    s_i, i_core, drains = core_noise(folder, header, netlist, vdd, boost, f0)
    f_noise = leeson.noise_factor(s_i, g0, temp_k)

    # 3. the swing on transistors
    text = tran.deck("vastapline pn: the whole macro at the mid code, for its swing", header, netlist, vdd,
                     [CODE], START_NS, START_NS, STEP_PS, "pn_tran.dat")
    # KLU (model/tran.py's deck selects it): at tt the sparse solver spent 76 of the transient's
    # 136 s in factorizations (2.6 s at slow and at fast); KLU gave the same swing and frequency to
    # 1e-9 in 52 s
    tran.run(folder, "pn_tran", text)
    if not re.search(r"(?m)^Using KLU", (folder / "pn_tran.log").read_text(errors="replace")):
        raise SimulationError("the transient did not use KLU")
    t, w = meas.read_wrdata(folder / "pn_tran.dat", ["vtank"] + tran.READBACK)
    swing = leeson.settled_amplitude(t, w["vtank"], READ_NS * 1e-9, SETTLE_NS * 1e-9, SETTLE_TOL)
    f_tran = tran.frequencies(folder / "pn_tran.dat", [CODE], START_NS, START_NS, READ_NS)[CODE][0]

    # 4. Leeson
    p_s = leeson.signal_power(swing, r_p)
    pn = {name: leeson.leeson(df, f0, q_l, f_noise, temp_k, p_s) for name, df in OFFSETS.items()}

    print("# an estimate, not a simulation of phase noise: Leeson's equation from the model's loaded Q, "
          "the transient's swing and the core's stationary .noise factor (ngspice has no periodic noise "
          "analysis); no flicker corner (the upconversion of 1/f noise is not modelled)")
    print("# q_loaded, f0_ghz and R_p from the frequency model (block runs of the netlists simulated here), "
          "noise_factor from the .noise of the core's netlist against the model's G, swing_vpk from the "
          "transient of the whole macro on transistors")
    print(f"# code {CODE}: model f {f_model / 1e9:.5f} GHz (with the harmonic pull), B = 0 at {f0 / 1e9:.5f} GHz, "
          f"transient f {f_tran / 1e9:.5f} GHz; boost {boost * 1e6:.1f} uA into the loop's diode, "
          f"core {i_core * 1e3:.3f} mA at drains {drains[0]:.4f} / {drains[1]:.4f} V")
    print(f"# R_p {r_p:.1f} ohm, dB/df {db_df * 1e12:.4f} mS/GHz, S_i {s_i ** 0.5 * 1e12:.3f} pA/rtHz, "
          f"the loop's target amplitude {blocks.a_loop:.4f} V against the transient's {swing:.4f} V (differential peak)")
    for name in OFFSETS:
        print(f"{name} = {pn[name]:.2f}")
    print(f"q_loaded = {q_l:.3f}")
    print(f"noise_factor = {f_noise:.3f}")
    print(f"swing_vpk = {swing:.4f}")
    print(f"p_s_uw = {p_s * 1e6:.2f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")


if __name__ == "__main__":
    bench.run("pn", main)
