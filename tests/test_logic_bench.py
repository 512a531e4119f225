import os
import pathlib
import re
import shutil
import subprocess
import sys

import logic_bench
import reset_test

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/bubble_corrector_pair.patch"
TREE = (["benches/logic_bench.py", "benches/reset_test.py", "tests/logic/reset_tb.sv",
         logic_bench.PARAMS, reset_test.NETLIST] + logic_bench.SOURCES)


def copy_tree(folder):
    for name in TREE:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def run(root, script, *args):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(root / "benches" / script), *args],
                            capture_output=True, text=True, timeout=120, cwd=root, env=env)
    print(result.stdout, result.stderr)
    return result


def figure(result, name):
    values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
    assert len(values) == 1
    return int(values[0])


def test_logic_bench_passes():
    result = run(ROOT, "logic_bench.py")
    assert result.returncode == 0
    assert figure(result, "failures") == 0


def test_logic_bench_catches_fault(tmp_path):
    tree = copy_tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True,
                   capture_output=True)
    result = run(tree, "logic_bench.py")
    assert result.returncode == 0
    assert figure(result, "failures") > 0


def test_reset_test_passes():
    result = run(ROOT, "reset_test.py")
    assert result.returncode == 0
    assert figure(result, "unknown_outputs") == 0


def test_missing_params_fail(tmp_path):
    for script in ("logic_bench.py", "reset_test.py"):
        result = run(ROOT, script, "--params", str(tmp_path / "none.txt"))
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_broken_source_fails(tmp_path):
    tree = copy_tree(tmp_path)
    rtl = tree / "rtl/dawlatch_logic.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    for script in ("logic_bench.py", "reset_test.py"):
        result = run(tree, script)
        assert result.returncode != 0
        assert " = " not in result.stdout


def test_majority_rule_matches_notes():
    # THERM = 0001011 gives CODE = 3 (logic notes); far bubbles are removed
    assert logic_bench.corrected_code(0b0001011) == 3
    assert logic_bench.corrected_code(0b1110111) == 7
    assert logic_bench.corrected_code(0b0100011) == 2
