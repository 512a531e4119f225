import numpy as np
import pytest

from measure import MeasureError
from search import (METASTABLE_RETRIES, METASTABLE_STEP, WIDENINGS, Bench, SearchError, TripSearch, Undecided,
                    decision_split, pin_offset)
from spice import Session, SpiceError


def run_search(search, decide):
    tests = 0
    level = search.point()
    while level is not None:
        search.feed(decide(level))
        tests += 1
        level = search.point()
    return search.trip, tests


def test_known_trip_point_within_a_bin():
    trip = 0.3712
    found, tests = run_search(TripSearch(0.375, 0.032, 0.002), lambda v: v > trip)
    assert abs(found - trip) <= 0.001
    assert tests <= 7


def test_trip_point_outside_the_window_is_found_by_widening():
    for trip in (0.375 - 0.050, 0.375 + 0.080):
        found, _ = run_search(TripSearch(0.375, 0.032, 0.002), lambda v: v > trip)
        assert abs(found - trip) <= 0.001


def test_trip_point_beyond_the_widened_window_fails():
    far = 0.375 - 0.064 * (WIDENINGS + 1) - 0.01
    with pytest.raises(SearchError, match="below"):
        run_search(TripSearch(0.375, 0.032, 0.002), lambda v: v > far)
    with pytest.raises(SearchError, match="above"):
        run_search(TripSearch(0.375, 0.032, 0.002), lambda v: v > 0.375 + 0.064 * (WIDENINGS + 1) + 0.01)


def test_swapped_polarity_fails():
    # a decision that reads high below its trip point never brackets it
    with pytest.raises(SearchError):
        run_search(TripSearch(0.375, 0.032, 0.002), lambda v: v < 0.3712)


def test_empty_window_and_stray_decision():
    with pytest.raises(SearchError):
        TripSearch(0.375, 0.0, 0.002)
    with pytest.raises(SearchError):
        TripSearch(0.375, 0.032, 0.002).feed(True)


class FakeBench(Bench):
    """A bench without ngspice: a latch that is metastable within 20 uV of its trip point."""

    def __init__(self, trip, window=20e-6):
        self.trip_point, self.window = trip, window
        self.retried = 0
        self.balanced = 0
        self.samples = 0
        self.level = None
        self.levels = []

    def set_next(self, level, far=None):
        self.level = level
        self.levels.append(level)

    def sample(self):
        self.samples += 1
        if abs(self.level - self.trip_point) < self.window:
            raise Undecided("the comparator has not decided")
        return self.level > self.trip_point, 0.0


class Commands:
    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent.append(text)


def test_warm_up_pair_at_the_far_level():
    bench = FakeBench(0.371)
    bench.far, bench.session, bench.level = -0.5, Commands(), -0.5
    bench.warm_up()
    assert bench.session.sent == ["alter VTST dc = -0.5"] and bench.samples == 1
    # a circuit that decides the far side the wrong way fails
    bench = FakeBench(-0.6)
    bench.far, bench.session, bench.level = -0.5, Commands(), -0.5
    with pytest.raises(SearchError, match="warm-up"):
        bench.warm_up()


def test_metastable_test_is_repeated_higher():
    bench = FakeBench(0.371)
    bench.set_next(0.371)
    assert bench.settled_sample(0.371) is True
    assert bench.retried == 1
    assert bench.levels[-1] == pytest.approx(0.371 + METASTABLE_STEP)


def test_latch_that_never_decides_fails():
    bench = FakeBench(0.371, window=1.0)
    bench.set_next(0.371)
    with pytest.raises(Undecided):
        bench.settled_sample(0.371)
    assert bench.samples == METASTABLE_RETRIES + 1


def test_level_balanced_on_every_retry_is_the_trip_point():
    # metastable over 0.5 mV, wider than the retried span: the search stops at that level
    bench = FakeBench(0.371, window=0.0005)
    bench.far = -0.5
    trip = bench.trip(0.375, (0.016, 0.001), -0.5)
    assert bench.balanced == 1
    assert abs(trip - 0.371) <= 0.0005


def test_latch_balanced_before_any_decision_fails():
    bench = FakeBench(0.375, window=0.002)
    bench.far = -0.5
    with pytest.raises(Undecided):
        bench.trip(0.375, (0.016, 0.001), -0.5)


def test_search_through_a_metastable_level():
    # the trip point sits on a level that the window halving visits
    search = TripSearch(0.375, 0.016, 0.001)
    bench = FakeBench(0.367)
    level = search.point()
    while level is not None:
        bench.set_next(level)
        search.feed(bench.settled_sample(level))
        level = search.point()
    assert bench.retried >= 1
    assert abs(search.trip - 0.367) <= 0.0005 + 1e-9


def edges(time, rises=(), falls=(), start=0.0, level=1.2):
    """A logic waveform with sharp edges at the given times."""
    value = np.full_like(time, start)
    for when in sorted([(t, level) for t in rises] + [(t, 0.0) for t in falls]):
        value = np.where(time >= when[0], when[1], value)
    return value


def timed_waves(therm_edge=6.0e-9):
    """A test sample whose clock falls at 4.2 ns: the input gate 0.3 ns later, SC 0.1 ns after
    that, the comparator 0.45 ns after SC, THERM 0.25 ns after the comparator."""
    time = np.arange(0, 7e-9, 2e-12)
    n = 1e-9
    vinp = np.full_like(time, 0.6)
    return {"time": time, "vinp": vinp,
            "clk": edges(time, rises=[2.2 * n], falls=[0.2 * n, 4.2 * n], start=1.2),
            "ginp": vinp + edges(time, rises=[2.6 * n], falls=[0.5 * n, 4.5 * n], start=1.0, level=1.0),
            "smpe": edges(time, rises=[2.62 * n], falls=[0.53 * n, 4.53 * n], start=1.2),
            "sc": edges(time, rises=[0.6 * n, 4.6 * n], falls=[2.3 * n]),
            "outp": edges(time, rises=[5.05 * n], falls=[6.3 * n]),
            "outn": edges(time, rises=[], falls=[]),
            "therm": edges(time, rises=[5.3 * n])}


def test_decision_split_known_times():
    split = decision_split(timed_waves(), 1.2, "rise", 4.2e-9)
    assert split["clk_sample"] == pytest.approx(0.3e-9, abs=4e-12)
    assert split["sample_cmp"] == pytest.approx(0.1e-9, abs=4e-12)
    assert split["comparator"] == pytest.approx(0.45e-9, abs=4e-12)
    assert split["latch"] == pytest.approx(0.25e-9, abs=4e-12)
    assert split["total"] == pytest.approx(1.1e-9, abs=4e-12)
    assert split["skew"] == pytest.approx(0.03e-9, abs=4e-12)


def test_decision_split_swapped_edge_fails():
    with pytest.raises(MeasureError):
        decision_split(timed_waves(), 1.2, "fall", 4.2e-9)


def pin_waves(offsets):
    """Tests whose clocks fall at 4.2, 8.2 and 12.2 ns, SMPE 0.3 ns later; the pins sit at the
    set level plus the given offset from 0.2 ns before each SMPE edge."""
    time = np.arange(0, 14e-9, 2e-12)
    n = 1e-9
    falls = [4.5 * n, 8.5 * n, 12.5 * n]
    rises = [2.6 * n, 6.6 * n, 10.6 * n]
    levels = [0.370, 0.372, 0.380]
    dif = np.zeros_like(time)
    for fall, level, offset in zip(falls, levels, offsets):
        dif = np.where(time >= fall - 0.2 * n, level + offset, dif)
    tests = [(level, fall - 0.3 * n) for level, fall in zip(levels, falls)]
    waves = {"time": time, "vinp": 0.6 + dif / 2, "vinn": 0.6 - dif / 2,
             "smpe": edges(time, rises=rises, falls=[0.5 * n] + falls, start=1.2)}
    return waves, tests


def test_pin_offset_of_the_two_nearest_tests():
    waves, tests = pin_waves([-0.004, -0.006, +0.050])
    assert pin_offset(waves, 1.2, tests, 0.371) == pytest.approx(-0.005, abs=1e-6)
    # the far test's own offset would move the mean by 15 mV
    assert pin_offset(waves, 1.2, tests, 0.379) == pytest.approx(0.022, abs=1e-6)


def test_pin_offset_sign():
    waves, tests = pin_waves([+0.003, +0.003, +0.003])
    assert pin_offset(waves, 1.2, tests, 0.371) == pytest.approx(0.003, abs=1e-6)


def test_pin_offset_without_its_edge_or_input_fails():
    waves, tests = pin_waves([0.0, 0.0, 0.0])
    flat = dict(waves, smpe=np.full_like(waves["time"], 1.2))
    with pytest.raises(MeasureError):
        pin_offset(flat, 1.2, tests, 0.371)
    # a rising SMPE alone is not the sampling edge
    rising = dict(waves, smpe=edges(waves["time"], rises=[4.5e-9], start=0.0))
    with pytest.raises(MeasureError):
        pin_offset(rising, 1.2, tests, 0.371)
    with pytest.raises(MeasureError):
        pin_offset(waves, 1.2, tests[:1], 0.371)
    with pytest.raises(MeasureError):
        pin_offset({name: wave for name, wave in waves.items() if name != "vinn"}, 1.2, tests, 0.371)


RC_DECK = """rc
V1 a 0 DC 0
R1 a b 1k
C1 b 0 1p
.save v(b)
.end
"""


def test_session_pauses_and_reads_back(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = Session(tmp_path, "rc")
    try:
        session.pause_at(0.1e-9, "10p 10n")
        start = session.values(["v(b)"])
        session.command("alter V1 dc = 1")
        session.pause_at(1.1e-9, "10p 10n")
        first = session.values(["v(b)", "time"])
        session.command("alter V1 dc = 0.5")
        session.pause_at(3.1e-9, "10p 10n")
        second = session.values(["v(b)"])
    finally:
        session.close()
    # 1 ns of a 1 ns time constant: 0.632 of the step; then 2 ns towards 0.5 V
    assert start["v(b)"] == pytest.approx(0.0, abs=1e-6)
    assert first["time"] == pytest.approx(1.1e-9, abs=20e-12)
    assert first["v(b)"] == pytest.approx(0.632, abs=0.01)
    assert second["v(b)"] == pytest.approx(0.5 + (0.632 - 0.5) * np.exp(-2), abs=0.01)


def test_session_error_and_stop_fail(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = Session(tmp_path, "rc")
    try:
        with pytest.raises(SpiceError, match="no such command"):
            session.command("frobnicate")
        with pytest.raises(SpiceError, match="ended"):
            session.pause_at(20e-9, "10p 10n")
        with pytest.raises(SpiceError, match="stopped"):
            session.command("quit")
    finally:
        session.close()
