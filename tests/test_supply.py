import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import supply  # noqa: E402

SIZES = [1, 2, 4, 8] + [16] * 15


def write(path, drops=None, outputs=None, wired=None, skip=()):
    drops = drops or [1e-4] * 255
    outputs = outputs or {}
    wired = wired or {}
    lines = [f"unit {unit} {drop}" for unit, drop in enumerate(drops)]
    for name in ("IOUTP", "IOUTN"):
        lines += [f"output {name} {cell} {outputs.get((name, cell), 2e-4)}" for cell in range(19)]
    lines += [f"wired {cell} {wired.get(cell, 1.5e-6 * size)}" for cell, size in enumerate(SIZES)]
    lines += [f"ideal {cell} {1.5e-6 * size}" for cell, size in enumerate(SIZES)]
    path.write_text("\n".join(line for line in lines if line not in skip) + "\n")
    return path


def results(path):
    return dict(supply.figures(*supply.read(path)))


def test_drops_in_both_orders(tmp_path):
    for worst in (0, 254):
        drops = [1e-4] * 255
        drops[worst] = 4e-4
        drops[127] = 0.5e-4
        found = results(write(tmp_path / "supply.txt", drops))
        assert found["unit_drop_mv"] == pytest.approx(0.4)
        assert found["unit_spread_mv"] == pytest.approx(0.35)
        assert found["worst_unit"] == worst


def test_output_drop_is_the_worst_of_both_outputs(tmp_path):
    for name, cell in (("IOUTP", 0), ("IOUTN", 18)):
        found = results(write(tmp_path / "supply.txt", outputs={(name, cell): 1.5e-3}))
        assert found["output_drop_mv"] == pytest.approx(1.5)
        assert found["worst_output_cell"] == cell


def test_even_drop_leaves_no_error(tmp_path):
    found = results(write(tmp_path / "supply.txt", wired={cell: 1.4e-6 * size for cell, size in enumerate(SIZES)}))
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["full_scale_change_pct"] == pytest.approx(-100 / 15)


def test_one_lsb_cell_half_again_as_large(tmp_path):
    found = results(write(tmp_path / "supply.txt", wired={0: 2.25e-6}))
    # code 2 steps 1 of 510 / 511 LSB where the others step 2, code 1 steps 3
    assert found["dnl_lsb"] == pytest.approx(2 - 510 / 511)
    assert found["full_scale_change_pct"] == pytest.approx(0.5 / 255 * 100)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "supply.txt")
    path.write_text(path.read_text().replace("unit 7 0.0001", "unit 7 low"))
    with pytest.raises(supply.SupplyError, match="cannot read"):
        supply.read(path)


def test_missing_unit_fails(tmp_path):
    path = write(tmp_path / "supply.txt", skip={"unit 200 0.0001"})
    with pytest.raises(supply.SupplyError, match="1 of the 255 unit drops missing"):
        supply.read(path)


def test_missing_file_fails(tmp_path):
    assert supply.main([str(tmp_path / "supply.txt")]) == 1
