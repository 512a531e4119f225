#!/usr/bin/env python3
"""Run a design deck at one locked corner or one crossing, outside sign-off.

The deck gets the same model header that sign-off writes: corner libraries,
temperature, supply and reference parameters, and $ROOT becomes the project's
root. Used while sizing blocks.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice import spiceinit  # noqa: E402

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["dawlatch_header", "dawlatch_ladder", "dawlatch_clkgen", "dawlatch_slice"]
RES_CAP = {"wcs": "wcs", "bcs": "bcs", None: "typ"}
WCS = {"res": "wcs", "cap": "wcs", "hbt": "wcs"}
BCS = {"res": "bcs", "cap": "bcs", "hbt": "bcs"}

# crossings: design corners, not sign-off corners. Each is a locked corner with its
# supply, temperature or passive models moved to the other end of the specification's
# range; the reference parameters stay those of the locked corner.
CROSSINGS = {
    "ss_cold_hv": ("ss_cold", {"vdd": 1.32}),
    "ff_hot_lv": ("ff_hot", {"vdd": 1.08}),
    "ss_bcs_cold": ("ss_cold", BCS),
    "ss_bcs_hot": ("ss_hot", BCS),
    "ff_wcs_cold": ("ff_hot", {**WCS, "temp": -40}),
    "ff_wcs_hot": ("ff_hot", WCS),
}


def locked():
    limits = tomllib.loads((ROOT / "signoff/dawlatch.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def corners():
    """The locked corners, then the crossings."""
    table = locked()
    for name, (base, change) in CROSSINGS.items():
        table[name] = {**table[base], **change, "name": name}
    return table


def header(corner, mismatch=False, seed=1, options="method=gear reltol=1e-4 rshunt=1e12"):
    models = MODELS.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    process = corner["process"] + ("_mismatch" if mismatch else "")
    res = RES_CAP[corner.get("res")]
    cap = RES_CAP[corner.get("cap")]
    lines = [
        f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}" + ("_mismatch" if mismatch else ""),
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".option seed={seed} {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {k}={v}" for k, v in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist():
    """The listed cells as schematics, what sign-off's netlist holds for a schematic run."""
    return "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in CELLS)


def run(deck, corner_name, out=None, mismatch=False, seed=1, quiet=False):
    deck = pathlib.Path(deck).resolve()
    corner = corners()[corner_name]
    out = pathlib.Path(out or ROOT / "build/design" / f"{deck.stem}.{corner_name}")
    out.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT)).splitlines(keepends=True)
    body = [text[0], header(corner, mismatch, seed)] + text[1:]
    (out / "run.sp").write_text("".join(body))
    (out / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out,
                            capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if not quiet:
        sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-3000:])
    return result.returncode, out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=list(corners()))
    parser.add_argument("--out")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    code, _ = run(args.deck, args.corner, args.out, args.mismatch, args.seed)
    sys.exit(code)


if __name__ == "__main__":
    main()
