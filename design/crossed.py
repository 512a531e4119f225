#!/usr/bin/env python3
"""Each block's shortest design bench at the crossings of design/sim.py, outside CI.

Runs the input bootstrap, the slice's split, the ladder taps and whichever comparator
decks exist, two ngspice processes at a time, and prints one table: bench, crossing,
the figures the bench printed, and works or fails. A bench fails when ngspice or the
script errs, when a figure is missing, or when it misses the line the design notes
hold it to at the locked corners. Each bench's own output stays in build/crossed/.
"""
import argparse
import concurrent.futures
import datetime
import hashlib
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import sim  # noqa: E402
from spice import FAILURES  # noqa: E402

WORKERS = 2
EXTRACTED = None      # an extracted dawlatch_slice netlist for the split, in place of its schematic

# lines of the design notes, held at every crossing
SPLIT_TOTAL_PS = 1400
TRACK_TAU_PS = 25
DIP_MV = 5
DRIVE_V = 0.7


class Bench:
    name = ""
    deck = None

    def command(self, corner, out):
        return [sys.executable, str(ROOT / "design/sim.py"), str(self.deck), "--corner", corner,
                "--out", str(out / f"{self.name}.{corner}")]

    def logs(self, corner, out):
        log = out / f"{self.name}.{corner}" / "run.log"
        return log.read_text() if log.exists() else ""

    def figures(self, text):
        """Figures as an ordered dict, and the names that were expected but not printed."""
        raise NotImplementedError

    def misses(self, figures):
        return []


def pairs(text):
    return {k: v for k, v in re.findall(r"(?<![\w.])(\w+)\s+=\s+(\S+)", text)}


class Bootstrap(Bench):
    name = "input_bootstrap"
    deck = ROOT / "design/input_bootstrap.sp"
    LEVELS = ("0.35", "0.6", "0.85")
    LINE = re.compile(r"vin (\S+): drive (\S+) V, 60% of vdd (\S+) ps after S, off (\S+) ps after SB, "
                      r"input dip (\S+) mV, bottom plate low (\S+) V")

    def figures(self, text):
        found = {m[0]: m[1:] for m in self.LINE.findall(text)}
        figures, missing = {}, []
        for level in self.LEVELS:
            if level not in found:
                missing.append(f"vin {level}")
                continue
            for label, value in zip(("drive_v", "on_ps", "off_ps", "dip_mv", "bb_low_v"), found[level]):
                figures[f"{label}@{level}"] = value
        return figures, missing

    def misses(self, figures):
        out = []
        for key, value in figures.items():
            if key.startswith("drive_v") and float(value) < DRIVE_V:
                out.append(f"drive {value} V < {DRIVE_V} at vin {key.split('@')[1]}")
            if key.startswith("dip_mv") and float(value) > DIP_MV:
                out.append(f"dip {value} mV > {DIP_MV} at vin {key.split('@')[1]}")
        return out


class Split(Bench):
    name = "slice_split"

    def command(self, corner, out):
        extracted = ["--extracted", EXTRACTED] if EXTRACTED else []
        return [sys.executable, str(ROOT / "design/slice.py"), "split", "--corner", corner,
                "--out", str(out / "slice")] + extracted

    def logs(self, corner, out):
        # the pipe-mode session stops its transient on purpose and fails on any error itself
        return ""

    def figures(self, text):
        figures, missing = {}, []
        for key in ("trip_rise_mv", "trip_fall_mv", "memory_mv"):
            value = pairs(text).get(key)
            if value is None:
                missing.append(key)
            else:
                figures[key] = value
        for edge in ("rise", "fall"):
            m = re.search(rf"^{edge}: clk_sample (\S+) sample_cmp (\S+) comparator (\S+) latch (\S+) "
                          rf"total (\S+) skew (\S+) ps", text, re.M)
            if m:
                figures.update(zip((f"{k}_{edge}" for k in ("clk_sample", "sample_cmp", "comparator",
                                                             "latch", "total", "skew")), m.groups()))
            else:
                missing.append(f"{edge} split")
            m = re.search(rf"^{edge}: common mode at sampling (\S+) V, lowest in the decision (\S+) V", text, re.M)
            if m:
                cm, low = (float(v) for v in m.groups())
                figures[f"cm_v_{edge}"] = m[1]
                figures[f"cm_fall_mv_{edge}"] = f"{(cm - low) * 1e3:.0f}"
            else:
                missing.append(f"{edge} common mode")
        patterns = {
            ("gain_sample", "gain_50ps"): r"gain at sampling (\S+), 50 ps after the comparator clock (\S+)",
            ("reset_xp_mv", "reset_ap_mv", "reset_xn_mv", "reset_an_mv"):
                r"reset end: XP - VREFP (\S+), AP - T7 (\S+), XN - VREFP (\S+), AN - T1 (\S+) mV",
            ("track_ps",): r"^track: .* length (\S+) ps",
            ("track_left_mv",): r"track before a far sample: .*AP (\S+) mV from VINP at the end",
        }
        fitted = re.search(r"track before a far sample: time constant (\S+) ps", text)
        if fitted:
            figures["tau_ps"] = fitted[1]
        for keys, pattern in patterns.items():
            m = re.search(pattern, text, re.M)
            if m:
                figures.update(zip(keys, m.groups()))
            else:
                missing.append(keys[0])
        return figures, missing

    def misses(self, figures):
        out = []
        for edge in ("rise", "fall"):
            total = figures.get(f"total_{edge}")
            if total is not None and float(total) > SPLIT_TOTAL_PS:
                out.append(f"split {edge} {total} ps > {SPLIT_TOTAL_PS}")
        if "tau_ps" not in figures:
            out.append("track tau not fitted")
        elif float(figures["tau_ps"]) > TRACK_TAU_PS:
            out.append(f"track tau {figures['tau_ps']} ps > {TRACK_TAU_PS}")
        return out


def short(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


class Deck(Bench):
    """A deck whose figures are the name = value pairs it echoes. A name echoed with a
    value from a vector must be printed; a figure that reads "failed" fails the bench."""

    def __init__(self, deck, names=None):
        self.deck = deck
        self.name = deck.stem
        echoes = re.findall(r"^\s*echo\s+(.*)", deck.read_text(), re.M)
        self.names = names or list(dict.fromkeys(n for e in echoes for n in re.findall(r"(\w+) = ", e)))
        self.needed = names or list(dict.fromkeys(n for e in echoes for n in re.findall(r"(\w+) = \$", e)))

    def figures(self, text):
        found = pairs(text)
        figures = {k: short(found[k].rstrip(",")) for k in self.names if k in found}
        return figures, [k for k in self.needed if k not in found]

    def misses(self, figures):
        out = []
        for key, value in figures.items():
            if value.lower() == "failed":
                out.append(f"{key} failed")
                continue
            try:
                if not math.isfinite(float(value)):
                    out.append(f"{key} = {value}")
            except ValueError:
                pass
        return out


def benches(only=None):
    listed = [Bootstrap(), Split(),
              Deck(ROOT / "design/ladder_taps.sp", ["header_mv", "outer_error_mv", "ladder_ma", "net_mw"])]
    # the fixture is included by the comparator decks and is no deck itself
    listed += [Deck(p) for p in sorted((ROOT / "design").glob("comparator_*.sp"))
               if ".control" in p.read_text()]
    return [b for b in listed if not only or b.name in only]


FAULT = re.compile("|".join(rf"\b{re.escape(word)}\b" for word in FAILURES), re.I)


def errors(text):
    return [line.strip() for line in text.splitlines() if FAULT.search(line)]


def sources():
    """The cells, benches and decks as they stand: a hash of the working tree's files."""
    files = sorted(p for folder in ("cells", "benches", "design") for p in (ROOT / folder).glob("*")
                   if p.is_file() and p.suffix in (".spice", ".sp", ".py"))
    return hashlib.sha1(b"".join(p.read_bytes() for p in files)).hexdigest()[:10]


def run_one(bench, corner, out):
    result = subprocess.run(bench.command(corner, out), cwd=ROOT, capture_output=True, text=True)
    printed = result.stdout + result.stderr
    (out / f"{bench.name}.{corner}.out").write_text(printed)
    figures, missing = bench.figures(printed)
    faults = []
    if result.returncode != 0:
        tail = [line for line in printed.strip().splitlines() if line.strip()][-1:] or [""]
        faults.append(f"exit {result.returncode}: {tail[0][:120]}")
    found = errors(bench.logs(corner, out))
    if found:
        faults.append(f"ngspice: {found[0][:120]}")
    if missing:
        faults.append("missing " + ", ".join(missing))
    try:
        faults += bench.misses(figures)
    except ValueError as error:
        faults.append(f"unreadable figure: {error}")
    return figures, faults


def wrap(text, width):
    lines, line = [], ""
    for word in text.split("  "):
        if line and len(line) + 2 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line}  {word}" if line else word
    return lines + [line]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/crossed"))
    parser.add_argument("--corner", action="append", help="a crossing or locked corner; all crossings if none")
    parser.add_argument("--bench", action="append", help="one bench by name; all if none")
    parser.add_argument("--extracted", help="an extracted dawlatch_slice netlist for the slice's split")
    args = parser.parse_args()
    if args.extracted:
        globals()["EXTRACTED"] = str(pathlib.Path(args.extracted).resolve())
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = args.corner or list(sim.CROSSINGS)
    for corner in corners:
        if corner not in sim.corners():
            sys.exit(f"crossed.py: no corner {corner}")
    listed = benches(args.bench)
    # the slowest first, so the two workers end together
    jobs = [(b, c) for b in sorted(listed, key=lambda b: not isinstance(b, Split)) for c in corners]
    before = sources()
    diff = subprocess.run(["git", "diff", "HEAD", "--", "cells", "benches", "design"], cwd=ROOT,
                          capture_output=True, text=True).stdout
    (out / "sources.diff").write_text(diff)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], out), jobs))
    after = sources()
    done = dict(zip(((b.name, c) for b, c in jobs), results))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "design", "benches"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    lines = [f"crossed corners, commit {commit}, {datetime.date.today().isoformat()}",
             "changed since the commit: " + (", ".join(changed) or "nothing")
             + f" (working tree {before}, diff in sources.diff)",
             "benches: " + ", ".join(b.name for b in listed), ""]
    for corner in corners:
        c = sim.corners()[corner]
        lines.append(f"{corner:12s} mos {c['process']}, res {c.get('res', 'typ')}, cap {c.get('cap', 'typ')}, "
                     f"{c['vdd']} V, {c['temp']} C")
    if after != before:
        lines.append(f"the sources changed during the run ({before} to {after}): the figures are of no one state")
    lines.append("")
    lines.append(f"{'bench':22s} {'crossing':12s} {'verdict':7s} figures")
    for bench in listed:
        for corner in corners:
            figures, faults = done[(bench.name, corner)]
            text = "  ".join(f"{k} {v}" for k, v in figures.items()) or "(none)"
            chunks = wrap(text, 90)
            lines.append(f"{bench.name:22s} {corner:12s} {'fails' if faults else 'works':7s} {chunks[0]}")
            lines += [f"{'':43s} {chunk}" for chunk in chunks[1:]]
            lines += [f"{'':43s} ! {fault}" for fault in faults]
    table = "\n".join(lines) + "\n"
    (out / "table.txt").write_text(table)
    sys.stdout.write(table)


if __name__ == "__main__":
    main()
