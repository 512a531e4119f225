import json
import math
import struct
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata
from modelsim import write_params

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

VDD = 1.08
THRESHOLDS = [k * 0.125 for k in range(-3, 4)]


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60_000
    return struct.unpack(">II", data[16:24])


# run folders

def threshold_run(root, corners=("ss_cold", "ss_hot"), count=40):
    for corner in corners:
        for n in range(1, count + 1):
            folder = root / "spec" / "threshold" / f"{corner}_sample_{n}"
            folder.mkdir(parents=True)
            error = 8 * math.sin(n) + (5 if corner == "ss_hot" else 0)
            (folder / "command.log").write_text(f"tests = 5\ntrip_mv = 360\nerror_mv = {error:.3f}\n")
    return root


def wake_run(folder):
    folder.mkdir(parents=True)
    time = np.arange(0, 100e-9, 50e-12)
    clk = np.where((time % 4e-9) < 2e-9, VDD, 0.0)
    pd = np.where((time > 9e-9) & (time < 24e-9), VDD, 0.0)
    vin = np.clip((time - 24e-9) / 76e-9, 0, 1) - 0.5
    ones = np.sum([vin > t for t in THRESHOLDS], axis=0)
    therm = [np.where(ones > n, VDD, 0.0) for n in range(7)]
    core = ["clk", "smpe", "pd", "vinp", "vinn", "vrefp", "vrefn", "lclk", "rst_n"] + \
        [f"therm{n}" for n in range(1, 8)]
    write_wrdata(folder / "wake.dat", time, [clk, clk, pd, 0.6 + vin / 2, 0.6 - vin / 2,
                                             0 * time + 0.85, 0 * time + 0.35, clk, 0 * time + VDD,
                                             *therm])
    (folder / "wake.sp").write_text("wake\n.control\nwrdata wake.dat "
                                    + " ".join(f"v({name})" for name in core) + "\n.endc\n.end\n")
    code = np.roll(ones, 60)
    valid = np.where(time > 60e-9, VDD, 0.0)
    write_wrdata(folder / "logic.dat", time, [np.where(code >> bit & 1, VDD, 0.0) for bit in range(3)]
                 + [valid, 0 * time + VDD, 0 * time - 1e-5])
    (folder / "command.log").write_text("first_good_sample = 1\nbad_codes = 0\n")
    return folder


def model_run(folder, gaps=(0.4, -1.1, 0.2, 2.5, -0.3, 0.8, -2.9)):
    folder.mkdir(parents=True)
    t0 = [400e-12 + 10e-12 * n for n in range(7)]
    tau = [120e-12 - 5e-12 * n for n in range(7)]
    write_params(folder / "params.txt", THRESHOLDS, t0, tau, VDD)
    lines = []
    for n, (threshold, gap) in enumerate(zip(THRESHOLDS, gaps), 1):
        lines += [f"offset{n}_mv = 1.000", f"gain{n} = 0.75", f"t0_{n}_ps = {t0[n - 1] * 1e12:.1f}",
                  f"tau{n}_ps = {tau[n - 1] * 1e12:.1f}", f"model{n}_mv = {threshold * 1e3:.3f}"]
    lines.append("core_samples = 60")
    for n, (threshold, gap) in enumerate(zip(THRESHOLDS, gaps), 1):
        lines += [f"trip{n}_mv = {threshold * 1e3 + gap:.3f}", f"gap{n}_mv = {gap:.3f}"]
    lines.append(f"threshold_gap_mv = {max(map(abs, gaps)):.3f}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


# plots

def test_threshold(tmp_path):
    out = plots.plot_threshold(threshold_run(tmp_path / "run"), tmp_path / "t.png", "run T")
    assert png_size(out) == (600, 400)


def test_threshold_missing_sample(tmp_path):
    root = threshold_run(tmp_path / "run")
    (root / "spec/threshold/ss_hot_sample_7/command.log").unlink()
    with pytest.raises(PlotError, match="no error_mv|missing"):
        plots.plot_threshold(root, tmp_path / "t.png", "run T")


def test_threshold_garbled(tmp_path):
    root = threshold_run(tmp_path / "run")
    (root / "spec/threshold/ss_cold_sample_3/command.log").write_text("error_mv = 4.2.1\n")
    with pytest.raises(PlotError, match="garbled"):
        plots.plot_threshold(root, tmp_path / "t.png", "run T")


def test_threshold_no_run(tmp_path):
    with pytest.raises(PlotError, match="no such run folder"):
        plots.plot_threshold(tmp_path / "absent", tmp_path / "t.png", "run T")


def test_wake(tmp_path):
    out = plots.plot_wake(wake_run(tmp_path / "ss_cold"), tmp_path / "w.png", "run T")
    assert png_size(out) == (600, 400)


def test_wake_garbled(tmp_path):
    folder = wake_run(tmp_path / "ss_cold")
    (folder / "logic.dat").write_text("0 1.08 0 nan\n")
    with pytest.raises(PlotError, match="logic.dat"):
        plots.plot_wake(folder, tmp_path / "w.png", "run T")


def test_wake_missing_log(tmp_path):
    folder = wake_run(tmp_path / "ss_cold")
    (folder / "command.log").unlink()
    with pytest.raises(PlotError, match="command.log"):
        plots.plot_wake(folder, tmp_path / "w.png", "run T")


def test_timing(tmp_path):
    out = plots.plot_timing(CASES / "logic_params.txt", tmp_path / "c.png", "run T")
    assert png_size(out) == (600, 400)


def test_timing_garbled(tmp_path):
    with pytest.raises(PlotError, match="expected"):
        plots.plot_timing(CASES / "model_params_garbled.txt", tmp_path / "c.png", "run T")


def test_decision(tmp_path):
    folders = [model_run(tmp_path / corner) for corner in ("ss_cold", "ss_hot")]
    # the core search still running at ss_hot: no trip points yet
    log = folders[1] / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(("trip", "gap", "threshold_gap"))))
    out = plots.plot_decision(folders, tmp_path / "d.png", "run T")
    assert png_size(out) == (600, 400)


def test_decision_missing_figure(tmp_path):
    folder = model_run(tmp_path / "ss_cold")
    log = folder / "command.log"
    log.write_text(log.read_text().replace("tau4_ps", "tau_4_ps"))
    with pytest.raises(PlotError, match="no tau4_ps"):
        plots.plot_decision([folder], tmp_path / "d.png", "run T")


def test_transfer(tmp_path):
    out = plots.plot_transfer(model_run(tmp_path / "ss_hot"), tmp_path / "m.png", "run T", step=5e-3)
    assert png_size(out) == (600, 400)


def test_transfer_beyond_window(tmp_path):
    folder = model_run(tmp_path / "ss_hot")
    log = folder / "command.log"
    text = log.read_text().replace("trip7_mv = 372.100\ngap7_mv = -2.900\n",
                                   "# slice +3: trip point above the window\n")
    log.write_text(text)
    out = plots.plot_transfer(folder, tmp_path / "m.png", "run T", step=5e-3)
    assert out.is_file()


def test_transfer_missing_params(tmp_path):
    folder = model_run(tmp_path / "ss_hot")
    (folder / "params.txt").unlink()
    with pytest.raises(PlotError, match="params.txt"):
        plots.plot_transfer(folder, tmp_path / "m.png", "run T")


# results table

def report_run(root, values):
    folder = root / "build/signoff/dawlatch"
    (folder / "spec").mkdir(parents=True)
    items = [{"name": "decision_time", "status": "pass", "text": ""},
             {"name": "power", "status": "fail", "text": "", "pending": "over"},
             {"name": "model_agreement", "status": "fail", "text": "", "pending": "not built"}]
    report = {"name": "dawlatch", "verdict": "OPEN",
              "checks": {"spec": {"items": items, "notes": ["stretch row input_noise, met: 0.4 mV"]}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return folder / "report.json"


def test_table(tmp_path):
    report = report_run(tmp_path, "decision_time,tt,0.7489,ns,schematic\n"
                                  "decision_time,ss_cold,1.3374,ns,schematic\n"
                                  "threshold_error,\"ss_hot, 3sigma of 40 samples\",-17.48,mV,schematic\n"
                                  "threshold_error,\"ss_hot, 3sigma of 40 samples\",33.46,mV,schematic\n"
                                  "power,tt,2.4401,mW,schematic\n")
    text = plots.rst_table([report], "run T")
    assert ".. list-table:: Results, run T" in text
    rows = text.split("   * - ")
    decision = next(row for row in rows if row.startswith("decision_time"))
    assert "0.7489" in decision and "1.337" in decision and "met" in decision
    threshold = next(row for row in rows if row.startswith("threshold_error"))
    assert "-17.5 to 33.5" in threshold
    power = next(row for row in rows if row.startswith("power"))
    assert "2.44" in power and "pending" in power
    model = next(row for row in rows if row.startswith("model_agreement"))
    assert "not run" in model and "model" in model


def test_table_garbled(tmp_path):
    report = report_run(tmp_path, "decision_time,tt,fast,ns,schematic\n")
    with pytest.raises(PlotError, match="garbled"):
        plots.rst_table([report], "run T")
    report.write_text("{\"name\": \"dawlatch\", ")
    with pytest.raises(PlotError, match="garbled report"):
        plots.rst_table([report], "run T")
