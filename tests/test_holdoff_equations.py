import dataclasses
import importlib

import numpy as np
import pytest

from kotsa import design, devices, equations
from tests.simulate import ROOT, committed_circuit, condition

holdoff = importlib.import_module("kotsa.equations.holdoff")
TIMER = holdoff.TIMER


@pytest.fixture(scope="module")
def table_set():
    return devices.Tables()


@pytest.fixture(scope="module")
def block():
    return design.load_block(ROOT / "design" / "quench_frontend.yaml")


@pytest.fixture(scope="module")
def circuit(table_set, block):
    return equations.Circuit(table_set, block, wiring=equations.Wiring.schematic())


@pytest.fixture(scope="module")
def c():
    return condition("tt")


@pytest.fixture(scope="module")
def timer(circuit, c):
    return holdoff._timer(circuit, c)


@pytest.mark.parametrize("leg, count", [(0, 1), (1, 2), (2, 2), (3, 2)])
def test_the_lower_nets_are_nets_of_the_block(circuit, leg, count):
    nets = holdoff._lower_nets(leg)
    assert len(nets) == count
    assert all(net in circuit.nets for net in nets)


def test_a_junction_counts_only_where_the_wiring_counts_junctions(table_set, block, circuit, c):
    estimate = equations.Circuit(table_set, block)
    assert holdoff._junction(circuit, "leg3_switch", c, 0.5) == pytest.approx(0.0, abs=1e-21)
    assert holdoff._junction(estimate, "leg3_switch", c, 0.5) == pytest.approx(
        estimate.capacitance(TIMER, "leg3_switch", "cjd", c, 0.0, 0.5))


@pytest.mark.parametrize("leg, enabled, nets", [(0, True, 1), (3, True, 2), (3, False, 1)])
def test_the_lower_capacitance_takes_the_wire_of_each_lower_net(table_set, block, circuit, c, leg, enabled, nets):
    wired = equations.Circuit(table_set, block, wiring=equations.Wiring.fixed(inside_ff=1.0, between_ff=0.0))
    gate = equations.nbias(circuit, c)
    added = holdoff._lower_capacitance(wired, c, leg, gate, 0.4, enabled) \
        - holdoff._lower_capacitance(circuit, c, leg, gate, 0.4, enabled)
    assert added == pytest.approx(nets * 1e-15)


def test_an_enabled_leg_holds_more_below_its_switch_than_a_disabled_one(circuit, c):
    gate = equations.nbias(circuit, c)
    assert holdoff._lower_capacitance(circuit, c, 3, gate, 0.4, True) \
        > holdoff._lower_capacitance(circuit, c, 3, gate, 0.4, False)


def test_the_follower_level_rises_with_the_timing_node_and_stays_below_it(circuit, c):
    levels = np.linspace(0.1, c.vdd, 24)
    following = holdoff._follower(circuit, c, 0, equations.nbias(circuit, c), levels)
    assert np.all(following <= levels)
    assert np.all(np.diff(following) >= 0)
    # below the follower level the lower node follows the timing node
    assert following[0] == pytest.approx(levels[0])
    assert following[-1] < c.vdd - 0.3


def test_the_start_charge_grows_with_the_precharge_device(table_set, block, c):
    circuit = equations.Circuit(table_set, block, wiring=equations.Wiring.schematic())
    before = holdoff._start_charge(circuit, c)
    device = circuit.device(TIMER, "precharge")
    circuit.devices[(TIMER, "precharge")] = dataclasses.replace(device, fingers=2 * device.fingers)
    assert holdoff._start_charge(circuit, c) > before > 0


def test_the_bias_kick_grows_with_its_charge_and_dies_away(circuit, c, timer):
    times = np.linspace(1e-12, 30e-9, 600)
    assert np.all(holdoff._bias_kick(circuit, c, timer, 0.0, times) == 0.0)
    small = holdoff._bias_kick(circuit, c, timer, 0.5e-15, times)
    large = holdoff._bias_kick(circuit, c, timer, 1e-15, times)
    assert large.max() > small.max() > 0
    assert large[-1] < 0.01 * large.max()


def test_a_stage_drive_pulls_toward_the_rail_opposite_its_input(circuit, c):
    inputs = np.array([0.0, c.vdd])
    outputs = np.linspace(0.0, c.vdd, 5)
    single = holdoff._drive(circuit, c, "expire_p0", "expire_n0", 1, inputs, outputs)
    stacked = holdoff._drive(circuit, c, "expire_p0", "expire_n0", 2, inputs, outputs)
    assert single[0, 2] > 0 > single[1, 2]
    # a stack of two halves the pull-down
    assert stacked[1, 2] == pytest.approx(single[1, 2] / 2, rel=1e-3)


def test_the_settled_output_is_where_each_row_of_drive_crosses_zero():
    outputs = np.array([0.0, 0.5, 1.0])
    drive = np.array([[1.0, 0.5, -0.5], [1.0, 1.0, 1.0], [-1.0, -1.0, -1.0]])
    assert holdoff._settled(drive, outputs) == pytest.approx([0.75, 1.0, 0.0])


def stage_timer(drive, miller, settled):
    outputs = np.linspace(0.0, 1.2, 33)
    stage = {"drive": np.full((2, len(outputs)), drive), "load": 1e-15, "miller": miller,
             "settled": np.array([settled, settled])}
    return {"inputs": np.array([0.0, 1.2]), "outputs": outputs}, stage


def test_a_stage_charges_its_load_at_its_drive_and_stops_at_the_rail():
    timer, stage = stage_timer(1e-6, 0.0, 1.2)
    times = np.linspace(0.0, 2e-9, 201)
    output = holdoff._stage(timer, stage, times, np.full(len(times), 0.5), 0.0)
    assert output[50] == pytest.approx(0.5, abs=1e-9)
    assert output[-1] == pytest.approx(1.2)


def test_a_stage_takes_its_input_movement_through_its_gate_drain_capacitance():
    timer, stage = stage_timer(1e-6, 0.5e-15, 1.2)
    times = np.linspace(0.0, 0.5e-9, 51)
    level = np.linspace(0.7, 0.5, len(times))
    output = holdoff._stage(timer, stage, times, level, 0.0)
    assert output[-1] == pytest.approx(0.5 - 0.5 * 0.2, abs=1e-9)


def test_the_holdoff_follows_the_committed_point_at_every_code():
    circuit = committed_circuit()
    c = condition("tt")
    times = [equations.holdoff(circuit, c, code) for code in range(8)]
    assert all(shorter < longer for shorter, longer in zip(times[1:], times))
    with pytest.raises(equations.EquationError):
        equations.holdoff(circuit, c, 8)
