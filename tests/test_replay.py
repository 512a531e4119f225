import os
import re

import numpy as np
import pytest

import codes
import replay
from conftest import ROOT, write_wrdata
from measure import MeasureError


def saved_run(folder, bench="wake", time=None):
    """A step-1 file of bench: an analog edge on lclk, a slow ramp on each THERM."""
    time = np.linspace(0, 20e-9, 2001) if time is None else time
    waves = {"time": time}
    for index, name in enumerate(codes.VECTORS[bench]):
        waves[name] = 0.6 + 0.5 * np.sin(2 * np.pi * time / 8e-9 + index)
    waves["lclk"] = 1.2 / (1 + np.exp(-(time - 10e-9) / 30e-12))
    write_wrdata(folder / f"{bench}.dat", time, [waves[name] for name in codes.VECTORS[bench]])
    return waves


def pwl_points(text, node):
    """The time and value pairs of one PWL source of a replay file."""
    body = re.search(rf"^V{node.upper()} {node} 0 PWL\((.*?)\)", text, re.M | re.S).group(1)
    numbers = np.array([float(x) for x in re.sub(r"^\+", " ", body, flags=re.M).split()])
    return numbers[0::2], numbers[1::2]


def test_known_waveform_round_trips(tmp_path):
    waves = saved_run(tmp_path)
    text = replay.replay_sources(waves)
    for node in replay.INPUTS:
        time, value = pwl_points(text, node)
        # the corners are saved points, and the line through them passes every saved point
        index = np.searchsorted(waves["time"], time)
        assert np.allclose(waves["time"][index], time, rtol=1e-9, atol=0)
        assert np.allclose(waves[node][index], value, rtol=0, atol=1e-6)
        replayed = np.interp(waves["time"], time, value)
        assert np.max(np.abs(replayed - waves[node])) <= replay.REPLAY_TOLERANCE + 1e-6
    # the edge keeps its place and its slope
    time, value = pwl_points(text, "lclk")
    assert 5 < time.size < 50
    assert np.interp(0.6, value, time) == pytest.approx(10e-9, abs=5e-12)
    assert np.interp(0.4, value, time) == pytest.approx(10e-9 - 30e-12 * np.log(2), abs=5e-12)
    tstop = float(re.search(r"^\.csparam tstop=(\S+)$", text, re.M).group(1))
    assert tstop == pytest.approx(20e-9, rel=1e-9)


def test_every_point_without_tolerance():
    time = np.linspace(0, 20e-9, 2001)
    # convex: no three points on a line
    waves = {"time": time, **{node: 0.6 * (1 + (time / 20e-9) ** 2) for node in replay.INPUTS}}
    time, value = pwl_points(replay.replay_sources(waves, tolerance=0), "therm3")
    assert np.allclose(time, waves["time"], rtol=1e-9, atol=0)
    assert np.allclose(value, waves["therm3"], rtol=0, atol=1e-6)
    # a level held flat needs its ends alone
    flat = {"time": waves["time"], **{node: np.full(2001, 1.2) for node in replay.INPUTS}}
    time, _ = pwl_points(replay.replay_sources(flat), "pd")
    assert time.size == 2


def test_repeated_time_point_is_dropped():
    time = np.linspace(0, 20e-9, 2001)
    time = np.insert(time, 1000, time[1000])
    waves = {"time": time, **{node: 0.6 * (1 + (time / 20e-9) ** 2) for node in replay.INPUTS}}
    time, _ = pwl_points(replay.replay_sources(waves, tolerance=0), "lclk")
    assert time.size == 2001 and np.all(np.diff(time) > 0)


@pytest.mark.parametrize("text, message", [
    (None, "no such waveform file"),
    ("0 0 0 1.2\n1e-12 0 1e-12 x\n", "unparsed"),
    ("0 0 0 1.2\n1e-12 0 1e-12 1.2\n", "columns"),
    ("", "empty"),
])
def test_missing_or_garbled_saved_run_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sine.dat").write_text(text)
    with pytest.raises(MeasureError, match=message):
        replay.write_replay("sine", tmp_path, 1.2)
    assert not (tmp_path / "logic1").exists()


def test_run_that_does_not_start_at_zero_fails():
    time = np.linspace(1e-9, 2e-9, 11)
    waves = {"time": time, **{node: np.zeros_like(time) for node in replay.INPUTS}}
    with pytest.raises(MeasureError, match="start"):
        replay.replay_sources(waves)


def test_deck_includes():
    text = replay.deck_text(ROOT / "benches/logic.sp", ["/run/header.spice"], local=[replay.REPLAY_FILE])
    lines = text.splitlines()
    assert lines[0].startswith("logic:") and lines[1] == ".include /run/header.spice"
    assert f".include {ROOT}/build/syn/dawlatch_logic_gates.spice" in lines
    assert ".include replay.spice" in lines


@pytest.mark.parametrize("bench, names", [
    ("sine", codes.VECTORS["sine"]), ("wake", codes.VECTORS["wake"]), ("logic", codes.LOGIC_VECTORS)])
def test_decks_write_the_vectors_read(bench, names):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    written = re.search(rf"^wrdata {bench}\.dat (.*)$", deck, re.M).group(1).split()
    branch = {"vdd#branch": "ivdd", "vrefps#branch": "ivrefp", "vrefns#branch": "ivrefn"}
    assert [branch.get(v, v[2:-1]) for v in written] == names


@pytest.mark.parametrize("bench", replay.BENCHES)
def test_core_runs_save_every_input_of_the_logic(bench):
    assert set(replay.INPUTS) <= set(codes.VECTORS[bench])


@pytest.mark.parametrize("said, status, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-08", 0, "Timestep too small"),
    ("Circuit: logic", 1, "exited with 1"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, said, status, message):
    # a stand-in for ngspice that prints one line and exits
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\necho '{said}'\nexit {status}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/pdk"))
    with pytest.raises(replay.ReplayError, match=message):
        replay.run_spice(tmp_path, "logic")


# the logic run in two pieces

PERIOD = replay.PERIOD


def clocked_run(clocks=80, release=None):
    """LCLK rising at 0.1 ns + 4 ns n, RST_N high from 1 ns, SLEEP low but for a pulse that
    ends at release."""
    time = np.arange(0, clocks * PERIOD + 1e-12, 10e-12)
    phase = np.mod(time - 0.1e-9, PERIOD)
    waves = {"time": time, "lclk": np.where(phase < PERIOD / 2, 1.2, 0.0),
             "rst_n": np.where(time < 1e-9, 0.0, 1.2), "pd": np.zeros_like(time)}
    if release is not None:
        waves["pd"] = np.where((time > 5e-9) & (time < release), 1.2, 0.0)
    for n in range(1, 8):
        waves[f"therm{n}"] = 0.6 + 0.5 * np.sin(2 * np.pi * time / 37e-9 + n)
    return waves


def test_split_lies_before_an_edge_near_the_middle():
    waves = clocked_run()
    join, start = replay.split_points(waves, 1.2)
    end = waves["time"][-1]
    assert start == pytest.approx(join - replay.WARM_CLOCKS * PERIOD, abs=1e-15)
    # the next rising edge follows the join by JOIN_LEAD
    assert np.mod(join + replay.JOIN_LEAD - 0.1e-9, PERIOD) == pytest.approx(0, abs=20e-12)
    # the two pieces about as long
    assert abs(join - (end - start)) <= PERIOD + 2 * replay.JOIN_LEAD


def test_split_needs_quiet_sleep_and_reset():
    waves = clocked_run(release=200e-9)
    with pytest.raises(replay.ReplayError, match="SLEEP or RST_N"):
        replay.split_points(waves, 1.2)
    replay.split_points(clocked_run(release=60e-9), 1.2)


def test_window_shifts_and_interpolates():
    waves = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "x": np.array([0.0, 1.0, 4.0, 9.0])}
    part = replay.window(waves, 0.5e-9, 2.5e-9)
    assert np.allclose(part["time"], [0.0, 0.5e-9, 1.5e-9, 2e-9], atol=1e-18)
    assert np.allclose(part["x"], [0.5, 1.0, 4.0, 6.5])


def test_second_piece_gets_its_own_reset():
    waves = clocked_run(clocks=10)
    part = replay.with_reset(replay.window(waves, 8e-9, 40e-9), 1.2)
    t = part["time"]
    assert np.all(part["rst_n"][t <= replay.RESET_END] == 0)
    assert np.all(part["rst_n"][t >= replay.RESET_END + 50e-12] == pytest.approx(1.2))
    # the other inputs keep their values, shifted by the window's start
    assert np.interp(20e-9, t, part["therm3"]) == pytest.approx(np.interp(28e-9, waves["time"], waves["therm3"]), abs=1e-3)


def write_logic(folder, time, level):
    write_wrdata(folder / codes.LOGIC_FILE, time, [np.full_like(time, level)] * len(codes.LOGIC_VECTORS))


def test_merge_takes_each_piece_on_its_side_of_the_join(tmp_path):
    for piece in ("logic1", "logic2"):
        (tmp_path / piece).mkdir()
    # both high (above vdd / 2 = 0.6 V) but unequal, so each side's values show
    write_logic(tmp_path / "logic1", np.linspace(0, 60e-9, 61), 1.0)
    write_logic(tmp_path / "logic2", np.linspace(0, 50e-9, 51), 1.1)
    replay.merge(tmp_path, 50e-9, 30e-9, 1.2)
    merged = read_merged(tmp_path)
    t = merged["time"]
    assert np.all(np.diff(t) > 0) and t[-1] == pytest.approx(80e-9)
    assert np.all(merged["valid"][t < 50e-9] == 1.0) and np.all(merged["valid"][t >= 50e-9] == 1.1)
    # a second piece that ends before the join fails
    write_logic(tmp_path / "logic2", np.linspace(0, 10e-9, 11), 1.1)
    with pytest.raises(replay.ReplayError, match="join"):
        replay.merge(tmp_path, 50e-9, 30e-9, 1.2)


def test_merge_fails_where_the_pieces_disagree(tmp_path):
    for piece in ("logic1", "logic2"):
        (tmp_path / piece).mkdir()
    write_logic(tmp_path / "logic1", np.linspace(0, 60e-9, 61), 1.2)
    # the second piece's outputs still low in the clock before the join
    time = np.linspace(0, 50e-9, 51)
    write_wrdata(tmp_path / "logic2" / codes.LOGIC_FILE, time,
                 [np.where(time < 19.5e-9, 0.0, 1.2)] * len(codes.LOGIC_VECTORS))
    with pytest.raises(replay.ReplayError, match="disagree"):
        replay.merge(tmp_path, 50e-9, 30e-9, 1.2)


def read_merged(folder):
    from measure import read_wrdata
    return read_wrdata(folder / codes.LOGIC_FILE, codes.LOGIC_VECTORS)
