import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kotsa import design, devices, equations, predict, size, specification, topology
from kotsa.specification import Row

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "quench_frontend.yaml"


@pytest.fixture(scope="module")
def table_set():
    return devices.Tables()


@pytest.fixture(scope="module")
def circuit(table_set):
    return equations.Circuit(table_set, design.load_block(DESIGN))


@pytest.fixture(scope="module")
def spec():
    return specification.load()


def row(high=None, low=None):
    return Row("x", "bench.x", low, high, "ns", ("tt",), (), False, "", False)


def kotsa(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "kotsa", *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, timeout=600)


@pytest.mark.parametrize("value, met", [(1.999, True), (2.001, False)])
def test_margin_just_past_a_maximum(value, met):
    assert (row(high=2.0).margin(value) >= 0) is met


@pytest.mark.parametrize("value, met", [(3.001, True), (2.999, False)])
def test_margin_just_past_a_minimum(value, met):
    assert (row(low=3.0).margin(value) >= 0) is met


def test_margin_of_a_missing_value_is_a_miss():
    assert row(high=2.0).margin(math.nan) == -math.inf
    assert row(high=2.0).margin(None) == -math.inf


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_picks_the_largest_and_the_least_in_both_orders(order):
    values = dict(zip(order, (1.0, 2.0) if order[0] == "tt" else (2.0, 1.0)))
    assert predict._worst(values, largest=True) == (2.0, "ss_cold")
    assert predict._worst(values, largest=False) == (1.0, "tt")


def test_worst_reports_a_failed_condition():
    value, where = predict._worst({"tt": 1.0, "ss_cold": math.nan}, largest=True)
    assert math.isnan(value) and where == "ss_cold"


class FakeTrial:
    def __init__(self, number, area, shortfall, binding=0, short_rows=None, binding_shortfall=None):
        self.number = number
        self.user_attrs = {"area": area, "shortfall": shortfall, "binding_short_rows": binding,
                           "binding_shortfall": (0.1 * binding) if binding_shortfall is None else binding_shortfall,
                           "short_rows": (1 if shortfall else 0) if short_rows is None else short_rows}


@pytest.mark.parametrize("reverse", [False, True])
def test_best_trial_prefers_feasible_then_least_area(reverse):
    trials = [FakeTrial(0, 100.0, 0.0), FakeTrial(1, 90.0, 0.0), FakeTrial(2, 50.0, 0.3)]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials).number == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_best_trial_without_a_feasible_one_takes_the_least_shortfall(reverse):
    trials = [FakeTrial(0, 100.0, 0.2), FakeTrial(1, 90.0, 0.3)]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials).number == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_best_trial_keeps_the_binding_rows_before_the_own_rows(reverse):
    trials = [FakeTrial(0, 90.0, 0.2, binding=1), FakeTrial(1, 100.0, 0.5, binding=0, short_rows=3)]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials).number == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_best_trial_holds_more_own_rows_before_a_smaller_total(reverse):
    trials = [FakeTrial(0, 90.0, 0.8, short_rows=1), FakeTrial(1, 100.0, 0.3, short_rows=2)]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials).number == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_best_trial_takes_the_nearer_binding_row_and_ties_it_within_one_percent(reverse):
    nearer = [FakeTrial(0, 90.0, 0.30, binding=1, binding_shortfall=0.05, short_rows=1),
              FakeTrial(1, 90.0, 0.30, binding=1, binding_shortfall=0.02, short_rows=3)]
    tied = [FakeTrial(0, 90.0, 0.30, binding=1, binding_shortfall=0.052, short_rows=1),
            FakeTrial(1, 90.0, 0.30, binding=1, binding_shortfall=0.048, short_rows=3)]
    nearer, tied = (nearer[::-1], tied[::-1]) if reverse else (nearer, tied)
    assert size.best_trial(nearer).number == 1
    assert size.best_trial(tied).number == 0


def test_shortfalls_count_a_missing_value_and_keep_a_met_row_at_zero():
    results = [predict.Result("a", "own", "ns", "", 1.0, "tt", 0.2), predict.Result("b", "own", "ns", "", 1.0, "tt", 0.05),
               predict.Result("c", "own", "ns", "", math.nan, "tt", -math.inf)]
    assert size.shortfalls(results, {"a": 0.1, "b": 0.1, "c": 0.1}) == [0.0, pytest.approx(0.05), 10.0]


def test_detector_parameters_are_read_from_the_bench():
    values = equations.detector()
    assert values["cd"] == pytest.approx(0.2e-12) and values["rd"] == pytest.approx(2e3)
    assert values["ilatch"] == pytest.approx(100e-6) and values["trise"] == pytest.approx(20e-12)


def test_a_detector_model_without_its_line_fails(tmp_path):
    path = tmp_path / "spad.sp"
    path.write_text("* nothing here\n")
    with pytest.raises(equations.EquationError, match="no .subckt spad line"):
        equations.detector(path)


def test_time_to_threshold_against_hand(circuit, spec):
    # V(t) = Vex - (Vex - V0) exp(-t / (Rd C)) reaches the threshold after Rd C ln((Vex - V0) / (Vex - threshold)),
    # counted from trise after the onset
    c = equations.Condition.of(spec.corners["tt"], 2.0)
    threshold = equations.discriminator_threshold(circuit, c)
    capacitance = equations.anode_capacitance(circuit, c)
    assert capacitance > 0.2e-12 + equations.added_capacitance(circuit, c)
    start = equations.idle_anode(circuit, c)
    assert start * equations.idle_conductance(circuit, c) == pytest.approx(
        circuit.off_current("anode_stage", "pullup", c, c.vdd)
        + circuit.off_current("anode_stage", "quench", c, c.vq), rel=1e-9)
    assert 0.0 < start < 0.1
    hand = 20e-12 + 2e3 * capacitance * math.log((2.0 - start) / (2.0 - threshold))
    assert equations.time_to_threshold(circuit, c) == pytest.approx(hand, rel=1e-9)
    assert 0.3 < threshold < 0.9


def test_holdoff_lengthens_at_every_lower_code(circuit, spec):
    c = equations.Condition.of(spec.corners["ss_cold"], 2.0)
    times = [equations.holdoff(circuit, c, code) for code in range(8)]
    assert all(a > b for a, b in zip(times, times[1:]))


def test_a_shifter_that_cannot_flip_is_rejected(table_set, spec):
    # One pull-down finger against four latch fingers cannot flip at ss, 1.08 V and -20 C (R8).
    shape = topology.load()
    values = shape.initial()
    values.update(shifter_pull_fingers=1, shifter_latch_fingers=4, shifter_cascode_fingers=15)
    weak = equations.Circuit(table_set, design.parse_block(topology.design_point(shape, values, grid=table_set.grid)))
    results = {r.name: r for r in predict.predict(weak, spec, ["shifter_flip"])}
    assert not results["shifter_flip"].met
    assert results["shifter_flip"].values["ss_cold vex=2"] < equations.FLIP_RATIO


def test_the_committed_point_predicts_every_row(circuit, spec):
    results = predict.predict(circuit, spec)
    names = {r.name for r in results}
    assert set(spec.rows) <= names
    for result in results:
        if result.name in predict.FIGURES:
            assert result.worst is not None and not math.isnan(result.worst), result.name


def test_a_row_out_of_reach_is_printed_as_a_miss_and_exits_zero(tmp_path):
    configuration = tmp_path / "quench_frontend.toml"
    text = (ROOT / "signoff" / "quench_frontend.toml").read_text()
    limits = (ROOT / "signoff" / "quench_frontend.limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(limits.replace('figure = "latency.latency_ps"\nmax = 500',
                                                         'figure = "latency.latency_ps"\nmax = 1', 1))
    configuration.write_text(text.replace('include = "signoff/quench_frontend.limits.toml"',
                                          f'include = "{tmp_path / "limits.toml"}"'))
    result = kotsa("size", tmp_path / "sized.yaml", "--trials", 3, "--refine", 2, "--configuration", configuration)
    assert result.returncode == 0, result.stderr
    assert "miss: latency is" in result.stdout and "the best any trial reached was" in result.stdout
    assert "at most 1 ps" in result.stdout
    assert 'max = 500' in (ROOT / "signoff" / "quench_frontend.limits.toml").read_text()


@pytest.mark.parametrize("target, text, message", [
    ("design", "kit: sky130\ncells: [\n", "not readable as YAML"),
    ("limits", "[[corner]\nname =", "not readable as TOML"),
])
def test_garbled_inputs_exit_nonzero(tmp_path, target, text, message):
    if target == "design":
        path = tmp_path / "design.yaml"
        path.write_text(text)
        result = kotsa("predict", path)
    else:
        path = tmp_path / "broken.toml"
        path.write_text(text)
        result = kotsa("predict", DESIGN, "--configuration", path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("command", ["size", "predict"])
def test_a_garbled_table_exits_nonzero(tmp_path, command):
    folder = tmp_path / "tables"
    folder.mkdir()
    (folder / "manifest.json").write_text('{"kit": "sky130", "gri')
    target = tmp_path / "sized.yaml" if command == "size" else DESIGN
    result = kotsa(command, target, "--tables", folder)
    assert result.returncode != 0 and "not a readable manifest" in result.stderr
    assert not (tmp_path / "sized.yaml").exists()


def test_kit_nokit_in_the_topology_exits_nonzero(tmp_path):
    data = yaml.safe_load((ROOT / "design" / "topology.yaml").read_text())
    data["kit"] = "nokit"
    path = tmp_path / "topology.yaml"
    path.write_text(yaml.safe_dump(data))
    result = kotsa("size", tmp_path / "sized.yaml", "--topology", path, "--trials", 1, "--refine", 0)
    assert result.returncode != 0 and "kit 'nokit' is not supported" in result.stderr


def test_committed_point_equals_a_render_of_its_own_sizes(table_set):
    committed = yaml.safe_load(DESIGN.read_text())
    shape = topology.load()
    fresh = topology.design_point(shape, committed["sizes"], grid=table_set.grid)
    fresh.pop("generator")
    assert fresh == committed


def test_kit_nokit_in_the_design_point_exits_nonzero(tmp_path):
    data = yaml.safe_load(DESIGN.read_text())
    data["kit"] = "nokit"
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    result = kotsa("predict", path)
    assert result.returncode != 0 and "kit 'nokit' is not supported" in result.stderr


def test_net_capacitance_of_a_named_net_and_an_unknown_one(circuit, spec):
    c = equations.Condition.of(spec.corners["tt"])
    start = equations.net_capacitance(circuit, c, "start")
    # start drives the timer's precharge gate and leg switches and the control's latch and NOR
    assert 5e-15 < start < 100e-15
    with pytest.raises(equations.EquationError, match="no net 'nowhere'"):
        equations.net_capacitance(circuit, c, "nowhere")


@pytest.mark.parametrize("kind, rising, slower", [("nand2", False, "inv"), ("nor2", True, "inv")])
def test_a_stack_slows_its_edge(circuit, spec, kind, rising, slower):
    c = equations.Condition.of(spec.corners["tt"])
    assert equations.edge(circuit, c, "start", kind, rising) > equations.edge(circuit, c, "start", slower, rising)


def test_a_gate_drive_multiplies_its_unit_fingers(table_set):
    shape = topology.load()
    point = topology.design_point(shape, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)
    control = point["cells"]["control"]["devices"]
    drive = shape.data["cells"]["control"]["gates"]["hold_latch"]["drive"]
    unit = shape.data["unit_gate"]
    assert drive > 1
    assert control["hold_latch_p0"]["fingers"] == unit["p"]["fingers"] * drive
    assert control["hold_latch_n0"]["fingers"] == unit["n"]["fingers"] * drive
    assert control["sleep_p"]["fingers"] == unit["p"]["fingers"]


@pytest.mark.parametrize("drive", [0, -1, 1.5, "2", True])
def test_a_gate_drive_that_is_not_a_whole_number_from_one_fails(table_set, drive):
    shape = topology.load()
    shape.data["cells"]["control"]["gates"]["hold_latch"]["drive"] = drive
    with pytest.raises(design.DesignError, match="drive is a whole number"):
        topology.design_point(shape, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)


def test_the_driver_of_a_net_is_its_gate_of_widest_device(circuit):
    cell, device = equations.driver(circuit, "start", True)
    assert (cell, device.name, device.fingers) == ("control", "hold_latch_p0", 8)
    cell, device = equations.driver(circuit, "control.phase_b", False)
    assert (cell, device.name, device.fingers) == ("control", "phase_n0", 2)
    with pytest.raises(equations.EquationError, match="no pfet_01v8_lvt drives"):
        equations.driver(circuit, "anode", True)


def test_a_gate_p_length_replaces_the_unit_length(table_set):
    shape = topology.load()
    point = topology.design_point(shape, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)
    control = point["cells"]["control"]["devices"]
    assert control["pulse_chain_stage1_p"]["length_um"] == 1.0
    assert control["hold_latch_p0"]["length_um"] == shape.data["unit_gate"]["p"]["length_um"] == 0.5
    shape.data["cells"]["control"]["gates"]["sleep"]["p_length_um"] = "long"
    with pytest.raises(design.DesignError, match="p_length_um is a length"):
        topology.design_point(shape, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)


def test_a_gate_finger_counts_replace_the_unit_counts(table_set):
    shape = topology.load()
    point = topology.design_point(shape, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)
    control = point["cells"]["control"]["devices"]
    assert control["bias_low_p"]["fingers"] == 1
    assert control["bias_low_n"]["fingers"] == 4
    assert control["bias_ready_p"]["fingers"] == shape.data["unit_gate"]["p"]["fingers"] == 2
    assert control["bias_ready_n"]["fingers"] == shape.data["unit_gate"]["n"]["fingers"] == 1
    for key in ("p_fingers", "n_fingers"):
        changed = topology.load()
        changed.data["cells"]["control"]["gates"]["bias_low"][key] = 0
        with pytest.raises(design.DesignError, match=f"{key} is a whole number"):
            topology.design_point(changed, yaml.safe_load(DESIGN.read_text())["sizes"], grid=table_set.grid)


def test_the_vcas_detector_draws_its_pmos_current_at_the_vcas_level(table_set):
    """The inverter that watches vcas has its PMOS gate at vcas while armed, so it conducts at
    vdd - vcas. At ff_hot that current is a hand figure from the tables, and the armed leakage of the
    logic must hold it."""
    circuit = equations.Circuit(table_set, design.load_block(DESIGN))
    c = equations.Condition.of(specification.load().corners["ff_hot"])
    device = circuit.device("control", "bias_low_p")
    level = equations.vcas(circuit, c)
    crowbar = table_set.drive_current(device.model, c.process, device.length_um, c.vdd - level, c.vdd,
                                      c.temperature, device.fingers)
    off = table_set.drive_current(device.model, c.process, device.length_um, 0.0, c.vdd, c.temperature,
                                  device.fingers)
    assert crowbar > 10 * off
    assert equations.logic_leakage(circuit, c, "armed") > crowbar


def test_a_size_start_is_the_first_trial_and_must_be_a_choice(tmp_path):
    shape = topology.load()
    assert shape.initial()["vcas_mirror_fingers"] == shape.sizes["vcas_mirror_fingers"].start == 2
    data = yaml.safe_load(topology.TOPOLOGY.read_text())
    data["sizes"]["vcas_mirror_fingers"]["start"] = 9
    path = tmp_path / "topology.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(design.DesignError, match="is not one of"):
        topology.load(path)


def test_vcas_stays_below_vdd_where_the_mirror_runs_out_of_headroom(table_set):
    """At ss and -20 C with vdd 100 mV low, the thick vcas diode needs nearly all of vdd, so the
    mirror's PMOS leaves saturation and gives less than its ratio; vcas is then just below vdd."""
    circuit = equations.Circuit(table_set, design.load_block(DESIGN))
    corner = specification.load().corners["ss_cold"]
    nominal = equations.Condition.of(corner)
    low = dataclasses.replace(nominal, vdd=round(nominal.vdd - 0.1, 6))
    ratio = circuit.device("bias", "mirror_out").fingers / circuit.device("bias", "mirror_diode").fingers
    assert equations.vcas_current(circuit, low) < ratio * equations.reference_current(circuit, low)
    assert low.vdd - 0.1 < equations.vcas(circuit, low) < low.vdd
    assert equations.vcas(circuit, low) < equations.vcas(circuit, nominal)


class RowsTrial:
    """A trial that records each held row's shortfall and whether it is held first."""

    def __init__(self, number, area, rows):
        self.number = number
        self.user_attrs = {"area": area, "rows": rows, **size.summary(rows)}


@pytest.mark.parametrize("reverse", [False, True])
def test_a_row_out_of_reach_comes_after_the_rows_in_reach(reverse):
    # latency is out of reach; the point that holds quench_hold wins although its latency is further off
    trials = [RowsTrial(0, 90.0, {"latency": (0.10, True), "quench_hold": (0.2, False)}),
              RowsTrial(1, 100.0, {"latency": (0.30, True), "quench_hold": (0.0, False)})]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials, frozenset({"latency"})).number == 1
    assert size.best_trial(trials).number == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_among_points_that_hold_the_rest_the_row_out_of_reach_is_brought_nearest(reverse):
    trials = [RowsTrial(0, 90.0, {"latency": (0.30, True), "dead_time": (0.0, True)}),
              RowsTrial(1, 120.0, {"latency": (0.20, True), "dead_time": (0.0, True)})]
    trials = trials[::-1] if reverse else trials
    assert size.best_trial(trials, frozenset({"latency"})).number == 1


def test_a_row_is_out_of_reach_only_below_its_margin():
    seen = {"latency": predict.Result("latency", "binding", "ps", "", 450.0, "ss_cold", 0.0999),
            "dead_time": predict.Result("dead_time", "binding", "ns", "", 18.0, "ss_cold", 0.10)}
    needed = {"latency": 0.10, "dead_time": 0.10, "jitter": 0.10}
    assert size.out_of_reach(seen, needed) == frozenset({"latency", "jitter"})


def test_the_binding_rows_with_an_equation_are_also_held_on_the_schematic(spec):
    rows = size.schematic_rows(spec)
    assert sorted(rows) == ["armed_current", "dead_time", "deadtime_recharge_rearm", "enable_to_armed", "jitter",
                            "latency", "latency_3sigma_slow", "quench_hold"]
    renamed = size.on_schematic([predict.Result("latency", "binding", "ps", "", 450.0, "ss_cold", 0.1)])
    assert renamed[0].name == "latency/schematic" and renamed[0].worst == 450.0 and renamed[0].kind == "binding"
