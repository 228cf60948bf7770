#!/usr/bin/env python3
"""The wake bench: the whole macro woken from power-down by its sequencer, at the mid code.

A command bench (signoff runs it once per corner, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). It
  1. runs .noise on a copy of the core with its tail mirror (drains held at vreg's voltage through
     10 ohm each, noiseless, the density taken as the input-referred current across the drains, so
     that it is the core's own), its boost line from a copy of the amplitude loop sensing those
     drains (with no swing the loop sits at full boost, the core's current at start-up, which is what
     the seed stands for), and sizes the start-up seed from it:
     white noise held for ts (48.7 ps) has a one-sided density of 2 sigma^2 ts sinc^2(f ts), so
     sigma = i_n / (sqrt(2 ts) sinc(f0 ts)) gives the core's density at the carrier f0 (10.3 GHz);
  2. runs benches/wake.sp with that seed, the corner's header, the blocks' netlists and the
     macro's logic (sequencer and code row) compiled for d_cosim (make cosim), in one transient
     (d_cosim runs only in a deck's first analysis, which is why the noise run is a deck of its
     own);
  3. checks that the code row's lines hold the mid code (coarse 64 / fine 32, read back from the
     70 lines by model/tran.py) at their rails from bias_en to the end of the run, measures the
     waveforms with model/meas.py, and reads the largest voltage across any two terminals of any
     MOS device of the core, the amplitude loop, the banks, the buffer and the detector, which the
     deck computes over the whole run (model/devices.py lists the pairs from the netlists
     simulated).
The frequency is read from a trapezoidal run (step at most 1.9462 ps), which reads an oscillation
low by (w h)^2 / 12; f_mid_ghz is corrected by that known error over the window's own time points
(model/meas.py, trap_corrected_frequency), and the correction is printed.
Any run or waveform that cannot give its figure stops the script with a non-zero exit and no figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, dco, devices, meas, tran  # noqa: E402

NAMES = ["vdiff", "vtank", "en", "ready", "bias_en", "core_en", "buf_en", "det_en",
         "tailg", "buf_tg", "nb_det", "i_vdd", "i_iref", "det"] + tran.READBACK
BLOCKS = {"xcore", "xalc", "xcbank", "xfbank", "xbuf", "xdet"}   # the blocks of the device-voltage figure
# the devices it covers: the thin-oxide MOS, whose 1.2 V rating (+10%, the macro's highest supply) the
# row stands for; rppd bodies sit on field oxide and the MIM's dielectric is not the gate oxide
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SETTLED_NS = 5.0       # the last 5 ns: ~50 cycles at 10.3 GHz
AVG_NS = 1.0           # moving average for the gate lines: removes the oscillation's ripple
MID_CODE = (64, 32)    # the code row's reset code, which the deck's code inputs hold


ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "cosim" / "vastapline_logic.vvp"
TS = 48.7e-12          # the seed's sample time (trrandom in benches/wake.sp)
F_SEED = 10.3e9        # the carrier at which the seed's density is the core's


def ngspice(folder, name):
    with open(folder / f"{name}.log", "w") as fh:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    bad = re.search(r"(?im)^\s*error.*$|simulation interrupted.*$|mismatched xspice.*$|unable to open input file.*$", text)
    if done.returncode != 0 or bad:
        raise meas.MeasureError(f"{name}.sp failed ({bad[0] if bad else done.returncode}), see {folder / name}.log")
    return text


def noise_deck(header, netlist, vdd):
    """.noise of a copy of the core at start-up: the real bias block and treg (the model's block-run
    opening, model/dco.py), the drains held at vreg's voltage through noiseless 10 ohm each, the boost
    line from a copy of the amplitude loop sensing those drains (no swing: full boost). The density
    is the input-referred current at a source across the drains, the core's own short-circuit noise
    current, whatever the core's admittance in parallel with the 20 ohm."""
    lines = dco._bias_lines("vastapline wake: noise of the core, for the start-up seed", header, netlist, vdd)
    lines += [
        ".options sparse",
        "Rnp vregc nqp 10 noisy=0",
        "Rnn vregc nqn 10 noisy=0",
        "Inq nqn nqp dc 0 ac 1",
        "Xncore nqp nqn nb_core nna en enb 0 core",
        "Xnalc nqp nqn nna nb_det en enb vdd 0 alc",
        ".control",
        "set num_threads=1",
        f"noise v(nqp,nqn) Inq lin 1 {F_SEED:.6e} {F_SEED:.6e}",
        'echo "core_noise_a_rthz = $&inoise_spectrum"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_pairs(netlist, deck_text):
    """Terminal pairs of every MOS device of BLOCKS, named as in the wake deck (model/devices.py)."""
    subs = devices.subcircuits(Path(netlist).read_text() + (ROOT / "circuits" / "vastapline.spice").read_text())
    xdut = re.search(r"(?im)^(xdut\s.*vastapline)\s*$", deck_text)
    if not xdut:
        raise meas.MeasureError("benches/wake.sp has no Xdut line of the vastapline top")
    nets = xdut[1].split()[1:-1]
    devs = devices.devices(subs, "vastapline", nets, "xdut", BLOCKS)
    devs = [d for d in devs if d[1] in MOS]
    found = {d[0].split(".")[1] for d in devs}
    if found != BLOCKS:
        raise meas.MeasureError(f"no MOS devices found in {sorted(BLOCKS - found)}")
    return devices.terminal_pairs(devs)


def pair_lines(pairs):
    """Control lines that print the largest |v(a) - v(b)| of each pair over the whole run."""
    out = []
    for k, (a, b) in enumerate(pairs):
        expr = f"abs(v({b}))" if a == "0" else f"abs(v({a}) - v({b}))"
        out += [f"let dvm = vecmax({expr})", f'echo "dvpair {k} {a} {b} $&dvm"']
    return out


def wake_deck(header, netlist, gain, vvp_link, pairs):
    text = (ROOT / "benches" / "wake.sp").read_text()
    cosim = (ROOT / "benches" / "logic_cosim.inc").read_text()
    if cosim.count("$ROOT/build/cosim/vastapline_logic.vvp") != 1:
        raise meas.MeasureError("benches/logic_cosim.inc does not name $ROOT/build/cosim/vastapline_logic.vvp once")
    cosim = cosim.replace("$ROOT/build/cosim/vastapline_logic.vvp", vvp_link)
    text, n = re.subn(r"(?m)^\.include \$ROOT/benches/logic_cosim\.inc\n", lambda _: cosim, text)
    if n != 1:
        raise meas.MeasureError("benches/wake.sp does not include benches/logic_cosim.inc once")
    text = text.replace("$ROOT", str(ROOT))
    text, n = re.subn(r"(?m)^\.param gnoise=\S+$", f".param gnoise={gain:.6e}", text)
    if n != 1:
        raise meas.MeasureError("benches/wake.sp has no '.param gnoise=' line")
    text, n = re.subn(r"(?m)^\* device voltages$", "\n".join(pair_lines(pairs)), text)
    if n != 1:
        raise meas.MeasureError("benches/wake.sp has no '* device voltages' line in its control")
    text, n = re.subn(r"(?m)^\* bank lines read back$", lambda _: "\n".join(tran.readback_lines()), text)
    if n != 1:
        raise meas.MeasureError("benches/wake.sp has no '* bank lines read back' line in its control")
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def simulate(run):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (run / "noise.sp").write_text(noise_deck(header, netlist, float(os.environ["SIGNOFF_VDD"])))
    found = re.search(r"core_noise_a_rthz = (\S+)", ngspice(run, "noise"))
    if not found:
        raise meas.MeasureError("the noise run printed no core noise")
    i_n = float(found[1])
    if not i_n > 0:
        raise meas.MeasureError(f"core noise {i_n} is not positive")
    sigma = i_n / ((2 * TS) ** 0.5 * np.sinc(F_SEED * TS))      # np.sinc(x) = sin(pi x) / (pi x)
    if not VVP.exists():
        raise meas.MeasureError(f"{VVP} is missing: run make cosim first")
    link = run / "logic.vvp"         # d_cosim takes a short path
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    pairs = device_pairs(netlist, (ROOT / "benches" / "wake.sp").read_text())
    (run / "wake.sp").write_text(wake_deck(header, netlist, sigma, "./logic.vvp", pairs))
    log = ngspice(run, "wake")
    return i_n, sigma, pairs, log


def device_voltage(log, pairs):
    """The largest pair voltage that the deck printed, and its pair; every pair must be there."""
    got = {}
    for k, a, b, v in re.findall(r"(?m)^dvpair (\d+) (\S+) (\S+) (\S+)\s*$", log):
        got[int(k)] = (float(v), a, b)
    missing = [k for k in range(len(pairs)) if k not in got]
    if missing:
        raise meas.MeasureError(f"the wake run printed no voltage for {len(missing)} device terminal pairs")
    k = max(got, key=lambda i: got[i][0])
    return got[k]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    i_n, sigma, pairs, log = simulate(run)
    print(f"core_noise_pa_rthz = {i_n * 1e12:.3f}")
    print(f"seed_sigma_ua = {sigma * 1e6:.4f}")
    t, w = meas.read_wrdata(run / "wake.dat", NAMES)
    t_end = t[-1]
    t_set = t_end - SETTLED_NS * 1e-9

    t_en = meas.event_time(t, w["en"], vdd / 2, "rise")
    t_bias_on = meas.event_time(t, w["bias_en"], vdd / 2, "rise")
    off_max, off_mean = tran.check_code(t, w, MID_CODE, t_bias_on, t_end)
    t_ready = meas.event_time(t, w["ready"], vdd / 2, "rise", after=t_en)
    tw, vw = meas.window(t, w["vdiff"], t_set, t_end)
    f_read = meas.frequency_lsq(tw, vw, 0.0, 20)
    f = meas.trap_corrected_frequency(tw, f_read)
    swing = meas.peak_to_peak(t, w["vdiff"], t_set, t_end)

    te, ppk = meas.envelope(t, w["vdiff"])
    settled = ppk[te >= t_set]
    if settled.size < 20:
        raise meas.MeasureError("fewer than 20 settled cycles")
    final = float(np.median(settled))
    t90 = meas.first_time_reaching(te, ppk, 0.9, final)

    i_avg = meas.mean(t, -w["i_vdd"], t_set, t_end) + meas.mean(t, np.abs(w["i_iref"]), t_set, t_end)
    power_mw = vdd * i_avg * 1e3

    print(f"f_mid_ghz = {f / 1e9:.5f}")
    print(f"f_mid_read_ghz = {f_read / 1e9:.5f}")
    print(f"trap_correction_mhz = {(f - f_read) / 1e6:.3f}")
    print(f"step_max_ps = {np.diff(tw).max() * 1e12:.3f}")
    print(f"out_swing_mvppd = {swing * 1e3:.1f}")
    print(f"tank_swing_mvppd = {meas.peak_to_peak(t, w['vtank'], t_set, t_end) * 1e3:.1f}")
    print(f"ready_ns = {(t_ready - t_en) * 1e9:.2f}")
    print(f"ready_margin_ns = {(t_ready - t90) * 1e9:.2f}")
    print(f"swing90_ns = {(t90 - t_en) * 1e9:.2f}")
    print(f"power_mw = {power_mw:.3f}")
    t_bias = meas.event_time(t, w["bias_en"], vdd / 2, "rise")
    peak, charge = meas.inrush(t, -w["i_vdd"], t_bias, t_ready, -meas.mean(t, w["i_vdd"], t_set, t_end))
    print(f"inrush_peak_ma = {peak * 1e3:.2f}")
    print(f"inrush_charge_nc = {charge * 1e9:.3f}")
    v_dev, a, b = device_voltage(log, pairs)
    print(f"device_v_max = {v_dev:.4f}")
    print(f"# largest device voltage between {a} and {b}, over {len(pairs)} terminal pairs")
    print(f"# bank lines from bias_en to the end: coarse {MID_CODE[0]}, fine {MID_CODE[1]} read back; off their rails by "
          f"{off_mean:.4f} vdd on average, {off_max:.4f} at most (sum over the 70)")
    for line, enable in (("tailg", "core_en"), ("buf_tg", "buf_en"), ("nb_det", "det_en")):
        t_on = meas.event_time(t, w[enable], vdd / 2, "rise")
        avg = meas.moving_average(t, w[line], AVG_NS * 1e-9)
        settle = meas.settling_time(t, avg, t_on, tol=0.02, final=float(avg[-1]))
        print(f"{line}_settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    bench.run("wake", main)
