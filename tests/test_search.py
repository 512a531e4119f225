import numpy as np
import pytest

from measure import MeasureError, read_wrdata, value_at
from search import Core, SearchError, bisect, decision_split


def test_known_trip_point():
    trip = 0.3712
    found = bisect(lambda v: v > trip, 0.327, 0.423, 10)
    assert found == pytest.approx(trip, abs=0.096 / 1024)


def test_trip_point_below_and_above_window():
    with pytest.raises(SearchError, match="below"):
        bisect(lambda v: v > 0.1, 0.327, 0.423, 10)
    with pytest.raises(SearchError, match="above"):
        bisect(lambda v: v > 0.5, 0.327, 0.423, 10)


def test_swapped_polarity_is_caught():
    # a comparator that reads low above its trip point never agrees with the window's sides
    with pytest.raises(SearchError):
        bisect(lambda v: v < 0.3712, 0.327, 0.423, 10)


def test_empty_window():
    with pytest.raises(SearchError):
        bisect(lambda v: v > 0, 0.1, 0.1, 10)


def edges(time, rises=(), falls=(), start=0.0, level=1.2):
    """A logic waveform with 10 ps edges at the given times."""
    value = np.full_like(time, start)
    for when in sorted([(t, level) for t in rises] + [(t, 0.0) for t in falls]):
        value = np.where(time >= when[0], when[1], value)
    return value


def step_waves(decide_high=True, far_high=False, therm_at=6.0e-9):
    time = np.arange(0, 6.9e-9, 5e-12)
    n = 1e-9
    waves = {"time": time,
             "clk": edges(time, rises=[2.2 * n], falls=[0.3 * n, 4.3 * n], start=1.2),
             "s1e": edges(time, rises=[2.6 * n], falls=[0.6 * n, 4.6 * n], start=1.2),
             "smpe": edges(time, rises=[2.62 * n], falls=[0.62 * n, 4.63 * n], start=1.2),
             "sc": edges(time, rises=[1.3 * n, 5.3 * n], falls=[2.3 * n]),
             "vrefp": np.full_like(time, 0.845), "vrefn": np.full_like(time, 0.355)}
    later = [5.75 * n]
    waves["outp"] = edges(time, rises=later if decide_high else [], falls=[])
    waves["outn"] = edges(time, rises=[] if decide_high else later, falls=[])
    start = 1.2 if far_high else 0.0
    flip = [therm_at] if decide_high != far_high else []
    waves["therm"] = edges(time, rises=flip if decide_high else [], falls=flip if not decide_high else [],
                           start=start)
    return waves


def test_decision_split_known_times():
    split = decision_split(step_waves(), 1.2, "rise")
    assert split["clk_ph1e"] == pytest.approx(0.3e-9, abs=6e-12)
    assert split["ph1e_cmp"] == pytest.approx(0.7e-9, abs=6e-12)
    assert split["comparator"] == pytest.approx(0.45e-9, abs=6e-12)
    assert split["latch"] == pytest.approx(0.25e-9, abs=6e-12)
    assert split["total"] == pytest.approx(1.7e-9, abs=6e-12)
    assert split["skew"] == pytest.approx(0.03e-9, abs=6e-12)


def test_decision_split_swapped_edge_fails():
    with pytest.raises(MeasureError):
        decision_split(step_waves(), 1.2, "fall")


def test_far_side_and_missing_decision(tmp_path):
    core = Core(tmp_path, 1.2)
    assert core.decision(step_waves(decide_high=True), -0.5) is True
    assert core.decision(step_waves(decide_high=False, far_high=True), 0.5) is False
    with pytest.raises(SearchError, match="far-side"):
        core.decision(step_waves(decide_high=True), 0.5)
    waves = step_waves(decide_high=True)
    waves["outp"] = np.zeros_like(waves["time"])
    with pytest.raises(SearchError, match="no decision"):
        core.decision(waves, -0.5)


RC_DECK = """rc
V1 a 0 PWL(0 0 1n 0 1.05n 1)
R1 a b 1k
C1 b 0 1p
.end
"""


def test_pipe_runs_steps_and_reads_back(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    core = Core(tmp_path, 1.2)
    core.open("rc")
    try:
        values = []
        for level in (1.0, 0.5):
            core.command(f"alter @v1[pwl] = [ 0 0 1n 0 1.05n {level} ]\ntran 10p 3n\n"
                         "wrdata out.dat v(b)\ndestroy all", "rc")
            waves = read_wrdata(tmp_path / "out.dat", ["b"])
            values.append(value_at(waves["time"], waves["b"], 2.9e-9))
    finally:
        core.close()
    # 1.85 ns of a 1 ns time constant: 0.843 of the step
    assert values[0] == pytest.approx(0.843, abs=0.01)
    assert values[1] == pytest.approx(0.5 * 0.843, abs=0.01)


def test_pipe_error_and_stop_fail(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    core = Core(tmp_path, 1.2)
    core.open("rc")
    try:
        with pytest.raises(SearchError, match="no such command"):
            core.command("frobnicate", "rc")
        with pytest.raises(SearchError, match="stopped"):
            core.command("quit", "rc")
    finally:
        core.close()
