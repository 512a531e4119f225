#!/usr/bin/env python3
"""The k = +3 slice, alone on its header, ladder and clock generator or in the whole core
(--dut core), at one design corner.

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

INNER = ["xp", "xn", "xsmp.ap", "xsmp.an", "xsmp.gtp", "rstb", "trks", "xsmp.gtn", "xsmp.gin"]
PLACES = {"slice": ("xs.", ""), "core": ("xdut.xs7.", "xdut.")}
DUT = "slice"
EXTRACTED = None


def node(name):
    """Waveform key of a slice node ('xp') or of a core node ('t7')."""
    inside, outside = PLACES[DUT]
    if name not in INNER:
        return outside + name
    # an extracted slice has flat names
    return inside + (name.replace(".", "_") if EXTRACTED else name)


def extra():
    return [node(n) for n in INNER] + [node("t7"), node("t1")]
GAIN_STEP = 0.020


OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


def prepare(folder, corner, mismatch=False, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(sim.header(sim.corners()[corner], mismatch, seed, OPTIONS))
    cells = ["dawlatch_slice"] if DUT == "slice" else sim.CELLS
    files = [EXTRACTED if c == "dawlatch_slice" and EXTRACTED else ROOT / f"cells/{c}.spice" for c in cells]
    # inline, so that the search finds the extracted slice's flat names
    (folder / "netlist.spice").write_text("".join(
        pathlib.Path(f).read_text() if f == EXTRACTED else f".include {f}\n" for f in files))
    return folder / "header.spice", folder / "netlist.spice", sim.corners()[corner]["vdd"]


def split(corner, out):
    folder = out / f"split.{DUT}.{corner}"
    header, netlist, vdd = prepare(folder, corner)
    bench = Bench(folder, vdd, DUT, header, netlist, 3, -FAR, extra=extra())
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
        common = (waves[node("xp")] + waves[node("xn")]) / 2
        window = (t > sample) & (t < sample + 1.5e-9)
        print(f"{edge}: common mode at sampling {value_at(t, common, sample):.3f} V, "
              f"lowest in the decision {common[window].min():.3f} V")
    # input-switch charge (V5): AP and AN across the sampling edge, before the comparator clock
    for edge, falling in zip(("rise", "fall"), bench.timed[:2]):
        sample = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=falling - 0.5e-9)
        start = sample - 60e-12
        strobe = crossing(t, waves["sc"], 0.2 * vdd, "rise", after=sample - 0.2e-9)
        jumps = [(value_at(t, waves[node(name)] - waves[pin], strobe) - value_at(t, waves[node(name)] - waves[pin], start)) * 1e3
                 for name, pin in (("xsmp.ap", "vinp"), ("xsmp.an", "vinn"))]
        print(f"{edge}: input-switch charge, AP {jumps[0]:+.2f} mV, AN {jumps[1]:+.2f} mV, "
              f"difference {jumps[0] - jumps[1]:+.2f} mV at the input")
    gains = []
    for falling in bench.timed[2:]:
        sample = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=falling)
        strobe = crossing(t, waves["sc"], half, "rise", after=sample - 0.2e-9)
        pin = value_at(t, waves["vinp"], sample)
        gains.append([pin] + [value_at(t, waves[node("xp")] - waves[node("xn")], when)
                              for when in (sample, strobe + 50e-12)])
    (ap, p0, p1), (an, n0, n1) = gains
    step = 2 * GAIN_STEP
    print(f"gain at sampling {(p0 - n0) / step:.3f}, 50 ps after the comparator clock {(p1 - n1) / step:.3f}")
    # settling, read as RSTB starts to rise and before the reset pmos lets XP go
    rst_end = crossings(t, waves[node("rstb")], 0.2 * vdd, "rise")
    rst_end = rst_end[rst_end > bench.timed[0] - 1.6e-9][0]
    tap_off = crossing(t, waves[node("xsmp.gtp")] - waves[node("t7")], half, "fall", after=rst_end - 0.2e-9)
    residues = [value_at(t, waves[node(a)], rst_end) - value_at(t, waves[node(b) if b != "vrefp" else b], rst_end)
                for a, b in (("xp", "vrefp"), ("xsmp.ap", "t7"), ("xn", "vrefp"), ("xsmp.an", "t1"))]
    print("reset end: XP - VREFP {:.2f}, AP - T7 {:.2f}, XN - VREFP {:.2f}, AN - T1 {:.2f} mV".format(
        *(r * 1e3 for r in residues)))
    clock = crossing(t, waves["clk"], half, "rise", after=rst_end - 2e-9)
    rst_start = crossing(t, waves[node("rstb")], half, "fall", after=clock)
    rst_stop = crossing(t, waves[node("rstb")], half, "rise", after=rst_start)
    print(f"rst: {(rst_start - clock) * 1e12:.0f} to {(rst_stop - clock) * 1e12:.0f} ps after the rising CLK (RSTB at VDD/2)")
    on = crossing(t, waves["ginp"] - waves["vinp"], half, "rise", after=tap_off)
    off = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=on)
    print(f"track: {(on - clock) * 1e12:.0f} to {(off - clock) * 1e12:.0f} ps after the rising CLK, length {(off - on) * 1e12:.0f} ps")
    print("track before a far sample: " + track_constant(waves, bench.timed[0] - 4e-9, half))


def track_constant(waves, falling, half):
    """Time constant of AP's settling to VINP in the track before a far-side sample, from the
    tail of the exponential (residue 50 mV to 3 mV), once the bootstrapped gate is fully up;
    and AP's distance from VINP as the input gate falls through VDD/2 above VINP."""
    t = waves["time"]
    on = crossing(t, waves["ginp"] - waves["vinp"], half, "rise", after=falling - 2e-9)
    off = crossing(t, waves["ginp"] - waves["vinp"], half, "fall", after=on)
    window = (t > on) & (t < off - 20e-12)
    residue = np.abs(waves[node("xsmp.ap")] - waves["vinp"])[window]
    times = t[window]
    left = abs(value_at(t, waves[node("xsmp.ap")] - waves["vinp"], off)) * 1e3
    tail = (residue < 0.050) & (residue > 0.003)
    if tail.sum() < 5:
        return f"time constant not fitted ({tail.sum()} points between 50 and 3 mV), AP {left:.2f} mV from VINP at the end"
    slope = np.polyfit(times[tail], np.log(residue[tail]), 1)[0]
    return f"time constant {-1 / slope * 1e12:.1f} ps, AP {left:.2f} mV from VINP at the end"


def one_seed(corner, out, seed):
    folder = out / f"seed.{DUT}.{corner}.{seed}"
    header, netlist, vdd = prepare(folder, corner, mismatch=True, seed=seed)
    bench = Bench(folder, vdd, DUT, header, netlist, 3, -FAR)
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
    parser.add_argument("--dut", choices=list(PLACES), default="slice")
    parser.add_argument("--extracted", help="an extracted dawlatch_slice netlist in place of its schematic")
    args = parser.parse_args()
    if args.options:
        globals()["OPTIONS"] = args.options
    globals()["DUT"] = args.dut
    if args.extracted:
        globals()["EXTRACTED"] = pathlib.Path(args.extracted).resolve()
    out = pathlib.Path(args.out)
    if args.what == "split":
        split(args.corner, out)
    else:
        seeds(args.corner, out, args.count, args.workers)


if __name__ == "__main__":
    main()
