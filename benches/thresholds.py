"""Slice thresholds from a ramp data file of the model (benches/modelsim.py).

Each line is one sample: VINP - VINN at the sampling edge, THERM[0] to THERM[6], CODE,
VALID; '#' starts a comment. A slice's threshold is the midpoint between the last input
where its bit is 0 and the first where it is 1.
"""
import pathlib
import sys

COLUMNS = 10  # vin, seven THERM bits, CODE, VALID
SLICES = range(-3, 4)


class ExtractError(Exception):
    pass


def read(path):
    """Read a ramp data file; returns (inputs, bits), bits[i] the column of THERM[i]."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractError(f"{path}: cannot read data file ({error.strerror})") from None
    if text and not text.endswith("\n"):
        raise ExtractError(f"{path}: truncated, the last line has no end")
    inputs, rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != COLUMNS:
            raise ExtractError(f"{where}: truncated or garbled, {len(fields)} columns "
                               f"where {COLUMNS} were expected")
        try:
            vin = float(fields[0])
            bits = [int(x) if x in ("0", "1") else None for x in fields[1:8] + fields[9:]]
            code = int(fields[8])
        except ValueError:
            raise ExtractError(f"{where}: garbled line {line.strip()[:60]!r}") from None
        if None in bits or not 0 <= code <= 7 or vin != vin:
            raise ExtractError(f"{where}: garbled line {line.strip()[:60]!r}")
        if inputs and not vin > inputs[-1]:
            raise ExtractError(f"{where}: input {vin} does not rise along the ramp")
        inputs.append(vin)
        rows.append(bits[:7])
    if len(inputs) < 2:
        raise ExtractError(f"{path}: {len(inputs)} samples, a ramp needs at least 2")
    return inputs, [list(column) for column in zip(*rows)]


def threshold(inputs, bits, name="bit"):
    """Midpoint of a bit's single 0 to 1 step along a rising input."""
    steps = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    if not steps:
        raise ExtractError(f"{name} never changes (stays {bits[0]})")
    if len(steps) == 1 and bits[0] == 1:
        raise ExtractError(f"{name} has swapped polarity: falls from 1 to 0 as the input "
                           f"rises, at {inputs[steps[0]]:.6g} V")
    if len(steps) > 1:
        where = ", ".join(f"{inputs[n]:.6g}" for n in steps[:4])
        raise ExtractError(f"{name} is not monotonic: {len(steps)} steps along the ramp, "
                           f"at {where} V")
    n = steps[0]
    return (inputs[n - 1] + inputs[n]) / 2


def extract(path):
    """Seven thresholds in volts (VINP - VINN), k = -3 .. 3, from a ramp data file."""
    inputs, bits = read(path)
    return [threshold(inputs, column, f"{path}: THERM[{i}] (slice {k})")
            for i, (k, column) in enumerate(zip(SLICES, bits))]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: thresholds.py DATA", file=sys.stderr)
        return 2
    try:
        values = extract(argv[0])
    except ExtractError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    for k, value in zip(SLICES, values):
        print(f"slice {k:+d} threshold {value:.6f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
