#!/usr/bin/env python3
"""Reset test: unknown outputs of dawlatch_model after RST_N and after SLEEP, in Icarus.

Runs tests/logic/reset_tb.sv twice: with rtl/dawlatch_logic.sv, and with the synthesised
netlist build/syn/dawlatch_logic.v (make syn) on the kit's standard-cell Verilog models.
Prints `unknown_outputs = N`, the output bits (CODE, VALID, THERM, SMPE, SMP) found x or z
in either run. Exits non-zero when a run cannot be made. Works in $SIGNOFF_DIR when set.

    python3 benches/reset_test.py [--params PATH] [--keep DIR]
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "tests/logic/reset_tb.sv"
MODEL = ["model/dawlatch_core_model.sv", "model/dawlatch_model.sv"]
RTL = "rtl/dawlatch_logic.sv"
NETLIST = "build/syn/dawlatch_logic.v"
PARAMS = "tests/cases/logic_params.txt"
TIMEOUT = 120


class TestError(Exception):
    pass


def cell_models():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    folder = kit / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[:lines])


def simulate(folder, name, logic, params):
    """Unknown output bits of one run, with their names."""
    sources = [ROOT / BENCH] + [ROOT / m for m in MODEL] + logic
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise TestError(f"{name}: missing {', '.join(missing)}")
    image = pathlib.Path(folder) / f"reset_{name}.vvp"
    # the cells' specify blocks hold no delays
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "reset_tb",
                               "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise TestError(f"{name}: iverilog failed:\n{tail(compiled.stdout + compiled.stderr)}")
    run = subprocess.run(["vvp", "-n", str(image), f"+dawlatch_params={params}"],
                         capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (pathlib.Path(folder) / f"reset_{name}.log").write_text(run.stdout + run.stderr)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or "DONE" not in lines:
        raise TestError(f"{name}: vvp failed ({run.returncode}):\n"
                        f"{tail(run.stdout + run.stderr)}")
    count = next((int(m.group(1)) for m in map(re.compile(r"unknown bits (\d+)$").match, lines)
                  if m), None)
    if count is None:
        raise TestError(f"{name}: no count of unknown bits")
    return count, [line for line in lines if line.startswith("unknown after")]


def run(folder, params):
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise TestError(f"cannot read parameter file {params}")
    netlist = ROOT / NETLIST
    if not netlist.is_file():
        raise TestError(f"no gate netlist {netlist}: make syn")
    total = 0
    for name, logic in (("rtl", [ROOT / RTL]), ("gates", [netlist] + cell_models())):
        count, names = simulate(folder, name, logic, params)
        print(f"reset test, {name}: {count} unknown output bits")
        for line in names:
            print(f"  {line}")
        total += count
    if netlist.stat().st_mtime < (ROOT / RTL).stat().st_mtime:
        print(f"note: {NETLIST} is older than {RTL}")
    print(f"unknown_outputs = {total}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / PARAMS))
    parser.add_argument("--keep", help="folder for the run's files")
    args = parser.parse_args()
    try:
        folder = args.keep or os.environ.get("SIGNOFF_DIR")
        if folder:
            pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
            run(folder, args.params)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                run(scratch, args.params)
    except (TestError, subprocess.TimeoutExpired) as error:
        print(f"reset_test.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
