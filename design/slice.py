#!/usr/bin/env python3
"""The k = +3 slice alone, on its header, ladder and clock generator, at one locked corner.

split: trip points after both far sides, decisions 2 mV past them, gain at +-20 mV; prints
the decision split, the common-mode fall of XP and XN, the gain at the comparator gates, the
reset residues, the track time constant and the track length.
seeds: the threshold of seeds 1 to N with mismatch, several at a time.
"""
import argparse
import concurrent.futures
import pathlib
import statistics
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))
import sim  # noqa: E402
from measure import crossing, crossings, value_at  # noqa: E402
from search import DECISION_WINDOW, FAR, OVERDRIVE, THRESHOLD_WINDOW, Bench, decision_split  # noqa: E402

EXTRA = ["xs.xp", "xs.xn", "xs.xsmp.ap", "xs.xsmp.an", "t7", "t1", "xs.xsmp.gtp", "xs.rstb", "xs.trks",
         "xs.xsmp.gtn", "xs.xsmp.gin"]
GAIN_STEP = 0.020


OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


def prepare(folder, corner, mismatch=False, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sim.header(sim.corners()[corner], mismatch, seed, OPTIONS))
    (folder / "netlist.spice").write_text(sim.netlist())
    return folder / "header.spice", folder / "netlist.spice", sim.corners()[corner]["vdd"]


def split(corner, out):
    folder = out / f"split.{corner}"
    header, netlist, vdd = prepare(folder, corner)
    bench = Bench(folder, vdd, "slice", header, netlist, 3, -FAR, extra=EXTRA)
    try:
        rise = bench.trip(0.375, DECISION_WINDOW, -FAR)
        bench.timed_sample(rise + OVERDRIVE)
        fall = bench.trip(0.375, DECISION_WINDOW, FAR)
        bench.timed_sample(fall - OVERDRIVE)
        bench.timed_sample(fall + GAIN_STEP)
        bench.timed_sample(fall - GAIN_STEP)
        waves = bench.waves()
    finally:
        bench.close()
    t = waves["time"]
    half = vdd / 2
    print(f"corner = {corner}")
    print(f"trip_rise_mv = {rise * 1e3:.3f}")
    print(f"trip_fall_mv = {fall * 1e3:.3f}")
    print(f"memory_mv = {(rise - fall) * 1e3:.3f}")
    for edge, falling in zip(("rise", "fall"), bench.timed[:2]):
        parts = decision_split(waves, vdd, edge, falling)
        print(f"{edge}: " + " ".join(f"{name} {value * 1e12:.0f}" for name, value in parts.items()) + " ps")
        sample = parts["clk_sample"] + crossing(t, waves["clk"], half, "fall", after=falling - 0.5e-9)
        common = (waves["xs.xp"] + waves["xs.xn"]) / 2
        window = (t > sample) & (t < sample + 1.5e-9)
        print(f"{edge}: common mode at sampling {value_at(t, common, sample):.3f} V, "
              f"lowest in the decision {common[window].min():.3f} V")
    gains = []
    for falling in bench.timed[2:]:
        sample = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=falling)
        strobe = crossing(t, waves["sc"], half, "rise", after=sample - 0.2e-9)
        pin = value_at(t, waves["vinp"], sample)
        gains.append([pin] + [value_at(t, waves["xs.xp"] - waves["xs.xn"], when)
                              for when in (sample, strobe + 50e-12)])
    (ap, p0, p1), (an, n0, n1) = gains
    step = 2 * GAIN_STEP
    print(f"gain at sampling {(p0 - n0) / step:.3f}, 50 ps after the comparator clock {(p1 - n1) / step:.3f}")
    rst_end = crossings(t, waves["xs.rstb"], half, "rise")
    rst_end = rst_end[rst_end > bench.timed[0] - 1e-9][0]
    tap_off = crossing(t, waves["xs.xsmp.gtp"] - waves["t7"], half, "fall", after=rst_end - 0.2e-9)
    print(f"reset end: XP - VREFP {(value_at(t, waves['xs.xp'], rst_end) - value_at(t, waves['vrefp'], rst_end)) * 1e3:.3f} mV, "
          f"AP - T7 {(value_at(t, waves['xs.xsmp.ap'], tap_off - 20e-12) - value_at(t, waves['t7'], tap_off - 20e-12)) * 1e3:.3f} mV")
    on = crossing(t, waves["ginp"] - waves["vinp"], half, "rise", after=tap_off)
    off = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=on)
    start = value_at(t, waves["xs.xsmp.ap"], on)
    end = value_at(t, waves["xs.xsmp.ap"], off - 50e-12)
    ten = crossing(t, waves["xs.xsmp.ap"], start + 0.1 * (end - start), "rise" if end > start else "fall", after=on - 50e-12)
    ninety = crossing(t, waves["xs.xsmp.ap"], start + 0.9 * (end - start), "rise" if end > start else "fall", after=ten)
    print(f"track: length {(off - on) * 1e12:.0f} ps, time constant {(ninety - ten) / np.log(9) * 1e12:.1f} ps "
          f"(step {abs(end - start) * 1e3:.0f} mV)")


def one_seed(corner, out, seed):
    folder = out / f"seed.{corner}.{seed}"
    header, netlist, vdd = prepare(folder, corner, mismatch=True, seed=seed)
    bench = Bench(folder, vdd, "slice", header, netlist, 3, -FAR)
    try:
        trip = bench.trip(0.375, THRESHOLD_WINDOW, -FAR)
    finally:
        bench.close()
    return trip


def seeds(corner, out, count, workers):
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        trips = list(pool.map(lambda s: one_seed(corner, out, s), range(1, count + 1)))
    errors = [(trip - 0.375) * 1e3 for trip in trips]
    print(f"corner = {corner}")
    print("errors_mv = " + " ".join(f"{e:.1f}" for e in errors))
    mean, sigma = statistics.mean(errors), statistics.stdev(errors)
    print(f"mean {mean:.2f} mV, sigma {sigma:.2f} mV, mean - 3 sigma {mean - 3 * sigma:.1f}, "
          f"mean + 3 sigma {mean + 3 * sigma:.1f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["split", "seeds"])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default=str(ROOT / "build/design/slice"))
    parser.add_argument("--count", type=int, default=10)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--options", help="simulator options in place of the sign-off ones")
    args = parser.parse_args()
    if args.options:
        globals()["OPTIONS"] = args.options
    out = pathlib.Path(args.out)
    if args.what == "split":
        split(args.corner, out)
    else:
        seeds(args.corner, out, args.count, args.workers)


if __name__ == "__main__":
    main()
