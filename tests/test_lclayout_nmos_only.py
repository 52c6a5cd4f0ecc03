import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

TECH = ROOT / "tech" / "sg13g2_lclayout.py"
PROBE = CASES / "lclayout_nmos_only"


def lclayout():
    beside = Path(sys.executable).parent / "lclayout"
    if beside.is_file():
        return str(beside)
    found = shutil.which("lclayout")
    if found is None:
        pytest.fail("lclayout is not installed next to the interpreter or on PATH (pip install lclayout==0.0.18)")
    return found


# The cell's own netlist has X lines, which lclayout reads as calls of an unknown
# subcircuit, so it sees no devices at all. The M-line copy is read as three nMOS devices.
RUNS = [
    ("fq_inv_t1.spice", [], "Connectivity is undefined for the null graph"),
    ("fq_inv_t1.spice", ["--placer", "smt"], "model is empty"),
    ("fq_inv_t1_mos.spice", [], "Connectivity is undefined for the null graph"),
]


@pytest.mark.parametrize("netlist, placer, message", RUNS)
def test_lclayout_cannot_place_the_nmos_only_gate(tmp_path, netlist, placer, message):
    command = [lclayout(), "--cell", "fq_inv_t1", "--netlist", str(PROBE / netlist), "--tech", str(TECH),
               "--output-dir", str(tmp_path), *placer]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not list(tmp_path.glob("*.gds"))
