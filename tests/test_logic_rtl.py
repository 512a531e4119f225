import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/dawlatch_logic.sv", ROOT / "tests/logic/dawlatch_logic_tb.sv"]


def test_logic_rtl(tmp_path):
    image = tmp_path / "dawlatch_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                            text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0
    assert "FAIL" not in result.stdout
    assert "PASS dawlatch_logic" in result.stdout.splitlines()
