"""Readers of a sign-off run's outputs for the datasheet's plots (doc/plots.py), and the one
measurement that the plots add: the frequency in successive windows of a transient.

Each reader raises RecordError when its file is missing or garbled, so that no plot is drawn from
an input that was not read whole.
"""
import re
from pathlib import Path

import numpy as np

from model import meas

AGREE_LINE = re.compile(r"^# code \((\d+), (\d+)\): tran ([0-9.]+) GHz, model ([0-9.]+) GHz, error ([0-9.]+) %")


class RecordError(ValueError):
    """A run's output that is missing, garbled or too short for its plot."""


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise RecordError(f"cannot read {path}: {exc}") from exc


def agree_codes(text, expect=16):
    """The agree bench's per-code lines '# code (C, F): tran X GHz, model Y GHz, error E % ...':
    a list of (C, F, f_tran_hz, f_model_hz) in the order printed. Every line that starts with
    '# code (' must parse, and there must be `expect` of them."""
    out = []
    for line in text.splitlines():
        if not line.startswith("# code ("):
            continue
        m = AGREE_LINE.match(line)
        if not m:
            raise RecordError(f"an agree line that does not parse: {line!r}")
        c, f, tran, model = int(m[1]), int(m[2]), float(m[3]) * 1e9, float(m[4]) * 1e9
        if not (tran > 0 and model > 0):
            raise RecordError(f"an agree line with no frequency: {line!r}")
        out.append((c, f, tran, model))
    if len(out) != expect:
        raise RecordError(f"{len(out)} agree code lines, {expect} expected")
    return out


def read_agree(path, expect=16):
    """agree_codes of an agree run's command.log."""
    return agree_codes(_text(path), expect)


def read_table(path, shape=(128, 64)):
    """A table.csv of the table bench or of make table: f[coarse, fine] in Hz."""
    try:
        tab = np.loadtxt(path, delimiter=",", ndmin=2)
    except (OSError, ValueError) as exc:
        raise RecordError(f"cannot read {path}: {exc}") from exc
    if tab.shape != tuple(shape) or not np.all(np.isfinite(tab)) or not np.all(tab > 0):
        raise RecordError(f"{path}: shape {tab.shape} with finite positive frequencies expected to be {shape}")
    return tab


def read_waves(path, names):
    """An ngspice wrdata file with the vectors `names` (model/meas.py's reader): (t, {name: v})."""
    try:
        return meas.read_wrdata(path, names)
    except meas.MeasureError as exc:
        raise RecordError(str(exc)) from exc


def windowed_frequencies(t, v, t0, t1, width, level=0.0, min_cycles=15, correct=None):
    """The frequency in each window [t0 + i width, t0 + (i+1) width) inside [t0, t1]: a least-
    squares fit of the rising crossings of v through level (model/meas.py), corrected by
    correct(time points, f) when given (e.g. meas.trap_corrected_frequency). Returns (window
    centres, frequencies); raises when a window holds fewer than min_cycles cycles."""
    if not (width > 0 and t1 - t0 >= width):
        raise RecordError(f"no whole window of {width:g} s between {t0:g} and {t1:g} s")
    n = int(np.floor((t1 - t0) / width + 1e-9))
    centres, freqs = [], []
    for i in range(n):
        a, b = t0 + i * width, t0 + (i + 1) * width
        try:
            tw, vw = meas.window(t, v, a, b)
            f = meas.frequency_lsq(tw, vw, level, min_cycles)
            if correct is not None:
                f = correct(tw, f)
        except meas.MeasureError as exc:
            raise RecordError(f"window {a * 1e9:.2f}-{b * 1e9:.2f} ns: {exc}") from exc
        centres.append((a + b) / 2)
        freqs.append(f)
    return np.array(centres), np.array(freqs)
