"""The fine bank's linearity over the model's code table, and the fine unit's mismatch.

For a table f[C, F] (coarse C in rows, fine F in columns, Hz):

    step[C, F] = f[C, F+1] - f[C, F]             F = 0..62: fine unit F switched off
    lsb[C]     = (f[C, 63] - f[C, 0]) / 63       the mean fine step at coarse code C
    DNL[C, F]  = step[C, F] / lsb[C] - 1         a reversed step has DNL < -1

Unit mismatch over fixed-seed samples s = 1..S (one table each, every unit its own draw):

    e[s, C, F] = step_s[C, F] / mean over s of step[C, F] - 1
    sigma_unit = sqrt(sum over s, C, F of e^2 / (n_C n_F (S - 1)))

so the position's own systematic step (the tap's loading, the frequency) is taken out and what is
left is each unit's draw; the (S - 1) counts the mean over the samples that each e is taken from.
"""
import numpy as np

# DNL histogram: bins 0.002 wide from -0.2 to 0.2 (the nominal table's DNL lies within +-0.01 and a
# mismatch sample's within a few 0.01), with one bin below and one above for the rest
DNL_EDGES = np.round(np.linspace(-0.2, 0.2, 201), 10)


class LinearityError(ValueError):
    """A table or a set of samples that cannot give the figure."""


def _table(table):
    tab = np.asarray(table, dtype=float)
    if tab.ndim != 2 or tab.shape[1] < 3:
        raise LinearityError(f"a table [coarse, fine] with at least three fine codes is needed, not shape {tab.shape}")
    if not np.all(np.isfinite(tab)):
        raise LinearityError("the table holds non-finite frequencies")
    return tab


def fine_steps(table):
    """step[C, F] = f[C, F+1] - f[C, F], shape (n_C, n_F - 1)."""
    return np.diff(_table(table), axis=1)


def mean_step(table):
    """lsb[C] = (f[C, last] - f[C, 0]) / (n_F - 1); raises where a row's span is not positive."""
    tab = _table(table)
    lsb = (tab[:, -1] - tab[:, 0]) / (tab.shape[1] - 1)
    bad = np.nonzero(~(lsb > 0))[0]
    if bad.size:
        raise LinearityError(f"coarse code {bad[0]}: the fine span is {lsb[bad[0]] * (tab.shape[1] - 1):.6g} Hz, "
                             "no mean step to refer the DNL to")
    return lsb


def dnl(table):
    """DNL[C, F] = step[C, F] / lsb[C] - 1, shape (n_C, n_F - 1)."""
    return fine_steps(table) / mean_step(table)[:, None] - 1


def histogram(values, edges=DNL_EDGES):
    """Counts of values in [edges[i], edges[i+1]), with the values below edges[0] first and those
    at or above edges[-1] last: len(edges) + 1 counts that add up to values.size. Returns
    (lower bounds, upper bounds, counts), the outer bounds -inf and +inf."""
    v = np.asarray(values, dtype=float).ravel()
    e = np.asarray(edges, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise LinearityError("no finite values to count")
    if e.ndim != 1 or e.size < 2 or np.any(np.diff(e) <= 0):
        raise LinearityError("the bin edges must rise strictly")
    idx = np.searchsorted(e, v, side="right")          # 0: below edges[0]; e.size: at or above edges[-1]
    counts = np.bincount(idx, minlength=e.size + 1)
    lower = np.concatenate(([-np.inf], e))
    upper = np.concatenate((e, [np.inf]))
    return lower, upper, counts


def step_list_rows(table):
    """Rows (coarse, fine, step in Hz, DNL) for every fine step of the table."""
    steps, d = fine_steps(table), dnl(table)
    return [(c, f, steps[c, f], d[c, f]) for c in range(steps.shape[0]) for f in range(steps.shape[1])]


def unit_mismatch(tables):
    """The fine unit's mismatch over samples (module docstring). tables: S >= 2 tables of one shape.
    Returns (sigma_unit, e) with e of shape (S, n_C, n_F - 1)."""
    tabs = [_table(t) for t in tables]
    if len(tabs) < 2:
        raise LinearityError(f"{len(tabs)} sample(s): at least two are needed for a spread")
    if len({t.shape for t in tabs}) != 1:
        raise LinearityError("the samples' tables differ in shape")
    steps = np.array([np.diff(t, axis=1) for t in tabs])           # (S, n_C, n_F - 1)
    mean = steps.mean(axis=0)
    if np.any(mean <= 0):
        raise LinearityError("a unit's mean step over the samples is not positive")
    e = steps / mean[None] - 1
    n_s = steps.shape[0]
    sigma = float(np.sqrt(np.sum(e ** 2) / (e[0].size * (n_s - 1))))
    return sigma, e


def write_histogram(path, comment, lower, upper, counts, digits):
    """A DNL histogram as csv: a '# ' comment line, the header, one row per bin [lower, upper)."""
    with open(path, "w") as fh:
        fh.write(f"# {comment}\nlower,upper,count\n")
        for lo, hi, n in zip(lower, upper, counts):
            fh.write(f"{lo:.{digits}f},{hi:.{digits}f},{n}\n")
