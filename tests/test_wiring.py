import copy
import re

import pytest
import yaml

from kotsa import design, devices, equations
from tests.simulate import (ROOT, committed_circuit, compare, condition, dead_time_only_decks, latency_only_decks,
                            simulate_bench)

DESIGN = ROOT / "design" / "quench_frontend.yaml"
ESTIMATE = {"inside_ff": 0.5, "inside_per_gate_ff": 0.5, "between_ff": 3.0, "between_per_gate_ff": 1.0}
# the probe of issue 15: 1 fF on each net inside a cell and 5 fF on each net between cells
INSIDE_FF, BETWEEN_FF = 1.0, 5.0
PROBE_CORNER, PROBE_VEX = "ss_cold", 2.0
LOW, HIGH = 0.85, 1.15
SUPPLIES = {"vdd", "vq", "vss", "0"}


@pytest.fixture(scope="module")
def data():
    return yaml.safe_load(DESIGN.read_text())


@pytest.fixture(scope="module")
def tables():
    return devices.Tables()


def test_the_committed_point_carries_the_estimate(data):
    assert design.parse_block(data).wire_estimate == ESTIMATE


@pytest.mark.parametrize("key", sorted(ESTIMATE))
def test_a_missing_estimate_value_fails(data, key):
    changed = copy.deepcopy(data)
    del changed["wire_estimate"][key]
    with pytest.raises(design.DesignError, match=f"wire_estimate lacks {key}"):
        design.parse_block(changed)


@pytest.mark.parametrize("value", ["3 fF", -0.1, None, True, float("nan"), float("inf")])
def test_a_garbled_estimate_value_fails(data, value):
    changed = copy.deepcopy(data)
    changed["wire_estimate"]["between_ff"] = value
    with pytest.raises(design.DesignError, match="wire_estimate"):
        design.parse_block(changed)


def test_a_missing_estimate_fails(data):
    changed = copy.deepcopy(data)
    del changed["wire_estimate"]
    with pytest.raises(design.DesignError, match="missing key 'wire_estimate'"):
        design.parse_block(changed)


def test_an_unknown_estimate_key_fails(data):
    changed = copy.deepcopy(data)
    changed["wire_estimate"]["per_um_ff"] = 0.1
    with pytest.raises(design.DesignError, match="unknown keys"):
        design.parse_block(changed)


def test_a_zero_estimate_reads(data):
    changed = copy.deepcopy(data)
    changed["wire_estimate"] = {key: 0 for key in ESTIMATE}
    assert design.parse_block(changed).wire_estimate["between_ff"] == 0


def test_the_estimate_counts_each_gate_on_a_net(data, tables):
    circuit = equations.Circuit(tables, design.parse_block(data))
    gates = {net: sum(1 for _, _, terminal in terminals if terminal == "gate")
             for net, terminals in circuit.nets.items()}
    # start reaches every leg switch and the precharge device, control.detect a few gates inside control
    assert circuit.wire("start") == pytest.approx((3.0 + gates["start"]) * 1e-15)
    assert circuit.wire("control.detect") == pytest.approx((0.5 + 0.5 * gates["control.detect"]) * 1e-15)
    # the anode stage's own nets add its extraction to the estimate
    assert circuit.wire("sense") == pytest.approx((2.3 + 3.0 + gates["sense"]) * 1e-15)
    assert circuit.wire("anode") == pytest.approx((12.3 + 3.0 + gates["anode"]) * 1e-15)


def test_an_unknown_net_has_no_wire(data, tables):
    circuit = equations.Circuit(tables, design.parse_block(data))
    with pytest.raises(equations.EquationError, match="no net 'nowhere'"):
        circuit.wire("nowhere")


def test_the_schematic_has_no_wire_and_the_probe_its_two_values(data, tables):
    block = design.parse_block(data)
    schematic = equations.Circuit(tables, block, wiring=equations.Wiring.schematic())
    probe = equations.Circuit(tables, block, wiring=equations.Wiring.fixed(INSIDE_FF, BETWEEN_FF))
    for net in ("sense", "anode", "timer.timing", "control.detect"):
        assert schematic.wire(net) == 0
    assert probe.wire("anode") == pytest.approx(BETWEEN_FF * 1e-15)
    assert probe.wire("timer.timing") == pytest.approx(INSIDE_FF * 1e-15)


def test_wire_slows_an_edge_and_junctions_load_a_drain(data, tables):
    block = design.parse_block(data)
    c = condition("tt")
    schematic = equations.Circuit(tables, block, wiring=equations.Wiring.schematic())
    estimate = equations.Circuit(tables, block)
    assert equations.edge(estimate, c, "start", "nand2", True) > equations.edge(schematic, c, "start", "nand2", True)
    no_wire = equations.Wiring(junctions=True)
    junctions = equations.Circuit(tables, block, wiring=no_wire)
    assert equations.net_capacitance(junctions, c, "control.detect") > \
        equations.net_capacitance(schematic, c, "control.detect")


def _nets(line):
    """Nets of an instance line: every field after the name up to the first parameter or the subcircuit."""
    fields = line.split()
    nets = [field for field in fields[1:] if "=" not in field]
    return nets[:-1]


def with_wire(text, capacitance_ff):
    """A netlist with a capacitor to vss on each net of each subcircuit that is neither a supply nor,
    in a cell, one of its ports; capacitance_ff(subcircuit) gives the value."""
    lines, out, ports, nets, name = text.splitlines(), [], [], [], None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name, ports, nets = fields[1], fields[2:], []
        elif fields and fields[0].lower() == ".ends":
            block = name == "quench_frontend"
            wired = [net for net in dict.fromkeys(nets)
                     if net not in SUPPLIES and (block or net not in ports)]
            out += [f"cwire_{index} {net} vss {capacitance_ff(name):g}f" for index, net in enumerate(wired)]
            name = None
        elif name and fields and fields[0][0].lower() == "x":
            nets += _nets(line)
        out.append(line)
    return "\n".join(out) + "\n"


def test_with_wire_puts_one_capacitor_on_each_inner_net():
    text = (".subckt cell a b vdd vss\nx1 a inner vss vss model W=1 L=1\nx2 inner b vdd vdd model W=1 L=1\n.ends cell\n"
            ".subckt quench_frontend a vdd vss\nxcell a wire vdd vss cell\nxother wire a vdd vss cell\n.ends quench_frontend\n")
    wired = with_wire(text, lambda name: BETWEEN_FF if name == "quench_frontend" else INSIDE_FF)
    assert re.findall(r"^cwire_\d+ (\S+) vss (\S+)$", wired, re.MULTILINE) == [
        ("inner", "1f"), ("a", "5f"), ("wire", "5f")]


@pytest.fixture(scope="module")
def probe_runs(tmp_path_factory):
    netlists = {}
    for cell in ("anode_stage", "discriminator", "level_shifter", "holdoff_timer", "bias", "control",
                 "quench_frontend"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        netlists[cell] = with_wire(text, lambda name: BETWEEN_FF if name == "quench_frontend" else INSIDE_FF)
    found = {}
    for bench, decks in (("latency", latency_only_decks()), ("deadtime", dead_time_only_decks())):
        figures = simulate_bench(tmp_path_factory.mktemp(f"probe_{bench}"), bench, PROBE_CORNER,
                                 at=f"vex={PROBE_VEX}", netlists=netlists, may_miss=True, samples=0, decks=decks)
        found[bench] = figures[f"{PROBE_CORNER} vex={PROBE_VEX}"]
    return found


@pytest.fixture(scope="module")
def probe_circuit():
    return committed_circuit(equations.Wiring.fixed(INSIDE_FF, BETWEEN_FF)), condition(PROBE_CORNER, PROBE_VEX)


def test_the_probe_latency_against_the_prediction_with_its_wire(probe_runs, probe_circuit):
    circuit, c = probe_circuit
    value, message = compare(probe_runs["latency"]["latency_ps"], equations.latency(circuit, c) * 1e12,
                             f"latency with the probe's wire at {PROBE_CORNER}, Vex {PROBE_VEX:g} V")
    assert LOW <= value <= HIGH, message


def test_the_probe_dead_time_against_the_prediction_with_its_wire(probe_runs, probe_circuit):
    circuit, c = probe_circuit
    value, message = compare(probe_runs["deadtime"]["dead_time_min_ns"], equations.dead_time(circuit, c) * 1e9,
                             f"dead time with the probe's wire at {PROBE_CORNER}, Vex {PROBE_VEX:g} V")
    assert LOW <= value <= HIGH, message
