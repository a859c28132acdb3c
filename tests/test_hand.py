import math
from pathlib import Path

import pytest

from kotsa import hand

SAMPLE = Path(__file__).resolve().parent / "cases" / "anode_values.csv"
HEADER = "row,where,value,unit,netlist\n"

CAPACITANCE = 1e-12
V_START = 3.0
V_END = 0.5
I_SATURATION = 1e-3


def test_recharge_with_knee_between_end_and_start():
    # knee at 1 V: 2 ns saturated from 3 V, then 1 ns * ln 2 as a resistor
    time = hand.recharge_time(CAPACITANCE, V_START, V_END, I_SATURATION, 1e3)
    assert time == pytest.approx(2e-9 + 1e-9 * math.log(2), rel=1e-12)


def test_recharge_with_knee_just_above_start_is_resistive():
    r_on = 1.01 * V_START / I_SATURATION
    time = hand.recharge_time(CAPACITANCE, V_START, V_END, I_SATURATION, r_on)
    assert time == pytest.approx(r_on * CAPACITANCE * math.log(V_START / V_END), rel=1e-12)


def test_recharge_with_knee_just_below_end_is_saturated():
    r_on = 0.99 * V_END / I_SATURATION
    time = hand.recharge_time(CAPACITANCE, V_START, V_END, I_SATURATION, r_on)
    assert time == pytest.approx(CAPACITANCE * (V_START - V_END) / I_SATURATION, rel=1e-12)


def test_recharge_is_continuous_across_the_knee_at_start():
    below = hand.recharge_time(CAPACITANCE, V_START, V_END, I_SATURATION, 0.999999 * V_START / I_SATURATION)
    above = hand.recharge_time(CAPACITANCE, V_START, V_END, I_SATURATION, 1.000001 * V_START / I_SATURATION)
    assert below == pytest.approx(above, rel=1e-5)


@pytest.mark.parametrize("v_end", [V_START, 1.01 * V_START])
def test_recharge_from_at_or_below_end_fails(v_end):
    with pytest.raises(ValueError, match="not below v_start"):
        hand.recharge_time(CAPACITANCE, V_START, v_end, I_SATURATION, 1e3)


@pytest.mark.parametrize("position", range(5))
@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -1e-3, "1e-12", True])
def test_recharge_refuses_missing_or_garbled_inputs(position, bad):
    arguments = [CAPACITANCE, V_START, V_END, I_SATURATION, 1e3]
    arguments[position] = bad
    with pytest.raises(ValueError):
        hand.recharge_time(*arguments)


def test_read_value_at_a_corner_and_bias():
    assert hand.read_value(SAMPLE, "anode_recharge", "tt vex=3.0") == pytest.approx(0.53105)


def test_read_value_at_a_corner_alone():
    assert hand.read_value(SAMPLE, "anode_added_capacitance", "tt") == pytest.approx(15.6986)


def test_read_value_refuses_a_missing_file(tmp_path):
    with pytest.raises(hand.ValuesError, match="no such values file"):
        hand.read_value(tmp_path / "values.csv", "anode_recharge", "tt vex=2.0")


def test_read_value_refuses_a_missing_row():
    with pytest.raises(hand.ValuesError, match="no row"):
        hand.read_value(SAMPLE, "anode_sense_lag", "tt")


def test_read_value_refuses_a_missing_place():
    with pytest.raises(hand.ValuesError, match="no value at"):
        hand.read_value(SAMPLE, "anode_recharge", "ss vex=2.0")


@pytest.mark.parametrize("text", ["", "n/a", "0.81 ns", "nan"])
def test_read_value_refuses_a_garbled_value(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"anode_recharge,tt vex=2.0,{text},ns,schematic\n")
    with pytest.raises(hand.ValuesError, match="anode_recharge"):
        hand.read_value(path, "anode_recharge", "tt vex=2.0")


def test_read_value_refuses_a_file_without_the_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("anode_recharge,tt vex=2.0,0.81,ns,schematic\n")
    with pytest.raises(hand.ValuesError, match="column"):
        hand.read_value(path, "anode_recharge", "tt vex=2.0")


def test_read_value_refuses_a_row_given_twice(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "anode_recharge,tt,0.81,ns,schematic\n" * 2)
    with pytest.raises(hand.ValuesError, match="2 times"):
        hand.read_value(path, "anode_recharge", "tt")
