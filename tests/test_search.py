import pytest

from search import SearchError, bisect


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
