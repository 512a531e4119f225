#!/usr/bin/env python3
"""The sine and wake benches in two runs: the core without the logic, then the logic alone.

Step 1 runs benches/BENCH.sp, the core with stand-in loads for the logic's inputs, and
saves the pins, the supply and the logic's inputs. Step 2 runs benches/logic.sp, the
synthesised logic alone on its own supply at the corner's vdd, each input a PWL source
through its saved points (those it needs to pass within REPLAY_TOLERANCE of all of them),
in two pieces side by side that are joined into one logic.dat. codes.py judges the codes
of step 2 against the pins of step 1 and adds the two runs' power. Run by sign-off as a
command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import codes  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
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
# the logic run is cut in two pieces that run side by side, to halve its wall time: the
# second starts WARM_CLOCKS before the join from its own reset, which VALID needs 17 LCLK
# edges to leave, and only its part from the join on is kept. The join lies JOIN_LEAD
# before a rising LCLK edge, after THERM has settled (1.4 ns after the falling edge at most)
PERIOD = 4e-9
WARM_CLOCKS = 19
JOIN_LEAD = 0.3e-9
JOIN_MARGIN = 0.5e-9
RESET_END = 1e-9
# CODE and VALID are compared this long before the join, clear of the rising edge that
# moves them (the join lies JOIN_LEAD before the next one)
AGREE_BEFORE = (1.0e-9, 2.0e-9, 3.0e-9)
AGREE_VECTORS = ["code0", "code1", "code2", "valid"]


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


def window(waves, start, stop):
    """The saved waveforms from start to stop, shifted to start at 0 s; the edges of the
    window are interpolated."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return {name: (grid - start if name == "time" else np.interp(grid, time, value))
            for name, value in waves.items()}


def split_points(waves, vdd):
    """Where the logic run is cut into two pieces that run side by side: join, a little
    before a rising LCLK edge near the middle, and start, WARM_CLOCKS before it, where the
    second piece begins from its own reset.

    The second piece must see SLEEP low and RST_N high throughout, so that its reset, its
    synchroniser and its wake count have settled, and VALID risen, by the join.
    """
    time = waves["time"]
    end = time[-1]
    edges = crossings(time, waves["lclk"], vdd / 2, "rise")
    target = (end + WARM_CLOCKS * PERIOD) / 2
    if edges.size == 0:
        raise ReplayError("the saved run has no LCLK edge")
    join = edges[np.argmin(np.abs(edges - target))] - JOIN_LEAD
    start = join - WARM_CLOCKS * PERIOD
    quiet = time >= start
    if np.any(waves["pd"][quiet] > vdd / 2) or np.any(waves["rst_n"][quiet] < vdd / 2):
        raise ReplayError(f"SLEEP or RST_N moves after {start * 1e9:.1f} ns, where the logic run's "
                          "second piece starts")
    return join, start


def write_replay(bench, folder, vdd):
    """The logic run's two pieces, each a folder with replay.spice, from the step-1 file of
    bench in folder; returns the point count, the join and the start of the second piece."""
    folder = pathlib.Path(folder)
    waves = read_wrdata(folder / f"{bench}.dat", codes.VECTORS[bench])
    join, start = split_points(waves, vdd)
    first = window(waves, 0.0, join + JOIN_MARGIN)
    second = window(waves, start, waves["time"][-1])
    second = with_reset(second, vdd)
    for piece, part in (("logic1", first), ("logic2", second)):
        (folder / piece).mkdir(exist_ok=True)
        (folder / piece / REPLAY_FILE).write_text(replay_sources(part))
    return waves["time"].size, join, start


def with_reset(waves, vdd):
    """The piece's own reset: RST_N low for its first nanosecond, then a 50 ps edge."""
    grid = np.union1d(waves["time"], [RESET_END, RESET_END + 50e-12])
    out = {name: np.interp(grid, waves["time"], value) for name, value in waves.items() if name != "time"}
    out["rst_n"] = np.interp(grid, [0.0, RESET_END, RESET_END + 50e-12, grid[-1]], [0.0, 0.0, vdd, vdd])
    out["time"] = grid
    return out


def merge(folder, join, start, vdd):
    """logic.dat from the two pieces: the first before the join, the second from it on.

    CODE and VALID of the two pieces must agree in the clock before the join, where both
    hold the same sample; a second piece whose warm-up did not settle fails the run.
    """
    folder = pathlib.Path(folder)
    parts = [read_wrdata(folder / piece / codes.LOGIC_FILE, codes.LOGIC_VECTORS) for piece in ("logic1", "logic2")]
    keep = [parts[0]["time"] < join, parts[1]["time"] + start >= join]
    if not keep[0].any() or not keep[1].any():
        raise ReplayError("a piece of the logic run does not reach the join")
    for when in join - np.array(AGREE_BEFORE):
        levels = [[np.interp(when - shift, part["time"], part[name]) > vdd / 2 for name in AGREE_VECTORS]
                  for part, shift in zip(parts, (0.0, start))]
        if levels[0] != levels[1]:
            raise ReplayError(f"the logic run's two pieces disagree at {when * 1e9:.2f} ns, before "
                              "their join (CODE, VALID)")
    time = np.concatenate((parts[0]["time"][keep[0]], parts[1]["time"][keep[1]] + start))
    columns = []
    for name in codes.LOGIC_VECTORS:
        value = np.concatenate((parts[0][name][keep[0]], parts[1][name][keep[1]]))
        columns += [time, value]
    np.savetxt(folder / codes.LOGIC_FILE, np.column_stack(columns), fmt="%.12e")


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
    points, join, start = write_replay(bench, folder, vdd)
    pieces = [folder / "logic1", folder / "logic2"]
    for piece in pieces:
        (piece / "logic.sp").write_text(deck_text(ROOT / "benches/logic.sp", [header], local=[REPLAY_FILE]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(len(pieces)) as pool:
        list(pool.map(lambda piece: run_spice(piece, "logic"), pieces))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    logic_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    merge(folder, join, start, vdd)
    print(f"replay.py: core {core_cpu:.0f} CPU s, {points} points; logic {logic_cpu:.0f} CPU s in two "
          f"pieces joined at {join * 1e9:.2f} ns", file=sys.stderr)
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
