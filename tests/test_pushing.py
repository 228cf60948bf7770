"""Tests of the model's pushing equation and its supply run's reading (model/pushing.py)."""
import numpy as np
import pytest

from model import pushing
from model.dco import SimulationError


def test_equation_with_hand_numbers():
    # S_reg 400 MHz/V, k 1.2, a_ref 0.005, a_reg 0.004: 400 x (0.006 + 0.004) = 4 MHz/V; + 3 + -2
    assert pushing.pushing(400.0, 1.2, 0.005, 0.004, 3.0, -2.0) == pytest.approx(5.0)
    # k multiplies a_ref alone: k = 2 gives 400 x (0.010 + 0.004) + 1 = 6.6
    assert pushing.pushing(400.0, 2.0, 0.005, 0.004, 0.0, 1.0) == pytest.approx(6.6)
    # a negative S_reg pulls the sum down
    assert pushing.pushing(-400.0, 1.0, 0.005, 0.005, 0.0, 0.0) == pytest.approx(-4.0)


def test_equation_on_tables():
    s_reg = np.array([[100.0, 200.0]])
    got = pushing.pushing(s_reg, 1.0, 0.01, 0.0, np.array([[1.0, 2.0]]), 0.5)
    assert got == pytest.approx(np.array([[2.5, 4.5]]))


def test_slope_central_difference_and_sign():
    assert pushing.slope(9.99e9, 10.01e9, 0.025) == pytest.approx(0.4e9)
    assert pushing.slope(10.01e9, 9.99e9, 0.025) == pytest.approx(-0.4e9)   # the runs' order matters
    got = pushing.slope(np.array([1.0, 2.0]), np.array([3.0, 2.0]), 0.5)
    assert got == pytest.approx([2.0, 0.0])
    with pytest.raises(ValueError):
        pushing.slope(1.0, np.nan, 0.01)
    with pytest.raises(ValueError):
        pushing.slope(np.zeros(2), np.zeros(3), 0.01)
    with pytest.raises(ValueError):
        pushing.slope(1.0, 2.0, 0.0)


LOG = """
vreg_op = 7.731e-01
vr_op = 2.05e-01
dvreg_dvdt = 3.5e-03
dvr_dvdt = 1.0e-05
dvreg_dvdb = 3.2e-03
dvr_dvdb = 2.0e-03
dvreg_dvrs = 1.6e-03
dvr_dvrs = 1.0e-03
dvreg_dvdd = 8.4e-03
dvreg_dvr = 1.5
"""


def test_regulator_terms_from_a_log():
    reg = pushing.regulator_terms(pushing.parse_supply_log(LOG))
    assert reg.a_reg == pytest.approx(3.5e-3)
    assert reg.a_ref == pytest.approx(3.0e-3)                 # bias block + bench reference
    assert reg.k == pytest.approx(1.5)
    assert reg.dvreg_dvdd == pytest.approx(1.5 * 3.0e-3 + 3.5e-3)
    assert reg.residual == pytest.approx(8.4e-3 - 8.0e-3)
    assert (reg.a_bias, reg.a_iref) == (pytest.approx(3.2e-3), pytest.approx(1.6e-3))


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("dvreg_dvr = 1.5\n", ""),                              # missing
    lambda t: t + "dvreg_dvr = 1.4\n",                                          # printed twice
    lambda t: t.replace("dvr_dvdb = 2.0e-03", "dvr_dvdb = nan"),                # not a number
    lambda t: t.replace("dvreg_dvdt = 3.5e-03", "dvreg_dvdt = 3.5e-03V"),       # unparsed
])
def test_garbled_supply_log_raises(garble):
    with pytest.raises(SimulationError):
        pushing.parse_supply_log(garble(LOG))


def test_terms_total_reads_like_the_equation():
    reg = pushing.regulator_terms(pushing.parse_supply_log(LOG))
    s_reg = np.array([[-300e6, -400e6]])
    terms = pushing.PushingTerms(s_reg=s_reg, s_blocks=np.array([[1e6, 2e6]]), s_lines=np.array([[3e6, 0.0]]),
                                 df_da=np.array([[-50e6, -60e6]]), da_dvdd_fixed=0.01, da_dvreg=0.5, reg=reg)
    da = 0.01 + 0.5 * reg.dvreg_dvdd
    want = s_reg * reg.dvreg_dvdd + np.array([[-50e6, -60e6]]) * da + np.array([[4e6, 2e6]])
    assert terms.total() == pytest.approx(want)
    rows = {r[0]: r for r in pushing.code_end_rows(terms, [(0, 0), (0, 1)])}
    assert rows["pushing"][2] == pytest.approx(list(want[0] / 1e6))
    assert rows["s_direct"][2] == pytest.approx([4.0, 2.0])
    assert rows["k"][2] == [1.5, 1.5]


def test_supply_deck_steps_each_supply_alone():
    deck = pushing.supply_deck("h.spice", "n.spice", 1.2)
    lines = deck.splitlines()
    for src in ("Vdt", "Vdb", "Vrs"):                       # each supply swept once, +-25 mV about 1.2 V
        assert [ln for ln in lines if ln.startswith(f"dc {src} ")] == [f"dc {src} 1.175000 1.225000 0.025000"]
    assert "Xtreg vddt vreg vref en enb 0 treg" in lines     # treg, the bias block and the reference apart
    assert "Xbias iref en nb_core nb_buf nb_det vref vddb 0 bias" in lines
    assert "Xref iref vrsup iref_src" in lines
    assert "Xcm mp mn nbch nbam en enb 0 core" in lines      # the core's gate line held, not nb_core
    assert "Ikr 0 xtreg.vr dc 0" in lines


def test_default_supplies_leave_the_model_runs_as_they_were():
    from model import dco
    assert dco.Supplies().vregc_lines() == ["Evc vregc 0 vreg 0 1"]
    assert dco.Supplies().bank_vreg(0.775) == 0.775
    assert dco.Supplies(vreg_step=-0.01).vregc_lines() == ["Evc vregc vsh vreg 0 1", "Vsh vsh 0 -0.010000"]
    held = dco.Supplies(vdd_step=0.025, vreg_hold=0.7731)
    assert held.vregc_lines() == ["Vvc vregc 0 0.773100000"]
    assert held.bank_vreg(0.9) == 0.7731                     # held, whatever the load run's treg gave
