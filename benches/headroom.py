#!/usr/bin/env python3
"""The headroom bench: Revision 2's four headroom conditions on the whole macro, settled, at the
code ends.

A command bench of sweeps/headroom.toml (outside CI: `make headroom`), run once per corner with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD. At each code
  lo:  coarse 0, fine 0     (every unit on: the lowest frequency, the largest loading)
  hi:  coarse 127, fine 63  (every unit off: the highest frequency)
  hi1: coarse 126, fine 63  (one coarse LSB below hi: the highest code with a coarse unit on, bit 0;
                             condition 3 is judged here, since hi has no unit on)
it runs one transient of the macro (model/tran.py's deck: enabled from its operating point, started
by the current kick, trapezoidal at a pinned step, KLU) for RUN_NS, long enough for the amplitude
loop to settle, and saves the nodes that the conditions need. The side swing, vreg's mean and the
tail node's least value must agree between the last two successive WINDOW_NS windows (else no
figures); the last window is the one measured. Then an operating point of copies of the devices
concerned, each the instance line of the netlist simulated (the drawn core and bank as extracted),
biased at the window's mean terminal voltages with the kit's models at the corner, gives:
  V_dsat  PSP 103's vdss at that bias (the kit's OSDI build exposes it). A cross-check from a V_ds
          sweep of each copy is printed beside it: the V_ds where the current falls 2% short of a
          line through the sweep between 1.5 and 2.5 x vdss (model/headroom.py). The 2% point is not
          the figure: the short devices (l = 0.26 um tails) have an output conductance of 0.2-0.6 of
          their current per volt, so a line through their saturation region depends on where it is
          drawn, and the 2% point with it (0.25-0.45 V for the main tail at slow, whose vdss is
          0.22 V, over fit windows from 1.5-2.5 to 3-5 x vdss).
  V_th    PSP 103's vth of a copy of the on coarse unit's device (drain = source at its switch node's
          mean, bulk at vss), its gate at the trough's V_gs.
Figures (V unless named; per code, suffix _lo, _hi, _hi1):
  vreg_*_v                 vreg, mean over the window
  side_swing_*_v           A_side: the larger of the two sides' excursion below its own mean
  pass_vsd_*_v             treg's pass device, least V_sd over the window
  pass_margin_*_v          condition 1: pass_vsd - 0.2 V
  tail_vds_min_*_v         the tail node's least value (the main and boost tails' V_ds at the troughs)
  main_vdsat_*_v, boost_vdsat_*_v      vdss of each tail at its settled bias
  main_knee_*_v, boost_knee_*_v        the sweep's 2% point (cross-check, judged nowhere)
  main_ids_*_ma, boost_ids_*_ma        each tail copy's current at the window's mean bias
  main_tail_margin_*_v, boost_tail_margin_*_v   condition 2: tail_vds_min - vdss - 0.05 V
  unit_vgs_min_*_v         (lo, hi1) the least gate-to-switch-node voltage of any on coarse unit
  unit_vth_*_v             (lo, hi1) that unit's V_th
  bank_margin_*_v          (lo, hi1) condition 3: unit_vgs_min - V_th - 0.1 V
  supply_margin_*_v        condition 4: the least of |V_ds| - vdss over the devices between vdd and
                           the tank's DC level (SUPPLY_SIDE), each printed as a comment
  pass_margin_v, tail_margin_v, bank_margin_v, supply_margin_v   the worst over the codes
  cpu_s                    this script's and its simulators' CPU seconds
A run or a measurement that fails stops the bench with a non-zero exit and no figures.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, headroom, meas, tran  # noqa: E402
from model.dco import ROOT, SimulationError, coarse_lines, run_ngspice  # noqa: E402
from model.meas import MeasureError  # noqa: E402

CODES = (("lo", (0, 0)), ("hi", (127, 63)), ("hi1", (126, 63)))
RUN_NS = 31.0           # the kick at 0.5 ns; alcstep's and pn's swings settle by ~20 ns; the code
                        # row loads the code at 1 ns and the deck's holds are whole 10 ns periods from there
WINDOW_NS = 2.0         # ~20 cycles; the last two windows must agree
STEP_PS = 1.9462        # pinned (trapezoidal), as agree and pn: ~50 points a cycle, the troughs to ~0.2%
SETTLE_SWING_REL = 0.01     # the side swing between the two windows
SETTLE_V_ABS = 0.002        # vreg's mean and the tail node's least value between the two windows, V
KNEE_FIT = (1.5, 2.5)   # the cross-check's line through the sweep, in units of vdss
SWEEP_STEP = 0.001      # V

# condition 4: the devices between vdd and a node at the tank's DC level or one that follows it
SUPPLY_SIDE = (
    ("xtreg", "XMP", "treg's pass device: V_sd = vdd - vreg"),
    ("xtreg", "XPD", "its 1/20 copy: drain q held at vreg by the cascode MQ where the gate sits below vreg"),
    ("xtreg", "XMTL", "treg's amplifier tail: V_sd = vdd - (V_R + V_sg of the input pair)"),
    ("xbias", "XPV", "the reference current's copy into the vref line (design review W2)"),
    ("xbias", "XPVC", "its cascode: drain on the vref pin, V_R + V_gs of treg's MBD"),
    ("xalc", "xta", "the loop's error amplifier tail: V_sd = vdd - (vreg - V_gs,follower + V_sg,pair)"),
    ("xalc", "xtb", "its other half"),
)


def deck_text(header, netlist, vdd, code, tag, nodes):
    """model/tran.py's deck at one code for RUN_NS, saving `nodes` and writing them to hr_TAG.dat."""
    text = tran.deck(f"vastapline headroom: the macro settled at code {code}", header, netlist, vdd,
                     [code], RUN_NS, RUN_NS, STEP_PS, f"hr_{tag}_tank.dat")
    lines = text.splitlines()
    trans = [k for k, ln in enumerate(lines) if ln.startswith("tran ")]
    writes = [k for k, ln in enumerate(lines) if ln.startswith(f"wrdata hr_{tag}_tank.dat")]
    if len(trans) != 1 or len(writes) != 1:
        raise SimulationError("model/tran.py's deck no longer has one tran and one wrdata line")
    vecs = " ".join(f"v({n})" for n in nodes)
    lines.insert(writes[0] + 1, f"wrdata hr_{tag}.dat {vecs}")
    lines.insert(trans[0], f"save {vecs}")
    return "\n".join(lines) + "\n"


def dut_line(text):
    """The deck's instance line of the macro."""
    hits = [ln for ln in text.splitlines() if ln.startswith("Xdut ")]
    if len(hits) != 1:
        raise SimulationError("the deck has no single Xdut line")
    return hits[0]


def copy_lines(k, dev, vg, vs, vb, vds):
    """An operating-point copy of `dev` as hk: gate, source and bulk held, V_ds (its magnitude in the
    conducting sense) from the source Vxk, which the sweep moves."""
    lines = [f"Vg{k} h{k}g 0 {vg:.6f}", f"Vs{k} h{k}s 0 {vs:.6f}", f"Vb{k} h{k}b 0 {vb:.6f}"]
    if dev.kind == "n":
        lines.append(f"Vx{k} h{k}d h{k}s {vds:.6f}")
    else:
        lines.append(f"Vx{k} h{k}s h{k}d {vds:.6f}")
    lines.append(f"Xh{k} h{k}d h{k}g h{k}s h{k}b {dev.model} {dev.params}")
    return lines


def psp(k, dev, name):
    return f"@n.xh{k}.n{dev.model}[{name}]"


def measure_code(folder, header, netlist, vdd, tag, code, top_text, net_text):
    """Runs one code end and returns its figures and comment lines."""
    dummy = tran.deck("probe", header, netlist, vdd, [code], RUN_NS, RUN_NS, STEP_PS, "x.dat")
    hier = headroom.Hierarchy(top_text, "vastapline", dut_line(dummy), net_text)

    core_devs = headroom.devices(net_text, hier.cell("xcore"))
    tails = {"main": headroom.oriented(headroom.by_nets(core_devs, "tailg", ("tail", "vss"))),
             "boost": headroom.oriented(headroom.by_nets(core_devs, "nb_amp", ("tail", "vss")))}
    bank_devs = headroom.devices(net_text, hier.cell("xcbank"))
    units = {(side, k): headroom.by_nets(bank_devs, side, (f"s{k}", f"s{k}")) for side in ("op", "on") for k in range(7)}
    supply = [(inst, headroom.by_name(headroom.devices(net_text, hier.cell(inst)), name), why)
              for inst, name, why in SUPPLY_SIDE]

    def nodes_of(inst, dev):
        return {t: hier.node(inst, getattr(dev, t)) for t in "dgsb"}

    tail_nodes = {n: nodes_of("xcore", d) for n, d in tails.items()}
    unit_nodes = {key: nodes_of("xcbank", d) for key, d in units.items()}
    supply_nodes = [nodes_of(inst, d) for inst, d, _ in supply]
    vdd_node, vreg_node = hier.top_node("vdd"), hier.top_node("vreg")
    op_node, on_node = hier.top_node("op"), hier.top_node("on")
    want = [vdd_node, vreg_node, op_node, on_node]
    for group in [*tail_nodes.values(), *unit_nodes.values(), *supply_nodes]:
        want += list(group.values())
    nodes = list(dict.fromkeys(n for n in want if n != "0"))

    text = deck_text(header, netlist, vdd, code, tag, nodes)
    tran.run(folder, f"hr_{tag}", text)
    t, w = meas.read_wrdata(folder / f"hr_{tag}.dat", nodes)
    waves = (t, dict(zip(nodes, (w[n] for n in nodes))))
    t_end = float(t[-1])
    if t_end < RUN_NS * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"the transient ended at {t_end * 1e9:.3f} ns, {RUN_NS} ns asked")
    win = WINDOW_NS * 1e-9
    late, early = (t_end - win, t_end), (t_end - 2 * win, t_end - win)

    def swing(span):
        return max(headroom.side_swing(t, waves[1][n], *span) for n in (op_node, on_node))

    tail_node = tail_nodes["main"]["d"]
    a_side = headroom.settled("the side swing", swing(early), swing(late), tol_rel=SETTLE_SWING_REL)
    vreg = headroom.settled("vreg", headroom.level(waves, vreg_node, *early, "mean"),
                            headroom.level(waves, vreg_node, *late, "mean"), tol_abs=SETTLE_V_ABS)
    tail_min = headroom.settled("the tail node's least value", headroom.level(waves, tail_node, *early, "min"),
                                headroom.level(waves, tail_node, *late, "min"), tol_abs=SETTLE_V_ABS)
    mean = {n: headroom.level(waves, n, *late, "mean") for n in nodes}
    mean["0"] = 0.0

    # condition 1
    pass_vsd = headroom.channel_least(waves, vreg_node, vdd_node, "p", *late)

    # the operating-point copies: 0, 1 the tails; 2.. the supply side; the last the bank unit
    lines = [f"vastapline headroom: device copies at code {code}", f".include {header}"]
    copies = []
    for name, dev in tails.items():
        nd = tail_nodes[name]
        copies.append((name, dev, mean[nd["d"]] - mean[nd["s"]]))
        lines += copy_lines(len(copies) - 1, dev, mean[nd["g"]], mean[nd["s"]], mean[nd["b"]],
                            mean[nd["d"]] - mean[nd["s"]])
    for (inst, dev, _), nd in zip(supply, supply_nodes):
        vds = mean[nd["d"]] - mean[nd["s"]]
        copies.append((f"{inst}.{dev.name}", dev, abs(vds)))
        lines += copy_lines(len(copies) - 1, dev, mean[nd["g"]], mean[nd["s"]], mean[nd["b"]], abs(vds))
    # the bank unit: the on unit with the least trough V_gs; where no unit is on (hi), bit 0's device
    # for the threshold of the formula vreg - A_side, printed as a note only
    on_bits = [k for k, level_k in enumerate(coarse_lines(code[0])) if level_k == 1]
    if on_bits:
        vgs_min = {}
        for key, nd in unit_nodes.items():
            if key[1] not in on_bits:
                continue
            if nd["d"] != nd["s"]:
                raise MeasureError(f"bank unit {units[key].name}: drain and source are not one node")
            vsw = np.zeros_like(t) if nd["s"] == "0" else waves[1][nd["s"]]
            vgs_min[key] = headroom.window_min(t, waves[1][nd["g"]] - vsw, *late)
        worst = min(vgs_min, key=vgs_min.get)
        unit_vgs = vgs_min[worst]
        unit_sw = mean[unit_nodes[worst]["s"]]
    else:
        worst = ("op", 0)
        unit_vgs = vreg - a_side
        unit_sw = 0.0
    udev = units[worst]
    k_unit = len(copies)
    lines += [f"Vug hug 0 {unit_sw + unit_vgs:.6f}", f"Vus hus 0 {unit_sw:.6f}",
              f"Xh{k_unit} hus hug hus 0 {udev.model} {udev.params}"]
    saves = [psp(k, dev, p) for k, (_, dev, _) in enumerate(copies) for p in ("vdss", "ids")]
    saves.append(f"@n.xh{k_unit}.n{udev.model}[vth]")
    lines += [".control", "set num_threads=1", "save all " + " ".join(saves), "op"]
    names = []
    for k, (_, dev, _) in enumerate(copies):
        lines += [f"let q{k}_vdss = {psp(k, dev, 'vdss')}", f"let q{k}_ids = {psp(k, dev, 'ids')}",
                  f'echo "q{k}_vdss = $&q{k}_vdss"', f'echo "q{k}_ids = $&q{k}_ids"']
        names += [f"q{k}_vdss", f"q{k}_ids"]
    lines += [f"let qu_vth = @n.xh{k_unit}.n{udev.model}[vth]", 'echo "qu_vth = $&qu_vth"']
    names.append("qu_vth")
    for k in range(len(copies)):
        lines += [f"dc Vx{k} 0 {vdd:.4f} {SWEEP_STEP}", f"wrdata hr_{tag}_sweep{k}.dat i(Vx{k})"]
    lines += ["rusage all", ".endc", ".end"]
    (folder / f"hr_{tag}_op.sp").write_text("\n".join(lines) + "\n")
    log = run_ngspice(folder, f"hr_{tag}_op")
    rec = headroom.read_values(log, names)

    out, notes = {}, []
    vdss, knees = {}, {}
    for k, (name, _, _) in enumerate(copies):
        vdss[name] = abs(rec[f"q{k}_vdss"])
        if not vdss[name] > 0:
            raise MeasureError(f"{name}: vdss is zero")
        ts, ti = meas.read_wrdata(folder / f"hr_{tag}_sweep{k}.dat", ["i"])
        knees[name] = headroom.vdsat_from_sweep(ts, ti["i"], KNEE_FIT[0] * vdss[name], KNEE_FIT[1] * vdss[name])
    # condition 2
    for k, name in enumerate(tails):
        knee = knees[name]
        out[f"{name}_vdsat_{tag}_v"] = vdss[name]
        out[f"{name}_knee_{tag}_v"] = knee
        out[f"{name}_ids_{tag}_ma"] = abs(rec[f"q{k}_ids"]) * 1e3
        out[f"{name}_tail_margin_{tag}_v"] = tail_min - vdss[name] - headroom.TAIL_SPARE
        notes.append(f"# {tag}: {name} tail {tails[name].name} ({tails[name].params.split(' ad=')[0]}): gate "
                     f"{mean[tail_nodes[name]['g']]:.4f} V, V_ds mean {copies[k][2]:.4f} / least {tail_min:.4f} V, "
                     f"vdss {vdss[name]:.4f} V, 2% knee {knee:.4f} V, {abs(rec[f'q{k}_ids']) * 1e3:.3f} mA")
    # condition 4
    margins = []
    for j, ((inst, dev, why), nd) in enumerate(zip(supply, supply_nodes)):
        k = len(tails) + j
        least = headroom.channel_least(waves, nd["d"], nd["s"], dev.kind, *late)
        m = least - vdss[f"{inst}.{dev.name}"]
        margins.append((m, f"{inst}.{dev.name}"))
        notes.append(f"# {tag}: {inst}.{dev.name} ({why}): |V_ds| least {least:.4f} V, vdss "
                     f"{vdss[f'{inst}.{dev.name}']:.4f} V (2% knee {knees[f'{inst}.{dev.name}']:.4f} V), "
                     f"margin {m:.4f} V, {abs(rec[f'q{k}_ids']) * 1e6:.1f} uA")
    worst4 = min(margins)
    # condition 3
    vth = rec["qu_vth"]
    if on_bits:
        notes.append(f"# {tag}: bank unit {udev.name} (gate {worst[0]}, bit {worst[1]}, bits on {on_bits}): V_gs "
                     f"at the trough {unit_vgs:.4f} V, vth {vth:.4f} V; vreg - A_side = {vreg - a_side:.4f} V")
    else:
        notes.append(f"# {tag}: no coarse unit on; vreg - A_side = {unit_vgs:.4f} V against bit 0's vth {vth:.4f} V "
                     f"+ 0.1 V: {unit_vgs - vth - headroom.INVERSION_SPARE:.4f} V (formula, judged at hi1)")
    notes.append(f"# {tag}: condition 4's least margin at {worst4[1]}")
    out.update({
        f"vreg_{tag}_v": vreg,
        f"side_swing_{tag}_v": a_side,
        f"pass_vsd_{tag}_v": pass_vsd,
        f"pass_margin_{tag}_v": pass_vsd - headroom.PASS_VSD_MIN,
        f"tail_vds_min_{tag}_v": tail_min,
        f"supply_margin_{tag}_v": worst4[0],
    })
    if on_bits:
        out[f"unit_vgs_min_{tag}_v"] = unit_vgs
        out[f"unit_vth_{tag}_v"] = vth
        out[f"bank_margin_{tag}_v"] = unit_vgs - vth - headroom.INVERSION_SPARE
    return out, notes


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    top_text = (ROOT / "circuits" / "vastapline.spice").read_text()
    net_text = Path(netlist).read_text()
    figs, notes = {}, []
    for tag, code in CODES:
        got, said = measure_code(folder, header, netlist, vdd, tag, code, top_text, net_text)
        figs.update(got)
        notes += said
    tags = [tag for tag, _ in CODES]
    for tag in tags:
        figs[f"tail_margin_{tag}_v"] = min(figs[f"main_tail_margin_{tag}_v"], figs[f"boost_tail_margin_{tag}_v"])
    worst = {cond: min(figs[f"{cond}_margin_{tag}_v"] for tag in tags if f"{cond}_margin_{tag}_v" in figs)
             for cond in ("pass", "tail", "bank", "supply")}
    for line in notes:
        print(line)
    order = ["vreg", "side_swing", "pass_vsd", "pass_margin", "tail_vds_min", "main_vdsat", "boost_vdsat",
             "main_knee", "boost_knee", "main_ids", "boost_ids", "main_tail_margin", "boost_tail_margin",
             "unit_vgs_min", "unit_vth", "bank_margin", "supply_margin"]
    for stem in order:
        for tag in tags:
            for unit in ("v", "ma"):
                key = f"{stem}_{tag}_{unit}"
                if key in figs:
                    print(f"{key} = {figs[key]:.5f}")
    for cond, value in worst.items():
        print(f"{cond}_margin_v = {value:.5f}")


if __name__ == "__main__":
    bench.run("headroom", main)
