#!/usr/bin/env python3
"""The model at every corner of a sign-off run: each corner's seven thresholds from a fine ramp,
their spread over the corners, and the stage yield at the slow corners for a given mismatch.

    python3 benches/model_corners.py RUN [--step 1e-5] [--sigma-mv CORNER=S ...]

RUN is a sign-off folder (build/signoff/dawlatch): each corner's parameters are the
params.txt that the model bench wrote under spec/model/CORNER/.
"""
import argparse
import importlib
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modelsim  # noqa: E402
import thresholds  # noqa: E402

# benches/yield.py, whose name is a keyword
stage = importlib.import_module("yield")

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SLICES = (-3, -2, -1, 0, 1, 2, 3)


def corner_thresholds(parameters, step):
    with tempfile.TemporaryDirectory() as folder:
        data = modelsim.ramp(parameters, folder, -0.5, 0.5, step)
        return thresholds.extract(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("--step", type=float, default=1e-5)
    parser.add_argument("--sigma-mv", action="append", default=[], metavar="CORNER=S")
    args = parser.parse_args(argv)

    found = {}
    for corner in CORNERS:
        parameters = args.run / "spec" / "model" / corner / "params.txt"
        if not parameters.is_file():
            sys.exit(f"model_corners: no {parameters}; run the model bench at {corner} first")
        found[corner] = corner_thresholds(parameters, args.step)

    print(f"thresholds (mV) from a {args.step * 1e6:g} uV ramp, less the ideal k x 125 mV")
    print("k      " + " ".join(f"{corner:>8}" for corner in CORNERS) + "   spread")
    for index, k in enumerate(SLICES):
        errors = [(found[corner][index] - k * 0.125) * 1e3 for corner in CORNERS]
        print(f"{k:+d}     " + " ".join(f"{error:8.2f}" for error in errors) + f" {max(errors) - min(errors):8.2f}")

    for item in args.sigma_mv:
        corner, _, sigma = item.partition("=")
        if corner not in CORNERS or not sigma:
            sys.exit(f"model_corners: --sigma-mv takes CORNER=S, got {item!r}")
        parameters = args.run / "spec" / "model" / corner / "params.txt"
        percent = stage.stage_yield(parameters, [float(sigma) * 1e-3], stage.DRAWS, stage.SEED)
        print(f"stage yield at {corner}, sigma {sigma} mV a slice: {percent:.2f} %")


if __name__ == "__main__":
    main()
