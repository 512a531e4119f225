#!/usr/bin/env python3
"""Trip-point search and decision time on the whole core.

Each step is one short transient of 1.7 clocks: a far-side sample,
then the test sample. The search halves a window around the ideal threshold
of a slice.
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

STEP_DECK = """search step, slice {k:+d}, {far:+.4f} V then {test:+.6f} V
.include {header}
.include {netlist}
.include {root}/cells/dawlatch_core.spice
.include {root}/benches/fixture.spice
.include {root}/benches/therm_load.spice

VCLK clk_s 0 PULSE({{vdd}} 0 {fall} 50p 50p {low} {period})
VSLEEP sleep_s 0 0
VINP inp_s 0 PWL(0 {{vcm+{far}/2}} {step} {{vcm+{far}/2}} {step_end} {{vcm+{test}/2}})
VINN inn_s 0 PWL(0 {{vcm-{far}/2}} {step} {{vcm-{far}/2}} {step_end} {{vcm-{test}/2}})

.control
save v(clk) v(therm{n}) v(xdut.xs{n}.s1e) v(xdut.xs{n}.sc) v(xdut.xs{n}.outp) v(xdut.xs{n}.outn) v(smpe) v(vrefp) v(vrefn)
tran 50p {stop}
wrdata {data} v(clk) v(therm{n}) v(xdut.xs{n}.s1e) v(xdut.xs{n}.sc) v(xdut.xs{n}.outp) v(xdut.xs{n}.outn) v(smpe) v(vrefp) v(vrefn)
.endc
.end
"""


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
        (self.folder / ".spiceinit").write_text(spiceinit())

    def step(self, k, far, test):
        self.runs += 1
        n = k + 4
        name = f"step{self.runs:03d}"
        deck = STEP_DECK.format(
            k=k, n=n, far=far, test=test, root=ROOT,
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            fall=FAR_SAMPLE, low=PERIOD / 2 - 50e-12, period=PERIOD, stop=STOP,
            step=INPUT_STEP, step_end=INPUT_STEP + 50e-12,
            data=f"{name}.dat")
        (self.folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        failed = [line for line in result.stdout.lower().splitlines()
                  if line.strip().startswith("error") or "timestep too small" in line]
        if result.returncode != 0 or failed:
            raise SearchError(f"{name}: ngspice failed, see {name}.log")
        self.last = read_wrdata(self.folder / f"{name}.dat", PROBES)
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
    print(f"ngspice_runs = {core.runs}")


if __name__ == "__main__":
    main()
