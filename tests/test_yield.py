import importlib
import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from modelsim import ParamsError, write_params

stage = importlib.import_module("yield")

IDEAL = [k * 0.125 for k in range(-3, 4)]
SCRIPT = str(ROOT / "benches/yield.py")


def inside(limit):
    """Normal probability of |z| < limit."""
    return math.erf(limit / math.sqrt(2))


def within(percent, probability):
    """Within four standard errors of 10,000 draws."""
    error = 4 * 100 * math.sqrt(probability * (1 - probability) / stage.DRAWS)
    return abs(percent - 100 * probability) <= error


@pytest.fixture
def ideal(tmp_path):
    return write_params(tmp_path / "params.txt", IDEAL, 150e-12, 50e-12, 0.5)


def test_one_slice_sigma(ideal):
    sigma = [0, 0, 0, 0.0625 / 1.5, 0, 0, 0]
    assert within(stage.stage_yield(ideal, sigma), inside(1.5))


def test_every_slice_sigma(ideal):
    assert within(stage.stage_yield(ideal, 0.025), inside(2.5) ** 7)


def test_mean_off_ideal(tmp_path):
    thresholds = list(IDEAL)
    thresholds[4] += 0.030
    params = write_params(tmp_path / "params.txt", thresholds, 150e-12, 50e-12, 0.5)
    sigma = [0, 0, 0, 0, 0.020, 0, 0]
    probability = (math.erf(32.5 / 20 / math.sqrt(2)) + math.erf(92.5 / 20 / math.sqrt(2))) / 2
    assert within(stage.stage_yield(params, sigma), probability)


def test_sigma_zero(tmp_path):
    thresholds = [x + 0.06 * (-1) ** i for i, x in enumerate(IDEAL)]
    params = write_params(tmp_path / "params.txt", thresholds, 150e-12, 50e-12, 0.5)
    assert stage.stage_yield(params, 0.0) == 100.0


def test_mean_outside_window(tmp_path):
    thresholds = list(IDEAL)
    thresholds[5] += 0.070
    params = write_params(tmp_path / "params.txt", thresholds, 150e-12, 50e-12, 0.5)
    assert stage.stage_yield(params, 0.0) == 0.0
    assert stage.stage_yield(params, 0.001) == 0.0


def test_fixed_seed(ideal):
    assert stage.stage_yield(ideal, 0.03) == stage.stage_yield(ideal, 0.03)


def test_missing_params(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        stage.stage_yield(tmp_path / "none.txt", 0.01)


def test_garbled_params():
    with pytest.raises(ParamsError, match="model_params_garbled.txt:5"):
        stage.stage_yield(CASES / "model_params_garbled.txt", 0.01)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True,
                          text=True)


def test_cli(ideal):
    result = run(ideal, "--sigma-mv", "0")
    assert result.returncode == 0
    assert result.stdout.strip() == "stage_yield_pct = 100.00"


def test_cli_needs_sigma(ideal):
    result = run(ideal)
    assert result.returncode != 0
    assert "no mismatch spread was given" in result.stderr
    assert "stage_yield_pct" not in result.stdout


def test_cli_bad_params(tmp_path):
    for params in (tmp_path / "none.txt", CASES / "model_params_garbled.txt"):
        result = run(params, "--sigma-mv", "8")
        assert result.returncode != 0
        assert "stage_yield_pct" not in result.stdout
