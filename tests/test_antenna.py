import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import antenna  # noqa: E402


# report databases

def test_clean_report_has_no_results():
    assert antenna.read_report(CASES / "antenna_clean.lyrdb") == {}


def test_results_are_counted_by_rule_with_their_multiplicity():
    assert antenna.read_report(CASES / "antenna_items.lyrdb") == {"Ant.a": 2, "Ant.b_Metal2": 2}


@pytest.mark.parametrize("name", ["antenna_garbled.lyrdb", "antenna_no_items.lyrdb"])
def test_unreadable_report_fails(name):
    assert (CASES / name).is_file()
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(CASES / name)


def test_missing_report_fails():
    assert not (CASES / "antenna_missing.lyrdb").exists()
    with pytest.raises(antenna.AntennaError, match="no such file"):
        antenna.read_report(CASES / "antenna_missing.lyrdb")


# the kit's deck

def draw_gate(path, poly_length):
    """One gate on Activ, with GatPoly running poly_length um over field."""
    library = gdstk.Library()
    cell = library.new_cell(path.stem)
    cell.add(gdstk.rectangle((0, 0), (1, 0.5), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.4, -0.2), (0.53, 0.7), layer=5, datatype=0))
    cell.add(gdstk.rectangle((0.4, 0.7), (0.6, 0.7 + poly_length), layer=5, datatype=0))
    library.write_gds(path)
    return path


def test_long_poly_fails_and_short_poly_passes(tmp_path, capsys):
    # 200 times the 0.065 um2 gate is 13 um2 of poly over field
    long_poly = draw_gate(tmp_path / "probe_long.gds", 120)
    short_poly = draw_gate(tmp_path / "probe_short.gds", 2)
    assert antenna.main([str(long_poly), "--out", str(tmp_path / "runs")]) == 1
    assert "probe_long: 2 antenna results" in capsys.readouterr().out
    assert antenna.main([str(short_poly), "--out", str(tmp_path / "runs")]) == 0
    assert "probe_short: 0 antenna results" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    assert antenna.main([str(tmp_path / "odisyn_latch.gds"), "--out", str(tmp_path)]) == 1


def test_deck_that_cannot_run_fails(tmp_path, monkeypatch):
    gds = draw_gate(tmp_path / "probe_short.gds", 2)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert antenna.main([str(gds), "--out", str(tmp_path / "runs")]) == 1


def test_deck_that_fails_on_the_layout_fails(tmp_path):
    # the top cell is taken from the file's name, which here names no cell
    gds = draw_gate(tmp_path / "probe_short.gds", 2)
    gds = gds.rename(tmp_path / "odisyn_bias.gds")
    assert antenna.main([str(gds), "--out", str(tmp_path / "runs")]) == 1
