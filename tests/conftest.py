import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

CASES = ROOT / "tests" / "cases"


def write_wrdata(path, time, vectors):
    """Write vectors in ngspice's wrdata layout: a time column before each."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


@pytest.fixture
def wrdata(tmp_path):
    def make(time, vectors, name="run.dat"):
        return write_wrdata(tmp_path / name, time, vectors)
    return make
