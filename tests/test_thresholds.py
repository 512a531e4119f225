import numpy as np
import pytest

from conftest import CASES
from thresholds import ExtractError, extract

# unequal steps, so that a swapped slice order fails
KNOWN = [-0.3517, -0.2402, -0.1296, 0.0113, 0.1188, 0.2631, 0.3744]
STEP = 1e-3


def write_ramp(path, thresholds, start=-0.5, stop=0.5, step=STEP):
    vin = start + step * np.arange(int(round((stop - start) / step)) + 1)
    with open(path, "w") as out:
        out.write("# vin therm0 therm1 therm2 therm3 therm4 therm5 therm6 code valid\n")
        for v in vin:
            bits = [int(v > t) for t in thresholds]
            out.write(f"{v:.10e} {' '.join(map(str, bits))} {sum(bits)} 1\n")
    return path


def test_known_step(tmp_path):
    found = extract(write_ramp(tmp_path / "ramp.dat", KNOWN))
    assert len(found) == 7
    for value, expected in zip(found, KNOWN):
        assert value == pytest.approx(expected, abs=STEP / 2 + 1e-12)


def test_step_between_samples(tmp_path):
    found = extract(write_ramp(tmp_path / "ramp.dat", KNOWN, step=0.1))
    assert found == pytest.approx([-0.35, -0.25, -0.15, 0.05, 0.15, 0.25, 0.35])


def test_swapped_polarity(tmp_path):
    with pytest.raises(ExtractError, match="polarity") as error:
        extract(CASES / "thresholds_polarity.dat")
    assert "THERM[4]" in str(error.value)


def test_swapped_polarity_generated(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[1] = str(1 - int(fields[1]))
        flipped.append(" ".join(fields) + "\n")
    path.write_text("".join(flipped))
    with pytest.raises(ExtractError, match="polarity"):
        extract(path)


def test_never_changes(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", KNOWN[:6] + [0.7])
    with pytest.raises(ExtractError, match="never changes"):
        extract(path)


def test_not_monotonic(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[100].split()
    fields[2] = "1"
    lines[100] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(ExtractError, match="not monotonic"):
        extract(path)


def test_garbled():
    with pytest.raises(ExtractError, match="garbled"):
        extract(CASES / "thresholds_garbled.dat")


def test_garbled_bit(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", KNOWN)
    text = path.read_text().splitlines(keepends=True)
    text[300] = text[300].replace(" 0 ", " x ", 1)
    path.write_text("".join(text))
    with pytest.raises(ExtractError, match="garbled"):
        extract(path)


def test_short_row():
    with pytest.raises(ExtractError, match="columns"):
        extract(CASES / "thresholds_short_row.dat")


def test_last_line_cut():
    with pytest.raises(ExtractError, match="truncated"):
        extract(CASES / "thresholds_cut.dat")


def test_missing(tmp_path):
    with pytest.raises(ExtractError, match="cannot read"):
        extract(tmp_path / "none.dat")


def test_empty(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("# vin therm0 therm1 therm2 therm3 therm4 therm5 therm6 code valid\n")
    with pytest.raises(ExtractError, match="samples"):
        extract(path)


def test_input_not_rising(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", KNOWN)
    lines = path.read_text().splitlines(keepends=True)
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("".join(lines))
    with pytest.raises(ExtractError, match="does not rise"):
        extract(path)
