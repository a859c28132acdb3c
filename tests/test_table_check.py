import math

import pytest

from kotsa import table_check, tables
from kotsa.table_check import CheckError, Comparison


def comparison(table, direct, tolerance=table_check.POINT_TOLERANCE, absolute=0.0):
    return Comparison("tt", "nfet_01v8_lvt", "id", table, direct, tolerance, absolute)


@pytest.mark.parametrize("direct, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_point_tolerance_edges(direct, passed):
    assert comparison(1.0, direct).passed is passed


@pytest.mark.parametrize("direct, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_capacitance_tolerance_edges(direct, passed):
    assert comparison(1.0, direct, table_check.CAPACITANCE_TOLERANCE).passed is passed


def test_threshold_near_zero_passes_within_one_millivolt():
    near = table_check.THRESHOLD_ABSOLUTE
    assert comparison(0.0004, 0.0004 + 0.99 * near, absolute=near).passed
    assert not comparison(0.0004, 0.0004 + 1.01 * near, absolute=near).passed
    # far from zero the relative band is the wider one and decides
    assert comparison(0.5, 0.5 * 1.009, absolute=near).passed
    assert not comparison(0.5, 0.5 * 1.011, absolute=near).passed


def test_a_table_zero_against_a_direct_value_fails():
    assert not comparison(0.0, 1e-12).passed
    assert comparison(0.0, 0.0).passed


def test_a_nan_never_passes():
    assert not comparison(1.0, math.nan).passed
    assert not comparison(math.nan, 1.0).passed


def test_a_missing_or_infinite_figure_fails():
    with pytest.raises(CheckError, match="printed no on_nfet_01v8_lvt_gm"):
        table_check._figure({"on_nfet_01v8_lvt_id": 1e-6}, "on_nfet_01v8_lvt_gm", "tt")
    with pytest.raises(CheckError, match="inf"):
        table_check._figure({"on_nfet_01v8_lvt_gm": math.inf}, "on_nfet_01v8_lvt_gm", "tt")


def test_report_fails_on_one_miss_and_on_nothing():
    good, bad = comparison(1.0, 1.0), comparison(1.0, 1.5)
    assert table_check.report([good], [])[1]
    assert not table_check.report([good, bad], [])[1]
    assert not table_check.report([bad, good], [])[1]
    assert not table_check.report([], [])[1]


LIMITS = """
[[corner]]
name = "{first}"
process = "ss"
vdd = 1.08
temp = {first_temp}
params = {{vq = 3.3, vex = 3.0}}

[[corner]]
name = "{second}"
process = "ss"
vdd = 1.08
temp = {second_temp}
params = {{vq = 3.3, vex = 3.0}}
"""


@pytest.mark.parametrize("first_temp, second_temp", [(85, -20), (-20, 85)])
def test_each_process_takes_its_first_locked_temperature(tmp_path, first_temp, second_temp):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.format(first="a", second="b", first_temp=first_temp, second_temp=second_temp))
    corners = table_check.locked_corners(path)
    assert table_check.temperatures(corners, ["ss"]) == {"ss": first_temp}


def test_a_process_without_a_locked_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.format(first="a", second="b", first_temp=85, second_temp=-20))
    with pytest.raises(CheckError, match="no locked corner uses the process tt"):
        table_check.temperatures(table_check.locked_corners(path), ["ss", "tt"])


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(CheckError, match="no limits file"):
        table_check.locked_corners(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \n")
    with pytest.raises(CheckError, match="no readable corner list"):
        table_check.locked_corners(path)


def test_the_locked_corners_are_read(root):
    corners = table_check.locked_corners(root / "signoff" / "quench_frontend.limits.toml")
    assert corners["ss_cold"] == ("ss", -20.0, 1.08, 3.3)


def test_every_point_sits_on_the_grid():
    grid = tables.load_grid()
    chosen = table_check.points(grid)
    assert len(chosen) == 2 * len(grid.families)
    for state, point in chosen:
        family = grid.families[point.device]
        assert point.length in family.lengths
        assert point.vgs in family.vgs
        assert point.vds in family.rails
        assert point.vsb in family.vsb
        if state == "off":
            assert point.vgs == 0.0 and point.length == family.lengths[0]


def test_the_deck_drives_the_pmos_below_its_source():
    grid = tables.load_grid()
    chosen = [entry for entry in table_check.points(grid) if entry[1].device == "pfet_g5v0d10v5"]
    deck = table_check.render("tt", 27.0, chosen, "LIBRARY")
    assert "vgate_on_pfet_g5v0d10v5 gate_on_pfet_g5v0d10v5 0 -" in deck
    assert "vdrain_off_pfet_g5v0d10v5 drain_off_pfet_g5v0d10v5 0 -3.3" in deck
