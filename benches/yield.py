"""Stage yield on the model: the share of stages whose seven thresholds all lie within
+-62.5 mV of their ideal k (VREFP - VREFN) / 4, each threshold drawn normal about the
model's with the slice's mismatch sigma."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from modelsim import SLICES, ParamsError, read_params  # noqa: E402

VREFP = 0.85
VREFN = 0.35
WINDOW = 0.0625  # a residue gain of four corrects up to a quarter of the span
DRAWS = 10000
SEED = 20261221


def ideal():
    return np.array([k * (VREFP - VREFN) / 4 for k in SLICES])


def stage_yield(params_path, sigma, draws=DRAWS, seed=SEED):
    """Percentage of draws with every threshold within WINDOW of ideal.

    sigma: one mismatch sigma in volts for every slice, or seven (k = -3 .. 3).
    """
    params = read_params(params_path)
    sigma = np.broadcast_to(np.asarray(sigma, dtype=float), (len(SLICES),))
    if np.any(sigma < 0) or not np.all(np.isfinite(sigma)):
        raise ValueError(f"sigma must be finite and not negative, got {sigma.tolist()}")
    rng = np.random.default_rng(seed)
    drawn = np.asarray(params.threshold) + sigma * rng.standard_normal((draws, len(SLICES)))
    good = np.all(np.abs(drawn - ideal()) <= WINDOW, axis=1)
    return 100.0 * np.count_nonzero(good) / draws


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--sigma-mv", help="slice mismatch sigma in mV: one value, or "
                        "seven separated by commas (k = -3 .. 3)")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.sigma_mv is None:
        print("yield: no mismatch spread was given (--sigma-mv); the stage yield needs the "
              "slice's mismatch sigma at the corner", file=sys.stderr)
        return 2
    try:
        sigma = [float(x) * 1e-3 for x in args.sigma_mv.split(",")]
        if len(sigma) not in (1, len(SLICES)):
            raise ValueError
    except ValueError:
        print(f"yield: --sigma-mv takes one value or seven, got {args.sigma_mv!r}",
              file=sys.stderr)
        return 2
    if args.draws < 1:
        print("yield: --draws must be at least 1", file=sys.stderr)
        return 2
    try:
        percent = stage_yield(args.params, sigma, args.draws, args.seed)
    except (ParamsError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print(f"stage_yield_pct = {percent:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
