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
    assert replay.write_replay("wake", tmp_path) == 2001
    text = (tmp_path / replay.REPLAY_FILE).read_text()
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
        replay.write_replay("sine", tmp_path)
    assert not (tmp_path / replay.REPLAY_FILE).exists()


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
