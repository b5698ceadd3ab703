import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# by path, because the netlist generator is also a module named odisyn_core
_spec = importlib.util.spec_from_file_location("core_layout", ROOT / "layout" / "odisyn_core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)

OHMS = {layer: 0.0 for layer in core.NAMES}
OHMS.update({core.METAL2: 0.1, core.METAL1: 0.2, core.VIA1: 12.0})


def test_strip_of_known_squares_between_its_taps():
    drawing = core.Drawing(OHMS)
    drawing.wire(core.METAL2, "VDD", (0.0, 1.0), (10.0, 1.0), 0.5, taps=[4.0])
    assert [ohms for _, _, ohms in drawing.resistors] == pytest.approx([0.8, 1.2])
    first, middle = drawing.resistors[0][:2]
    assert middle == drawing.resistors[1][0] == drawing.node("VDD", core.METAL2, 4.0, 1.0)
    assert first == drawing.node("VDD", core.METAL2, 0.0, 1.0)


def test_vertical_strip_takes_its_own_metal():
    drawing = core.Drawing(OHMS)
    drawing.wire(core.METAL1, "VDD", (2.0, 0.0), (2.0, 3.0), 0.2, drawn=False)
    assert [ohms for _, _, ohms in drawing.resistors] == pytest.approx([3.0])
    assert not drawing.top.polygons


def test_via_array_is_one_resistor_of_parallel_cuts():
    drawing = core.Drawing(OHMS)
    drawing.vias(core.VIA1, "VDD", 1.0, 2.0, 2, 3)
    assert len(drawing.top.polygons) == 6
    (first, second, ohms), = drawing.resistors
    assert ohms == pytest.approx(2.0)
    assert (first, second) == (drawing.node("VDD", core.METAL1, 1.0, 2.0), drawing.node("VDD", core.METAL2, 1.0, 2.0))


def test_stack_joins_metal1_to_metal4_through_three_levels():
    ohms = {**OHMS, core.VIA2: 8.0, core.VIA3: 4.0}
    drawing = core.Drawing(ohms)
    drawing.stack("VDD", 0.0, 0.0, core.METAL1, core.METAL4)
    assert [value for _, _, value in drawing.resistors] == pytest.approx([3.0, 2.0, 1.0])
    assert drawing.resistors[-1][1] == drawing.node("VDD", core.METAL4, 0.0, 0.0)


def test_drops_of_a_chain_with_a_known_answer():
    drawing = core.Drawing(OHMS)
    drawing.pins["VDD"] = "VDD_pin"
    drawing.resistor("VDD_pin", "VS0", 1.0)
    drawing.resistor("VS0", "VS1", 2.0)
    drawing.units = {"VS0": (0, 0), "VS1": (1, 0)}
    drops = core.unit_drops(drawing, current=1e-3)
    assert drops == {(0, 0): pytest.approx(2e-3), (1, 0): pytest.approx(4e-3)}


def test_kit_high_resistance_set():
    ohms = core.resistances()
    assert ohms[core.METAL1] == pytest.approx(0.135)
    assert ohms[core.METAL5] == pytest.approx(0.103)
    assert ohms[core.TOPMETAL1] == pytest.approx(0.021)
    assert ohms[core.VIA1] == pytest.approx(20.0)
    assert ohms[core.TOPVIA1] == pytest.approx(4.0)


def test_extraction_rules_without_the_set_fail(tmp_path):
    rules = tmp_path / "extract.tech"
    rules.write_text("variants (),(lvs)\n resist (allm1)/metal1 110\n contact via1 9000\n")
    with pytest.raises(ValueError, match="no \\(hrhc\\) resistance"):
        core.resistances(rules)


def test_missing_extraction_rules_fail(tmp_path):
    with pytest.raises(OSError):
        core.resistances(tmp_path / "missing.tech")
