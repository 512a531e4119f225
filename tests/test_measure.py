import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError, crossing, crossings, mean_between, read_wrdata, value_at


def ramp_step():
    time = np.linspace(0, 10e-9, 1001)
    rise = np.clip((time - 2e-9) / 1e-9, 0, 1) * 1.2
    fall = 1.2 - np.clip((time - 6e-9) / 0.5e-9, 0, 1) * 1.2
    return time, rise, fall


def test_known_crossings():
    time, rise, fall = ramp_step()
    assert crossing(time, rise, 0.6, "rise") == pytest.approx(2.5e-9, abs=1e-13)
    assert crossing(time, fall, 0.6, "fall") == pytest.approx(6.25e-9, abs=1e-13)


def test_swapped_edge_is_not_found():
    time, rise, fall = ramp_step()
    with pytest.raises(MeasureError):
        crossing(time, rise, 0.6, "fall")
    with pytest.raises(MeasureError):
        crossing(time, fall, 0.6, "rise")


def test_crossing_after():
    time = np.linspace(0, 4, 4001)
    clock = np.where(np.sin(2 * np.pi * time) > 0, 1.0, 0.0)
    assert crossings(time, clock, 0.5, "rise").size == 4
    assert crossing(time, clock, 0.5, "rise", after=1.5) == pytest.approx(2.0, abs=2e-3)


def test_mean_of_known_signal():
    time = np.linspace(0, 1, 1001)
    assert mean_between(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert mean_between(time, 2 * time, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        mean_between(time, time, 0.5, 2)


def test_value_at_outside():
    time, rise, _ = ramp_step()
    assert value_at(time, rise, 2.5e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        value_at(time, rise, 20e-9)


def test_read_back(wrdata):
    time, rise, fall = ramp_step()
    waves = read_wrdata(wrdata(time, [rise, fall]), ["a", "b"])
    assert np.allclose(waves["b"], fall)
    assert np.allclose(waves["a"], rise)


def test_wrong_vector_count(wrdata):
    time, rise, fall = ramp_step()
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(wrdata(time, [rise, fall]), ["a"])


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat", "missing.dat"])
def test_bad_files_fail(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, ["a", "b"])
