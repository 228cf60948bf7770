#!/usr/bin/env python3
"""The detector's firing side: the tank swing at which det fires, against the swing the loop holds.

A command bench of sweeps/detfire.toml (outside CI: `make detfire`), run once per corner and per
mismatch sample with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (design review Z14). It
  1. runs the operating point of the model's block-run opening (model/dco.py: the bench's
     reference, bias, treg loaded by one core copy) and reads vreg there: the tank's DC as the block
     runs make it at this corner and sample;
  2. runs the amplitude loop's sensor over A_SENSE (model/dco.py, run_sensor) and takes the loop's
     held amplitude loop_vpk, the tank's differential peak at which the sensor meets its target
     (loop_amplitude);
  3. runs a transient of the buffer and the detector as in the macro: the bias block fed by the
     bench's reference (benches/iref_src.inc) and loading treg's reference pin, the buffer loaded by
     the divider's input (benches/divload.inc) and the detector, det loaded by a kit inverter (the
     synchroniser's input), the macro's wire estimates on the bias lines, every enable high through
     200 ohm. The buffer's inputs (the open end op/on) are driven through 150 ohm per side by a
     differential 10.3 GHz sine about vreg whose differential peak rises to START_FRAC x loop_vpk
     in LEAD_NS, holds for HOLD_NS and then ramps at RATE_MV_PER_NS (a bench signal: ideal sources
     behind a real source resistance). The run stops once det has passed 0.9 vdd, or at
     END_FRAC x loop_vpk. Where det rises during the quick lead-in (a sample whose threshold lies
     below START_FRAC x loop_vpk), the lead-in gave only a bound, and the transient runs again
     with no swing for LEAD_NS + HOLD_NS and then the same ramp from 0 V;
  4. reads the tank's differential peak at op/on at the time det first rises through vdd/2
     (model/meas.py, amplitude_at_rise: the half-cycle peak envelopes at that time).
Figures:
  fire_vpk        tank differential peak at op/on when det rises through vdd/2, V
  loop_vpk        the loop's held tank differential peak (its sensor's block run), V
  fire_over_loop  fire_vpk / loop_vpk
  fire_out_mvppd  the buffer's differential peak-to-peak at its outputs at that time, mV
  rate_mv_per_ns  the tank's peak ramp rate at op/on around that time (the envelope's slope)
  vreg_v          the tank's DC (the block runs' vreg)
  fire_ns         the time det rose, in the transient that measured it
  ramp_start_vpk  the ramp's start in that transient (0 where the lead-in had to be dropped)
  cpu_s           CPU seconds of this script and its ngspice runs (model/bench.py)
The figures fire_vpk, loop_vpk, fire_over_loop and cpu_s also go to detfire.rec in $SIGNOFF_DIR
(model/detfire.py), which sweeps/detfire_samples.py reads. A det that never rises up to
END_FRAC x loop_vpk prints loop_vpk and ramp_max_vpk (the highest tank peak reached), writes a
record of outcome 'never', and exits non-zero with 'detfire: no figures: det never rose ...': the
sample fails, and the summary lists it. A det that rises on the ramp from 0 V before the tank has
swung (a dead core's false fire) prints idle_fire_ns, writes a record of outcome 'idle', and exits
non-zero too. Any other failed run or measurement exits non-zero with its reason, no figure and no
record.
Options (for the checks of doc/detector.md): --rate MV_PER_NS, --step PS, --start FRACTION (of loop_vpk).
Integration: trapezoidal, the step pinned at STEP_PS (~47 points a period): the circuit is driven,
not oscillating, and the trapezoidal rule keeps a driven sine's amplitude (its only error at
10.3 GHz is a frequency warp of (w h)^2 / 12, 0.16% at 2 ps). One thread per ngspice run.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, dco, detfire, meas  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_TANK = dco.F_DRIVE       # 10.3 GHz, the mid code's frequency
R_SOURCE = 150.0           # ohm per side: the drive's source resistance
START_FRAC = 0.3           # the ramp starts at 0.3 x loop_vpk: the buffer's output is then ~40% of det's
                           # nominal threshold, far below it in every sample
END_FRAC = 1.25            # and ends at 1.25 x loop_vpk, above any swing the loop holds
LEAD_NS = 5.0              # the swing's quick rise to the ramp's start
HOLD_NS = 10.0             # held there, so that the buffer's coupling and det's hold nodes settle
RATE_MV_PER_NS = 1.0       # the ramp of the tank's differential peak (at the source)
STEP_PS = 2.0
STOP_FRAC = 0.9            # the run stops once det passes 0.9 vdd (its vdd/2 crossing then lies in it)
NAMES = ["vtank", "vout", "det"]


def ngspice(folder, name, text, stop_allowed=False):
    """Writes and runs a deck; returns its log. A run that errs, stops on 'timestep too small' or is
    interrupted fails, except the interruption by the deck's own stop condition when allowed."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as fh:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = re.search(r"(?im)^\s*error.*$|too small.*$|no such vector.*$", log)
    stopped = "condition met: stop" in log
    interrupted = "simulation interrupted" in log
    if done.returncode != 0 or bad or (interrupted and not (stop_allowed and stopped)):
        why = bad[0] if bad else ("interrupted" if interrupted else f"exit {done.returncode}")
        raise dco.SimulationError(f"{name}.sp failed ({why}), see {folder / name}.log")
    return log


def vreg_deck(header, netlist, vdd):
    """The operating point of the model's block-run opening (model/dco.py, _bias_lines): vreg."""
    lines = dco._bias_lines("vastapline detfire: vreg as the block runs make it", header, netlist, vdd)
    lines += [".control", "set num_threads=1", "op", 'echo "vreg_op = $&v(vreg)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def envelope_expr(a_start, rate, stop):
    """The source's differential peak against time (V): up to a_start in LEAD_NS, held for HOLD_NS,
    then rising at rate (V/s) until the run's end."""
    t_lead, t_ramp = LEAD_NS * 1e-9, (LEAD_NS + HOLD_NS) * 1e-9
    return f"({a_start:.6e}*min(time/{t_lead:.6e},1) + {rate:.6e}*max(time-{t_ramp:.6e},0))"


def fire_deck(header, netlist, vdd, vreg, a_start, a_end, rate, step_ps, out="detfire.dat"):
    """The transient of the buffer and the detector driven by the ramped sine (module docstring)."""
    stop = (LEAD_NS + HOLD_NS) * 1e-9 + (a_end - a_start) / rate
    env = envelope_expr(a_start, rate, stop)
    w = 2 * np.pi * F_TANK
    return f"""vastapline detfire: buffer and detector on a slowly rising tank swing
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_src.inc
.include {ROOT}/benches/divload.inc
Vdd vdd 0 {vdd}
Vrs vrsup 0 {vdd}
Xref iref vrsup iref_src
* enables high through 200 ohm, complements from kit inverters on vdd as in the macro
Ven ens 0 {vdd}
Rbe ens bias_en 200
Rbu ens buf_en 200
Rde ens det_en 200
Xitreg treg_enb bias_en vdd 0 sg13g2_inv_1
Xibuf buf_enb buf_en vdd 0 sg13g2_inv_1
Xbias iref bias_en nb_core nb_buf nb_det vref vdd 0 bias
* treg only as the load of the bias block's reference line (the tank's DC below is the block runs'
* vreg); a resistor stands for its load
Xtreg vdd vreg vref bias_en treg_enb 0 treg
Rtl vreg 0 470
* the macro's wire estimates (circuits/vastapline.spice)
Cwop op 0 6f
Cwon on 0 6f
Cwnc nb_core 0 15f
Cwnb nb_buf 0 15f
Cwnd nb_det 0 15f
Cwref vref 0 0.31p
* the tank: a differential sine about vreg ({vreg:.6f} V, the block runs' op) through {R_SOURCE:g} ohm per side
Vdc tdc 0 {vreg:.6f}
Bsp sp tdc V = 0.5*{env}*sin({w:.9e}*time)
Bsn sn tdc V = -0.5*{env}*sin({w:.9e}*time)
Rsp sp op {R_SOURCE:g}
Rsn sn on {R_SOURCE:g}
Xbuf op on outp outn nb_buf buf_en buf_enb vdd 0 buf
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
Xdet outp outn det nb_det det_en vdd 0 det
* the synchroniser's input on det: a kit inverter
Xsync detb det vdd 0 sg13g2_inv_1
.control
set num_threads=1
save v(op) v(on) v(outp) v(outn) v(det)
stop when v(det) > {STOP_FRAC * vdd:.6f}
tran {step_ps}p {stop:.6e} 0 {step_ps}p
let vtank = v(op) - v(on)
let vout = v(outp) - v(outn)
wrdata {out} vtank vout det
rusage all
.endc
.end
"""


def main():
    ap = argparse.ArgumentParser(description="det's firing swing against the loop's held swing")
    ap.add_argument("--rate", type=float, default=RATE_MV_PER_NS, help="tank peak ramp, mV per ns")
    ap.add_argument("--step", type=float, default=STEP_PS, help="pinned time step, ps")
    ap.add_argument("--start", type=float, default=START_FRAC, help="the ramp's start, a fraction of loop_vpk")
    args = ap.parse_args()
    if not (args.rate > 0 and args.step > 0 and 0 <= args.start < END_FRAC):
        raise meas.MeasureError(f"--rate and --step must be positive, --start in 0..{END_FRAC:g}")
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])

    log = ngspice(folder, "vreg", vreg_deck(header, netlist, vdd))
    found = re.findall(r"(?m)^vreg_op = (\S+)\s*$", log)
    if len(found) != 1 or not 0.3 < float(found[0]) < vdd:
        raise dco.SimulationError(f"the block runs' operating point gave no usable vreg: {found}")
    vreg = float(found[0])

    loop_vpk = dco.loop_amplitude(dco.run_sensor(folder, header, netlist, vdd))
    print(f"loop_vpk = {loop_vpk:.5f}")
    print(f"vreg_v = {vreg:.5f}")

    rate = args.rate * 1e-3 / 1e-9
    a_start, a_end = args.start * loop_vpk, END_FRAC * loop_vpk
    t_ramp = (LEAD_NS + HOLD_NS) * 1e-9
    t, w, fire_vpk, t_fire = ramp_run(folder, "detfire", header, netlist, vdd, vreg, a_start, a_end, rate, args.step)
    if t_fire is None:
        _, ap_, _, an_ = meas.peak_envelope(t, w["vtank"])
        ramp_max = 0.5 * (ap_.max() + an_.max())
        print(f"ramp_max_vpk = {ramp_max:.5f}")
        (folder / detfire.RECORD).write_text(detfire.record_text(
            "never", loop_vpk=loop_vpk, ramp_max_vpk=ramp_max, cpu_s=bench.cpu_seconds()))
        raise meas.NeverRose(f"det never rose through vdd/2 up to {END_FRAC:g} x loop_vpk")
    if t_fire < t_ramp and a_start > 0:
        # det rose during the quick lead-in: that gives only a bound. Again, the ramp from no swing.
        print(f"# det rose during the lead-in to {a_start:.4f} V at {t_fire * 1e9:.3f} ns: the ramp again from 0 V")
        a_start = 0.0
        t, w, fire_vpk, t_fire = ramp_run(folder, "detfire0", header, netlist, vdd, vreg, a_start, a_end, rate,
                                          args.step)
        if t_fire is None:
            raise meas.MeasureError("det rose during the lead-in, but never on the ramp from no swing")
    if a_start == 0 and t_fire < t_ramp + 0.5 / F_TANK:
        # the ramp from no swing: det rose before the tank had swung at all (a dead core's false fire)
        print(f"idle_fire_ns = {t_fire * 1e9:.3f}")
        (folder / detfire.RECORD).write_text(detfire.record_text("idle", loop_vpk=loop_vpk, cpu_s=bench.cpu_seconds()))
        raise meas.MeasureError(f"det rose at {t_fire * 1e9:.3f} ns with no swing (the ramp starts at "
                                f"{t_ramp * 1e9:g} ns)")
    out_ppd = 2 * meas.amplitude_at(t, w["vout"], t_fire)
    # the tank's peak ramp rate at op/on over the 2 ns before the event (from the envelope's start)
    tp, ap_, tn, an_ = meas.peak_envelope(t, w["vtank"])
    lo = max(t_fire - 2e-9, tp[0], tn[0])
    if not t_fire - lo > 0.5e-9:
        raise meas.MeasureError(f"det rose at {t_fire:g} s, too early for the envelope's slope")
    slope = (fire_vpk - meas.amplitude_at(t, w["vtank"], lo)) / (t_fire - lo)
    print(f"fire_vpk = {fire_vpk:.5f}")
    print(f"fire_over_loop = {fire_vpk / loop_vpk:.5f}")
    print(f"fire_out_mvppd = {out_ppd * 1e3:.2f}")
    print(f"rate_mv_per_ns = {slope * 1e-6:.4f}")
    print(f"fire_ns = {t_fire * 1e9:.3f}")
    print(f"ramp_start_vpk = {a_start:.5f}")
    (folder / detfire.RECORD).write_text(detfire.record_text(
        "fired", fire_vpk=fire_vpk, loop_vpk=loop_vpk, fire_over_loop=fire_vpk / loop_vpk, cpu_s=bench.cpu_seconds()))


def ramp_run(folder, name, header, netlist, vdd, vreg, a_start, a_end, rate, step_ps):
    """One ramp transient: (t, waves, fire_vpk, t_fire), the last two None when det never rose.
    det must be low from 1 ns (its operating point) on, through the lead-in too."""
    ngspice(folder, name, fire_deck(header, netlist, vdd, vreg, a_start, a_end, rate, step_ps, f"{name}.dat"),
            stop_allowed=True)
    t, w = meas.read_wrdata(folder / f"{name}.dat", NAMES)
    try:
        t_fire = meas.first_rise(t, w["det"], vdd / 2, after=1e-9)
    except meas.NeverRose:
        return t, w, None, None
    if a_start == 0 and t_fire < (LEAD_NS + HOLD_NS) * 1e-9 + 0.5 / F_TANK:
        return t, w, 0.0, t_fire               # no swing yet: main() records it as such
    fire_vpk, _ = meas.amplitude_at_rise(t, w["vtank"], w["det"], vdd / 2, after=1e-9)
    return t, w, fire_vpk, t_fire

if __name__ == "__main__":
    bench.run("detfire", main)
