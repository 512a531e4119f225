import pathlib
import re

import numpy as np
import pytest

import codes
from conftest import write_wrdata
from codes import MeasureError, Samples, allowed_codes, bad_codes, first_good_sample

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 4e-9
VDD = 1.2
SPAN = 0.5


def quantise(vin):
    return int(np.sum(vin > np.arange(-3, 4) * SPAN / 4))


def synth(values, shown=None, valid=None, delay=2, release=None):
    """Bench-like waveforms: sample n is taken at n T + 2.25 ns and shown from the second
    rising edge after it, delay clocks later."""
    count = len(values)
    shown = [quantise(v) for v in values] if shown is None else shown
    valid = [1] * count if valid is None else valid
    time = np.arange(0, (count + delay + 2) * PERIOD, 10e-12)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    smpe = np.where((phase < PERIOD / 2 + 0.25e-9) & (time < count * PERIOD), VDD, 0.0)
    index = np.clip(np.floor((time - 0.25e-9) / PERIOD).astype(int), 0, count - 1)
    vin = np.asarray(values)[index]
    vinp, vinn = 0.6 + vin / 2, 0.6 - vin / 2
    code = np.zeros_like(time)
    flag = np.zeros_like(time)
    for n in range(count):
        window = (time >= (n + delay) * PERIOD) & (time < (n + delay + 1) * PERIOD)
        code[window] = shown[n]
        flag[window] = valid[n]
    bits = [np.where((code.astype(int) >> b) & 1, VDD, 0.0) for b in range(3)]
    pd = np.zeros_like(time)
    if release is not None:
        pd = np.where(time < release, VDD, 0.0)
    waves = {"time": time, "clk": clk, "smpe": smpe, "pd": pd, "vinp": vinp, "vinn": vinn,
             "vrefp": np.full_like(time, 0.85), "vrefn": np.full_like(time, 0.35),
             "code0": bits[0], "code1": bits[1], "code2": bits[2], "valid": flag * VDD}
    return waves


def ramp(count):
    return list(np.linspace(-0.5, 0.5, count))


def test_quantiser_edges():
    assert allowed_codes(0.0, SPAN) == (3, 4)
    assert allowed_codes(0.06, SPAN) == (4, 4)
    assert allowed_codes(-0.5, SPAN) == (0, 0)
    assert allowed_codes(0.5, SPAN) == (7, 7)
    assert allowed_codes(0.400, SPAN) == (6, 7)


def test_right_codes_read_back():
    values = [-0.45, -0.3, -0.2, -0.06, 0.06, 0.2, 0.3, 0.45]
    samples = Samples(synth(values), VDD)
    assert [r["code"] for r in samples.records] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert all(r["right"] for r in samples.records)
    assert samples.records[0]["vin"] == pytest.approx(-0.45)


def test_one_wrong_code():
    values = [-0.45, -0.3, -0.2, -0.06, 0.06, 0.2, 0.3, 0.45]
    shown = [0, 1, 2, 3, 5, 5, 6, 7]
    rights = [r["right"] for r in Samples(synth(values, shown), VDD).records]
    assert rights.count(False) == 1 and not rights[4]


def test_late_code_is_wrong():
    values = [-0.45, -0.3, -0.2, -0.06, 0.06, 0.2, 0.3, 0.45]
    records = Samples(synth(values, delay=3), VDD).records
    assert sum(not r["right"] for r in records) >= 6


def test_swapped_inputs_are_wrong():
    values = [-0.45, -0.3, -0.2, -0.06, 0.06, 0.2, 0.3, 0.45]
    waves = synth(values)
    waves["vinp"], waves["vinn"] = waves["vinn"], waves["vinp"]
    assert sum(not r["right"] for r in Samples(waves, VDD).records) >= 6


def test_first_good_sample_and_bad_codes():
    values = ramp(90)
    shown = [quantise(v) for v in values]
    for n in range(5):
        shown[n] = 7 - shown[n]
    valid = [0] * 12 + [1] * 78
    records = Samples(synth(values, shown, valid), VDD).records
    assert first_good_sample(records) == 6
    assert bad_codes(records) == 0
    valid = [0] * 3 + [1] * 87
    assert bad_codes(Samples(synth(values, shown, valid), VDD).records) == 2
    valid = [0] * 17 + [1] * 73
    assert bad_codes(Samples(synth(values, shown, valid), VDD).records) == 2


def test_no_run_of_good_codes():
    values = ramp(90)
    shown = [quantise(v) for v in values]
    shown[40] = 0
    assert first_good_sample(Samples(synth(values, shown), VDD).records) == 999


def test_too_few_samples():
    records = Samples(synth(ramp(40)), VDD).records
    with pytest.raises(MeasureError):
        bad_codes(records)


def test_power_of_known_currents():
    time = np.linspace(0, 40e-9, 4001)
    waves = {"time": time, "clk": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0),
             "vdd": np.full_like(time, 1.2), "vrefp": np.full_like(time, 0.85),
             "vrefn": np.full_like(time, 0.35), "ivdd": np.full_like(time, -1e-3),
             "ivrefp": np.full_like(time, -0.5e-3), "ivrefn": np.full_like(time, 0.5e-3)}
    start, stop = codes.whole_cycles(waves, VDD, 4, 1e-9)
    assert stop - start == pytest.approx(4 * PERIOD, rel=1e-3)
    assert codes.supply_power(waves, start, stop) == pytest.approx(1.2e-3 + 0.425e-3 - 0.175e-3)


def meters(time, currents, release=40e-9):
    """Charge meter waveforms (1 V a pC) of pin currents, held at zero until release."""
    waves = {"qrst": np.where(time < release, VDD, 0.0)}
    for name, current in currents.items():
        charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
        held = np.interp(release, time, charge)
        waves[name] = np.where(time < release, 0.0, charge - held) / codes.METER_FARAD
    return waves


def test_sleep_current_of_known_charges(capsys):
    # 1 uA drawn from VDD, 0.2 uA into VREFP, 0.1 uA out of VREFN: 1.3 uA in magnitudes
    time = np.linspace(0, 104e-9, 10401)
    flat = np.ones_like(time)
    waves = {"time": time, "clk": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0),
             "pd": np.where(time > 9e-9, VDD, 0.0),
             **meters(time, {"qd": -1e-6 * flat, "qp": 0.2e-6 * flat, "qn": -0.1e-6 * flat})}
    codes.judge_sleep(waves, VDD)
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(1.3, abs=1e-3)


def test_sleep_window_must_be_asleep_with_free_meters(capsys):
    time = np.linspace(0, 104e-9, 10401)
    flat = np.ones_like(time)
    currents = {"qd": -0.4e-6 * flat, "qp": 0 * flat, "qn": 0 * flat}
    waves = {"time": time, "clk": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0),
             "pd": np.where(time > 9e-9, VDD, 0.0), **meters(time, currents)}
    codes.judge_sleep(waves, VDD)
    assert capsys.readouterr().out.strip() == "current_ua = 0.4000"
    with pytest.raises(MeasureError):
        codes.judge_sleep(dict(waves, pd=np.where(time > 80e-9, VDD, 0.0)), VDD)
    # meters still held at zero when the window opens
    with pytest.raises(MeasureError):
        codes.judge_sleep(dict(waves, **meters(time, currents, release=70e-9)), VDD)


def test_sleep_current_leaves_out_coupled_input(capsys):
    # 0.2 uA from the supply, and 3 uA peak of capacitive current at the input's fs/8
    time = np.linspace(0, 104e-9, 10401)
    coupled = 3e-6 * np.sin(2 * np.pi * time / (8 * PERIOD) + 0.7)
    waves = {"time": time, "clk": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0),
             "pd": np.where(time > 9e-9, VDD, 0.0),
             **meters(time, {"qd": np.full_like(time, -0.2e-6), "qp": coupled, "qn": np.zeros_like(time)})}
    codes.judge_sleep(waves, VDD)
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.2, abs=0.01)
    # half a period of it would count
    codes.judge_sleep(waves, VDD, cycles=4)
    assert abs(float(capsys.readouterr().out.split("=")[1]) - 0.2) > 0.1


def logic_run(waves, step=13e-12, ivdd=-0.2e-3):
    """CODE and VALID of synth() on a time grid of their own, with the logic's supply."""
    time = np.append(np.arange(0, waves["time"][-1], step), waves["time"][-1])
    logic = {"time": time, "vdd": np.full_like(time, VDD), "ivdd": np.full_like(time, ivdd)}
    for name in ("code0", "code1", "code2", "valid"):
        logic[name] = np.interp(time, waves["time"], waves[name])
    return logic


def sine_waves(shown=None):
    values = [0.5 * np.sin(2 * np.pi * 31 * n / 64) for n in range(82)]
    waves = synth(values, shown)
    waves.update({"vdd": np.full_like(waves["time"], 1.2), "ivdd": np.full_like(waves["time"], -1e-3),
                  "ivrefp": np.full_like(waves["time"], -0.5e-3), "ivrefn": np.full_like(waves["time"], 0.5e-3)})
    return values, waves


def test_sine_figures(capsys):
    _, waves = sine_waves()
    codes.judge_sine(waves, VDD, logic_run(waves))
    out = capsys.readouterr().out
    assert "wrong_codes = 0" in out
    # the core's 1.45 mW and the logic's 0.24 mW
    assert "power_mw = 1.6900" in out
    assert "logic_power_mw = 0.2400" in out


def test_logic_power_sign():
    _, waves = sine_waves()
    logic = logic_run(waves)
    start, stop = codes.whole_cycles(waves, VDD, 4, 10e-9)
    assert codes.supply_power(logic, start, stop, codes.LOGIC_PINS) == pytest.approx(0.24e-3)
    # a supply that takes current back counts against the total
    logic["ivdd"] = -logic["ivdd"]
    assert codes.supply_power(logic, start, stop, codes.LOGIC_PINS) == pytest.approx(-0.24e-3)


def write_bench(folder, bench, waves, logic):
    write_wrdata(folder / f"{bench}.dat", waves["time"], [waves[name] for name in codes.VECTORS[bench]])
    write_wrdata(folder / codes.LOGIC_FILE, logic["time"], [logic[name] for name in codes.LOGIC_VECTORS])


def test_judge_reads_the_codes_from_the_logic_run(tmp_path, capsys):
    values, waves = sine_waves()
    for name in codes.REPLAYED:
        waves[name] = np.zeros_like(waves["time"])
    shown = [quantise(v) for v in values]
    shown[40] = 7 - shown[40]
    _, wrong = sine_waves(shown)
    # the core's file holds right codes that the judge must not read
    write_bench(tmp_path, "sine", waves, logic_run(wrong))
    codes.judge("sine", tmp_path, VDD)
    out = capsys.readouterr().out
    assert "wrong_codes = 1" in out and "power_mw = 1.6900" in out
    (tmp_path / codes.LOGIC_FILE).unlink()
    with pytest.raises(MeasureError, match="no such"):
        codes.judge("sine", tmp_path, VDD)


def test_wake_judged_from_two_files(tmp_path, capsys):
    values = ramp(90)
    shown = [quantise(v) for v in values]
    shown[:3] = [7, 7, 7]
    waves = synth(values, shown, valid=[0] * 14 + [1] * 76, release=4.1e-9)
    for name in codes.REPLAYED:
        waves[name] = np.zeros_like(waves["time"])
    write_bench(tmp_path, "wake", waves, logic_run(waves))
    codes.judge("wake", tmp_path, VDD)
    out = capsys.readouterr().out
    # samples 1 and 2 after the release are wrong, while VALID is low
    assert "first_good_sample = 3" in out and "bad_codes = 0" in out


def test_sine_deck_holds_the_window():
    """The last judged sample's code is read back before benches/sine.sp ends."""
    deck = (ROOT / "benches/sine.sp").read_text()
    delay, width, period = map(float, re.search(
        r"^VCLK clk_s 0 PULSE\(\{vdd\} 0 (\S+)n 50p 50p (\S+)n (\S+)n\)", deck, re.M).groups())
    stop = float(re.search(r"^tran 50p (\S+)n", deck, re.M).group(1))
    last = codes.SINE_FIRST - 1 + codes.RUN
    # sample n is taken at the falling edge delay + (n - 1) period and read before the
    # third rising edge after it, which ends width + 100 ps after a falling edge
    assert delay + (last - 1) * period + width + 0.1 + 2 * period < stop
    # VALID flags sample 16 first after the deck's reset
    assert codes.SINE_FIRST > 16


@pytest.mark.parametrize("bench, text, message", [
    ("sine", "0 1 0 x\n", "unparsed"),
    ("wake", None, "no such"),
])
def test_bad_bench_file_fails(monkeypatch, tmp_path, bench, text, message):
    if text is not None:
        (tmp_path / f"{bench}.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr("sys.argv", ["codes.py", bench])
    with pytest.raises(SystemExit) as stop:
        codes.main()
    assert message in str(stop.value)
