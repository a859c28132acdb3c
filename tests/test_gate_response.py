import dataclasses
import sys

import numpy as np
import pytest

from kotsa import design, devices, equations
from kotsa.equations import anode, control, level_shifter
from tests.simulate import ROOT, committed_circuit, condition

# the package's name timeline is the function, so the module is taken from sys.modules
timeline = sys.modules["kotsa.equations.timeline"]

STEP = control.WAVE_STEP


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


@pytest.fixture(scope="module")
def tt():
    return condition("tt", 2.0)


def ramp(start, duration, low, high):
    """A straight edge from low to high over duration, from start."""
    count = max(int(round(duration / STEP)), 1)
    return control.Wave(start, np.linspace(low, high, count + 1))


def test_a_wave_crosses_where_it_passes_the_level_in_each_direction():
    wave = control.Wave(1e-9, np.array([0.0, 0.4, 1.2, 1.2, 0.0]))
    assert wave.crossing(0.8, True) == pytest.approx(1e-9 + 1.5 * STEP)
    assert wave.crossing(0.6, False) == pytest.approx(1e-9 + 3.5 * STEP)


def test_a_wave_gives_its_first_crossing():
    wave = control.Wave(0.0, np.array([0.0, 1.0, 0.0, 1.0]))
    assert wave.crossing(0.5, True) == pytest.approx(0.5 * STEP)


def test_a_wave_that_never_passes_the_level_fails():
    wave = control.Wave(0.0, np.array([0.0, 0.5, 0.4]))
    with pytest.raises(equations.EquationError, match="does not rise"):
        wave.crossing(0.6, True)
    with pytest.raises(equations.EquationError, match="does not fall"):
        wave.crossing(0.2, False)


def test_a_step_crosses_at_its_instant_and_a_shift_moves_it():
    wave = control.step_wave(2e-9, 0.0, 1.2)
    assert wave.crossing(0.6, True) == pytest.approx(2e-9)
    assert wave.shifted(1e-9).crossing(0.6, True) == pytest.approx(3e-9)


def test_an_inverter_answers_a_rising_input_by_falling_to_vss(circuit, tt):
    out = control.respond(circuit, tt, "control.detect", "detect_b", ramp(0.0, 100e-12, 0.0, tt.vdd))
    assert out.levels[-1] == 0.0
    assert out.levels[0] == pytest.approx(tt.vdd, abs=0.05 * tt.vdd)
    assert out.crossing(tt.vdd / 2, False) > 0.0


def test_a_slower_input_delays_the_gate_past_its_own_crossing(circuit, tt):
    """The input's slope enters the edge: from the input's crossing, a slow ramp takes the gate
    longer than a fast one."""
    delays = []
    for duration in (50e-12, 800e-12):
        wave = ramp(0.0, duration, tt.vdd, 0.0)
        out = control.respond(circuit, tt, "start", "control.hold_set_b", wave)
        delays.append(out.crossing(tt.vdd / 2, True) - wave.crossing(tt.vdd / 2, False))
    assert delays[1] > delays[0] + 50e-12


def test_a_net_whose_gate_the_input_does_not_drive_fails(circuit, tt):
    with pytest.raises(equations.EquationError, match="drives no device"):
        control.respond(circuit, tt, "control.detect", "start", control.step_wave(0.0, 0.0, tt.vdd))


def test_a_gate_that_does_not_settle_within_the_window_fails(circuit, tt, monkeypatch):
    fresh = committed_circuit()
    monkeypatch.setattr(control, "WAVE_WINDOW", 10e-12)
    with pytest.raises(equations.EquationError, match="does not settle"):
        control._respond(fresh, tt, "start", "control.hold_set_b", control.step_wave(0.0, tt.vdd, 0.0), True)


def test_a_kept_response_is_returned_again_and_the_oldest_is_dropped(circuit, tt, monkeypatch):
    wave = ramp(0.0, 200e-12, 0.0, tt.vdd)
    first = control.respond(circuit, tt, "control.detect", "detect_b", wave)
    assert control.respond(circuit, tt, "control.detect", "detect_b", wave) is first
    monkeypatch.setattr(control, "KEPT_RESPONSES", 1)
    control.respond(circuit, tt, "control.detect", "detect_b", ramp(0.0, 300e-12, 0.0, tt.vdd))
    assert control.respond(circuit, tt, "control.detect", "detect_b", wave) is not first


def test_a_series_chain_carries_less_than_its_switching_device(circuit, tt):
    _, chain = control._network(circuit, "control.hold_b", "start")
    inputs = np.array([0.8, tt.vdd])
    outputs = np.array([0.0, 0.3, tt.vdd])
    carried = control._chain_current(circuit, tt, chain, "start", inputs, outputs)
    alone = control._channel(circuit, tt, chain[0][1], inputs[:, None], outputs[None, :])
    assert carried[:, 0] == pytest.approx(0.0, abs=1e-12)
    assert np.all(carried[:, 1:] < alone[:, 1:])
    assert np.all(carried[:, 1:] > 0.3 * alone[:, 1:])


def test_a_saturated_device_turning_on_draws_more_than_its_cgd_through_its_drain(circuit, tt):
    device = circuit.device("control", "pulse_chain_stage1_p")
    coupling = control._coupling(circuit, tt, device, np.array([tt.vdd]), np.array([tt.vdd]))
    cgd = circuit.capacitance("control", device.name, "cgd", tt, tt.vdd, tt.vdd)
    cgg = circuit.capacitance("control", device.name, "cgg", tt, tt.vdd, tt.vdd)
    assert coupling[0] > 5 * cgd
    assert coupling[0] < 0.5 * cgg


def test_an_inverter_settles_high_at_vss_and_low_at_vdd(circuit, tt):
    levels = np.linspace(0.0, tt.vdd, 13)
    settled = control._static_output(circuit, tt, "control.pulse_chain_stage2", "control.pulse_chain_stage1", levels)
    assert settled[0] == pytest.approx(tt.vdd, abs=0.02)
    assert settled[-1] == pytest.approx(0.0, abs=0.02)
    assert np.all(np.diff(settled) <= 1e-9)


def test_a_pulldown_under_its_cascode_leaves_its_drain_high_off_and_low_on(circuit, tt):
    levels = np.array([0.0, tt.vdd])
    middle = control._under_cascode(circuit, tt, "quench_shifter.pull_left", levels)
    assert middle[0] == pytest.approx(equations.thin_oxide_drain_max(circuit, tt), abs=0.1)
    assert middle[1] < 0.5


def test_the_fanout_moves_charge_only_where_it_switches(circuit, tt):
    """The chain stage's fan-out inverter switches inside the swing, so its drain's charge adds there
    and the total is about its gate-drain capacitance times the supply."""
    outputs = np.linspace(-0.4, tt.vdd + 0.4, 65)
    added = control._fanout_coupling(circuit, tt, "control.pulse_chain_stage1", outputs)
    assert added[0] == 0.0 and added[-1] == 0.0
    total = np.trapezoid(added, outputs)
    overlap = sum(circuit.capacitance("control", name, "cgd", tt, tt.vdd / 2, tt.vdd / 2)
                  for name in ("pulse_chain_stage2_n", "pulse_chain_stage2_p"))
    assert overlap * tt.vdd < total < 10 * overlap * tt.vdd


def test_gates_of_equal_devices_are_shared_between_circuits_and_a_resized_fanout_is_not(tt):
    tables = devices.Tables()
    block = design.load_block(ROOT / "design" / "quench_frontend.yaml")
    first = equations.Circuit(tables, block, wiring=equations.Wiring.schematic())
    second = equations.Circuit(tables, block, wiring=equations.Wiring.schematic())
    shifter = block.cells["level_shifter"]
    wider = dataclasses.replace(shifter, devices=tuple(
        dataclasses.replace(device, fingers=device.fingers + 1) if device.name == "pull_left" else device
        for device in shifter.devices))
    resized = equations.Circuit(tables, dataclasses.replace(block, cells={**block.cells, "level_shifter": wider}),
                                wiring=equations.Wiring.schematic())
    key = control._gate_key(first, tt, "quench_off", "quench_off_b", True)
    assert control._gate_key(second, tt, "quench_off", "quench_off_b", True) == key
    assert control._gate(second, tt, "quench_off", "quench_off_b", True) is \
        control._gate(first, tt, "quench_off", "quench_off_b", True)
    assert control._gate_key(resized, tt, "quench_off", "quench_off_b", True) != key


@pytest.mark.parametrize("order", [0, 1])
def test_the_phase_takes_the_later_of_its_inputs_in_both_orders(order):
    early = ("early", control.step_wave(1e-9, 0.0, 1.2))
    late = ("late", control.step_wave(2e-9, 0.0, 1.2))
    entries = (early, late) if order == 0 else (late, early)
    assert timeline._later(0.6, *entries)[0] == "late"


def test_a_switch_gate_follows_its_input_later_when_the_input_is_slower(circuit, tt):
    instants = []
    for duration in (50e-12, 800e-12):
        wave = ramp(0.0, duration, 0.0, tt.vdd)
        instants.append(level_shifter.switch_gate(circuit, tt, "reset_shifter", True, wave)
                        - wave.crossing(tt.vdd / 2, True))
    assert instants[1] > instants[0]


def test_a_falling_switch_gate_is_slower_against_a_stronger_latch(circuit, tt, monkeypatch):
    wave = ramp(0.0, 100e-12, 0.0, tt.vdd)
    base = level_shifter.switch_gate(committed_circuit(), tt, "quench_shifter", False, wave)
    original = equations.Circuit.currents

    def stronger(self, cell, name, c, vgs, vds, vsb=0.0):
        scale = 1.5 if name == "latch_right" else 1.0
        return scale * original(self, cell, name, c, vgs, vds, vsb)

    monkeypatch.setattr(equations.Circuit, "currents", stronger)
    assert level_shifter.switch_gate(committed_circuit(), tt, "quench_shifter", False, wave) > base


def test_the_switch_gate_rises_through_its_crossing_to_vq(circuit, tt):
    times, levels = level_shifter.gate_rise(circuit, tt, "reset_shifter")
    assert times[0] < 0.0 < times[-1]
    assert np.interp(0.0, times, levels) == pytest.approx(tt.vq / 2, abs=0.02)
    assert levels[0] == pytest.approx(tt.vq / 4, abs=0.02)
    assert levels[-1] > tt.vq - 0.01
    assert np.all(np.diff(levels) >= 0)


def test_the_quench_release_leaves_the_anode_a_little_above_vq(circuit, tt):
    lift = anode.release_lift(circuit, tt)
    assert 0.01 < lift < 0.1


def test_the_anode_falls_from_above_vq_through_the_recharge_levels(circuit, tt):
    wave = anode.anode_reset(circuit, tt)
    assert wave.levels[0] > tt.vq
    assert wave.levels[-1] <= 1e-3
    held = wave.crossing(tt.vq - 0.1, False)
    recharged = wave.crossing(0.1 * tt.vex, False)
    assert 0.0 < held < recharged


def test_the_anode_sees_the_sense_node_only_below_the_cascode_cutoff(circuit, tt):
    cutoff = anode.cascode_cutoff(circuit, tt)
    assert 0.0 < cutoff < tt.vdd
    below, above = anode.anode_levels(circuit, tt, np.array([cutoff - 0.01, cutoff + 0.01]))
    assert below - above == pytest.approx(anode.sense_capacitance(circuit, tt, wiring=False))
    assert below == pytest.approx(equations.anode_capacitance(circuit, tt))


@pytest.mark.parametrize("figure, name", [("recharge", "reset"), ("quench", "quench")])
def test_a_switch_of_constant_current_moves_the_anode_in_charge_over_current(tt, monkeypatch, figure, name):
    fresh = committed_circuit()
    monkeypatch.setattr(anode, "_switch_current", lambda circuit, c, switch, drops: np.full_like(drops, 1e-3))
    monkeypatch.setattr(anode, "anode_levels", lambda circuit, c, levels: np.full_like(np.asarray(levels), 200e-15))
    swing = tt.vq - 0.1 * tt.vex if figure == "recharge" else tt.vq - 0.1 - (tt.vex - 0.2)
    assert getattr(anode, figure)(fresh, tt) == pytest.approx(200e-15 * swing / 1e-3, rel=1e-6)


def test_the_timeline_runs_in_the_order_of_the_control_rules(circuit, tt):
    events = equations.timeline(circuit, tt)
    assert events["detected"] < events["start"] < events["quench_on"] < events["quenched"] < events["expired"]
    assert events["expired"] < events["quench_off"] < events["reset_on"] < events["held"] < events["recharged"]
    assert events["pulse_begin"] < events["reset_on"] < events["pulse_end"]
    assert events["pulse_begin"] < events["disarmed"] < events["released"] < events["armed"] < events["pulse_end"]
    assert events["sense_low"] < events["recharged"] < events["armed"]
