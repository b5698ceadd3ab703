import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gradient  # noqa: E402
import placement  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GRID = gradient.GRID
MIDDLE = (placement.SIDE - 1) / 2


def bowl_drops():
    return {(column, row): 1e-4 * (1 + ((column - MIDDLE) ** 2 + (row - MIDDLE) ** 2) / 100) for column, row in GRID}


# known answers

def test_one_unary_cell_one_percent_high():
    place = placement.row_by_row()
    profile = {key: 0.01 if place[key] == 4 else 0.0 for key in GRID}
    inl, dnl = gradient.inl_dnl(place, profile)
    error = 0.16
    assert inl == pytest.approx(478 * error / (255 + error), abs=1e-6)
    assert dnl == pytest.approx(508 * error / (255 + error), abs=1e-6)


def test_one_binary_cell_low():
    place = placement.row_by_row()
    profile = {key: -0.05 if place[key] == 3 else 0.0 for key in GRID}
    inl, dnl = gradient.inl_dnl(place, profile)
    error = -0.4
    # the INL peaks at code 8, where cell 3 turns on alone, and the DNL at every carry, where it turns off
    assert inl == pytest.approx(2 * abs(error) * 247 / (255 + error), abs=1e-6)
    assert dnl == pytest.approx(2 * abs(error) * 256 / (255 + error), abs=1e-6)


def test_shapes_reach_one_percent():
    slope = gradient.linear(0.0)
    assert max(slope.values()) - min(slope.values()) == pytest.approx(0.01)
    assert slope[(placement.SIDE - 1, 0)] > 0 > slope[(0, 0)]
    upward = gradient.linear(math.pi / 2)
    assert upward[(0, placement.SIDE - 1)] == pytest.approx(0.005)
    assert max(gradient.bowl().values()) == pytest.approx(0.01)
    assert gradient.bowl()[(0, 0)] == pytest.approx(0.01)
    assert gradient.bow(0)[(0, 7)] == pytest.approx(0.01)
    assert gradient.bow(1)[(0, 7)] == pytest.approx(0.01 / 225)
    assert gradient.saddle()[(0, 7)] == pytest.approx(0.01 - 0.01 / 225)
    assert gradient.saddle()[(7, 0)] == pytest.approx(-0.01 + 0.01 / 225)


def test_supply_lowers_current_by_gm_over_id():
    gm_id = gradient.unit_gm_id()
    assert gm_id == pytest.approx(7.438, abs=0.01)
    drops = {key: 1e-3 if key == (3, 4) else 0.0 for key in GRID}
    change = gradient.supply(drops, gm_id, placement.row_by_row())
    assert change[(3, 4)] == pytest.approx(-gm_id * 1e-3)
    assert change[(4, 4)] == 0.0
    assert (15, 15) not in change
    assert min(gradient.scaled(change).values()) == pytest.approx(-0.01)


# worst of a list

def test_worst_takes_each_column_on_its_own():
    figures = [(0.1, 0.3), (0.2, 0.1)]
    assert gradient.worst(figures) == (0.2, 0.3)
    assert gradient.worst(reversed(figures)) == (0.2, 0.3)


def test_worst_of_nothing_fails():
    with pytest.raises(gradient.GradientError):
        gradient.worst([])


# garbled supply profiles

@pytest.mark.parametrize("change", [
    lambda drops: drops.pop((5, 5)),
    lambda drops: drops.update({(16, 0): 1e-4}),
    lambda drops: drops.update({(5, 5): math.nan}),
    lambda drops: drops.update({(5, 5): -1e-4}),
    lambda drops: drops.update({(5, 5): "0.1m"}),
    lambda drops: drops.update({key: 1e-4 for key in GRID}),
])
def test_garbled_drops_fail(change):
    drops = bowl_drops()
    change(drops)
    with pytest.raises(gradient.GradientError):
        gradient.supply(drops, 7.4, placement.row_by_row())


def test_drops_need_no_spare():
    drops = bowl_drops()
    drops.pop((15, 15))
    assert len(gradient.supply(drops, 7.4, placement.row_by_row())) == 255


# placement

def test_placement_counts_rows_and_symmetry():
    place = placement.placement()
    placement.check(place)
    last = placement.SIDE - 1
    assert place[(7, 7)] == 0 and place[(8, 8)] == "spare"
    for (column, row), cell in place.items():
        if cell in placement.UNARY or cell == 2:
            assert place[(last - column, row)] == cell and place[(column, last - row)] == cell
        if cell in (1, 3):
            assert place[(last - column, last - row)] == cell


def test_placement_is_repeatable():
    assert placement.arrange(gradient.search_profiles()) == placement.placement()


def test_drawn_beats_row_by_row():
    placements = [("drawn", placement.placement()), ("row by row", placement.row_by_row())]
    rows = dict(gradient.table(placements, {name: bowl_drops() for name, _ in placements}))
    drawn = gradient.worst(pair for _, pair in rows["drawn"])
    plain = gradient.worst(pair for _, pair in rows["row by row"])
    assert drawn[1] < plain[1]
    assert max(drawn) < 0.05
    assert [shape for shape, _ in rows["drawn"]][2] == "linear, worst direction"


# command line

def patch_drawing(monkeypatch, drops):
    monkeypatch.setattr(gradient.LAYOUT, "draw", lambda place: place)
    monkeypatch.setattr(gradient.LAYOUT, "unit_drops", lambda drawing: drops)


def test_main_tables_another_placement(monkeypatch, capsys):
    patch_drawing(monkeypatch, bowl_drops())
    assert gradient.main([str(CASES / "placement_row_by_row.py")]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split(" | ") for line in lines if line.startswith("| ") and "LSB" in line]
    assert len(rows) == 2 * 8 + 2
    for index in range(0, len(rows), 2):
        assert rows[index][1] == "placement_row_by_row.py" and rows[index + 1][1] == "row by row"
        assert rows[index][2:] == rows[index + 1][2:]


@pytest.mark.parametrize("name, message", [
    ("placement_missing.py", "no such file"),
    ("placement_short.py", "cell 9 has 15 units"),
    ("placement_empty.py", "defines no placement()"),
    ("linearity_bow.txt", "SyntaxError"),
])
def test_main_fails_on_a_bad_placement(monkeypatch, capsys, name, message):
    patch_drawing(monkeypatch, bowl_drops())
    assert gradient.main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_main_fails_on_drops_short_of_a_unit(monkeypatch, capsys):
    drops = bowl_drops()
    drops.pop((3, 3))
    patch_drawing(monkeypatch, drops)
    assert gradient.main([]) == 1
    assert "no drop at (3, 3)" in capsys.readouterr().err
