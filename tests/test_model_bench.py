import math

import numpy as np
import pytest

import model
import model_corners
from measure import MeasureError
from model import (BIN, SLICES, WINDOW, ModelError, decision_time, falling, fit_delay, pins_at, rising_before,
                   search_core, slice_deck, stored_at, at_strobe)

VDD = 1.2
TIME = np.arange(0, 30e-9, 1e-12)


def logic(rises=(), falls=(), start=0.0, ramp=20e-12):
    """A logic waveform whose edges cross VDD/2 at the given times."""
    value = np.full_like(TIME, start)
    for when, step in [(t, VDD) for t in rises] + [(t, -VDD) for t in falls]:
        value = value + step * np.clip((TIME - when) / ramp + 0.5, 0, 1)
    return value


# fit_delay

@pytest.mark.parametrize("drives", [(0.024, 0.002), (0.002, 0.024)])
def test_fit_delay_recovers_t0_and_tau(drives):
    t0, tau = fit_delay(list(drives), [80e-12 + 35e-12 * math.log(VDD / d) for d in drives], VDD)
    assert t0 == pytest.approx(80e-12, rel=1e-9)
    assert tau == pytest.approx(35e-12, rel=1e-9)


@pytest.mark.parametrize("drives, times", [
    ((0.002, 0.002), (300e-12, 200e-12)),
    ((0.0, 0.024), (300e-12, 200e-12)),
    ((0.002, -0.024), (300e-12, 200e-12)),
    ((0.002, 0.024), (200e-12, 300e-12)),       # shorter at the smaller overdrive
    ((0.024, 0.002), (300e-12, 200e-12)),
    ((0.002, 0.024), (250e-12, 250e-12)),
    ((0.002, 0.024), (math.nan, 200e-12)),
    ((math.nan, 0.024), (300e-12, 200e-12)),
])
def test_fit_delay_bad_points_fail(drives, times):
    with pytest.raises(ModelError):
        fit_delay(list(drives), list(times), VDD)


# decision_time: CLK falls at falling(n) each clock

def clock():
    return logic(rises=[rising_before(n) for n in range(1, 7)], falls=[falling(n) for n in range(7)], start=VDD)


def test_decision_time_of_each_edge():
    # THERM falls 0.391 ns and rises 1.437 ns after the clock of sample 2
    c = falling(2)
    waves = {"time": TIME, "clk": clock(), "therm": logic(rises=[c + 1.437e-9], falls=[c + 0.391e-9], start=VDD)}
    assert decision_time(waves, VDD, 2, "fall") == pytest.approx(0.391e-9, abs=1e-13)
    assert decision_time(waves, VDD, 2, "rise") == pytest.approx(1.437e-9, abs=1e-13)
    waves["therm"] = logic(rises=[falling(1) + 0.3e-9, c + 0.437e-9], falls=[rising_before(2) + 0.1e-9])
    assert decision_time(waves, VDD, 2) == pytest.approx(0.437e-9, abs=1e-13)


def test_decision_time_wrong_or_late_edge_fails():
    c = falling(2)
    waves = {"time": TIME, "clk": clock(), "therm": logic(rises=[c + 0.437e-9])}
    with pytest.raises(MeasureError):
        decision_time(waves, VDD, 2, "fall")
    waves["therm"] = logic(rises=[c + 2.2e-9])
    with pytest.raises(MeasureError, match="half a clock"):
        decision_time(waves, VDD, 2, "rise")
    waves["clk"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        decision_time(waves, VDD, 2, "rise")


# stored_at: RSTB falls 0.2 ns and rises 0.5 ns after each rising CLK; tap m = 0.1 m (1 + t / 1 ns)

def ladder_waves(rstb=None, prefix=""):
    waves = {"time": TIME, "vrefp": 1.0 + 2e6 * TIME, "vrefn": 0.2 - 1e6 * TIME,
             "rstb": rstb if rstb is not None else logic(rises=[rising_before(n) + 0.5e-9 for n in range(1, 7)],
                                                         falls=[rising_before(n) + 0.2e-9 for n in range(1, 7)],
                                                         start=VDD)}
    waves.update({f"{prefix}t{m}": 0.1 * m * (1 + 1e9 * TIME) for m in range(1, 8)})
    return waves


@pytest.mark.parametrize("k", [1, 2, 3])
def test_stored_at_known_taps_and_span(k):
    waves = ladder_waves()
    release = rising_before(3) + 0.5e-9
    tap, span = stored_at(waves, VDD, 3, k)
    assert tap == pytest.approx(0.2 * k * (1 + release * 1e9), abs=1e-9)
    assert span == pytest.approx(0.8 + 3e6 * release, abs=1e-9)
    other, other_span = stored_at(waves, VDD, 3, -k)
    assert other == pytest.approx(-tap, abs=1e-9) and other_span == pytest.approx(span, abs=1e-12)
    # as named inside the core
    waves = ladder_waves(prefix="xdut.")
    waves["xdut.xs2.rstb"] = waves.pop("rstb")
    assert stored_at(waves, VDD, 3, k, rstb="xdut.xs2.rstb", prefix="xdut.") == (tap, span)


def test_stored_at_without_release_fails():
    late = logic(rises=[falling(3) + 0.3e-9], falls=[rising_before(3) + 0.2e-9], start=VDD)
    with pytest.raises(MeasureError, match="released"):
        stored_at(ladder_waves(rstb=late), VDD, 3, 2)
    with pytest.raises(MeasureError):
        stored_at(ladder_waves(rstb=np.full_like(TIME, VDD)), VDD, 3, 2)
    waves = ladder_waves()
    del waves["t6"]
    with pytest.raises(KeyError):
        stored_at(waves, VDD, 3, 2)


# at_strobe and pins_at

def input_waves(clocks):
    """SMPE falls 0.3 ns and CMP rises 0.4 ns after the falling CLK of each of those clocks."""
    return {"time": TIME, "vinp": 0.6 + 5e6 * TIME, "vinn": 0.6 - 3e6 * TIME,
            "xs.xp": 0.5 + 3e6 * TIME, "xs.xn": 0.7 - 1e6 * TIME,
            "xs.sc": logic(rises=[falling(n) + 0.4e-9 for n in clocks], falls=[falling(n) + 2.0e-9 for n in clocks]),
            "smpe": logic(rises=[falling(n) + 2.4e-9 for n in clocks], falls=[falling(n) + 0.3e-9 for n in clocks],
                          start=VDD)}


def test_at_strobe_reads_as_cmp_rises():
    waves = input_waves(range(6))
    got = at_strobe(waves, VDD, 3, "xs.")
    strobe = falling(3) + 0.4e-9 - 0.4 * 20e-12     # the edge's 10 % point
    assert got["d"] == pytest.approx(-0.2 + 4e6 * strobe, abs=1e-6)
    assert got["pins"] == pytest.approx(8e6 * (falling(3) + 0.3e-9), abs=1e-9)
    with pytest.raises(KeyError):
        at_strobe(waves, VDD, 3)


def test_at_strobe_without_cmp_fails():
    waves = input_waves(range(3))
    with pytest.raises(MeasureError):
        at_strobe(waves, VDD, 4, "xs.")


def test_pins_at_the_smpe_edge():
    waves = input_waves(range(6))
    assert pins_at(waves, VDD, 3) == pytest.approx(8e6 * (falling(3) + 0.3e-9), abs=1e-9)


def test_pins_at_without_its_smpe_edge_fails():
    with pytest.raises(MeasureError, match="SMPE"):
        pins_at(input_waves([0, 1, 2, 4, 5]), VDD, 3)
    waves = input_waves([0, 1, 2])
    waves["smpe"] = waves["smpe"] + logic(rises=[falling(3) + 2.4e-9], falls=[falling(3) + 1.5e-9])
    with pytest.raises(MeasureError, match="SMPE"):
        pins_at(waves, VDD, 3)
    with pytest.raises(MeasureError):
        pins_at(input_waves([]), VDD, 3)


# the core's search schedule, on a comparator that trips at each centre plus an offset

OFFSETS = {-3: 0.37e-3, -2: -1.13e-3, -1: 2.91e-3, 0: 0.05e-3, 1: 6.0e-3, 2: -3.41e-3, 3: 1.77e-3}


class FakeStepper:
    def __init__(self, trips, log):
        self.trips, self.log = trips, log

    def __call__(self, folder, name, body, header, netlist, first, second, saved):
        self.levels = {0: first, 1: second}
        return self

    def level(self, n, value):
        # a schedule that stops making progress fails here instead of hanging
        assert n not in self.levels and n < 300
        self.levels[n] = value
        self.log.append(("level", n))

    def pause(self, n):
        self.log.append(("pause", n, self.levels[n]))

    def decision(self, n, vdd, therm, outp, outn):
        k = int(therm[len("therm"):]) - 4
        assert outp == f"xdut.xs{k + 4}.outp" and outn == f"xdut.xs{k + 4}.outn"
        self.log.append(("test", n, self.levels[n], k))
        return self.levels[n] > self.trips[k]

    def waves(self):
        return {}

    def close(self):
        pass


@pytest.mark.parametrize("sign", [1, -1])
def test_core_search_schedule(monkeypatch, sign):
    centres = {k: k * 0.125 + 0.7e-3 * k * k for k in SLICES}
    real = {k: centres[k] + sign * OFFSETS[k] for k in SLICES}
    log = []
    monkeypatch.setattr(model, "Stepper", FakeStepper(real, log))
    trips, beyond, tests, _, samples = search_core("core", VDD, "h", "n", centres)
    assert beyond == {1: sign}
    assert sorted(trips) == [k for k in SLICES if k != 1]
    for k in trips:
        assert abs(trips[k] - real[k]) <= BIN / 2 + 1e-12
    samples_log = {entry[1]: entry for entry in log if entry[0] in ("test", "pause")}
    assert sorted(samples_log) == list(range(samples))
    set_at = {entry[1]: index for index, entry in enumerate(log) if entry[0] == "level"}
    read_at = {}                    # where in the log each slice's last test was read
    latest = dict(centres)
    standing = [None] * samples     # the slice whose level each sample stands at
    for n in range(samples):
        kind, _, level, *k = samples_log[n]
        if kind == "test":
            k = k[0]
            before = SLICES[SLICES.index(k) - 1]
            assert n >= 2 and standing[n - 1] == before
            assert samples_log[n - 1][2] == latest[before]
            # its last test was read before this one's level was set
            assert samples_log[n - 1][0] != "test" or samples_log[n - 1][3] != k
            assert read_at.get(k, -1) < set_at[n]
            assert (level, falling(n)) in tests[k]
            read_at[k] = log.index(samples_log[n])
            latest[k] = level
            standing[n] = k
        else:
            matches = [j for j in SLICES if latest[j] == level]
            assert len(matches) == 1
            standing[n] = matches[0]
    assert all(len(tests[k]) >= 4 for k in SLICES)
    assert all(abs(level - centres[k]) <= WINDOW + 1e-12 for k in SLICES for level, _ in tests[k])


# slice_deck

def test_slice_deck_moves_the_slice_and_its_wire_loads():
    deck = slice_deck(-2)
    assert f".include {model.ROOT}/benches/fixture.spice" in deck
    lines = deck.splitlines()
    assert any(text.startswith("XS vdd 0 vinp vinn t2 t6 ") for text in lines)
    assert any(text.startswith("XWT1 t6 ") for text in lines)
    assert any(text.startswith("XWT7 t2 ") for text in lines)
    assert not any(text.startswith(("XS vdd 0 vinp vinn t7", "XWT1 t1 ", "XWT7 t7 ")) for text in lines)
    assert any(text.startswith("XS vdd 0 vinp vinn t6 t2 ") for text in slice_deck(2).splitlines())


@pytest.mark.parametrize("cut", ["XS vdd 0 vinp vinn t7 t1 ", "XWT1 t1 ", "XWT7 t7 "])
def test_slice_deck_without_the_k3_line_fails(monkeypatch, tmp_path, cut):
    text = (model.ROOT / "benches/slice.spice").read_text()
    (tmp_path / "benches").mkdir()
    kept = [line for line in text.splitlines() if not line.startswith(cut)]
    assert len(kept) == len(text.splitlines()) - 1
    (tmp_path / "benches/slice.spice").write_text("\n".join(kept) + "\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(ModelError, match="k = \\+3"):
        slice_deck(-2)


# model_corners

def test_model_corners_without_parameters_exits(tmp_path):
    with pytest.raises(SystemExit) as exit:
        model_corners.main([str(tmp_path)])
    assert "params.txt" in str(exit.value.code) and "tt" in str(exit.value.code)
