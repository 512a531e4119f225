#!/usr/bin/env python3
"""The real-number model's parameters from block runs, and its thresholds against the core's.

ladder: the taps under the slices' switched load, from the whole core with the input at VCM.
model: the ladder run; one run of each slice on its schematic clock generator, ladder and
header, for its offset, its gain at the comparator gates and its decision time at two
overdrives; the model on a fine ramp; then the seven thresholds of the whole core, searched
together in one transient, one test a slice a round, within +-4 mV of the model's own.

Run by sign-off as a command bench; it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works
in $SIGNOFF_DIR. Every level is VINP - VINN: set behind the 50 ohm source (source levels) or
read at the pins at the SMPE edge (pin levels), where codes are judged.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossing, mean_between, read_wrdata, value_at  # noqa: E402
from search import (Beyond, SearchError, TripSearch, Undecided, pin_offset,  # noqa: E402
                    CLOCK, LONGEST, READ_AFTER, THRESHOLD_STEP)
from spice import Session, SpiceError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 4e-9
FIRST_FALL = 2.125e-9
SLICES = (-3, -2, -1, 0, 1, 2, 3)
STEP = 0.125
# the core's search: +-4 mV about the model's threshold, in 0.5 mV bins, never widened, so a
# gap beyond the window fails the row instead of moving the search
WINDOW = 4e-3
BIN = 0.5e-3
# the slice runs: a sample at the nominal threshold and one 24 mV above give the gain and
# the offset; one 2 mV above the trip point found so gives the second decision time
GAIN_STEP = 0.024
NEAR = 0.002
SLICE_WINDOW = (0.008, 0.5e-3)
WARM_UP = 2
RAMP_STEP = 50e-6
WORKERS = 2

# the input follows source A on even samples and source B on odd ones; sel turns 1.75 ns
# after each sampling edge, so each source is free to change for the sample after next
STIMULUS = """VSEL sel 0 PULSE(1 0 3.875n 50p 50p 3.95n 8n)
VLA la 0 DC {a}
VLB lb 0 DC {b}
BDIF dif 0 V = v(sel)*v(la) + (1 - v(sel))*v(lb)
BINP inp_s 0 V = v(vcm) + 0.5*v(dif)
BINN inn_s 0 V = v(vcm) - 0.5*v(dif)
"""

CORE_FILES = ["cells/dawlatch_core.spice", "benches/fixture.spice", "benches/core.spice",
              "benches/therm_load.spice"]
TAPS = [f"t{n}" for n in range(1, 8)]


class ModelError(Exception):
    pass


def falling(n):
    return FIRST_FALL + PERIOD * n


def rising_before(n):
    return falling(n) - PERIOD / 2


def slice_deck(k):
    """The one-slice fixture with slice k on its own two taps."""
    text = (ROOT / "benches/slice.spice").read_text()
    top, bottom = f"t{4 + k}", f"t{4 - k}"
    text, found = re.subn(r"^(XS vdd 0 vinp vinn) t7 t1 ", rf"\1 {top} {bottom} ", text, flags=re.M)
    text, wires = re.subn(r"^XWT1 t1 ", f"XWT1 {bottom} ", text, flags=re.M)
    text, wires7 = re.subn(r"^XWT7 t7 ", f"XWT7 {top} ", text, flags=re.M)
    if (found, wires, wires7) != (1, 1, 1):
        raise ModelError("benches/slice.spice no longer has the k = +3 slice on t7 and t1")
    return f".include {ROOT}/benches/fixture.spice\n" + text


class Stepper:
    """One transient, one input level a clock, paused after each decision."""

    def __init__(self, folder, name, body, header, netlist, first, second, saved, step=THRESHOLD_STEP):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.tran = f"{step} {LONGEST:.6g} 0 {step}"
        self.saved = saved
        lines = [f"{name}: one input level a clock", f".include {header}", f".include {netlist}", body,
                 CLOCK, STIMULUS.format(a=f"{first:.9g}", b=f"{second:.9g}"),
                 ".save " + " ".join(f"v({node})" for node in saved), ".end", ""]
        (self.folder / f"{name}.sp").write_text("\n".join(lines))
        self.name = name
        self.session = Session(self.folder, name)

    def level(self, n, value):
        """Level of sample n, set while its source is not followed (after sample n - 2's read)."""
        source = "VLA" if n % 2 == 0 else "VLB"
        self.session.command(f"alter {source} dc = {value:.9g}")

    def pause(self, n):
        self.session.pause_at(falling(n) + READ_AFTER, self.tran)

    def decision(self, n, vdd, therm, outp, outn):
        self.pause(n)
        values = self.session.values([f"v({therm})", f"v({outp})", f"v({outn})"])
        high = [values[f"v({node})"] > vdd / 2 for node in (therm, outp, outn)]
        if high[1] == high[2]:
            raise Undecided(f"the comparator has not decided sample {n}")
        if high[0] != high[1]:
            raise Undecided(f"THERM disagrees with the comparator at sample {n}")
        return high[0]

    def waves(self):
        data = self.folder / f"{self.name}.dat"
        self.session.command(f"wrdata {data.name} " + " ".join(f"v({node})" for node in self.saved))
        return read_wrdata(data, self.saved)

    def close(self):
        self.session.close()


def pins_at(waves, vdd, n):
    """VINP - VINN at the SMPE edge of sample n."""
    t = waves["time"]
    edge = crossing(t, waves["smpe"], vdd / 2, "fall", after=falling(n) - 1e-9)
    if edge > falling(n) + 1e-9:
        raise MeasureError(f"no SMPE edge within 1 ns of sample {n}")
    return value_at(t, waves["vinp"], edge) - value_at(t, waves["vinn"], edge)


def stored_at(waves, vdd, n, k, rstb="rstb", prefix=""):
    """TP - TN of slice k, and the reference span at the pins, where its XP and XN are
    released (RSTB rising) before sample n: the threshold that the capacitors keep."""
    t = waves["time"]
    release = crossing(t, waves[rstb], vdd / 2, "rise", after=rising_before(n))
    if release > falling(n):
        raise MeasureError(f"XP and XN were not released before sample {n}")
    top, bottom = (value_at(t, waves[f"{prefix}t{4 + side * k}"], release) for side in (1, -1))
    span = value_at(t, waves["vrefp"], release) - value_at(t, waves["vrefn"], release)
    return top - bottom, span


# ladder

def run_ladder(folder, vdd, header, netlist):
    """Each slice's stored tap difference and its comparator input (XP - XN) at the strobe,
    in the whole core, with the input stepped through the seven nominal thresholds one a clock
    as in the core's search: the taps' recovery from RST depends on what the slices sampled
    before, so each slice is read in its own clock, at its own level, after the slice below's."""
    body = "\n".join(f".include {ROOT}/{name}" for name in CORE_FILES)
    inside = {k: f"xdut.xs{k + 4}" for k in SLICES}
    saved = ["vrefp", "vrefn", "vinp", "vinn", "smpe"] + [f"xdut.{tap}" for tap in TAPS]
    saved += [f"{inside[k]}.{node}" for k in SLICES for node in ("rstb", "sc", "xp", "xn")]
    levels = [SLICES[-1] * STEP] * WARM_UP + [k * STEP for k in SLICES]
    run = Stepper(folder, "ladder", body, header, netlist, levels[0], levels[1], saved)
    try:
        for n in range(len(levels) - 2):
            run.pause(n)
            run.level(n + 2, levels[n + 2])
        run.pause(len(levels) - 2)
        run.pause(len(levels) - 1)
        waves = run.waves()
    finally:
        run.close()
    ladder = {}
    means = mean_taps(waves, rising_before(1), rising_before(len(levels) - 1), prefix="xdut.")
    for k in SLICES:
        n = WARM_UP + SLICES.index(k)
        tap, span = stored_at(waves, vdd, n, k, rstb=inside[k] + ".rstb", prefix="xdut.")
        ladder[k] = {"stored": tap, "error": tap - k * span / 4, "static": means[k],
                     "strobe": at_strobe(waves, vdd, n, inside[k] + "."),
                     "pin_offset": pins_at(waves, vdd, n) - levels[n]}
    return ladder


def mean_taps(waves, start, stop, prefix=""):
    """Each slice's tap difference, averaged over whole clocks, less k/4 of the reference
    span at the pins averaged alike: the header's drop and the static part of the slices'
    load, which the segment lengths are trimmed for."""
    t = waves["time"]
    taps = {n: mean_between(t, waves[f"{prefix}t{n}"], start, stop) for n in range(1, 8)}
    span = mean_between(t, waves["vrefp"], start, stop) - mean_between(t, waves["vrefn"], start, stop)
    return {k: taps[4 + k] - taps[4 - k] - k * span / 4 for k in SLICES}


def print_ladder(ladder):
    for k in SLICES:
        print(f"tap{k + 4}_error_mv = {ladder[k]['static'] * 1e3:.3f}")
        print(f"stored{k + 4}_error_mv = {ladder[k]['error'] * 1e3:.3f}")
    print(f"stored_error_mv = {max(abs(part['error']) for part in ladder.values()) * 1e3:.3f}")
    print(f"tap_error_mv = {max(abs(part['static']) for part in ladder.values()) * 1e3:.3f}")


def at_strobe(waves, vdd, n, prefix=""):
    """The comparator input (XP - XN) as CMP starts to rise after sample n, and the pins at
    the SMPE edge.

    XP - XN = g (VINP - VINN - S) there, with S the threshold that the capacitors keep,
    shifted by the input switches' charge. Read there, S needs no instant of storage, which
    the taps' recovery from RST makes uncertain, and at ss_cold the track is too short for
    XP - XN to settle before the falling CLK edge.
    """
    t = waves["time"]
    strobe = crossing(t, waves[prefix + "sc"], 0.1 * vdd, "rise", after=falling(n) - 0.3e-9)
    if strobe > falling(n) + PERIOD / 2:
        raise MeasureError(f"CMP did not rise within half a clock of sample {n}")
    return {"d": value_at(t, waves[prefix + "xp"], strobe) - value_at(t, waves[prefix + "xn"], strobe),
            "pins": pins_at(waves, vdd, n)}


# one slice

def run_slice(folder, vdd, header, netlist, k):
    """Trip point, gain at the comparator gates and decision times of slice k on its own.

    Every other sample is the one that comes before slice k's test in the core's search: the
    slice below's threshold, or the top one's for the lowest slice. The trip point is searched
    about the nominal threshold; tests 2 mV and 24 mV past it, on the side away from that
    sample, so that THERM changes, are timed.
    """
    nominal = k * STEP
    before = nominal - STEP if k > SLICES[0] else SLICES[-1] * STEP
    sign = 1 if before < nominal else -1
    edge = "rise" if sign > 0 else "fall"
    saved = ["clk", "vinp", "vinn", "smpe", "xs.rstb", "vrefp", "vrefn", "therm", "xs.sc", "xs.xp", "xs.xn"] + TAPS
    search = TripSearch(nominal, *SLICE_WINDOW)
    # a warm-up pair: the first decisions after the operating point differ from later ones
    run = Stepper(folder, f"slice{k + 4}", slice_deck(k), header, netlist, before, before, saved)
    tests = []
    n = 3

    def decide(level):
        tests.append((level, falling(n)))
        return run.decision(n, vdd, "therm", "xs.outp", "xs.outn")

    try:
        level = search.point()
        run.pause(0)
        run.pause(1)
        run.level(3, level)
        run.pause(2)
        source_trip = None
        while level is not None:
            try:
                search.feed(decide(level))
            except Undecided:
                # balanced at the read: the trip point is this level, within microvolts
                source_trip = level
                break
            level = search.point()
            if level is not None:
                run.level(n + 2, level)
                run.pause(n + 1)
                n += 2
        if source_trip is None:
            source_trip = search.trip
        # near first: two samples back it has a test near the trip point, as the search had
        timed = []
        for drive in (NEAR, GAIN_STEP):
            run.level(n + 2, source_trip + sign * drive)
            run.pause(n + 1)
            n += 2
            if decide(source_trip + sign * drive) != (sign > 0):
                raise ModelError(f"slice {k:+d}: the test {sign * drive * 1e3:+g} mV from its trip point "
                                 "decided the wrong way")
            timed.append(n)
        waves = run.waves()
    finally:
        run.close()
    offset = pin_offset(waves, vdd, tests, source_trip, least=1)
    trip = source_trip + offset
    near, far = (strobe_sample(waves, vdd, k, m) for m in timed)
    gain = (far["d"] - near["d"]) / (far["pins"] - near["pins"])
    drives = [sign * (sample["pins"] - trip) for sample in (far, near)]
    times = [decision_time(waves, vdd, m, edge) for m in reversed(timed)]
    t0, tau = fit_delay(drives, times, vdd)
    tap = (far["tap"] + near["tap"]) / 2
    kept = sum(part["pins"] - part["d"] / gain for part in (far, near)) / 2
    return {"offset": trip - kept, "gain": gain, "t0": t0, "tau": tau,
            "trip": trip, "tap": tap, "kept": kept, "pin_offset": offset, "drives": drives,
            "times": times, "samples": n + 1}


def fit_delay(drives, times, swing):
    """t0 and tau of delay = t0 + tau ln(swing / overdrive) through two (overdrive, delay)
    points, in either order."""
    (first, second), (early, late) = drives, times
    if not (first > 0 and second > 0) or first == second:
        raise ModelError(f"overdrives of {first * 1e3:.3f} and {second * 1e3:.3f} mV do not fix a decision time")
    tau = (late - early) / math.log(first / second)
    if not tau > 0:
        raise ModelError(f"the decision took {early * 1e12:.1f} ps at {first * 1e3:.3f} mV and "
                         f"{late * 1e12:.1f} ps at {second * 1e3:.3f} mV: not longer at the smaller overdrive")
    return early - tau * math.log(swing / first), tau


def strobe_sample(waves, vdd, k, n):
    """The comparator input at the strobe, the pins and the slice's stored tap difference."""
    tap, _ = stored_at(waves, vdd, n, k, rstb="xs.rstb")
    return at_strobe(waves, vdd, n, "xs.") | {"tap": tap}


def decision_time(waves, vdd, n, edge="rise"):
    """Falling CLK at the pin to THERM's edge, for sample n."""
    t = waves["time"]
    clock = crossing(t, waves["clk"], vdd / 2, "fall", after=falling(n) - 0.5e-9)
    therm = crossing(t, waves["therm"], vdd / 2, edge, after=clock)
    if therm > clock + PERIOD / 2:
        raise MeasureError(f"THERM did not {edge} within half a clock of sample {n}")
    return therm - clock


# the model

def write_parameters(path, vdd, ladder, slices, corner):
    lines = [f"# dawlatch model parameters, corner {corner}: written by benches/model.py from its block runs",
             f"swing {vdd:.6g}"]
    for k in SLICES:
        part = slices[k]
        lines.append(f"slice {k} {kept(ladder[k], part) + part['offset']:.9g} {part['t0']:.6g} {part['tau']:.6g}")
    path.write_text("\n".join(lines) + "\n")


def kept(ladder_part, slice_part):
    """The threshold that the core's capacitors keep for a slice, from its comparator input."""
    strobe = ladder_part["strobe"]
    return strobe["pins"] - strobe["d"] / slice_part["gain"]


def model_thresholds(folder, parameters):
    import modelsim
    import thresholds
    data = modelsim.ramp(parameters, folder, -0.5, 0.5, RAMP_STEP)
    found = thresholds.extract(data)
    if len(found) != len(SLICES):
        raise ModelError(f"the model's ramp gave {len(found)} thresholds, not {len(SLICES)}")
    return dict(zip(SLICES, found))


# the core's seven thresholds together

def search_core(folder, vdd, header, netlist, centres):
    """Trip points (source levels) of the seven slices, one test of each a round.

    Each test follows a sample at the level of the slice before it in the cycle (the slice
    below, or the top one for the lowest), as in the ladder and slice runs, because the
    previous sample moves the trip point: once slices finish, spacer samples stand in for
    them. Sample n + 2's level is set once sample n's decision is read.
    """
    body = "\n".join(f".include {ROOT}/{name}" for name in CORE_FILES)
    saved = ["clk", "vinp", "vinn", "smpe"]
    searches = {k: TripSearch(centres[k], WINDOW, BIN, widenings=0) for k in SLICES}
    trips, beyond, tests = {}, {}, {k: [] for k in SLICES}
    latest = dict(centres)
    # plan entries: (slice tested or None, level, slice whose level it is). Two warm-up
    # samples at the top slice's level: the first decisions after the operating point
    # differ from later ones
    top = SLICES[-1]
    plan = [(None, centres[top], top), (None, centres[top], top)]
    run = Stepper(folder, "core", body, header, netlist, plan[0][1], plan[1][1], saved)
    try:
        n = 0
        while True:
            k, level, _ = plan[n]
            if k is None:
                run.pause(n)
            else:
                inside = f"xdut.xs{k + 4}"
                tests[k].append((level, falling(n)))
                try:
                    above = run.decision(n, vdd, f"therm{k + 4}", inside + ".outp", inside + ".outn")
                except Undecided:
                    # balanced at the read: the trip point is this level, within microvolts
                    trips[k] = level
                else:
                    try:
                        searches[k].feed(above)
                        if searches[k].point() is None:
                            trips[k] = searches[k].trip
                    except Beyond as error:
                        beyond[k] = error.side
            left = [j for j in SLICES if j not in trips and j not in beyond]
            if not left:
                break
            plan.append(next_sample(plan, left, searches, latest))
            run.level(n + 2, plan[n + 2][1])
            n += 1
        waves = run.waves()
    finally:
        run.close()
    return trips, beyond, tests, waves, n + 1


def next_sample(plan, left, searches, latest):
    """The next slice left after the last planned sample, if that sample stands at the level of
    the slice before it and the slice's last test has been read; else a spacer at the level of
    the slice before it (latest keeps each slice's last level)."""
    tested, _, standing = plan[-1]
    start = SLICES.index(standing) + 1
    order = [k for k in SLICES[start:] + SLICES[:start] if k in left and k != tested]
    if not order:
        # the last slice left waits for its own unread test behind a spacer at the slice before
        before = SLICES[SLICES.index(tested) - 1]
        return None, latest[before], before
    k = order[0]
    before = SLICES[SLICES.index(k) - 1]
    if before != standing:
        return None, latest[before], before
    latest[k] = searches[k].point()
    return k, latest[k], k


def run_model(folder, vdd, header, netlist, corner):
    folder = pathlib.Path(folder)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs["ladder"] = pool.submit(run_ladder, folder / "ladder", vdd, header, netlist)
        for k in SLICES:
            jobs[k] = pool.submit(run_slice, folder / f"slice{k + 4}", vdd, header, netlist, k)
        results = {name: job.result() for name, job in jobs.items()}
    ladder = results["ladder"]
    slices = {k: results[k] for k in SLICES}
    print_ladder(ladder)
    for k in SLICES:
        part = slices[k]
        n = k + 4
        ideal = ladder[k]["stored"] - ladder[k]["error"]
        print(f"kept{n}_error_mv = {(kept(ladder[k], part) - ideal) * 1e3:.3f}")
        print(f"offset{n}_mv = {part['offset'] * 1e3:.3f}")
        print(f"gain{n} = {part['gain']:.4f}")
        print(f"t0_{n}_ps = {part['t0'] * 1e12:.1f}")
        print(f"tau{n}_ps = {part['tau'] * 1e12:.1f}")
    sys.stdout.flush()
    parameters = folder / "params.txt"
    write_parameters(parameters, vdd, ladder, slices, corner)
    model = model_thresholds(folder / "ramp", parameters)
    for k in SLICES:
        print(f"model{k + 4}_mv = {model[k] * 1e3:.3f}")

    # the search runs in source levels: each window is centred where the ladder run, whose
    # input steps as the search's does, put the model's threshold behind the source
    # impedance. At the SMPE edge the seven slices' sampling still moves the pins, by about
    # 1.3 % of the level at tt, against 0.1 % in the one-slice runs
    centres = {k: model[k] - ladder[k]["pin_offset"] for k in SLICES}
    trips, beyond, tests, waves, samples = search_core(folder / "core", vdd, header, netlist, centres)
    print(f"core_samples = {samples}")
    gaps = {}
    for k in SLICES:
        n = k + 4
        if k in beyond:
            # the trip point lies past the window's edge: the gap is at least the half window
            side = beyond[k]
            print(f"# slice {k:+d}: trip point {'below' if side < 0 else 'above'} the window")
            gaps[k] = side * WINDOW
            continue
        # a first test can land within microvolts of the trip point and stay balanced: one
        # test then refers it to the pins
        trip = trips[k] + pin_offset(waves, vdd, tests[k], trips[k], least=1)
        gaps[k] = trip - model[k]
        print(f"trip{n}_mv = {trip * 1e3:.3f}")
        print(f"gap{n}_mv = {gaps[k] * 1e3:.3f}")
    print(f"threshold_gap_mv = {max(abs(gap) for gap in gaps.values()) * 1e3:.3f}")


def environment():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"model.py: {name} is not set; run it from sign-off")
    return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("ladder", "model"):
        sys.exit("usage: model.py ladder|model")
    folder, vdd, header, netlist = environment()
    try:
        if sys.argv[1] == "ladder":
            print_ladder(run_ladder(pathlib.Path(folder) / "ladder", vdd, header, netlist))
        else:
            run_model(folder, vdd, header, netlist, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    except (ModelError, SearchError, SpiceError, MeasureError) as error:
        sys.exit(f"model.py: {error}")


if __name__ == "__main__":
    main()
