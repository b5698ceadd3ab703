import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# by path, because layout/ has no package and the core's scripts load the same way
_spec = importlib.util.spec_from_file_location("bias_layout", ROOT / "layout" / "odisyn_bias.py")
bias = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bias)

GRID = bias.GRID


def flat(value=0.0):
    return {key: value for key in GRID}


# known answers

def test_fixed_group_one_percent_high():
    place = bias.row_by_row()
    profile = {key: 0.01 if place[key] == "XNB" else 0.0 for key in GRID}
    fixed, switched = bias.ratio_errors(place, profile)
    assert fixed == pytest.approx(0.01, abs=1e-12)
    assert switched == pytest.approx((12 * 1.01 + 36) / (12 * 1.01) / 4 - 1, abs=1e-12)


def test_reference_low_raises_the_fixed_ratio_only():
    place = bias.row_by_row()
    profile = {key: -0.02 if place[key] == "XND" else 0.0 for key in GRID}
    fixed, switched = bias.ratio_errors(place, profile)
    assert fixed == pytest.approx(1 / 0.98 - 1, abs=1e-12)
    assert switched == 0.0


def test_the_same_change_everywhere_leaves_both_ratios():
    fixed, switched = bias.ratio_errors(bias.placement(), flat(0.01))
    assert fixed == pytest.approx(0.0, abs=1e-12)
    assert switched == pytest.approx(0.0, abs=1e-12)


def test_shapes_reach_one_percent():
    slope = bias.linear(0.0)
    assert max(slope.values()) - min(slope.values()) == pytest.approx(0.01)
    assert slope[(bias.COLUMNS - 1, 0)] > 0 > slope[(0, 0)]
    assert bias.quadratic("bowl")[(0, 0)] == pytest.approx(0.01)
    assert bias.quadratic("bowl")[bias.CENTRE] == 0.0
    assert max(abs(value) for value in bias.quadratic("saddle").values()) == pytest.approx(0.01)


def test_drawn_placement_cancels_every_linear_gradient():
    place = bias.placement()
    for step in range(12):
        fixed, switched = bias.ratio_errors(place, bias.linear(2 * math.pi * step / 12))
        assert abs(fixed) < 1e-12 and abs(switched) < 1e-12
    plain = bias.ratio_errors(bias.row_by_row(), bias.linear(math.pi / 2))
    assert abs(plain[0]) > 1e-3 and abs(plain[1]) > 1e-3


def test_drawn_placement_is_centred_and_repeatable():
    place = bias.placement()
    assert place[bias.CENTRE] == "XND"
    assert place == bias.placement()
    for (column, row), group in place.items():
        assert place[(bias.COLUMNS - 1 - column, bias.ROWS - 1 - row)] == group
    assert bias.counts() == {"XND": 5, "XNB": 12, "XNX": 36, "XNC": 4, "XNE": 4, "dummy": 2}


def test_a_unit_split_off_its_group_keeps_its_tile():
    table = [group for group in bias.NETLIST.TABLE if isinstance(group, str) or group.name != "XNB"]
    nmos, unit = bias.NETLIST.NMOS, bias.NETLIST.MIRROR
    table += [bias.NETLIST.Group("XNB", 11, nmos, unit, "YB", "NG", "VSS"),
              bias.NETLIST.Group("XNB11", 1, nmos, unit, "YX", "NG", "VSS")]
    units = bias.mirror_units(bias.NETLIST.devices(table))
    assert [device.name for device in units["XNB"]] == [f"XNB{index}" for index in range(12)]
    assert units["XNB"][-1].drain == "YX"


# wrong inputs

@pytest.mark.parametrize("change", [
    lambda profile: profile.pop((3, 4)),
    lambda profile: profile.update({(0, 0): math.nan}),
    lambda profile: profile.update({(0, 0): "1%"}),
])
def test_garbled_profile_fails(change):
    profile = flat()
    change(profile)
    with pytest.raises(bias.GradientError):
        bias.ratio_errors(bias.placement(), profile)


def test_placement_short_of_a_unit_fails():
    place = bias.row_by_row()
    first = next(key for key, group in place.items() if group == "XNX")
    place[first] = "dummy"
    with pytest.raises(bias.GradientError, match="not"):
        bias.ratio_errors(place, flat())


def test_placement_with_a_stranger_fails():
    place = bias.row_by_row()
    place[(0, 0)] = "XNQ"
    with pytest.raises(bias.GradientError, match="no group"):
        bias.ratio_errors(place, flat())


def test_two_instances_of_one_name_fail():
    table = bias.NETLIST.TABLE + [bias.NETLIST.Group("XSB", 1, bias.NETLIST.NMOS, bias.NETLIST.SWITCH,
                                                     "VBP", "VDD", "NB")]
    with pytest.raises(ValueError, match="XSB"):
        bias.NETLIST.devices(table)
