"""Known-answer tests of the detector's firing measurement (model/meas.py: peak_envelope,
amplitude_at, first_rise, amplitude_at_rise) and of its records and summary (model/detfire.py)."""
import numpy as np
import pytest

from model import detfire, meas
from model.detfire import RecordError
from model.meas import MeasureError, NeverRose

F = 10.3e9
VDD = 1.2


def ramped(t1=60e-9, a0=0.1, rate=2e6, offset=0.0, seed=3):
    """A differential sine whose peak rises as a0 + rate t, on an uneven grid (0.5-3 ps steps)."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.5e-12, 3e-12, int(t1 / 1.75e-12)))
    return t, offset + (a0 + rate * t) * np.sin(2 * np.pi * F * t + 0.4)


def logic(t, edges, start=0.0):
    """A logic output at 0 or VDD that toggles at each time in edges with a 50 ps edge."""
    v = np.full_like(t, start)
    level = start
    for te in edges:
        new = VDD - level
        v = np.where(t >= te, np.clip(level + (new - level) * (t - te) / 50e-12, min(level, new), max(level, new)), v)
        level = new
    return v


def test_amplitude_at_a_ramped_sine_known_answer():
    t, y = ramped()
    for te in (12e-9, 33.3e-9, 55e-9):
        # the differential peak (not its peak-to-peak: a factor 2 off fails)
        assert meas.amplitude_at(t, y, te) == pytest.approx(0.1 + 2e6 * te, rel=1e-3)


def test_amplitude_at_cancels_an_offset():
    t, y = ramped(offset=0.05)
    assert meas.amplitude_at(t, y, 30e-9) == pytest.approx(0.16, rel=1e-3)


def test_amplitude_at_outside_the_record_fails():
    t, y = ramped(t1=10e-9)
    with pytest.raises(MeasureError):
        meas.amplitude_at(t, y, 20e-9)


def test_rising_edge_not_the_falling_one():
    t, y = ramped()
    # det rises at 20 ns, falls at 40 ns and rises again at 50 ns: the first rise is the event
    det = logic(t, [20e-9, 40e-9, 50e-9])
    a, t_fire = meas.amplitude_at_rise(t, y, det, VDD / 2)
    assert t_fire == pytest.approx(20e-9 + 25e-12, abs=1e-12)
    assert a == pytest.approx(0.1 + 2e6 * t_fire, rel=1e-3)        # 0.14 V, not 0.18 at the fall


def test_det_high_from_the_start_fails():
    t, y = ramped()
    det = logic(t, [30e-9], start=VDD)                  # high, then falling: no rise from low
    with pytest.raises(MeasureError):
        meas.amplitude_at_rise(t, y, det, VDD / 2)
    # a rise before the start time counts as being high at the start
    with pytest.raises(MeasureError):
        meas.amplitude_at_rise(t, y, logic(t, [0.5e-9]), VDD / 2, after=1e-9)


def test_det_never_rising_fails():
    t, y = ramped()
    det = 0.3 * VDD * t / t[-1]                          # creeps up, never through vdd/2
    with pytest.raises(NeverRose):
        meas.amplitude_at_rise(t, y, det, VDD / 2)


def test_garbled_waveforms_fail(tmp_path):
    t, y = ramped(t1=5e-9)
    with pytest.raises(MeasureError):
        meas.amplitude_at(t, np.where(t > 2e-9, np.nan, y), 1e-9)
    with pytest.raises(MeasureError):
        meas.amplitude_at(t[::-1], y, 2e-9)
    with pytest.raises(MeasureError):
        meas.peak_envelope(t[:200], 0.3 + 0 * t[:200])           # no oscillation
    bad = tmp_path / "detfire.dat"
    bad.write_text("0 0.1 0 0.2 0 0\n1e-12 0.1 1e-12 garbled 1e-12 0\n")
    with pytest.raises(MeasureError):
        meas.read_wrdata(bad, ["vtank", "vout", "det"])
    bad.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")      # a column short
    with pytest.raises(MeasureError):
        meas.read_wrdata(bad, ["vtank", "vout", "det"])


FIRED = "outcome = fired\nfire_vpk = 0.25\nloop_vpk = 0.4\nfire_over_loop = 0.625\ncpu_s = 130\n"
NEVER = "outcome = never\nloop_vpk = 0.4\nramp_max_vpk = 0.5\ncpu_s = 300\n"
IDLE = "outcome = idle\nloop_vpk = 0.4\ncpu_s = 50\n"


def test_record_round_trip():
    text = detfire.record_text("fired", fire_vpk=0.25, loop_vpk=0.4, fire_over_loop=0.625, cpu_s=130)
    assert detfire.parse_record(text) == {"outcome": "fired", "fire_vpk": 0.25, "loop_vpk": 0.4,
                                          "fire_over_loop": 0.625, "cpu_s": 130}
    assert detfire.parse_record(NEVER)["outcome"] == "never"


@pytest.mark.parametrize("text", [
    "",                                                           # empty
    FIRED.replace("outcome = fired", "outcome = maybe"),           # unknown outcome
    FIRED.replace("fire_vpk = 0.25\n", ""),                        # a figure missing
    FIRED + "fire_vpk = 0.25\n",                                   # a figure twice
    FIRED.replace("0.625", "1.25"),                                # ratio not fire / loop (a factor 2)
    FIRED.replace("0.25", "nan"),
    FIRED.replace("0.25", "-0.25"),
    FIRED.replace("fire_vpk = 0.25", "fire_vpk: 0.25"),
    NEVER.replace("ramp_max_vpk", "fire_vpk"),                     # a never record with a fired figure
    IDLE + "fire_vpk = 0.1\n",                                     # an idle record with a fired figure
])
def test_garbled_record_fails(text):
    with pytest.raises(RecordError):
        detfire.parse_record(text)


def _samples(tmp_path, texts, corner="tt"):
    for k, text in enumerate(texts, 1):
        d = tmp_path / f"{corner}_sample_{k}"
        d.mkdir()
        if text is not None:
            (d / detfire.RECORD).write_text(text)
    return tmp_path


def _mk(path):
    path.mkdir()
    return path


def fired(ratio, loop=0.4):
    return detfire.record_text("fired", fire_vpk=ratio * loop, loop_vpk=loop, fire_over_loop=ratio, cpu_s=100)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_in_either_order_and_never_listed(tmp_path, order):
    texts = [fired(0.62), fired(0.55), NEVER, fired(0.97), IDLE, fired(0.91)][::order]
    recs = detfire.read_samples(_samples(tmp_path, texts), "tt", 6)
    s = detfire.summary(recs)
    k = {r: i for i, r in enumerate([0.62, 0.55, None, 0.97, "idle", 0.91][::order], 1)}
    assert s["samples"] == 6 and s["fired"] == 4
    assert s["never"] == [k[None]]                                  # listed, not dropped
    assert s["idle"] == [k["idle"]]
    assert s["ratio_min"] == pytest.approx(0.55) and s["ratio_min_sample"] == k[0.55]
    assert s["ratio_max"] == pytest.approx(0.97) and s["ratio_max_sample"] == k[0.97]
    assert s["early"] == sorted([k[0.62], k[0.55]])
    assert s["late"] == [k[0.97]]
    assert s["cpu_s"] == pytest.approx(750)


def test_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RecordError):                                # sample 2 has no record
        detfire.read_samples(_samples(_mk(tmp_path / "a"), [fired(0.6), None, fired(0.6)]), "tt", 3)
    with pytest.raises(RecordError):                                # three where four are due
        detfire.read_samples(_samples(_mk(tmp_path / "b"), [fired(0.6)] * 3), "tt", 4)
    with pytest.raises(RecordError):                                # another corner's folders
        detfire.read_samples(_samples(_mk(tmp_path / "c"), [fired(0.6)] * 3, corner="slow"), "tt", 3)
    with pytest.raises(RecordError):
        detfire.read_samples(_samples(_mk(tmp_path / "d"), [fired(0.6), "outcome = fired\n"]), "tt", 2)
    with pytest.raises(RecordError):
        detfire.read_samples(tmp_path / "nowhere", "tt", 1)


def test_envelope_of_a_ramped_sine():
    t, y = ramped(offset=0.03)
    te, a = detfire.envelope(t, y)
    assert te.size > 600                                      # one a period over 60 ns
    assert np.allclose(a, 0.1 + 2e6 * te, rtol=2e-3)         # the differential peak, offset cancelled


NS = 1e-9
T_ENV = np.linspace(0, 60, 601) * NS
A_ENV = 0.01 * T_ENV / NS                                   # 10 mV per ns
EDGES = (5 + 10 * np.arange(11)) * NS                       # 5, 15, ... 105 ns


@pytest.mark.parametrize("x, ready_ns", [
    (0.25, 55),      # the nominal itself: its own ready
    (0.32, 55),      # later, same edge (det at 34 ns, edge 35)
    (0.34, 65),      # one edge later (det at 36 ns)
    (0.20, 45),      # one edge earlier (det at 22 ns, first counted edge 25)
    (0.10, 45),      # earlier still: no sample before the first counted edge counts
])
def test_ready_estimate_known_answers(x, ready_ns):
    # nominal: swing 0.25 V reached at 25 ns, det at 27 ns, sampled at 35 ns, ready at 55 ns
    got = detfire.ready_estimate(T_ENV, A_ENV, x, 0.25, 27 * NS, 55 * NS, EDGES, 25 * NS)
    assert got == pytest.approx(ready_ns * NS)


def test_ready_estimate_never_reached_or_broken():
    assert detfire.ready_estimate(T_ENV, A_ENV, 0.7, 0.25, 27 * NS, 55 * NS, EDGES, 25 * NS) is None
    assert detfire.ready_estimate(T_ENV, A_ENV, 0.55, 0.25, 27 * NS, 55 * NS, EDGES[:4], 25 * NS) is None
    with pytest.raises(RecordError):                        # the nominal swing is never reached
        detfire.ready_estimate(T_ENV, A_ENV, 0.2, 0.65, 27 * NS, 55 * NS, EDGES, 25 * NS)


def test_worst_phase_margin_known_answers():
    # nominal det at 27 ns, sampled at 35 ns, ready at 55.3 ns (two 10 ns periods and 0.3 ns after
    # its edge); the 90% point at 47 ns: caught at once, det at 27 ns gives ready at 47.3 ns
    args = (0.25, 27 * NS, 55.3 * NS, 35 * NS, 47 * NS)
    assert detfire.worst_phase_margin(T_ENV, A_ENV, 0.25, *args) == pytest.approx(0.3 * NS)
    # a sample firing 0.05 V lower, 5 ns earlier on this envelope: 4.7 ns short of the 90% point
    assert detfire.worst_phase_margin(T_ENV, A_ENV, 0.20, *args) == pytest.approx(-4.7 * NS)
    assert detfire.worst_phase_margin(T_ENV, A_ENV, 0.30, *args) == pytest.approx(5.3 * NS)
    assert detfire.worst_phase_margin(T_ENV, A_ENV, 0.7, *args) is None
    with pytest.raises(RecordError):                        # edge before det: garbled
        detfire.worst_phase_margin(T_ENV, A_ENV, 0.25, 0.25, 36 * NS, 55.3 * NS, 35 * NS, 47 * NS)
