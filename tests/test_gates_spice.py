import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "gates_spice.py"
CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "gates_cells.spice"


def convert(netlist):
    return subprocess.run([sys.executable, str(TOOL), str(netlist), str(CELLS)], capture_output=True, text=True)


def test_known_answer():
    result = convert(CASES / "gates_small.v")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "gates_small.spice").read_text()


def test_output_file(tmp_path):
    output = tmp_path / "tiny.spice"
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "gates_small.v"), str(CELLS), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "gates_small.spice").read_text()


# each case changes one thing in gates_small.v
@pytest.mark.parametrize("old, new, message", [
    (" nand2 _1_", " nor2 _1_", "cell nor2 is not in the cell netlist"),
    (".Y(Y[1])", ".Y()", "pin Y is left open"),
    (".A(EN));", ".A(1'b1));", "cannot read"),
    (".A(A[0])", ".A(A)", "port A is used whole"),
    (".A(A[0])", ".A(A[2])", "with a bit it does not have"),
    (".A(A[0])", ".C(A[0])", "nand2 has no pin C"),
    (".RESET_B(EN),\n", "", "pin RESET_B of dff is not connected"),
    (" inv output3 (.Y(Y[1]),\n    .A(EN));", " assign Y[1] = EN;", "assign statements are not supported"),
    (" input EN;\n", "", "ports without a direction: EN"),
    (" fill FILLER_0_1 ();\nendmodule\n", " fill FILLER_0_1 (", "found the end"),
])
def test_rejected(tmp_path, old, new, message):
    text = (CASES / "gates_small.v").read_text()
    assert old in text
    netlist = tmp_path / "changed.v"
    netlist.write_text(text.replace(old, new, 1))
    result = convert(netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
