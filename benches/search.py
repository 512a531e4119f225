#!/usr/bin/env python3
"""Trip-point search and decision time on the whole core.

Each step is one short transient of 1.7 clocks: a far-side sample,
then the test sample. The search halves a window around the ideal threshold
of a slice. One ngspice process in pipe mode holds the core for all steps
of a slice: the netlist and its mismatch draw are read once, and each step
alters the input sources and runs the transient again.
Run by sign-off as a command bench; it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "design"))
from sim import spiceinit  # noqa: E402
from measure import MeasureError, crossing, crossings, mean_between, read_wrdata, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 4e-9
FAR_SAMPLE = 0.2e-9
TEST_SAMPLE = 4.2e-9
INPUT_STEP = 1.2e-9
STOP = 6.9e-9
OVERDRIVE = 0.002
SEARCH = {"threshold": (0.064, 4), "decision": (0.024, 6)}
FAR = 0.5
PROBES = ["clk", "therm", "s1e", "sc", "outp", "outn", "smpe", "vrefp", "vrefn"]

SLICE_DECK = """search, slice {k:+d}: far-side then test sample, inputs set by each step
.include {header}
.include {netlist}
.include {root}/cells/dawlatch_core.spice
.include {root}/benches/fixture.spice
.include {root}/benches/therm_load.spice

VCLK clk_s 0 PULSE({{vdd}} 0 {fall} 50p 50p {low} {period})
VSLEEP sleep_s 0 0
* each input is a half of the differential voltage on top of vcm
VINP inp_s vcm PWL(0 0 {step} 0 {step_end} 0)
VINN inn_s vcm PWL(0 0 {step} 0 {step_end} 0)
.end
"""

NODES = "v(clk) v(therm{n}) v(xdut.xs{n}.s1e) v(xdut.xs{n}.sc) v(xdut.xs{n}.outp) v(xdut.xs{n}.outn) v(smpe) v(vrefp) v(vrefn)"

STEP_COMMANDS = """alter @vinp[pwl] = [ 0 {inp_far} {step} {inp_far} {step_end} {inp_test} ]
alter @vinn[pwl] = [ 0 {inn_far} {step} {inn_far} {step_end} {inn_test} ]
tran 50p {stop}
wrdata {data} {nodes}
destroy all"""


FAILURES = ("error", "timestep too small", "no such command", "interrupted", "cannot")


class SearchError(Exception):
    pass


def bisect(decide, low, high, steps):
    """Trip point of decide(v), which is true above it, to (high - low) / 2**steps.

    A window whose decisions never change does not hold the trip point, which is an error.
    """
    if not low < high:
        raise SearchError(f"empty window {low:g} to {high:g}")
    seen = set()
    for _ in range(steps):
        middle = (low + high) / 2
        above = bool(decide(middle))
        seen.add(above)
        if above:
            high = middle
        else:
            low = middle
    if len(seen) < 2:
        side = "below" if seen == {True} else "above"
        raise SearchError(f"trip point lies {side} the window")
    return (low + high) / 2


class Core:
    """Short transients of the whole core at the corner that sign-off set."""

    def __init__(self, folder, vdd):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.runs = 0
        self.last = None
        self.process = None
        self.slice = None
        self.log = None
        self.said = 0
        (self.folder / ".spiceinit").write_text(spiceinit())

    def start(self, k):
        """Read the core once for slice k, in an ngspice process that waits for commands."""
        self.close()
        name = f"slice{k:+d}"
        deck = SLICE_DECK.format(
            k=k, root=ROOT, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            fall=FAR_SAMPLE, low=PERIOD / 2 - 50e-12, period=PERIOD,
            step=INPUT_STEP, step_end=INPUT_STEP + 50e-12)
        (self.folder / f"{name}.sp").write_text(deck)
        self.open(name)
        self.slice = k
        self.command(f"save {NODES.format(n=k + 4)}", name)

    def open(self, name):
        """Start ngspice on the deck name.sp in pipe mode; its output goes to name.log."""
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("option noinit", name)

    def command(self, text, name):
        """Send commands, read until their end mark, and fail on any error that ngspice printed."""
        self.said += 1
        mark = f"@@ end {self.said}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SearchError(f"{name}: ngspice has stopped, see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise SearchError(f"{name}: ngspice stopped before the end of its commands, see {self.log.name}")
        self.log.flush()
        failed = [line for line in lines if any(sign in line.lower() for sign in FAILURES)]
        if failed:
            raise SearchError(f"{name}: ngspice failed ({failed[0].strip()}), see {self.log.name}")
        return lines

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
            self.log.close()
            self.process = None

    def step(self, k, far, test):
        if self.slice != k or self.process is None:
            self.start(k)
        self.runs += 1
        name = f"step{self.runs:03d}"
        data = self.folder / f"{name}.dat"
        commands = STEP_COMMANDS.format(
            inp_far=far / 2, inn_far=-far / 2, inp_test=test / 2, inn_test=-test / 2,
            step=INPUT_STEP, step_end=INPUT_STEP + 50e-12, stop=STOP,
            data=data.name, nodes=NODES.format(n=k + 4))
        self.command(commands, name)
        if not data.exists():
            raise SearchError(f"{name}: ngspice wrote no data, see {self.log.name}")
        self.last = read_wrdata(data, PROBES)
        return self.last

    def decision(self, waves, far):
        """Latch levels after the far-side and the test sample; the far one must match its side."""
        half = self.vdd / 2
        after_far = value_at(waves["time"], waves["therm"], TEST_SAMPLE - 0.1e-9) > half
        if after_far != (far > 0):
            raise SearchError(f"far-side sample at {far:+g} V decided {'high' if after_far else 'low'}")
        strobe = crossing(waves["time"], waves["sc"], half, "rise", after=TEST_SAMPLE)
        decided = [crossings(waves["time"], waves[side], half, "rise") for side in ("outp", "outn")]
        if not any(times[times > strobe].size for times in decided):
            raise SearchError(f"no decision of the test sample within {STOP * 1e9:g} ns")
        return value_at(waves["time"], waves["therm"], waves["time"][-1]) > half

    def trip(self, k, window, steps, far):
        ideal = k * 0.125
        return bisect(lambda v: self.decision(self.step(k, far, v), far),
                      ideal - window, ideal + window, steps)


def decision_split(waves, vdd, edge):
    """Times from the falling clock at the pin: sampling phase, comparator clock, comparator, latch."""
    half = vdd / 2
    t = waves["time"]
    clock = crossing(t, waves["clk"], half, "fall", after=TEST_SAMPLE - 1e-9)
    sample = crossing(t, waves["s1e"], half, "fall", after=clock - 0.2e-9)
    strobe = crossing(t, waves["sc"], half, "rise", after=sample)
    side = "outp" if edge == "rise" else "outn"
    comparator = crossing(t, waves[side], half, "rise", after=strobe)
    therm = crossing(t, waves["therm"], half, edge, after=clock)
    port = crossing(t, waves["smpe"], half, "fall", after=clock - 0.2e-9)
    return {"clk_ph1e": sample - clock, "ph1e_cmp": strobe - sample,
            "comparator": comparator - strobe, "latch": therm - comparator,
            "total": therm - clock, "skew": port - sample}


def reference_span(waves):
    t = waves["time"]
    start, stop = TEST_SAMPLE - PERIOD / 2, TEST_SAMPLE
    return mean_between(t, waves["vrefp"], start, stop) - mean_between(t, waves["vrefn"], start, stop)


def run_threshold(core):
    k = 3
    trip = core.trip(k, *SEARCH["threshold"], far=-FAR)
    ideal = k * reference_span(core.last) / 4
    print(f"trip_mv = {trip * 1e3:.3f}")
    print(f"ideal_mv = {ideal * 1e3:.3f}")
    print(f"error_mv = {(trip - ideal) * 1e3:.3f}")


def run_decision(core):
    """Each side is timed around its own trip point, searched after the same far-side sample,
    because the previous sample moves the trip point."""
    worst = None
    skews = []
    for k in (0, 3):
        trips = {}
        for far, sign, edge in ((-FAR, 1, "rise"), (FAR, -1, "fall")):
            trips[edge] = core.trip(k, *SEARCH["decision"], far=far)
            waves = core.step(k, far, trips[edge] + sign * OVERDRIVE)
            if core.decision(waves, far) != (edge == "rise"):
                raise SearchError(f"slice {k:+d} decided the wrong way at {sign * OVERDRIVE * 1e3:+g} mV from its trip point")
            split = decision_split(waves, core.vdd, edge)
            skews.append(abs(split["skew"]))
            print(f"trip{k}_{edge}_mv = {trips[edge] * 1e3:.3f}")
            print(f"t_k{k}_{edge}_ns = {split['total'] * 1e9:.4f}")
            if worst is None or split["total"] > worst["total"]:
                worst = split
        print(f"memory{k}_mv = {(trips['rise'] - trips['fall']) * 1e3:.3f}")
    for name in ("clk_ph1e", "ph1e_cmp", "comparator", "latch"):
        print(f"split_{name}_ps = {worst[name] * 1e12:.1f}")
    print(f"sample_skew_ps = {max(skews) * 1e12:.1f}")
    print(f"t_dec_ns = {worst['total'] * 1e9:.4f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("threshold", "decision"):
        sys.exit("usage: search.py threshold|decision")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"search.py: {name} is not set; run it from sign-off")
    core = Core(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    try:
        {"threshold": run_threshold, "decision": run_decision}[sys.argv[1]](core)
    except (SearchError, MeasureError) as error:
        sys.exit(f"search.py: {error}")
    finally:
        core.close()
    print(f"ngspice_runs = {core.runs}")


if __name__ == "__main__":
    main()
