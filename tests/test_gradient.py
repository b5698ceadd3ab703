import math
import subprocess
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
    slope = placement.linear(0.0)
    assert max(slope.values()) - min(slope.values()) == pytest.approx(0.01)
    assert slope[(placement.SIDE - 1, 0)] > 0 > slope[(0, 0)]
    upward = placement.linear(math.pi / 2)
    assert upward[(0, placement.SIDE - 1)] == pytest.approx(0.005)
    assert max(placement.bowl().values()) == pytest.approx(0.01)
    assert placement.bowl()[(0, 0)] == pytest.approx(0.01)
    assert placement.bow(0.0)[(0, 7)] == pytest.approx(0.01)
    assert placement.bow(math.pi / 2)[(0, 7)] == pytest.approx(0.01 / 225)
    assert placement.saddle()[(0, 7)] == pytest.approx(0.01 - 0.01 / 225)
    assert placement.saddle()[(7, 0)] == pytest.approx(-0.01 + 0.01 / 225)


def test_xy_saddle_changes_sign_across_each_centre_line():
    twist = placement.xy_saddle()
    last = placement.SIDE - 1
    assert twist[(last, last)] == pytest.approx(0.01) and twist[(0, 0)] == pytest.approx(0.01)
    assert twist[(0, last)] == pytest.approx(-0.01) and twist[(last, 0)] == pytest.approx(-0.01)
    assert twist[(7, 7)] == pytest.approx(0.01 / 225)
    assert twist[(7, 12)] == pytest.approx(-0.01 * 0.5 * 4.5 / 56.25)


def test_rotated_shapes_follow_their_angle():
    last = placement.SIDE - 1
    diagonal = placement.bow(math.radians(45))
    assert diagonal[(0, 0)] == pytest.approx(0.01) and diagonal[(last, last)] == pytest.approx(0.01)
    assert diagonal[(0, last)] < 0.0001
    # a saddle turned by 45 degrees is the xy saddle, within the unequal pitches' share
    turned = placement.saddle(math.radians(45))
    twist = placement.xy_saddle()
    assert max(abs(turned[key] - twist[key]) for key in GRID) < 0.0002
    assert placement.saddle(math.pi / 2)[(0, 7)] == pytest.approx(-placement.saddle()[(0, 7)])
    names = [name for name, _ in gradient.rotated()]
    assert names == ["bow at 30 degrees", "bow at 45 degrees", "bow at 60 degrees",
                     "saddle at 15 degrees", "saddle at 30 degrees"]


def test_search_shapes():
    names = [name for name, _ in placement.search_shapes()]
    assert names == ["linear along x", "linear along y", "bowl", "bow along x", "bow along y", "saddle", "xy saddle"]


def test_pitch_is_the_drawn_one():
    assert (placement.UNIT_PITCH_X, placement.UNIT_PITCH_Y) == (gradient.LAYOUT.UNIT_PITCH_X,
                                                                gradient.LAYOUT.UNIT_PITCH_Y)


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
    assert placement.arrange([profile for _, profile in placement.search_shapes()]) == placement.placement()


def test_placement_imports_no_gradient_script():
    result = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'layout'); import placement; "
                             "placement.placement(); print(sorted(name for name in sys.modules "
                             "if name in ('gradient', 'odisyn_core', 'core_layout')))"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


def test_drawn_beats_row_by_row():
    placements = [("drawn", placement.placement()), ("row by row", placement.row_by_row())]
    rows = dict(gradient.table(placements, {name: bowl_drops() for name, _ in placements}))
    drawn = gradient.worst(pair for _, _, pair in rows["drawn"])
    plain = gradient.worst(pair for _, _, pair in rows["row by row"])
    assert drawn[1] < plain[1]
    assert max(drawn) < 0.05
    shapes = [(shape, searched) for shape, searched, _ in rows["drawn"]]
    assert shapes[:7] == [(name, True) for name, _ in placement.search_shapes()]
    assert shapes[7:] == [("linear, worst direction", False)] + [(name, False) for name, _ in gradient.rotated()] + \
        [("bow, worst direction", False), ("saddle, worst direction", False), ("supply drop", False)]


def test_search_under_the_xy_saddle_lowers_its_dnl():
    without = gradient.load_placement(CASES / "placement_without_xy.py")
    drawn = placement.placement()
    twist = placement.xy_saddle()
    assert gradient.inl_dnl(drawn, twist)[1] < 0.5 * gradient.inl_dnl(without, twist)[1]


# command line

def patch_drawing(monkeypatch, drops):
    monkeypatch.setattr(gradient.LAYOUT, "draw", lambda place: place)
    monkeypatch.setattr(gradient.LAYOUT, "unit_drops", lambda drawing: drops)


def test_main_tables_another_placement(monkeypatch, capsys):
    patch_drawing(monkeypatch, bowl_drops())
    assert gradient.main([str(CASES / "placement_row_by_row.py")]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split(" | ") for line in lines if line.startswith("| ") and "LSB" in line]
    assert len(rows) == 2 * 16 + 4
    for index in range(0, len(rows), 2):
        assert rows[index][2] == "placement_row_by_row.py" and rows[index + 1][2] == "row by row"
        assert rows[index][1] == rows[index + 1][1]
        assert rows[index][3:] == rows[index + 1][3:]
    assert [row[1] for row in rows[::2]] == ["yes"] * 7 + ["no"] * 9 + ["yes", ""]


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
