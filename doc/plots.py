"""The datasheet's plots (PNGs in doc/) and its results table (rst on stdout), from sign-off
run folders."""
import argparse
import csv
import io
import json
import math
import pathlib
import re
import statistics
import sys
import tempfile
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402
import modelsim  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6, 4)
DPI = 100
SLICES = range(-3, 4)
SAMPLES = 40
ERROR_LIMIT_MV = 30
DECISION_LIMIT_NS = 1.4
OVERDRIVE_MV = 2
GAP_LIMIT_MV = 3
COLOURS = {"tt": "0.4", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:green"}


class PlotError(Exception):
    pass


def save(figure, path):
    """A small PNG: the figure reduced to a palette of 64 colours."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def folder_of(path, what):
    path = pathlib.Path(path)
    if not path.is_dir():
        raise PlotError(f"{path}: no such run folder ({what})")
    return path


def read_figures(path):
    """'name = value' lines of a command bench's log; '#' lines are kept apart."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    figures, comments = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if line.startswith("#"):
            comments.append(line)
            continue
        match = re.fullmatch(r"([A-Za-z]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: garbled figure {line[:60]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: non-finite figure {line[:60]!r}")
        figures[match.group(1)] = value
    return figures, comments


def figure_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    return figures[name]


# threshold histogram

def threshold_errors(folder, corner):
    """error_mv of each threshold sample at a corner, in sample order."""
    base = folder_of(folder, "a sign-off folder with spec/threshold") / "spec" / "threshold"
    samples = {}
    for log in base.glob(f"{corner}_sample_*/command.log"):
        number = int(log.parent.name.rsplit("_", 1)[1])
        figures, _ = read_figures(log)
        samples[number] = figure_of(figures, "error_mv", log)
    if not samples:
        raise PlotError(f"{base}: no threshold samples at {corner}")
    missing = [n for n in range(1, max(SAMPLES, max(samples)) + 1) if n not in samples]
    if missing:
        raise PlotError(f"{base}: {corner} samples {missing[:5]} missing")
    return [samples[n] for n in sorted(samples)]


def plot_threshold(folder, out, run, corners=("ss_cold", "ss_hot")):
    figure, axes = plt.subplots(len(corners), 1, figsize=SIZE, sharex=True)
    bins = np.arange(-40, 42, 2)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        errors = threshold_errors(folder, corner)
        mean, sigma = statistics.mean(errors), statistics.stdev(errors)
        axis.hist(errors, bins=bins, color=COLOURS.get(corner, "0.4"), alpha=0.8)
        for limit in (-ERROR_LIMIT_MV, ERROR_LIMIT_MV):
            axis.axvline(limit, color="k", lw=1)
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="k", lw=1, ls="--")
        axis.set_ylabel("samples")
        axis.text(0.01, 0.92, f"{corner}, {len(errors)} samples: mean {mean:+.1f} mV, "
                  f"sigma {sigma:.1f} mV, mean +- 3 sigma {mean - 3 * sigma:.1f} to "
                  f"{mean + 3 * sigma:.1f} mV", transform=axis.transAxes, fontsize=7, va="top")
    axis.set_xlabel("threshold error, slice +3, at the pins at SMPE (mV)")
    figure.suptitle(f"threshold error at the outer tap, {run}", fontsize=9)
    figure.tight_layout()
    return save(figure, out)


# wake sequence

def deck_waves(folder, deck):
    """The waveforms that a deck's wrdata line wrote, by node name."""
    deck = pathlib.Path(folder) / deck
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    match = re.search(r"^\s*wrdata\s+(\S+)\s+(.+)$", deck.read_text(), re.M)
    if not match:
        raise PlotError(f"{deck}: no wrdata line")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in match.group(2).split()]
    try:
        return read_wrdata(deck.parent / match.group(1), names)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def plot_wake(folder, out, run):
    folder = folder_of(folder, "a wake bench folder")
    core = deck_waves(folder, "wake.sp")
    # the logic's replay, joined from its two pieces by benches/replay.py
    try:
        logic = read_wrdata(folder / codes.LOGIC_FILE, codes.LOGIC_VECTORS)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    for waves, names in ((core, ["clk", "pd", "vinp", "vinn"] + [f"therm{n}" for n in range(1, 8)]),
                         (logic, ["code0", "code1", "code2", "valid", "vdd"])):
        missing = [name for name in names if name not in waves]
        if missing:
            raise PlotError(f"{folder}: no {', '.join(missing)} in the saved waveforms")
    vdd = float(np.median(logic["vdd"]))
    figures, _ = read_figures(folder / "command.log")
    first = figure_of(figures, "first_good_sample", folder / "command.log")
    bad = figure_of(figures, "bad_codes", folder / "command.log")

    t_core, t_logic = core["time"] * 1e9, logic["time"] * 1e9
    therm = sum((core[f"therm{n}"] > vdd / 2).astype(int) for n in range(1, 8))
    code = sum((logic[f"code{bit}"] > vdd / 2).astype(int) << bit for bit in range(3))
    figure, axes = plt.subplots(4, 1, figsize=SIZE, sharex=True,
                                gridspec_kw={"height_ratios": [1, 1, 2, 1]})
    axes[0].plot(t_core, core["clk"], lw=0.3, color="0.5", label="CLK")
    axes[0].plot(t_core, core["pd"], lw=1, color="k", label="SLEEP")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=6, ncol=2)
    axes[1].plot(t_core, core["vinp"] - core["vinn"], lw=1, color="k")
    axes[1].set_ylabel("VIN (V)")
    axes[2].plot(t_core, therm, lw=1, color="tab:blue", label="THERM ones")
    axes[2].plot(t_logic, code, lw=1, color="tab:red", label="CODE")
    axes[2].set_ylabel("code")
    axes[2].set_yticks(range(0, 8, 2))
    axes[2].legend(loc="upper left", fontsize=6)
    axes[3].plot(t_logic, logic["valid"], lw=1, color="k")
    axes[3].set_ylabel("VALID")
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(7)
    figure.suptitle(f"wake at {folder.name}, {run}: first good sample {first:.0f}, "
                    f"bad codes {bad:.0f}", fontsize=9)
    figure.tight_layout()
    return save(figure, out)


# timing diagram from the model

TIMING_BENCH = """\
`timescale 1ns / 1fs
module tb;
  localparam real Vcm = {vcm!r};
  localparam realtime Half = {half!r};
  real vin[{count}] = '{{{inputs}}};
  real vinp = Vcm, vinn = Vcm;
  logic clk = 0, rst_n = 1, sleep = 0;
  logic [6:0] therm;
  logic smpe, smp, valid;
  logic [2:0] code;
  int fd;

  dawlatch_model dut (.VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .SLEEP(sleep),
                      .THERM(therm), .SMPE(smpe), .SMP(smp), .CODE(code), .VALID(valid));

  always @(clk or smpe or therm or code or valid)
    $fwrite(fd, "%.6f %b %b %b %0d %b\\n", $realtime, clk, smpe, therm, code, valid);

  initial begin
    fd = $fopen("{data}", "w");
    #(Half / 4) rst_n = 0;
    #(Half / 4) rst_n = 1;
    #(Half / 2);
    for (int n = -{warmup}; n < {count} + 3; n++) begin
      vinp = Vcm + (n < 0 || n >= {count} ? 0.0 : vin[n]) / 2;
      vinn = Vcm - (n < 0 || n >= {count} ? 0.0 : vin[n]) / 2;
      clk = 1;
      #(Half) clk = 0;
      if (n == 0) $fwrite(fd, "first %.6f\\n", $realtime);
      #(Half);
    end
    $fclose(fd);
    $finish;
  end
endmodule
"""

# slice 0 low, then 2 mV over it, then two far codes
TIMING_INPUTS = (-0.20, 0.002, 0.30, -0.45)
STROBE_NS = 0.1  # drawn only: about the sampling edge to SC of the slow corners


def timing_events(params, folder):
    data = pathlib.Path(folder).resolve() / "timing.dat"
    bench = TIMING_BENCH.format(vcm=modelsim.VCM, half=modelsim.HALF_PERIOD_NS,
                                count=len(TIMING_INPUTS),
                                inputs=", ".join(f"{x!r}" for x in TIMING_INPUTS),
                                warmup=modelsim.WARMUP, data=data)
    try:
        modelsim.read_params(params)
        modelsim.simulate(bench, params, folder)
    except modelsim.ModelSimError as error:
        raise PlotError(str(error)) from None
    if not data.is_file():
        raise PlotError(f"{data}: the model wrote no events")
    events, first = [], None
    for line in data.read_text().splitlines():
        fields = line.split()
        try:
            if fields[0] == "first":
                first = float(fields[1])
                continue
            events.append((float(fields[0]), int(fields[1]), int(fields[2]), fields[3],
                           int(fields[4]), int(fields[5])))
        except (IndexError, ValueError):
            raise PlotError(f"{data}: garbled event {line[:60]!r}, unknown outputs?") from None
    if first is None or not events:
        raise PlotError(f"{data}: the model wrote no events")
    return events, first


def signal(events, index, start, stop):
    """Step points (time, value) of one column over [start, stop]."""
    times, values = [start], [None]
    for event in events:
        if event[0] <= start:
            values[0] = event[index]
        elif event[0] <= stop and event[index] != values[-1]:
            times.append(event[0])
            values.append(event[index])
    times.append(stop)
    return times, values


def draw_bit(axis, y, times, values, label, style="-"):
    xs, ys = [], []
    for t0, t1, value in zip(times, times[1:], values):
        level = y + 0.7 * int(value)
        xs += [t0, t1]
        ys += [level, level]
    axis.plot(xs, ys, color="k", lw=1, ls=style)
    axis.text(times[0] - 0.2, y + 0.35, label, ha="right", va="center", fontsize=7)


def draw_bus(axis, y, times, values, label, text=str):
    for t0, t1, value in zip(times, times[1:], values):
        slope = min(0.08, (t1 - t0) / 3)
        axis.plot([t0, t0 + slope, t1 - slope, t1], [y + 0.35, y + 0.7, y + 0.7, y + 0.35],
                  color="k", lw=1)
        axis.plot([t0, t0 + slope, t1 - slope, t1], [y + 0.35, y, y, y + 0.35], color="k", lw=1)
        if t1 - t0 > 0.9:
            axis.text((t0 + t1) / 2, y + 0.35, text(value), ha="center", va="center", fontsize=6)
    axis.text(times[0] - 0.2, y + 0.35, label, ha="right", va="center", fontsize=7)


def strobe(fall, start, stop, period):
    """The comparator clock as drawn: high from STROBE_NS after each fall to the next rise."""
    edges = []
    while fall < stop:
        edges += [(fall + STROBE_NS, 1), (fall + period / 2, 0)]
        fall += period
    value = 0
    for time, level in edges:
        if time <= start:
            value = level
    times, values = [start], [value]
    for time, level in edges:
        if start < time < stop:
            times.append(time)
            values.append(level)
    return times + [stop], values


def plot_timing(params, out, run):
    params = pathlib.Path(params)
    with tempfile.TemporaryDirectory(prefix="timing_") as folder:
        events, first = timing_events(params, folder)
    period = 2 * modelsim.HALF_PERIOD_NS
    start, stop = first - 0.75 * period, first + 3.6 * period
    figure, axis = plt.subplots(figsize=SIZE)
    rows = [("CLK", 1), ("SMPE", 2)]
    y = 6
    for name, index in rows:
        draw_bit(axis, y, *signal(events, index, start, stop), name)
        y -= 1
    falls = list(np.arange(first, stop, period))
    draw_bit(axis, y, *strobe(first - period, start, stop, period), "CMP (drawn)", style=":")
    y -= 1
    therm_times, therm_values = signal(events, 3, start, stop)
    draw_bus(axis, y, therm_times, therm_values, "THERM[6:0]")
    slow = max((t - f, f, t) for f in falls for t in therm_times[1:-1] if 0 < t - f < period / 2)
    axis.annotate("", xy=(slow[2], y + 0.85), xytext=(slow[1], y + 0.85),
                  arrowprops={"arrowstyle": "<->", "lw": 0.8})
    axis.text(slow[2] + 0.1, y + 0.85, f"{slow[0]:.2f} ns", ha="left", va="center", fontsize=6)
    y -= 1
    draw_bus(axis, y, *signal(events, 4, start, stop), "CODE")
    y -= 1
    draw_bit(axis, y, *signal(events, 5, start, stop), "VALID")
    for n, fall in enumerate(falls):
        axis.axvline(fall, color="0.7", lw=0.6, zorder=0)
        if n < len(TIMING_INPUTS):
            axis.text(fall, 6.95, f"sample {n + 1}\n{TIMING_INPUTS[n] * 1e3:+.0f} mV",
                      ha="center", va="bottom", fontsize=6)
    axis.set_xlim(start - 1.6, stop)
    axis.set_ylim(0.8, 7.6)
    axis.set_yticks([])
    axis.set_xticks(np.arange(math.ceil(start), stop, 2))
    axis.set_xlabel("time (ns)")
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.set_title(f"model timing, {run}; CMP drawn {STROBE_NS * 1e3:.0f} ps after SMPE",
                   fontsize=8)
    figure.tight_layout()
    return save(figure, out)


# model bench: decision time and transfer

def model_run(folder, trips=True):
    """params.txt and command.log of one corner's model bench; trips=False for a run whose
    core search has not ended."""
    folder = folder_of(folder, "a model bench folder")
    try:
        params = modelsim.read_params(folder / "params.txt")
    except modelsim.ParamsError as error:
        raise PlotError(str(error)) from None
    figures, comments = read_figures(folder / "command.log")
    log = folder / "command.log"
    slices = {}
    beyond = {}
    for comment in comments:
        match = re.match(r"# slice ([+-]?\d): trip point (below|above) the window", comment)
        if match:
            beyond[int(match.group(1))] = match.group(2)
    for k in SLICES:
        n = k + 4
        part = {"model": figure_of(figures, f"model{n}_mv", log),
                "t0": figure_of(figures, f"t0_{n}_ps", log),
                "tau": figure_of(figures, f"tau{n}_ps", log)}
        if k in beyond:
            part["beyond"] = beyond[k]
        elif trips:
            part["trip"] = figure_of(figures, f"trip{n}_mv", log)
            part["gap"] = figure_of(figures, f"gap{n}_mv", log)
        slices[k] = part
    gap = figure_of(figures, "threshold_gap_mv", log) if trips else None
    return {"corner": folder.name, "params": params, "slices": slices, "gap": gap}


def plot_decision(folders, out, run):
    figure, axis = plt.subplots(figsize=SIZE)
    overdrive = np.logspace(math.log10(0.5e-3), math.log10(50e-3), 200)
    for folder in folders:
        model = model_run(folder, trips=False)
        params = model["params"]
        colour = COLOURS.get(model["corner"], None)
        for index, k in enumerate(SLICES):
            delay = params.t0[index] + params.tau[index] * np.log(params.swing / overdrive)
            axis.plot(overdrive * 1e3, delay * 1e9, color=colour, lw=0.8,
                      label=model["corner"] if index == 0 else None)
    axis.axhline(DECISION_LIMIT_NS, color="k", lw=1)
    axis.axvline(OVERDRIVE_MV, color="k", lw=1, ls="--")
    axis.set_xscale("log")
    axis.set_xticks([0.5, 1, 2, 5, 10, 20, 50])
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("decision time after falling CLK (ns)")
    axis.legend(fontsize=7, title="seven slices a corner", title_fontsize=7)
    axis.set_title(f"model decision time t0 + tau ln(swing / overdrive), {run}", fontsize=9)
    figure.tight_layout()
    return save(figure, out)


def model_ramp(params, step):
    with tempfile.TemporaryDirectory(prefix="transfer_") as folder:
        try:
            data = modelsim.ramp(params, folder, -0.5, 0.5, step)
        except modelsim.ModelSimError as error:
            raise PlotError(str(error)) from None
        table = np.loadtxt(data, comments="#", usecols=(0, 8))
    return table[:, 0], table[:, 1]


def plot_transfer(folder, out, run, step=0.5e-3):
    model = model_run(folder)
    vin, code = model_ramp(pathlib.Path(folder) / "params.txt", step)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, gridspec_kw={"height_ratios": [2, 1]})
    top.step(vin, code, where="post", color="k", lw=1, label="model CODE")
    found = [(part["trip"] / 1e3, k + 3.5) for k, part in model["slices"].items() if "trip" in part]
    if found:
        top.plot(*zip(*found), "o", ms=4, mfc="none", color="tab:red", label="transistor trip points")
    top.set_xlabel("VINP - VINN (V)")
    top.set_ylabel("code")
    top.legend(fontsize=7, loc="upper left")
    gaps, hatches = [], []
    for k, part in model["slices"].items():
        if "gap" in part:
            gaps.append(part["gap"])
            hatches.append("")
        else:
            gaps.append(4.0 if part["beyond"] == "above" else -4.0)
            hatches.append("//")
    bars = bottom.bar(list(SLICES), gaps, color="0.6")
    for bar, hatch in zip(bars, hatches):
        bar.set_hatch(hatch)
    for limit in (-GAP_LIMIT_MV, GAP_LIMIT_MV):
        bottom.axhline(limit, color="k", lw=1)
    bottom.axhline(0, color="k", lw=0.5)
    bottom.set_xlabel("slice k (hatched: trip point outside the +-4 mV window)")
    bottom.set_ylabel("gap (mV)")
    bottom.set_xticks(list(SLICES))
    bottom.set_ylim(-5, 5)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    figure.suptitle(f"model transfer and thresholds at {model['corner']}, {run}: "
                    f"largest gap {model['gap']:.2f} mV", fontsize=9)
    figure.tight_layout()
    return save(figure, out)


# results table

def load_config(name):
    """A sign-off configuration with its included limits, as (specs, benches, corners, cells)."""
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise PlotError(f"{path}: no configuration for report {name}")
    parts = [tomllib.loads(path.read_text())]
    if "include" in parts[0]:
        parts.insert(0, tomllib.loads((ROOT / parts[0]["include"]).read_text()))
    specs, benches, corners, cells = [], {}, [], []
    for part in parts:
        own = part is parts[-1]
        specs += [dict(spec, own=own) for spec in part.get("spec", [])]
        benches.update({bench["name"]: bench for bench in part.get("bench", [])})
        corners += [corner["name"] for corner in part.get("corner", [])]
        cells += part.get("cell", [])
        library = part.get("library", {})
        if "layout" in library:
            cells += [{"name": name, "layout": library["layout"]} for name in library.get("cells", [])]
    return specs, benches, corners, cells


def read_report(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: garbled report ({error.msg}, line {error.lineno})") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path}: garbled report, not text") from None
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"]["notes"]
        name, verdict = report["name"], report["verdict"]
    except (KeyError, TypeError):
        raise PlotError(f"{path}: no spec check in the report") from None
    values = {}
    table = path.parent / "spec" / "values.csv"
    if table.is_file():
        with table.open(newline="") as handle:
            for row in csv.DictReader(handle):
                try:
                    corner = row["where"].split(",")[0].strip()
                    values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
                except (KeyError, TypeError, ValueError):
                    raise PlotError(f"{table}: garbled row {row}") from None
    return {"name": name, "verdict": verdict, "items": items, "notes": notes,
            "values": values, "folder": path.parent}


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None and low == -high:
        text = f"±{high:g}{unit}"
    elif low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif high is not None:
        text = f"≤ {high:g}{unit}"
    else:
        text = f"≥ {low:g}{unit}"
    return text


def value_text(values, unit):
    if len(values) == 2:
        return f"{min(values):.1f} to {max(values):.1f}"
    value = values[0]
    if unit in ("", None, "clocks") and value == int(value):
        return f"{value:.0f}"
    return f"{value:.4g}"


FIXED_SOURCES = {"model": "model, extracted core", "yield": "model", "logic": "model, RTL",
                 "reset": "RTL", "flow": "gate level"}


def source_of(report, bench, cells, corner_names):
    """Extracted where the bench's cells file holds an extracted cell, else its fixed kind."""
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    for corner in corner_names:
        cells_file = report["folder"] / "spec" / bench / corner / "cells.spice"
        if cells_file.is_file():
            head = cells_file.read_text()[:2000]
            return "extracted" if re.search(r"^\*.*extracted", head, re.M) else "schematic"
    layouts = {cell["name"] for cell in cells if "layout" in cell}
    listed = report["bench_cells"].get(bench, [])
    listed = {listed} if isinstance(listed, str) else set(listed)
    return "extracted" if layouts & listed else "schematic"


def status_text(spec, report, measured):
    item = report["items"].get(spec["name"])
    if item is not None:
        if item["status"] == "pass":
            return "met"
        if not measured:
            return "not run, pending" if "pending" in item else "not run"
        return "missed, pending" if "pending" in item else "missed"
    for note in report["notes"]:
        match = re.match(rf"stretch row {spec['name']}, ([^:]+)", note)
        if match:
            return f"{match.group(1)} (stretch)"
    return "not run"


def table_rows(paths):
    rows, all_corners = [], []
    for path in paths:
        report = read_report(path)
        specs, benches, corners, cells = load_config(report["name"])
        report["bench_cells"] = {name: bench.get("cell", []) for name, bench in benches.items()}
        for corner in corners:
            if corner not in all_corners:
                all_corners.append(corner)
        for spec in specs:
            bench = spec["figure"].split(".")[0]
            judged = spec.get("corners", corners)
            measured = report["values"].get(spec["name"], {})
            cells_text = {}
            for corner in judged:
                if corner in measured:
                    cells_text[corner] = value_text(measured[corner], spec.get("unit"))
                else:
                    cells_text[corner] = "not run"
            name = spec["name"] + (" (stretch)" if spec.get("stretch") else "") + \
                (" (own)" if spec["own"] else "")
            rows.append({"name": name, "limit": limit_text(spec), "corners": cells_text,
                         "source": source_of(report, bench, cells, judged),
                         "bench": bench, "status": status_text(spec, report, bool(measured))})
    return rows, all_corners


def rst_table(paths, run):
    rows, corners = table_rows(paths)
    header = ["Row", "Limit", *corners, "Source", "Bench", "Status"]
    lines = [f".. list-table:: Results, {run}", "   :header-rows: 1", ""]
    for cells in [header] + [[row["name"], row["limit"], *(row["corners"].get(c, "") for c in corners),
                              row["source"], row["bench"], row["status"]] for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots and results table")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("threshold", "sign-off folder (build/signoff/dawlatch)"),
                            ("wake", "wake bench folder (spec/wake/CORNER)"),
                            ("timing", "model parameter file"),
                            ("transfer", "model bench folder (spec/model/CORNER)")):
        command = commands.add_parser(name)
        command.add_argument("source", help=help_text)
        command.add_argument("--run", default="run not named")
        command.add_argument("--out")
    command = commands.add_parser("decision")
    command.add_argument("source", nargs="+", help="model bench folders (spec/model/CORNER)")
    command.add_argument("--run", default="run not named")
    command.add_argument("--out")
    command = commands.add_parser("table")
    command.add_argument("source", nargs="+", help="report.json of each configuration")
    command.add_argument("--run", default="run not named")
    args = parser.parse_args(argv)

    plots = {"threshold": plot_threshold, "wake": plot_wake, "timing": plot_timing,
             "decision": plot_decision, "transfer": plot_transfer}
    try:
        if args.command == "table":
            sys.stdout.write(rst_table(args.source, args.run))
            return 0
        out = args.out or DOC / f"{args.command}.png"
        written = plots[args.command](args.source, out, args.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
