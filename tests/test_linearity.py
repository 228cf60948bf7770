"""Known-answer tests of the fine bank's linearity and unit mismatch (model/linearity.py)."""
import numpy as np
import pytest

from model import linearity
from model.linearity import LinearityError


def known_table():
    """Two coarse rows of four fine codes: steps 1, 2, 3 (mean 2) and 4, 4, 4 (mean 4), Hz."""
    return np.array([[10.0, 11.0, 13.0, 16.0],
                     [100.0, 104.0, 108.0, 112.0]])


def test_dnl_of_a_known_table():
    d = linearity.dnl(known_table())
    assert d == pytest.approx(np.array([[-0.5, 0.0, 0.5], [0.0, 0.0, 0.0]]))
    # each row against its own mean step: the second row's larger steps are no DNL
    assert linearity.mean_step(known_table()) == pytest.approx([2.0, 4.0])


def test_dnl_rows_in_both_orders():
    d = linearity.dnl(known_table()[::-1])
    assert d[1] == pytest.approx([-0.5, 0.0, 0.5])
    assert d[0] == pytest.approx([0.0, 0.0, 0.0])


def test_reversed_step_reads_below_minus_one():
    tab = np.array([[0.0, 3.0, 2.0, 6.0]])                  # steps 3, -1, 4, mean 2
    assert linearity.dnl(tab)[0] == pytest.approx([0.5, -1.5, 1.0])


def test_step_list_rows():
    rows = linearity.step_list_rows(known_table())
    assert len(rows) == 6
    assert rows[0] == (0, 0, 1.0, pytest.approx(-0.5))
    assert rows[5] == (1, 2, 4.0, pytest.approx(0.0))


def test_histogram_counts():
    values = np.array([-0.7, -0.5, -0.25, -0.249, 0.0, 0.004, 0.01, 0.499, 0.5, 2.0])
    lower, upper, counts = linearity.histogram(values, edges=np.array([-0.5, 0.0, 0.5]))
    assert list(lower) == [-np.inf, -0.5, 0.0, 0.5]
    assert list(upper) == [-0.5, 0.0, 0.5, np.inf]
    # below -0.5: -0.7; [-0.5, 0): -0.5, -0.25, -0.249; [0, 0.5): 0, 0.004, 0.01, 0.499; >= 0.5: 0.5, 2
    assert list(counts) == [1, 3, 4, 2]
    assert counts.sum() == values.size


def test_histogram_default_bins_count_every_step():
    d = linearity.dnl(known_table())
    lower, upper, counts = linearity.histogram(d)
    assert counts.sum() == d.size
    assert counts.size == linearity.DNL_EDGES.size + 1
    # -0.5 below the first edge (-0.2), 0.0 four times in [0.000, 0.002), 0.5 above the last edge
    assert counts[0] == 1
    assert counts[np.searchsorted(lower, 0.0)] == 4
    assert lower[np.searchsorted(lower, 0.0)] == 0.0 and upper[np.searchsorted(lower, 0.0)] == pytest.approx(0.002)
    assert counts[-1] == 1
    # a DNL of 0.003 lands one bin higher, 0.001 in the same bin as 0.0
    _, _, more = linearity.histogram(np.array([0.0, 0.001, 0.003]))
    zero = np.searchsorted(lower, 0.0)
    assert (more[zero], more[zero + 1]) == (2, 1)


def test_unit_mismatch_known_spread():
    base = np.cumsum(np.full((2, 5), 2.0), axis=1)           # every step 2 Hz
    # three samples: unit 1's step is 2 x (1 + 0.1), 2, 2 x (1 - 0.1) in turn; every other unit equal
    tables = []
    for dev in (0.1, 0.0, -0.1):
        steps = np.full((2, 4), 2.0)
        steps[:, 1] *= 1 + dev
        tables.append(np.concatenate((np.zeros((2, 1)), np.cumsum(steps, axis=1)), axis=1) + base[:, :1])
    sigma, e = linearity.unit_mismatch(tables)
    assert e[:, 0, 1] == pytest.approx([0.1, 0.0, -0.1])
    # sum e^2 = 2 rows x 0.02 = 0.04, over n_C n_F (S - 1) = 2 x 4 x 2 = 16
    assert sigma == pytest.approx(np.sqrt(0.04 / 16))
    # the spread is the same with the samples in the other order
    assert linearity.unit_mismatch(tables[::-1])[0] == pytest.approx(sigma)


@pytest.mark.parametrize("bad", [
    np.array([1.0, 2.0, 3.0]),                                # not two-dimensional
    np.array([[1.0, 2.0]]),                                   # too few fine codes
    np.array([[1.0, np.nan, 3.0]]),                           # garbled
    np.array([[5.0, 6.0, 5.0]]),                              # no span: no mean step
])
def test_garbled_tables_raise(bad):
    with pytest.raises(LinearityError):
        linearity.dnl(bad)


def test_garbled_samples_raise():
    with pytest.raises(LinearityError):
        linearity.unit_mismatch([known_table()])              # one sample has no spread
    with pytest.raises(LinearityError):
        linearity.unit_mismatch([known_table(), known_table()[:, :3]])
    with pytest.raises(LinearityError):
        linearity.histogram(np.array([0.1, np.inf]))
    with pytest.raises(LinearityError):
        linearity.histogram(np.array([0.1]), edges=np.array([0.5, 0.0]))
