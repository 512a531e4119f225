#!/usr/bin/env python3
"""Self-checking logic bench: dawlatch_model (core model and rtl/dawlatch_logic.sv) in Icarus.

Writes a stimulus for tests/logic/dawlatch_model_tb.sv, runs it, and checks the log
against a reference: the ideal quantiser of VINP - VINN at each falling CLK edge
against the thresholds of the parameter file, CODE from the second rising CLK edge
after sampling, single bubbles corrected by the majority of each THERM bit and its
neighbours (a 1 below THERM[0], a 0 above THERM[6]), and VALID first flagging sample
15 or 16 after each release of SLEEP or RST_N. Prints `failures = N`; exits non-zero
when the simulation cannot run. Works in $SIGNOFF_DIR when set.

    python3 benches/logic_bench.py [--params PATH] [--keep DIR]
"""
import argparse
import bisect
import itertools
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tests/logic/dawlatch_model_tb.sv", "model/dawlatch_core_model.sv",
           "model/dawlatch_model.sv", "rtl/dawlatch_logic.sv"]
PARAMS = "tests/cases/logic_params.txt"

PERIOD = 4000          # ps
HALF = PERIOD // 2
GRID = 100             # ps between input updates of a moving input
GRID_OFFSET = 25       # ps, keeps input updates off the clock edges
FIRST_FLAGGED = (15, 16)
WAKE_WINDOW = 20       # clocks awake that a release needs before VALID is judged
EDGE_GUARD = 100e-12   # a decision this close to the next rising edge may go either way
SHOWN = 10
TIMEOUT = 120


class BenchError(Exception):
    pass


def rise(k):
    return HALF + k * PERIOD


def fall(k):
    """Falling edge of sample k (samples counted from 0 at 4 ns)."""
    return PERIOD + k * PERIOD


def read_params(path):
    """swing and the seven (threshold, t0, tau) of the model's parameter file, k = -3..3."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read parameter file {path}: {error}") from error
    swing, slices = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        try:
            if words and words[0] == "swing" and len(words) == 2:
                swing = float(words[1])
            elif words and words[0] == "slice" and len(words) == 5:
                slices[int(words[1])] = tuple(float(w) for w in words[2:])
            elif words:
                raise ValueError(line)
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'") from error
    if swing is None or sorted(slices) != list(range(-3, 4)):
        raise BenchError(f"{path}: needs swing and slices -3 to 3")
    return swing, [slices[k] for k in range(-3, 4)]


class Stimulus:
    """Events in time order, built sample by sample from the end of the last one."""

    def __init__(self):
        self.events = []
        self.sample = 0

    def add(self, time, kind, value):
        self.events.append((time, kind, value))

    def hold(self, vin, samples):
        """vin from 1 ns after the next rising edge, through `samples` samples."""
        self.add(rise(self.sample) + 1000, "vin", vin)
        self.sample += samples

    def wave(self, function, samples):
        """vin = function(t in s) on a 100 ps grid through `samples` samples."""
        start = rise(self.sample) + GRID_OFFSET
        stop = fall(self.sample + samples - 1)
        for time in range(start, stop, GRID):
            self.add(time, "vin", function(time * 1e-12))
        self.sample += samples

    def at(self, offset, kind, value):
        """An event `offset` ps after the next rising edge; moves no sample."""
        self.add(rise(self.sample) + offset, kind, value)

    def text(self):
        events = sorted(self.events, key=lambda e: e[0])
        events.append((fall(self.sample) + 500, "end", 0))
        return "".join(f"{t} {kind} {value!r}\n" for t, kind, value in events)


def ramp(start, stop, t0, duration):
    return lambda t: start + (stop - start) * min(max((t - t0) / duration, 0.0), 1.0)


def sine(amplitude, cycles, offset=0.0):
    frequency = cycles / 64 / (PERIOD * 1e-12)
    return lambda t: offset + amplitude * math.sin(2 * math.pi * frequency * t + 0.3)


def build_stimulus():
    """The bench's stimulus and its named sections (start time, name)."""
    s = Stimulus()
    sections = []

    def section(name):
        sections.append((rise(s.sample), name))

    section("power-up: asleep and in reset, reset then sleep released while CLK is high")
    s.add(100, "sleep", 1)
    s.add(100, "rst_n", 0)
    s.hold(-0.05, 3)
    s.at(1200, "rst_n", 1)
    s.hold(-0.05, 2)
    s.at(1000, "sleep", 0)
    s.hold(0.2, 22)

    section("slow ramps across all thresholds, up and down")
    samples = 300
    start = rise(s.sample)
    s.wave(ramp(-0.55, 0.55, start * 1e-12, samples * PERIOD * 1e-12), samples)
    start = rise(s.sample)
    s.wave(ramp(0.55, -0.55, start * 1e-12, samples * PERIOD * 1e-12), samples)

    section("sines, 64 samples each")
    for amplitude, cycles, offset in ((0.49, 1, 0.0), (0.49, 7, 0.0), (0.49, 31, 0.0),
                                      (0.49, 29, 0.0), (0.15, 3, 0.0), (0.15, 31, 0.0),
                                      (0.08, 13, 0.3)):
        s.wave(sine(amplitude, cycles, offset), 64)

    section("single bubbles at every position of every code")
    for count in range(8):
        s.hold(-0.4375 + 0.125 * count, 1)
        for bit in range(7):
            # the sample is registered on the rising edge after it
            s.at(PERIOD - 500, "mask", 1 << bit)
            s.at(PERIOD + 500, "mask", 0)
            s.hold(-0.4375 + 0.125 * count, 1)
        s.hold(-0.4375 + 0.125 * count, 2)

    section("sleep entered and released at both CLK phases")
    wake_sine = sine(0.45, 7)
    for enter, release in ((1300, 50), (3300, 1000), (1300, 1950),
                           (3300, 2050), (1300, 3000), (3300, 3950)):
        s.at(enter, "sleep", 1)
        s.wave(wake_sine, 4)
        s.at(release, "sleep", 0)
        s.wave(wake_sine, 22)

    section("sleep for less than half a clock while CLK is low")
    s.at(2300, "sleep", 1)
    s.at(3000, "sleep", 0)
    s.wave(wake_sine, 22)

    section("reset asserted during conversion, released at both CLK phases")
    for enter, release in ((700, 500), (2700, 2500), (1500, 3900)):
        s.at(enter, "rst_n", 0)
        s.wave(wake_sine, 3)
        s.at(release, "rst_n", 1)
        s.wave(wake_sine, 22)

    section("reset for less than half a clock while CLK is high")
    s.at(300, "rst_n", 0)
    s.at(1000, "rst_n", 1)
    s.wave(wake_sine, 22)

    section("reset during sleep, both released")
    s.at(1300, "sleep", 1)
    s.at(3000, "rst_n", 0)
    s.wave(wake_sine, 2)
    s.at(1000, "rst_n", 1)
    s.wave(wake_sine, 2)
    s.at(2500, "sleep", 0)
    s.wave(wake_sine, 22)
    return s, sections


class Steps:
    """A signal's value over time from its events."""

    def __init__(self, events, kind, initial):
        self.times = [0]
        self.values = [initial]
        for time, k, value in sorted(events, key=lambda e: e[0]):
            if k == kind:
                self.add(time, value)

    def add(self, time, value):
        self.times.append(time)
        self.values.append(value)

    def at(self, time):
        return self.values[bisect.bisect_right(self.times, time) - 1]

    def ever(self, value, start, stop):
        """Whether the signal takes `value` anywhere in [start, stop]."""
        first = bisect.bisect_right(self.times, start) - 1
        last = bisect.bisect_right(self.times, stop)
        return any(v == value for v in self.values[first:last])


def corrected_code(therm):
    """Count of ones after the majority of each bit and its neighbours."""
    extended = [1] + [(therm >> i) & 1 for i in range(7)] + [0]
    return sum(1 for i in range(7)
               if extended[i] + extended[i + 1] + extended[i + 2] >= 2)


def expected_therm(vin, swing, slices):
    """THERM and a mask of bits that may go either way (decision at the next rising edge)."""
    therm, either = 0, 0
    for i, (threshold, t0, tau) in enumerate(slices):
        overdrive = vin - threshold
        if overdrive == 0.0 or t0 + tau * math.log(swing / abs(overdrive)) \
                > HALF * 1e-12 - EDGE_GUARD:
            either |= 1 << i
        elif overdrive > 0.0:
            therm |= 1 << i
    return therm, either


def allowed_codes(therm, either, mask):
    bits = [1 << i for i in range(7) if either >> i & 1]
    codes = set()
    for choice in itertools.product((0, 1), repeat=len(bits)):
        value = therm & ~either
        for bit, on in zip(bits, choice):
            value |= bit if on else 0
        codes.add(corrected_code(value ^ mask))
    return codes


def read_log(path):
    falls, rises, asyncs, done = [], [], [], False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "F":
            falls.append((int(words[1]), float(words[2]), float(words[3]), words[4], words[5]))
        elif words[0] == "R":
            rises.append((int(words[1]), words[2]))
        elif words[0] == "A":
            asyncs.append((int(words[1]), words[2], words[3], words[4], words[5]))
        elif words[0] == "DONE":
            done = True
    if not done or not falls:
        raise BenchError(f"{path}: simulation log has no end line")
    return falls, rises, asyncs


def check(events, falls, rises, asyncs, swing, slices):
    """Failures as (time ps, text), informational lines, and counts of checks."""
    sleep = Steps(events, "sleep", 1)
    rst_n = Steps(events, "rst_n", 0)
    mask = Steps(events, "mask", 0)
    failures, info = [], []
    counts = {"CODE": 0, "VALID": 0, "THERM": 0, "bubble": 0}

    def fail(time, text):
        failures.append((time, text))

    # releases: RST_N high and SLEEP low, the logic's wake_rst_n
    wake = Steps([], "wake", 0)
    for time in sorted({t for t, k, _ in events if k in ("sleep", "rst_n")}):
        level = int(rst_n.at(time) == 1 and sleep.at(time) == 0)
        if level != wake.values[-1]:
            wake.add(time, level)
    releases = [t for t, v in zip(wake.times, wake.values) if v == 1]
    fall_times = [f[0] for f in falls]
    therm_at = dict(rises)
    first_flagged = {}

    for n, (time, vinp, vinn, code, valid) in enumerate(falls):
        vin = vinp - vinn
        asleep, in_reset = sleep.at(time) == 1, rst_n.at(time) == 0
        if in_reset and code != "000":
            fail(time, f"CODE {code} in reset, want 000")
        if (asleep or in_reset) and valid != "0":
            fail(time, f"VALID {valid} asleep or in reset, want 0")
        if not (asleep or in_reset):
            counts["VALID"] += 1
            release = releases[bisect.bisect_right(releases, time) - 1]
            flagged = bisect.bisect_right(fall_times, time) \
                - bisect.bisect_right(fall_times, release) - 2
            if valid not in ("0", "1"):
                fail(time, f"VALID {valid}, sample {flagged} after release")
            elif flagged < FIRST_FLAGGED[0] and valid == "1":
                fail(time, f"VALID 1 for sample {flagged} after release, want 0")
            elif flagged >= FIRST_FLAGGED[1] and valid == "0":
                fail(time, f"VALID 0 for sample {flagged} after release, want 1")
            if valid == "1":
                first_flagged.setdefault(release, flagged)

        # THERM of this sample at the next rising edge
        registered = time + HALF
        therm, either = expected_therm(vin, swing, slices)
        seen = therm_at.get(registered)
        if seen is not None and mask.at(registered) == 0:
            if sleep.ever(1, time, registered):
                if sleep.at(registered) == 1 and seen != "0000000":
                    fail(registered, f"THERM {seen} asleep, want 0000000")
            else:
                counts["THERM"] += 1
                want = therm & ~either
                if not set(seen) <= {"0", "1"} or int(seen, 2) & ~either != want:
                    fail(registered, f"THERM {seen}, want {want:07b} at vin {vin:.6f} V")

        # CODE of this sample two falling edges later
        if n + 2 >= len(falls):
            continue
        observed, code = falls[n + 2][0], falls[n + 2][3]
        if sleep.ever(1, time, observed) or rst_n.ever(0, registered, observed):
            continue
        counts["CODE"] += 1
        bubble = mask.at(registered)
        counts["bubble"] += bubble != 0
        codes = allowed_codes(therm, either, bubble)
        if not set(code) <= {"0", "1"} or int(code, 2) not in codes:
            want = " or ".join(str(c) for c in sorted(codes))
            fail(observed, f"CODE {code}, want {want} for vin {vin:.6f} V sampled at "
                           f"{time / 1000:.3f} ns" + (f", THERM ^ {bubble:07b}" if bubble else ""))

    for time, sleep_level, rst_level, code, valid in asyncs:
        if rst_level == "0" and code != "000":
            fail(time, f"CODE {code} 1 ps after RST_N, want 000")
        if (rst_level == "0" or sleep_level == "1") and valid != "0":
            fail(time, f"VALID {valid} 1 ps after SLEEP or RST_N, want 0")

    for release in releases:
        phase = (release - HALF) % PERIOD
        level = "high" if phase < HALF else "low"
        first = first_flagged.get(release)
        if first is None:
            next_stop = next((t for t, v in zip(wake.times, wake.values)
                              if t > release and v == 0), None)
            if next_stop is not None and next_stop - release < WAKE_WINDOW * PERIOD:
                continue
            fail(release, "VALID never rose after the release")
            first = "none"
        info.append(f"release at {release / 1000:.3f} ns, {phase} ps after rising CLK "
                    f"(CLK {level}): first flagged sample {first}")
    return failures, info, counts


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[:lines])


def simulate(folder, params, stimulus_text):
    folder = pathlib.Path(folder)
    image = folder / "logic_bench.vvp"
    stimulus = folder / "logic_stimulus.txt"
    log = folder / "logic_log.txt"
    stimulus.write_text(stimulus_text)
    sources = [ROOT / name for name in SOURCES]
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "dawlatch_model_tb", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{tail(compiled.stdout + compiled.stderr)}")
    run = subprocess.run(["vvp", "-n", str(image), f"+dawlatch_params={params}",
                          f"+stimulus={stimulus}", f"+log={log}"],
                         capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (folder / "logic_vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not log.is_file():
        raise BenchError(f"vvp failed ({run.returncode}):\n{tail(run.stdout + run.stderr)}")
    return log


def run(folder, params):
    params = pathlib.Path(params).resolve()
    swing, slices = read_params(params)
    stimulus, sections = build_stimulus()
    log = simulate(folder, params, stimulus.text())
    falls, rises, asyncs = read_log(log)
    failures, info, counts = check(stimulus.events, falls, rises, asyncs, swing, slices)
    print(f"logic bench: {len(falls)} samples, checked {counts['CODE']} codes "
          f"({counts['bubble']} with a bubble), {counts['VALID']} VALID, {counts['THERM']} THERM")
    for line in info:
        print(line)
    failures.sort()
    for time, text in failures[:SHOWN]:
        section = next((name for start, name in reversed(sections) if start <= time),
                       sections[0][1])
        print(f"FAIL {time / 1000:.3f} ns: {text} [{section}]")
    if len(failures) > SHOWN:
        print(f"... and {len(failures) - SHOWN} more")
    print(f"failures = {len(failures)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / PARAMS))
    parser.add_argument("--keep", help="folder for the run's files")
    args = parser.parse_args()
    try:
        folder = args.keep or os.environ.get("SIGNOFF_DIR")
        if folder:
            pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
            run(folder, args.params)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                run(scratch, args.params)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
