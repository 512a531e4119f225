#!/usr/bin/env python3
"""Codes, power and sleep current from the sine, wake and sleep benches.

A code is wrong when it differs from the ideal quantiser of VINP - VINN at the
pins, taken at the sampling instant (the falling edge of the SMPE port), except
that a code within 30 mV of a threshold may take either side. The thresholds are
k (VREFP - VREFN) / 4 for k = -3 to +3, from the voltages at the reference pins.

The sine and wake benches run in two steps (benches/replay.py): the core writes
BENCH.dat, and the logic, replayed on the core's waveforms, writes logic.dat with
CODE, VALID and its own supply. Clock, input and references come from the first,
the codes from the second, on its own time points.
"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, mean_between, read_wrdata, value_at  # noqa: E402

EITHER_SIDE = 0.030
RUN = 64
NOT_FOUND = 999
VALID_FROM = 16
WAKE_SAMPLES = 80
# the sine bench's reset is released while CLK is high, so VALID flags sample 16 first
SINE_FIRST = 17

PIN_VECTORS = ["clk", "smpe", "pd", "vinp", "vinn", "vrefp", "vrefn"]
SUPPLY_VECTORS = ["vdd", "ivdd", "ivrefp", "ivrefn"]
# the logic's inputs besides pd, which step 2 replays
REPLAYED = ["lclk", "rst_n"] + [f"therm{n}" for n in range(1, 8)]
VECTORS = {"sine": PIN_VECTORS + SUPPLY_VECTORS + REPLAYED, "wake": PIN_VECTORS + REPLAYED,
           "sleep": ["clk", "pd", "qrst", "qd", "qp", "qn"]}
LOGIC_VECTORS = ["code0", "code1", "code2", "valid", "vdd", "ivdd"]
LOGIC_FILE = "logic.dat"
CORE_PINS = (("vdd", "ivdd"), ("vrefp", "ivrefp"), ("vrefn", "ivrefn"))
LOGIC_PINS = (("vdd", "ivdd"),)


def allowed_codes(vin, span):
    """Lowest and highest code that the ideal quantiser allows at this input."""
    thresholds = np.arange(-3, 4) * span / 4
    low = int(np.sum(vin - EITHER_SIDE > thresholds))
    high = int(np.sum(vin + EITHER_SIDE > thresholds))
    return low, high


def logic_level(value, vdd):
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


class Samples:
    """Each sample's input, its code and VALID, two rising clock edges after sampling.

    codes holds CODE and VALID on its own time points; without it they are in waves.
    """

    def __init__(self, waves, vdd, after=-np.inf, codes=None):
        self.vdd = vdd
        codes = waves if codes is None else codes
        t = waves["time"]
        half = vdd / 2
        instants = crossings(t, waves["smpe"], half, "fall")
        instants = instants[instants > after]
        rises = crossings(t, waves["clk"], half, "rise")
        self.records = []
        for instant in instants:
            later = rises[rises > instant]
            if later.size < 3:
                break
            read = (later[1] + later[2]) / 2
            vin = value_at(t, waves["vinp"], instant) - value_at(t, waves["vinn"], instant)
            bits = [logic_level(value_at(codes["time"], codes[f"code{b}"], read), vdd) for b in range(3)]
            code = None if None in bits else bits[0] + 2 * bits[1] + 4 * bits[2]
            valid = logic_level(value_at(codes["time"], codes["valid"], read), vdd)
            self.records.append({"instant": instant, "vin": vin, "code": code, "valid": valid})
        if not self.records:
            raise MeasureError("no sample with its code read back")
        start, stop = self.records[0]["instant"], self.records[-1]["instant"]
        if stop > start:
            span = mean_between(t, waves["vrefp"], start, stop) - mean_between(t, waves["vrefn"], start, stop)
        else:
            span = value_at(t, waves["vrefp"], start) - value_at(t, waves["vrefn"], start)
        for record in self.records:
            low, high = allowed_codes(record["vin"], span)
            record["right"] = record["code"] is not None and low <= record["code"] <= high
        self.span = span


def first_good_sample(records):
    """1-based index of the first of RUN consecutive right codes, or NOT_FOUND."""
    streak = 0
    for index, record in enumerate(records, 1):
        streak = streak + 1 if record["right"] else 0
        if streak == RUN:
            return index - RUN + 1
    return NOT_FOUND


def bad_codes(records):
    """Samples wrong while VALID is high, and samples from the 16th on that are not VALID."""
    if len(records) < WAKE_SAMPLES:
        raise MeasureError(f"only {len(records)} samples after release, {WAKE_SAMPLES} needed")
    bad = 0
    for index, record in enumerate(records[:WAKE_SAMPLES], 1):
        if record["valid"] != 0 and not record["right"]:
            bad += 1
        elif index >= VALID_FROM and record["valid"] != 1:
            bad += 1
    return bad


def whole_cycles(waves, vdd, count, start):
    """Window of count whole clock cycles from the first rising edge after start."""
    rises = crossings(waves["time"], waves["clk"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise MeasureError(f"fewer than {count} whole clock cycles after {start:g} s")
    return rises[0], rises[count]


def supply_power(waves, start, stop, pins=CORE_PINS):
    """Mean power delivered into the pins, VDD, VREFP and VREFN unless named (a sink counts
    negative). A source's branch current runs into its positive end, so a supply reads negative."""
    t = waves["time"]
    total = 0.0
    for pin, current in pins:
        total += mean_between(t, -waves[pin] * waves[current], start, stop)
    return total


# the sleep bench's charge meters: 1 pF each, so a volt is a picocoulomb
METER_FARAD = 1e-12


def sleep_current(waves, start, stop):
    """Sum of the magnitudes of the pins' mean currents, from the charge each meter gathered
    over the window; the meters must be free (QRST low) throughout it."""
    t = waves["time"]
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    if np.any(waves["qrst"][inside] > 0.5) or value_at(t, waves["qrst"], start) > 0.5:
        raise MeasureError("the charge meters are held at zero inside the window")
    return sum(abs(value_at(t, waves[q], stop) - value_at(t, waves[q], start)) * METER_FARAD
               for q in ("qd", "qp", "qn")) / (stop - start)


def judge_sine(waves, vdd, logic):
    """Codes from the logic's run; power of the core's pins and the logic's supply over one window."""
    samples = Samples(waves, vdd, codes=logic)
    judged = samples.records[SINE_FIRST - 1:SINE_FIRST - 1 + RUN]
    if len(judged) < RUN:
        raise MeasureError(f"only {len(judged)} of {RUN} sine samples read back")
    wrong = sum(1 for r in judged if not r["right"] or r["valid"] != 1)
    start, stop = whole_cycles(waves, vdd, RUN, judged[0]["instant"])
    core = supply_power(waves, start, stop)
    gates = supply_power(logic, start, stop, LOGIC_PINS)
    print(f"wrong_codes = {wrong}")
    print(f"power_mw = {(core + gates) * 1e3:.4f}")
    print(f"logic_power_mw = {gates * 1e3:.4f}")
    print(f"vin_peak_mv = {max(abs(r['vin']) for r in judged) * 1e3:.1f}")


def judge_wake(waves, vdd, logic):
    release = crossings(waves["time"], waves["pd"], vdd / 2, "fall")
    if release.size != 1:
        raise MeasureError(f"expected one release of SLEEP, found {release.size}")
    clock = crossings(waves["time"], waves["clk"], vdd / 2, "rise")
    clock = clock[clock <= release[0]]
    if clock.size == 0:
        raise MeasureError("no rising clock edge before the release")
    samples = Samples(waves, vdd, after=release[0], codes=logic)
    print(f"release_after_edge_ps = {(release[0] - clock[-1]) * 1e12:.1f}")
    print(f"first_good_sample = {first_good_sample(samples.records)}")
    print(f"bad_codes = {bad_codes(samples.records)}")


# the sleep bench's input runs at fs/8: eight clocks are one whole period of it, so the
# current that the sine couples into the supply and reference lines averages out
SLEEP_CYCLES = 8


def judge_sleep(waves, vdd, cycles=SLEEP_CYCLES):
    t = waves["time"]
    start, stop = whole_cycles(waves, vdd, cycles, t[-1] - (cycles + 1.5) * 4e-9)
    asleep = crossings(t, waves["pd"], vdd / 2, "rise")
    if asleep.size != 1 or asleep[0] > start or value_at(t, waves["pd"], stop) < vdd / 2:
        raise MeasureError("SLEEP is not high through the measured window")
    print(f"current_ua = {sleep_current(waves, start, stop) * 1e6:.4f}")


def judge(bench, folder, vdd):
    """Figures of a bench from its files in folder: BENCH.dat, and logic.dat for sine and wake."""
    folder = pathlib.Path(folder)
    waves = read_wrdata(folder / f"{bench}.dat", VECTORS[bench])
    if bench == "sleep":
        judge_sleep(waves, vdd)
        return
    logic = read_wrdata(folder / LOGIC_FILE, LOGIC_VECTORS)
    {"sine": judge_sine, "wake": judge_wake}[bench](waves, vdd, logic)


def main():
    """Judges a run again from its files; benches/replay.py judges the sine and wake runs itself."""
    if len(sys.argv) != 2 or sys.argv[1] not in VECTORS:
        sys.exit("usage: codes.py sine|wake|sleep")
    if "SIGNOFF_VDD" not in os.environ:
        sys.exit("codes.py: SIGNOFF_VDD is not set")
    try:
        judge(sys.argv[1], os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except MeasureError as error:
        sys.exit(f"codes.py: {error}")


if __name__ == "__main__":
    main()
