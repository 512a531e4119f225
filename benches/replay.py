#!/usr/bin/env python3
"""The sine and wake benches in two runs: the core without the logic, then the logic alone.

Step 1 runs benches/BENCH.sp, the core with stand-in loads for the logic's inputs, and
saves the pins, the supply and the logic's inputs. Step 2 runs benches/logic.sp, the
synthesised logic alone on its own supply at the corner's vdd, each input a PWL source
through its saved points (those it needs to pass within REPLAY_TOLERANCE of all of them).
codes.py judges the codes of step 2 against the pins of step 1 and adds the two runs'
power. Run by sign-off as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
works in $SIGNOFF_DIR, and runs one ngspice at a time.
"""
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from spice import FAILURES, ROOT, spiceinit  # noqa: E402

BENCHES = ("sine", "wake")
# the logic's inputs, each replayed by a source named V and the node
INPUTS = ["lclk", "rst_n", "pd"] + [f"therm{n}" for n in range(1, 8)]
REPLAY_FILE = "replay.spice"
PAIRS_A_LINE = 4
# Every PWL corner is a breakpoint, where ngspice cuts its order and its step to a tenth of
# the gap to the next: with each saved point a corner, the sine's logic run took twice the
# core's. A point is kept where the line between its kept neighbours would pass further
# than this from a saved point, which leaves about a sixth of them (design notes, logic)
REPLAY_TOLERANCE = 0.05


class ReplayError(Exception):
    pass


def deck_text(path, includes, local=()):
    """A bench deck with the given files included after its title line, and its other
    includes made absolute under the project's root, except those named in local, which
    the run's folder holds."""
    lines = pathlib.Path(path).read_text().splitlines()
    text = [lines[0]] + [f".include {name}" for name in includes]
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.I)
        if match and match.group(1) not in local and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        text.append(line)
    return "\n".join(text) + "\n"


def corners(time, value, tolerance):
    """Saved points that a line through them passes within tolerance of all others
    (Ramer-Douglas-Peucker): the first and the last, and each point furthest off the line
    between two kept ones while that is further than tolerance."""
    keep = np.zeros(time.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, time.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        off = np.abs(value[inner] - line)
        worst = int(np.argmax(off))
        if off[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return keep


def replay_sources(waves, nodes=INPUTS, tolerance=REPLAY_TOLERANCE):
    """A PWL source on each node through the corners of its saved waveform, and tstop, the
    saved run's end, for the deck's transient."""
    time = waves["time"]
    if time.size < 2 or time[0] != 0:
        raise MeasureError("the saved run does not start at 0 s")
    # wrdata may repeat a time point at a breakpoint; PWL times must rise
    rising = np.concatenate(([True], np.diff(time) > 0))
    time = time[rising]
    lines = [f"* replayed from the core's run: {time.size} points from 0 to {time[-1]:.10e} s,",
             f"* the corners within {tolerance * 1e3:g} mV of all of them",
             f".csparam tstop={time[-1]:.10e}"]
    for node in nodes:
        if node not in waves:
            raise MeasureError(f"the saved run holds no {node}")
        value = waves[node][rising]
        keep = corners(time, value, tolerance)
        pairs = [f"{t:.10e} {v:.6e}" for t, v in zip(time[keep], value[keep])]
        lines.append(f"* {node}: {keep.sum()} corners")
        lines.append(f"V{node.upper()} {node} 0 PWL(")
        lines += ["+ " + " ".join(pairs[i:i + PAIRS_A_LINE]) for i in range(0, len(pairs), PAIRS_A_LINE)]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_replay(bench, folder):
    """replay.spice from the step-1 file of bench in folder; returns its point count."""
    folder = pathlib.Path(folder)
    waves = read_wrdata(folder / f"{bench}.dat", codes.VECTORS[bench])
    (folder / REPLAY_FILE).write_text(replay_sources(waves))
    return waves["time"].size


def run_spice(folder, name):
    """ngspice in batch mode on folder/name.sp, its output in name.log; returns its CPU seconds.
    Any error that ngspice printed fails the run, even where it wrote its data."""
    folder = pathlib.Path(folder)
    # batch mode prints the time of every point unless told not to
    (folder / ".spiceinit").write_text(spiceinit() + "set norefvalue\n")
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = [line for line in log.read_text(errors="replace").splitlines()
              if any(sign in line.lower() for sign in FAILURES)]
    if failed:
        raise ReplayError(f"{name}: ngspice failed ({failed[0].strip()}), see {log}")
    if status:
        raise ReplayError(f"{name}: ngspice exited with {status}, see {log}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def run(bench, folder, vdd, header, netlist):
    folder = pathlib.Path(folder)
    (folder / f"{bench}.sp").write_text(deck_text(ROOT / "benches" / f"{bench}.sp", [header, netlist]))
    core_cpu = run_spice(folder, bench)
    points = write_replay(bench, folder)
    (folder / "logic.sp").write_text(deck_text(ROOT / "benches/logic.sp", [header], local=[REPLAY_FILE]))
    logic_cpu = run_spice(folder, "logic")
    print(f"replay.py: core {core_cpu:.0f} CPU s, {points} points; logic {logic_cpu:.0f} CPU s",
          file=sys.stderr)
    codes.judge(bench, folder, vdd)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit("usage: replay.py sine|wake")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            sys.exit(f"replay.py: {name} is not set; run it from sign-off")
    try:
        run(sys.argv[1], os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (ReplayError, MeasureError) as error:
        sys.exit(f"replay.py: {error}")


if __name__ == "__main__":
    main()
