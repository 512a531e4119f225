#!/usr/bin/env python3
"""Trip-point searches and decision time, each search one transient.

The input alternates between a far-side sample and a test sample, two clocks a test.
ngspice runs in pipe mode and pauses after each decision: the latch is read, the next
test level is set on a source that the input does not follow at that moment, and the
transient resumes. Run by sign-off as a command bench; it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossing, mean_between, read_wrdata, value_at  # noqa: E402
from spice import Session, SpiceError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 4e-9
FIRST_FALL = 2.125e-9
READ_AFTER = 1.85e-9
FAR = 0.5
OVERDRIVE = 0.002
THRESHOLD_WINDOW = (0.032, 0.002)
DECISION_WINDOW = (0.016, 0.001)
# the second side's trip point, searched from the first side's: they differ by the memory of
# the previous sample, a few mV once the stored threshold settles within RST
FOLLOW_WINDOW = (0.004, 0.001)
WIDENINGS = 3
# a test sample within microvolts of the trip point can leave the latch metastable past the
# read (a balanced latch regenerates with a time constant near 130 ps at ss on the drawn
# slice); the pair is then repeated 0.2 mV further up, inside the 1 mV bin, at most twice.
# A level still undecided after that, between two decided sides, is taken as the trip point
# (the middle of the retried span)
METASTABLE_STEP = 0.2e-3
METASTABLE_RETRIES = 2
# the decision bench times edges, so it runs at the tighter tolerance that the other benches
# trade for speed (design notes, simulation speed)
TIMING_OPTIONS = "reltol=1e-4"
# the transient's nominal end, never reached: each bench pauses after its last test
LONGEST = 1e-6
# at reltol 1e-3 the default 50 ps step limit reads trip points 4 to 6 mV high: one sample at
# ss_cold gave 352 mV, 346 mV at reltol 1e-5 and 348 mV at 1e-4; steps of at most 30 ps
# gave 348 mV for 9 % more time (design notes, simulation speed)
THRESHOLD_STEP = "30p"

CLOCK = "VCLK clk_s 0 PULSE(0 {vdd} 0.1n 50p 50p 1.95n 4n)\nVSLEEP sleep_s 0 0\n"

# the input is the far level while sel is high and the test level while it is low; sel
# turns 1.75 ns after each sampling edge, when the decision is made and latched
STIMULUS = """VSEL sel 0 PULSE(1 0 3.875n 50p 50p 3.95n 8n)
VFAR far 0 DC {far}
VTST tst 0 DC {test}
BDIF dif 0 V = v(sel)*v(far) + (1 - v(sel))*v(tst)
BINP inp_s 0 V = v(vcm) + 0.5*v(dif)
BINN inn_s 0 V = v(vcm) - 0.5*v(dif)
"""

DUTS = {
    "core": {"files": ["cells/dawlatch_core.spice", "benches/fixture.spice", "benches/core.spice",
                       "benches/therm_load.spice"],
             "therm": "therm{n}", "slice": "xdut.xs{n}", "smpe": "smpe",
             "slices": (-3, -2, -1, 0, 1, 2, 3)},
    "slice": {"files": ["cells/dawlatch_header.spice", "cells/dawlatch_ladder.spice", "cells/dawlatch_clkgen.spice",
                        "benches/fixture.spice", "benches/slice.spice"],
              "therm": "therm", "slice": "xs", "smpe": "smpe", "slices": (3,)},
}

PROBES = ["clk", "vinp", "vinn", "ginp", "smpe", "sc", "outp", "outn", "therm", "vrefp", "vrefn"]


class SearchError(Exception):
    pass


class Beyond(SearchError):
    """The trip point lies outside the window and its widenings."""

    def __init__(self, side):
        self.side = side
        super().__init__(f"trip point lies {'below' if side < 0 else 'above'} the widened window")


class Undecided(SearchError):
    """The latch had not settled on a side, or THERM had not followed it, at the read."""


class TripSearch:
    """Trip point of a decision that reads high above it.

    The window centre +- half is halved down to one bin. A side that was never seen is
    tested at the window's edge, and if the trip point lies beyond it the window moves
    out by its own width, at most WIDENINGS times.
    """

    def __init__(self, centre, half, resolution, widenings=WIDENINGS):
        if not half > 0 or not resolution > 0:
            raise SearchError("the window and the bin must be positive")
        self.low, self.high = centre - half, centre + half
        self.width = 2 * half
        self.resolution = resolution
        self.seen_low = self.seen_high = False
        self.widened = 0
        self.widenings = widenings
        self.pending = None
        self.trip = None

    def point(self):
        """The next level to test, or None once the trip point is known."""
        if self.trip is not None:
            return None
        if self.high - self.low > self.resolution * (1 + 1e-9):
            self.pending = (self.low + self.high) / 2
        elif not self.seen_low:
            self.pending = self.low
        elif not self.seen_high:
            self.pending = self.high
        else:
            self.trip = (self.low + self.high) / 2
            return None
        return self.pending

    def bracketed(self, level):
        """Whether both sides have been decided and level lies between them."""
        return self.seen_low and self.seen_high and self.low < level < self.high

    def feed(self, above):
        level, self.pending = self.pending, None
        if level is None:
            raise SearchError("a decision came with no level pending")
        if above:
            self.seen_high = True
            if level == self.low:
                self.move(-1)
            else:
                self.high = level
        else:
            self.seen_low = True
            if level == self.high:
                self.move(+1)
            else:
                self.low = level

    def move(self, side):
        if self.widened == self.widenings:
            raise Beyond(side)
        self.widened += 1
        if side < 0:
            self.low, self.high = self.low - self.width, self.low
            self.seen_low = False
        else:
            self.low, self.high = self.high, self.high + self.width
            self.seen_high = False


def deck_text(dut, header, netlist, far, test, options=""):
    lines = [f"search on the {dut}: a far-side and a test sample each 8 ns",
             f".include {header}", f".include {netlist}"]
    if options:
        lines.append(f".option {options}")
    lines += [f".include {ROOT}/{name}" for name in DUTS[dut]["files"]]
    lines += [CLOCK, STIMULUS.format(far=far, test=test)]
    return "\n".join(lines)


class Bench:
    """One transient of the core or of one slice, paused after every sample."""

    def __init__(self, folder, vdd, dut, header, netlist, k, far, extra=(), options="", step=None):
        self.vdd = vdd
        self.tran = f"{step} {LONGEST:.6g} 0 {step}" if step else f"50p {LONGEST:.6g}"
        self.dut = DUTS[dut]
        if k not in self.dut["slices"]:
            raise SearchError(f"the {dut} bench has no slice {k:+d}")
        n = k + 4
        inside = self.dut["slice"].format(n=n)
        # an extracted slice is flat, with the schematic's inner names joined by '_'
        flat = "xsmp_gip" in pathlib.Path(netlist).read_text()
        self.nodes = {"therm": self.dut["therm"].format(n=n), "outp": inside + ".outp",
                      "outn": inside + ".outn", "sc": inside + ".sc",
                      "ginp": inside + (".xsmp_gip" if flat else ".xsmp.gip")}
        self.samples = 0
        self.retried = 0
        self.balanced = 0
        self.far = far
        self.test = 0.0
        self.timed = []
        self.tests = []
        saved = ["clk", "vinp", "vinn", self.nodes["ginp"], self.dut["smpe"], self.nodes["sc"], self.nodes["outp"],
                 self.nodes["outn"], self.nodes["therm"], "vrefp", "vrefn"]
        self.saved = [f"v({node})" for node in saved + list(extra)]
        self.probes = PROBES + list(extra)
        text = deck_text(dut, header, netlist, far, 0.0, options)
        text += "\n.save " + " ".join(self.saved) + "\n.end\n"
        self.folder = pathlib.Path(folder)
        (self.folder / "search.sp").write_text(text)
        self.session = Session(self.folder, "search")
        self.warm_up()

    def warm_up(self):
        """A first pair at the far level on both samples: the transient starts from the operating
        point, not from the state of a running converter, and its first test can decide apart
        from every later one."""
        self.session.command(f"alter VTST dc = {self.far:.9g}")
        self.test = self.far
        if self.sample()[0] != (self.far > 0):
            raise SearchError(f"warm-up sample at {self.far:+g} V decided the wrong way")

    def read(self, falling):
        """Decision of the sample taken at the falling edge of that time."""
        self.session.pause_at(falling + READ_AFTER, self.tran)
        nodes = self.nodes
        values = self.session.values([f"v({nodes['outp']})", f"v({nodes['outn']})", f"v({nodes['therm']})"])
        half = self.vdd / 2
        outp, outn, therm = (values[f"v({nodes[side]})"] > half for side in ("outp", "outn", "therm"))
        if outp == outn:
            raise Undecided(f"the comparator has not decided the sample of {falling * 1e9:.3f} ns")
        if outp != therm:
            raise Undecided(f"THERM disagrees with the comparator after the sample of {falling * 1e9:.3f} ns")
        return therm

    def sample(self):
        """A far-side sample, then the test sample at level; returns the test's decision and its edge."""
        far_fall = FIRST_FALL + 8e-9 * self.samples
        test_fall = far_fall + PERIOD
        self.samples += 1
        try:
            far_above = self.read(far_fall)
        except Undecided as error:
            raise SearchError(f"far-side sample: {error}") from None
        if far_above != (self.far > 0):
            raise SearchError(f"far-side sample at {self.far:+g} V decided the wrong way")
        above = self.read(test_fall)
        self.tests.append((self.test, test_fall))
        return above, test_fall

    def set_next(self, level, far=None):
        """Levels for the next pair of samples, set while neither source is followed."""
        self.test = level
        commands = [f"alter VTST dc = {level:.9g}"]
        if far is not None and far != self.far:
            commands.append(f"alter VFAR dc = {far:.9g}")
            self.far = far
        self.session.command("\n".join(commands))

    def trip(self, centre, window, far):
        search = TripSearch(centre, *window)
        level = search.point()
        self.set_next(level, far)
        while level is not None:
            try:
                above = self.settled_sample(level)
            except Undecided:
                # still balanced at the read on every retry: the trip point lies within the
                # retried span, once both sides have been seen around it
                if not search.bracketed(level):
                    raise
                self.balanced += 1
                return level + METASTABLE_STEP * METASTABLE_RETRIES / 2
            search.feed(above)
            level = search.point()
            if level is not None:
                self.set_next(level)
        return search.trip

    def settled_sample(self, level):
        """The test's decision; a metastable one is repeated METASTABLE_STEP higher."""
        for attempt in range(METASTABLE_RETRIES + 1):
            try:
                return self.sample()[0]
            except Undecided:
                if attempt == METASTABLE_RETRIES:
                    raise
                self.retried += 1
                level += METASTABLE_STEP
                self.set_next(level)

    def timed_sample(self, level):
        """A test sample whose waveforms are kept for the decision split."""
        self.set_next(level)
        above, edge = self.sample()
        self.timed.append(edge)
        return above

    def waves(self):
        """Waveforms up to the last pause; the transient is not run to its end."""
        data = self.folder / "search.dat"
        self.session.command(f"wrdata {data.name} " + " ".join(self.saved))
        return read_wrdata(data, self.probes)

    def close(self):
        self.session.close()


def decision_split(waves, vdd, edge, falling):
    """Times from the falling clock at the pin: sampling edge, comparator clock, comparator, latch.

    The sampling edge is the input switches' gate falling to VDD/2 above the input.
    """
    half = vdd / 2
    t = waves["time"]
    after = falling - 0.5e-9
    clock = crossing(t, waves["clk"], half, "fall", after=after)
    sample = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=clock - 0.2e-9)
    strobe = crossing(t, waves["sc"], half, "rise", after=sample - 0.2e-9)
    side = "outp" if edge == "rise" else "outn"
    comparator = crossing(t, waves[side], half, "rise", after=strobe)
    therm = crossing(t, waves["therm"], half, edge, after=clock)
    port = crossing(t, waves["smpe"], half, "fall", after=clock - 0.2e-9)
    return {"clk_sample": sample - clock, "sample_cmp": strobe - sample,
            "comparator": comparator - strobe, "latch": therm - comparator,
            "total": therm - clock, "skew": port - sample}


def reference_span(waves, start, stop):
    t = waves["time"]
    return mean_between(t, waves["vrefp"], start, stop) - mean_between(t, waves["vrefn"], start, stop)


def pin_offset(waves, vdd, tests, trip, least=2):
    """The input at the pins as the MDAC samples it (SMPE falling) minus the level set behind
    the bench's source impedance, averaged over the two tests nearest the trip point.

    The slices' own sampling kick is still settling on the input at that edge (a few mV at
    ss_hot); codes are judged against the pins at SMPE, so the trip point is given there too.
    """
    missing = [name for name in ("time", "smpe", "vinp", "vinn") if name not in waves]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} to refer the trip point to the pins")
    nearest = sorted(tests, key=lambda test: abs(test[0] - trip))[:2]
    if len(nearest) < least:
        raise MeasureError(f"fewer than {least} tests to refer the trip point to the pins")
    t = waves["time"]
    offsets = []
    for level, falling in nearest:
        edge = crossing(t, waves["smpe"], vdd / 2, "fall", after=falling - 1e-9)
        if edge > falling + 1e-9:
            raise MeasureError(f"no SMPE edge within 1 ns of the clock edge at {falling * 1e9:.3f} ns")
        pins = value_at(t, waves["vinp"], edge) - value_at(t, waves["vinn"], edge)
        offsets.append(pins - level)
    return sum(offsets) / len(offsets)


def environment():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"search.py: {name} is not set; run it from sign-off")
    return (os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def run_threshold(folder, vdd, header, netlist, dut="core"):
    """Trip point of the k = +3 slice after a sample at the other end of the range."""
    k = 3
    bench = Bench(folder, vdd, dut, header, netlist, k, -FAR, step=THRESHOLD_STEP)
    try:
        trip = bench.trip(k * 0.125, THRESHOLD_WINDOW, -FAR)
        tests = bench.samples - 1          # the warm-up pair left out
        waves = bench.waves()
    finally:
        bench.close()
    ideal = k * reference_span(waves, FIRST_FALL, waves["time"][-1]) / 4
    offset = pin_offset(waves, vdd, bench.tests[1:], trip)
    print(f"tests = {tests}")
    print(f"metastable_retries = {bench.retried}")
    print(f"balanced_trips = {bench.balanced}")
    print(f"source_trip_mv = {trip * 1e3:.3f}")
    print(f"pin_offset_mv = {offset * 1e3:.3f}")
    print(f"trip_mv = {(trip + offset) * 1e3:.3f}")
    print(f"ideal_mv = {ideal * 1e3:.3f}")
    print(f"error_mv = {(trip + offset - ideal) * 1e3:.3f}")


def decide_slice(folder, vdd, dut, header, netlist, k):
    """Trip points after each far side and the decisions 2 mV past them, for slice k."""
    trips = {}
    bench = Bench(folder, vdd, dut, header, netlist, k, -FAR, options=TIMING_OPTIONS)
    try:
        sides = ((-FAR, 1, "rise"), (FAR, -1, "fall"))
        for far, sign, edge in sides:
            if edge == "rise":
                trips[edge] = bench.trip(k * 0.125, DECISION_WINDOW, far)
            else:
                trips[edge] = bench.trip(trips["rise"], FOLLOW_WINDOW, far)
            if bench.timed_sample(trips[edge] + sign * OVERDRIVE) != (edge == "rise"):
                raise SearchError(f"slice {k:+d} decided the wrong way at {sign * OVERDRIVE * 1e3:+g} mV "
                                  "from its trip point")
        waves = bench.waves()
    finally:
        bench.close()
    splits = {edge: decision_split(waves, vdd, edge, falling)
              for (_, _, edge), falling in zip(sides, bench.timed)}
    return trips, splits, bench.retried, bench.balanced


def run_decision(folder, vdd, header, netlist, dut="core"):
    """Each side is timed at 2 mV past its own trip point, searched after the same far-side
    sample, because the previous sample can move the trip point. The slices run as two
    ngspice sessions side by side, each in a folder of its own."""
    slices = (0, 3) if dut == "core" else (3,)
    folders = {k: pathlib.Path(folder) / f"k{k}" for k in slices}
    for path in folders.values():
        path.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(len(slices)) as pool:
        jobs = {k: pool.submit(decide_slice, folders[k], vdd, dut, header, netlist, k) for k in slices}
        results = {k: job.result() for k, job in jobs.items()}
    worst = None
    skews = []
    for k in slices:
        trips, splits, retried, balanced = results[k]
        for edge in ("rise", "fall"):
            split = splits[edge]
            skews.append(abs(split["skew"]))
            print(f"trip{k}_{edge}_mv = {trips[edge] * 1e3:.3f}")
            print(f"t_k{k}_{edge}_ns = {split['total'] * 1e9:.4f}")
            if worst is None or split["total"] > worst["total"]:
                worst = split
        print(f"memory{k}_mv = {(trips['rise'] - trips['fall']) * 1e3:.3f}")
        print(f"metastable_retries{k} = {retried}")
        print(f"balanced_trips{k} = {balanced}")
    for name in ("clk_sample", "sample_cmp", "comparator", "latch"):
        print(f"split_{name}_ps = {worst[name] * 1e12:.1f}")
    print(f"sample_skew_ps = {max(skews) * 1e12:.1f}")
    print(f"t_dec_ns = {worst['total'] * 1e9:.4f}")


def main():
    runs = {"threshold": run_threshold, "decision": run_decision}
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in runs or sys.argv[2:] not in ([], ["slice"], ["core"]):
        sys.exit("usage: search.py threshold|decision [core|slice]")
    dut = sys.argv[2] if len(sys.argv) == 3 else "core"
    folder, vdd, header, netlist = environment()
    try:
        runs[sys.argv[1]](folder, vdd, header, netlist, dut)
    except (SearchError, SpiceError, MeasureError) as error:
        sys.exit(f"search.py: {error}")


if __name__ == "__main__":
    main()
