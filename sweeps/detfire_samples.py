#!/usr/bin/env python3
"""Summary of make detfire's mismatch samples at one corner.

    python3 sweeps/detfire_samples.py RUN/spec/detfire CORNER N OUT

reads the record (detfire.rec, model/detfire.py) of the nominal folder CORNER and of each of the N
sample folders CORNER_sample_K that `signoff sim sweeps/detfire.toml detfire --corner CORNER
--samples N` left under RUN/spec/detfire, writes OUT/samples.csv (one row a sample: its outcome and
figures) and prints:
  nominal_fire_vpk, nominal_loop_vpk, nominal_fire_over_loop, nominal_cpu_s (or nominal_never_fired, nominal_fired_with_no_swing)
  samples, fired                   how many samples, how many of them fired
  never_fired                      the samples in which det never rose through vdd/2 (listed)
  fired_with_no_swing              the samples in which det rose before the tank swung (listed)
  fire_over_loop_min, _max         the smallest and largest fire_over_loop, with their samples
  fire_over_loop_mean, _sigma      over the samples that fired
  below_0p90, above_0p95           the samples firing below 0.9 and above 0.95 of the loop's swing
  fire_vpk_min, _max; loop_vpk_min, _max; cpu_s (summed over the samples)
Fails, with no figures, when the nominal's or a sample's record is missing or garbled or the samples are not 1..N.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import detfire  # noqa: E402


def listed(samples):
    return " ".join(str(k) for k in samples) if samples else "none"


def main(argv):
    if len(argv) != 5 or not argv[3].isdigit() or int(argv[3]) < 1:
        raise detfire.RecordError("usage: detfire_samples.py RUN/spec/detfire CORNER N OUT")
    folder, corner, n, out = Path(argv[1]), argv[2], int(argv[3]), Path(argv[4])
    recs = detfire.read_samples(folder, corner, n)
    nominal = detfire.read_record(folder / corner)
    s = detfire.summary(recs)
    out.mkdir(parents=True, exist_ok=True)
    rows = ["sample,outcome,fire_vpk,loop_vpk,fire_over_loop,ramp_max_vpk,cpu_s"]
    for k, r in recs.items():
        cols = [r.get(name) for name in ("fire_vpk", "loop_vpk", "fire_over_loop", "ramp_max_vpk", "cpu_s")]
        rows.append(",".join([str(k), r["outcome"]] + ["" if v is None else f"{v:.6g}" for v in cols]))
    (out / "samples.csv").write_text("\n".join(rows) + "\n")
    print(f"corner = {corner}")
    if nominal["outcome"] == "idle":
        print(f"nominal_fired_with_no_swing = 1  # loop_vpk {nominal['loop_vpk']:.4f} V")
    elif nominal["outcome"] == "fired":
        print(f"nominal_fire_vpk = {nominal['fire_vpk']:.4f}")
        print(f"nominal_loop_vpk = {nominal['loop_vpk']:.4f}")
        print(f"nominal_fire_over_loop = {nominal['fire_over_loop']:.4f}")
    else:
        print(f"nominal_never_fired = 1  # up to {nominal['ramp_max_vpk']:.4f} V, loop_vpk {nominal['loop_vpk']:.4f} V")
    print(f"nominal_cpu_s = {nominal['cpu_s']:.1f}")
    print(f"samples = {s['samples']}")
    print(f"fired = {s['fired']}")
    print(f"never_fired = {len(s['never'])}  # samples: {listed(s['never'])}")
    print(f"fired_with_no_swing = {len(s['idle'])}  # samples: {listed(s['idle'])}")
    if s["fired"]:
        print(f"fire_over_loop_min = {s['ratio_min']:.4f}  # sample {s['ratio_min_sample']}")
        print(f"fire_over_loop_max = {s['ratio_max']:.4f}  # sample {s['ratio_max_sample']}")
        print(f"fire_over_loop_mean = {s['ratio_mean']:.4f}")
        print(f"fire_over_loop_sigma = {s['ratio_sigma']:.4f}")
        print(f"below_0p90 = {len(s['early'])}  # samples: {listed(s['early'])}")
        print(f"above_0p95 = {len(s['late'])}  # samples: {listed(s['late'])}")
        print(f"fire_vpk_min = {s['fire_vpk_min']:.4f}")
        print(f"fire_vpk_max = {s['fire_vpk_max']:.4f}")
    print(f"loop_vpk_min = {s['loop_vpk_min']:.4f}")
    print(f"loop_vpk_max = {s['loop_vpk_max']:.4f}")
    print(f"cpu_s = {s['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except detfire.RecordError as exc:
        print(f"detfire_samples: no figures: {exc}", file=sys.stderr)
        sys.exit(1)
