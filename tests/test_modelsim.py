import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from modelsim import ModelSimError, ParamsError, ramp, read_params, simulate, write_params
from thresholds import extract

# unequal, off the ramp's grid
THRESHOLDS = [-0.3712, -0.2563, -0.1187, 0.0071, 0.1339, 0.2458, 0.3826]
STEP = 1e-3
SWING = 0.5
T0 = 150e-12
TAU = 50e-12

CORE_BENCH = """\
`timescale 1ns / 1fs
module tb;
  real vinp = 0.6, vinn = 0.6;
  logic clk = 0, pd = 0;
  logic [6:0] therm;
  logic lclk, smpe, smp;

  dawlatch_core_model dut (.VINP(vinp), .VINN(vinn), .CLK(clk), .PD(pd), .THERM(therm),
                           .LCLK(lclk), .SMPE(smpe), .SMP(smp));

  always @(negedge clk) $display("fall %.6f", $realtime);
  always @(therm) $display("therm %.6f %b", $realtime, therm);
  always @(lclk) $display("lclk %.6f %b", $realtime, lclk);
  always @(smpe) $display("smpe %.6f %b", $realtime, smpe);
  always @(smp) $display("smp %.6f %b", $realtime, smp);

  task automatic sample(real vin, logic sleep);
    pd = sleep;
    vinp = 0.6 + vin / 2;
    vinn = 0.6 - vin / 2;
    clk = 1;
    #2 clk = 0;
    #2;
  endtask

  initial begin
{body}
    $finish;
  end
endmodule
"""


def run_core(tmp_path, params, body):
    """Run the core model; returns fall times and (time, signal, value) events, in ns."""
    output = simulate(CORE_BENCH.format(body=body), params, tmp_path)
    falls, events = [], []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "fall":
            falls.append(float(fields[1]))
        elif fields and fields[0] in ("therm", "lclk", "smpe", "smp"):
            events.append((float(fields[1]), fields[0], fields[2]))
    return falls, events


def samples(*pairs):
    return "\n".join(f"    sample({vin!r}, {int(pd)});" for vin, pd in pairs)


def therm_at(events, time):
    """THERM as 7 bits, THERM[0] first, after every event up to time (ns)."""
    value = "0000000"
    for t, name, bits in events:
        if name == "therm" and t <= time:
            value = bits
    return [int(b) for b in reversed(value)]


def edges(events, bit):
    """Times (ns) at which THERM[bit] changes."""
    times, last = [], "0"
    for t, name, bits in events:
        if name == "therm" and bits[6 - bit] != last:
            last = bits[6 - bit]
            times.append(t)
    return times


@pytest.fixture
def params(tmp_path):
    return write_params(tmp_path / "params.txt", THRESHOLDS, T0, TAU, SWING)


def test_ramp_reproduces_thresholds(tmp_path, params):
    data = ramp(params, tmp_path / "run", -0.5, 0.5, STEP)
    found = extract(data)
    for value, expected in zip(found, THRESHOLDS):
        assert value == pytest.approx(expected, abs=STEP)
    for line in data.read_text().splitlines()[1:]:
        fields = line.split()
        assert int(fields[8]) == sum(map(int, fields[1:8]))
        assert fields[9] == "1"


def test_ramp_slice_order(tmp_path):
    # thresholds not in k order, lines written from k = 3 down: each slice keeps its own
    order = [3, 0, 6, 1, 5, 2, 4]
    thresholds = [THRESHOLDS[i] for i in order]
    params = tmp_path / "params.txt"
    lines = [f"slice {k} {thresholds[k + 3]!r} {T0!r} {TAU!r}" for k in range(3, -4, -1)]
    params.write_text("# k from 3 down\n" + "\n".join(lines) + f"\nswing {SWING}\n")
    assert read_params(params).threshold == thresholds
    found = extract(ramp(params, tmp_path / "run", -0.5, 0.5, STEP))
    for value, expected in zip(found, thresholds):
        assert value == pytest.approx(expected, abs=STEP)


@pytest.mark.parametrize("overdrive", [10e-3, 1e-3])
def test_decision_delay(tmp_path, params, overdrive):
    k = 2
    threshold = THRESHOLDS[k + 3]
    body = samples((-0.5, 0), (threshold + overdrive, 0), (threshold - overdrive, 0))
    falls, events = run_core(tmp_path, params, body)
    expected = (T0 + TAU * math.log(SWING / overdrive)) * 1e9
    rise, fall = edges(events, k + 3)
    assert rise - falls[1] == pytest.approx(expected, abs=1e-3)
    assert fall - falls[2] == pytest.approx(expected, abs=1e-3)


def test_late_decision_keeps_therm(tmp_path):
    # 200 ps + 100 ps ln(0.5 / 1 nV) = 2.2 ns, past the next rising edge 2 ns after the sample
    params = write_params(tmp_path / "params.txt", THRESHOLDS, 200e-12, 100e-12, SWING)
    k = 0
    threshold = THRESHOLDS[k + 3]
    body = samples((0.5, 0), (threshold - 1e-9, 0), (threshold - 1e-9, 0), (-0.5, 0))
    falls, events = run_core(tmp_path, params, body)
    delay = [0.2 + 0.1 * math.log(SWING / abs(vin - threshold)) for vin in (0.5, -0.5)]
    assert edges(events, k + 3) == pytest.approx([falls[0] + delay[0], falls[3] + delay[1]])
    assert therm_at(events, falls[3])[k + 3] == 1


def test_pd_holds_therm_low(tmp_path, params):
    body = samples((0.5, 0), (0.5, 1), (0.5, 1), (0.5, 1), (0.5, 0))
    body += """
    // PD rising while a decision is pending drops it
    vinp = 0.85; vinn = 0.35; pd = 0; clk = 1;
    #2 clk = 0;
    #0.05 pd = 1;
    #1.95 clk = 1;
    #2 clk = 0;
    // a sample taken while PD is high is not decided after PD falls
    #0.05 pd = 0;
    #1.95;"""
    falls, events = run_core(tmp_path, params, body)
    assert therm_at(events, falls[0] + 1.9) == [1] * 7
    # PD is high from the second sample's clock (4 ns) to the fifth's (16 ns)
    for time in (4.1, falls[1] + 1.9, falls[2] + 1.9, falls[3] + 1.9):
        assert therm_at(events, time) == [0] * 7
    assert therm_at(events, falls[4] + 1.9) == [1] * 7
    assert therm_at(events, falls[5] + 1.9) == [0] * 7
    assert therm_at(events, falls[6] + 1.9) == [0] * 7
    lclk_rises = [t for t, name, value in events if name == "lclk" and value == "1"]
    assert lclk_rises == [pytest.approx(t) for t in (0, 16, 20)]


def test_sampling_phases(tmp_path, params):
    falls, events = run_core(tmp_path, params, samples((0.0, 0), (0.0, 0)))
    smpe_falls = [t for t, name, value in events if name == "smpe" and value == "0"]
    smp_falls = [t for t, name, value in events if name == "smp" and value == "0"]
    assert smpe_falls[-2:] == pytest.approx(falls)
    assert all(t > f for t, f in zip(smp_falls[-2:], falls))


def test_missing_params(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        ramp(tmp_path / "none.txt", tmp_path / "run")


def test_model_fails_without_params(tmp_path):
    with pytest.raises(ModelSimError, match="cannot read parameter file"):
        simulate(CORE_BENCH.format(body=samples((0.0, 0))), tmp_path / "none.txt", tmp_path)


@pytest.mark.parametrize("case", ["model_params_short.txt", "model_params_garbled.txt"])
def test_model_rejects_bad_params(tmp_path, case):
    with pytest.raises(ParamsError):
        read_params(CASES / case)
    with pytest.raises(ModelSimError, match="model_params_"):
        simulate(CORE_BENCH.format(body=samples((0.0, 0))), CASES / case, tmp_path)


def test_cli_fails_without_params(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/modelsim.py"),
                             str(tmp_path / "none.txt"), str(tmp_path / "out.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read parameter file" in result.stderr
    assert not (tmp_path / "out.dat").exists()


def test_compile_failure(tmp_path, params):
    with pytest.raises(ModelSimError, match="iverilog failed"):
        simulate("module tb; wire x = ; endmodule\n", params, tmp_path)


def test_missing_output(tmp_path, params, monkeypatch):
    import modelsim
    monkeypatch.setattr(modelsim, "simulate", lambda *args, **kwargs: "")
    with pytest.raises(ModelSimError, match="no data file"):
        ramp(params, tmp_path / "run", -0.1, 0.1, STEP)
