#!/usr/bin/env python3
"""The detector's firing swing over the loop's swing, per mismatch sample, at tt, slow and fast.

    python3 doc/plot_detfire.py build/detfire N

reads make detfire's records (RUN/CORNER/spec/detfire: the nominal CORNER and the samples
CORNER_sample_1..N, model/detfire.py) and writes doc/plot_detfire.png (~800 x 500 px): each
corner's fire_over_loop, the samples sorted, the nominal as a line, with EARLY (0.90) and LATE
(0.95) drawn. A missing or garbled record stops the script and writes no PNG. Needs matplotlib,
which nothing else in the project uses.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import detfire  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit():
        raise detfire.RecordError("usage: plot_detfire.py RUN N")
    run, n = Path(argv[1]), int(argv[2])
    data = {}
    for c in CORNERS:
        folder = run / c / "spec" / "detfire"
        nominal = detfire.read_record(folder / c)
        recs = detfire.read_samples(folder, c, n)
        if nominal["outcome"] != "fired" or any(r["outcome"] != "fired" for r in recs.values()):
            raise detfire.RecordError(f"{c}: a run that did not fire; the plot shows fired samples only")
        data[c] = (nominal["fire_over_loop"], sorted(r["fire_over_loop"] for r in recs.values()))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    for c in CORNERS:
        nom, ratios = data[c]
        ax.plot(range(1, n + 1), ratios, "o-", color=COLOURS[c], ms=4, label=f"{c} samples")
        ax.axhline(nom, color=COLOURS[c], ls=":", lw=1, label=f"{c} nominal {nom:.3f}")
    ax.axhline(detfire.EARLY, color="k", ls="--", lw=1)
    ax.axhline(detfire.LATE, color="k", ls="-.", lw=1)
    ax.text(1, detfire.EARLY - 0.035, "0.90: below, ready can come before the swing's 90%", fontsize=8)
    ax.text(1, detfire.LATE + 0.012, "0.95: above, ready is left to the loop's overshoot", fontsize=8)
    ax.set_xlabel(f"mismatch sample, sorted by its firing swing ({n} fixed seeds)")
    ax.set_ylabel("det's firing swing / the loop's held swing (tank differential peak)")
    ax.set_ylim(0, 1.05)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right", ncol=2)
    ax.set_title("Amplitude detector: firing swing against the amplitude loop's swing (make detfire)")
    fig.text(0.99, 0.005, f"doc/plot_detfire.py from {run}", ha="right", fontsize=6, color="grey")
    fig.tight_layout()
    # a PNG of at most 64 colours, as doc/plots.py saves the datasheet's
    from PIL import Image
    import numpy as np
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[..., :3])
    image.quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(ROOT / "doc" / "plot_detfire.png", optimize=True)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except detfire.RecordError as exc:
        print(f"plot_detfire: no plot: {exc}", file=sys.stderr)
        sys.exit(1)
