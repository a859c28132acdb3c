import dataclasses
from pathlib import Path

import jinja2
import numpy as np
import pytest

from kotsa import design, devices, equations, spice, specification, tables
from kotsa.equations import control, level_shifter
from tests.simulate import model_section, simulate_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "design" / "quench_frontend.yaml"
RUNS = ROOT / "build" / "tests" / "second_simulations"
LOW = 0.7
HIGH = 1.4
EDGE = 20e-12
TIMEOUT = 120
# the last 100 mV below vq that a flipped shifter output must reach
FLIP_MARGIN = 0.1
SETTLED = 0.02
# shifter that the flip check rejects
WEAK_SHIFTER = {"pull_left": 1, "pull_right": 1, "latch_left": 4, "latch_right": 4}


@pytest.fixture(scope="module")
def block():
    return design.load_block(DESIGN)


@pytest.fixture(scope="module")
def table_set():
    return devices.Tables()


@pytest.fixture(scope="module")
def circuit(table_set, block):
    return equations.Circuit(table_set, block, wiring=equations.Wiring.schematic())


@pytest.fixture(scope="module")
def unwired(table_set, block):
    """The circuit as the shifter deck draws it: junction areas on every drain and no wire."""
    return equations.Circuit(table_set, block, wiring=equations.Wiring(junctions=True))


@pytest.fixture(scope="module")
def corners():
    return specification.load().corners


@pytest.fixture(scope="module")
def junctions():
    return tables.load_grid().families


def render(name, c, junctions, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(CASES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
    )
    return environment.get_template(name).render(model_section=model_section(c.process), temperature=c.temperature,
                                                 vdd=c.vdd, vq=c.vq, junctions=junctions, **values)


def simulate(name, folder, c, junctions, wanted, **values):
    output = spice.run(render(name, c, junctions, **values), RUNS / folder, timeout=TIMEOUT)
    found = spice.figures(output)
    missing = [figure for figure in wanted if figure not in found]
    if missing:
        pytest.fail(f"ngspice printed no {', '.join(missing)}; see {RUNS / folder / 'run.log'}")
    return found


def compare(what, simulated, predicted, unit, scale):
    ratio = simulated / predicted
    message = (f"{what}: simulated {simulated * scale:.4g} {unit}, predicted {predicted * scale:.4g} {unit}, "
               f"ratio {ratio:.3f}")
    print(message)
    assert LOW <= ratio <= HIGH, message


def moved(device, **changes):
    return dataclasses.replace(device, **changes)


def settling(time, values, start):
    """Time from start until values stay within SETTLED of their last value."""
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > SETTLED * abs(final))[0]
    if not len(outside):
        return 0.0
    if outside[-1] + 1 >= len(time) or time[outside[-1] + 1] > time[0] + 0.5 * (time[-1] - time[0]):
        pytest.fail(f"the node is still more than {SETTLED:.0%} from its last value past half the run")
    return time[outside[-1] + 1] - start


@pytest.fixture(scope="module")
def discriminator_run(circuit, corners, junctions, block):
    c = equations.Condition.of(corners["tt"], 2.0)
    slope = equations.anode_slope(circuit, c)
    start = 100e-12
    control = block.cells["control"]
    figures = simulate(
        "second_discriminator.sp.j2", "discriminator", c, junctions,
        ("threshold_v", "delay_s", "first_stage_s", "output_stage_s"),
        discriminator=block.cells["discriminator"],
        loads=[control.device("detect_n"), control.device("detect_p")],
        out_load_ff=block.inputs["out_load_ff"],
        slope=slope,
        start=start,
        stop=start + c.vdd / slope + 1e-9,
        threshold=equations.discriminator_threshold(circuit, c),
    )
    return c, figures


def test_discriminator_delay_on_the_anode_slope(circuit, table_set, block, discriminator_run):
    """The deck drives the sense node from an ideal ramp and gives its devices junctions and no wire,
    so the prediction takes the same ramp and wiring."""
    c, figures = discriminator_run
    ramp = equations.Circuit(table_set, block, wiring=equations.Wiring(junctions=True))
    first, output = equations.discriminator_delays(ramp, c, slope=equations.anode_slope(circuit, c))
    print(f"first stage simulated {figures['first_stage_s'] * 1e12:.1f} ps, predicted {first * 1e12:.1f} ps; "
          f"output stage simulated {figures['output_stage_s'] * 1e12:.1f} ps, predicted {output * 1e12:.1f} ps")
    compare("discriminator delay at tt, Vex 2 V", figures["delay_s"], first + output, "ps", 1e12)


def test_discriminator_threshold_from_a_slow_sweep(circuit, discriminator_run):
    c, figures = discriminator_run
    compare("discriminator threshold at tt", figures["threshold_v"], equations.discriminator_threshold(circuit, c),
            "V", 1)


@pytest.fixture(scope="module")
def holdoff_run(circuit, corners, junctions, block):
    c = equations.Condition.of(corners["tt"])
    start = 1e-9
    control = block.cells["control"]
    figures = simulate(
        "second_holdoff.sp.j2", "holdoff", c, junctions, ("holdoff_code7_s", "holdoff_code0_s"),
        timer=block.cells["holdoff_timer"],
        branch=[block.cells["bias"].device("reference"), control.device("expired_invert_n"),
                control.device("expired_invert_p")],
        ibias_ua=block.inputs["ibias_ua"],
        start=start,
        edge=EDGE,
        stop=start + 2 * equations.holdoff(circuit, c, 0),
    )
    return c, figures


@pytest.mark.parametrize("code", [7, 0])
def test_holdoff_at_code(circuit, holdoff_run, code):
    c, figures = holdoff_run
    compare(f"hold-off at code {code}, tt", figures[f"holdoff_code{code}_s"], equations.holdoff(circuit, c, code),
            "ns", 1e9)


def weak_shifter(block):
    shifter = block.cells["level_shifter"]
    return dataclasses.replace(shifter, devices=tuple(
        moved(device, fingers=WEAK_SHIFTER.get(device.name, device.fingers)) for device in shifter.devices))


@pytest.fixture(scope="module")
def shifter_run(circuit, corners, junctions, block):
    c = equations.Condition.of(corners["ss_cold"])
    quench = block.cells["anode_stage"].device("quench")
    rise = 0.5e-9
    fall = rise + 2e-9
    figures = simulate(
        "second_shifter.sp.j2", "shifter", c, junctions,
        ("output_peak_v", "weak_output_peak_v", "rise_s", "complement_fall_s", "fall_s", "park_fall_s",
         "parked_end_v", "weak_parked_low_v"),
        shifter=block.cells["level_shifter"],
        weak_shifter=weak_shifter(block),
        loads=[moved(quench, name=f"{output}_quench_switch", drain="vq", gate=output, source="vq")
               for output in ("output", "weak_output", "parked", "weak_parked")],
        vcas=equations.vcas(circuit, c),
        rise=rise,
        fall=fall,
        edge=EDGE,
        stop=fall + 2e-9,
    )
    return c, figures


def test_shifter_flips_at_ss_cold(shifter_run):
    c, figures = shifter_run
    peak = figures["output_peak_v"]
    assert peak > c.vq - FLIP_MARGIN, f"the shifter's output reached only {peak:.3f} V of {c.vq} V"


def test_shifter_rise_at_ss_cold(unwired, shifter_run):
    c, figures = shifter_run
    print(f"complement fall simulated {figures['complement_fall_s'] * 1e12:.1f} ps")
    compare("quench shifter rise at ss_cold", figures["rise_s"],
            equations.shifter(unwired, c, "quench_shifter")["rise"], "ps", 1e12)


def test_shifter_fall_at_ss_cold(unwired, shifter_run):
    c, figures = shifter_run
    compare("quench shifter fall at ss_cold", figures["fall_s"],
            equations.shifter(unwired, c, "quench_shifter")["fall"], "ps", 1e12)


def test_weak_shifter_stays_low_as_the_flip_check_predicts(table_set, block, shifter_run):
    c, figures = shifter_run
    weak = equations.Circuit(table_set, dataclasses.replace(block, cells={**block.cells,
                                                                          "level_shifter": weak_shifter(block)}))
    ratio = equations.shifter(weak, c, "quench_shifter")["flip_ratio"]
    peak = figures["weak_output_peak_v"]
    print(f"weak shifter: flip ratio {ratio:.3f} predicted against a least of {equations.FLIP_RATIO}, "
          f"output peak {peak:.3f} V simulated")
    assert ratio < equations.FLIP_RATIO, f"the flip check passes the weak shifter at ratio {ratio:.3f}"
    assert peak <= c.vq - FLIP_MARGIN, f"the weak shifter flips at ss_cold, its output reaching {peak:.3f} V"


def test_park_fall_at_ss_cold(unwired, shifter_run):
    c, figures = shifter_run
    assert figures["parked_end_v"] < FLIP_MARGIN, (
        f"the park branch left the output of a wrong latch at {figures['parked_end_v']:.3f} V with vcas at vss")
    park = control.step_wave(0.0, 0.0, c.vdd)
    compare("quench shifter's park branch at ss_cold, vcas at vss", figures["park_fall_s"],
            level_shifter.switch_gate_drop(unwired, c, "quench_shifter", park, c.vq / 2, park=True), "ps", 1e12)


def test_weak_shifter_stays_wrong_as_the_park_check_predicts(table_set, block, shifter_run):
    c, figures = shifter_run
    weak = equations.Circuit(table_set, dataclasses.replace(block, cells={**block.cells,
                                                                          "level_shifter": weak_shifter(block)}))
    ratio = equations.park_flip(weak, c)
    low = figures["weak_parked_low_v"]
    print(f"weak shifter asleep: park flip ratio {ratio:.3f} predicted against a least of {equations.FLIP_RATIO}, "
          f"output low {low:.3f} V simulated")
    assert ratio < equations.FLIP_RATIO, f"the park check passes the weak shifter at ratio {ratio:.3f}"
    assert low >= FLIP_MARGIN, f"the weak shifter's park branch flips it at ss_cold, to {low:.3f} V"


@pytest.fixture(scope="module")
def bias_run(corners, junctions, block):
    c = equations.Condition.of(corners["fs_cold"])
    timer = block.cells["holdoff_timer"]
    shifter = block.cells["level_shifter"]
    loads = [moved(timer.device(f"leg{leg}_mirror"), drain="half_vdd") for leg in range(4)]
    loads.append(moved(block.cells["anode_stage"].device("cascode"), name="anode_cascode", drain="half_vq",
                       source="vss"))
    loads += [moved(shifter.device("cascode_left"), name=f"shifter{index}_cascode", drain="half_vq", source="vss")
              for index in range(4)]
    waveform = "bias_wakeup.txt"
    simulate("second_bias.sp.j2", "bias", c, junctions, (), bias=block.cells["bias"], loads=loads,
             ibias_ua=block.inputs["ibias_ua"], wake=1e-9, edge=EDGE, step=50e-12, stop=300e-9, waveform=waveform)
    table = spice.read_table(RUNS / "bias" / waveform, ["en", "nbias", "vcas"])
    time = table["time"]
    rising = np.nonzero(table["en"] >= c.vdd / 2)[0]
    if not len(rising):
        pytest.fail("en never rose past vdd / 2")
    enable = np.interp(c.vdd / 2, table["en"][rising[0] - 1:rising[0] + 1], time[rising[0] - 1:rising[0] + 1])
    return c, {name: settling(time, table[name], enable) for name in ("nbias", "vcas")}


def test_bias_wakeup_at_fs_cold(circuit, bias_run):
    c, times = bias_run
    # vcas only starts once nbias is up, so its settling counts from nbias settled. The sum is then en to
    # vcas settled, and the two times counted from en would hold the nbias settling twice.
    nbias, vcas = times["nbias"], times["vcas"] - times["nbias"]
    print(f"en to nbias within 2 % {nbias * 1e9:.2f} ns, then to vcas within 2 % {vcas * 1e9:.2f} ns; "
          f"the two counted from en add to {(times['nbias'] + times['vcas']) * 1e9:.2f} ns")
    compare("bias wake-up at fs_cold", nbias + vcas, equations.bias_wakeup(circuit, c), "ns", 1e9)


@pytest.fixture(scope="module")
def leakage_run(circuit, corners, junctions, block):
    c = equations.Condition.of(corners["ff_hot"])
    figures = simulate(
        "second_leakage.sp.j2", "leakage", c, junctions,
        ("discriminator_vdd_a", "anode_vdd_a", "detect_b_v", "out_v", "anode_v", "sense_v"),
        discriminator=block.cells["discriminator"],
        anode_stage=block.cells["anode_stage"],
        vcas=equations.vcas(circuit, c),
        gmin=tables.GMIN,
        abstol=tables.ABSTOL,
    )
    return c, figures


def test_discriminator_armed_idle_current_at_ff_hot(circuit, leakage_run):
    c, figures = leakage_run
    assert figures["detect_b_v"] > 0.9 * c.vdd and figures["out_v"] < 0.1 * c.vdd, (
        f"the discriminator is not idle: detect_b {figures['detect_b_v']:.3f} V, out {figures['out_v']:.3f} V")
    predicted = (circuit.off_current("discriminator", "input_n", c, c.vdd)
                 + circuit.off_current("discriminator", "buffer_p", c, c.vdd))
    compare("discriminator vdd current at ff_hot", figures["discriminator_vdd_a"], predicted, "nA", 1e9)


def test_anode_stage_armed_idle_current_at_ff_hot(circuit, leakage_run):
    c, figures = leakage_run
    print(f"anode {figures['anode_v'] * 1e3:.1f} mV, sense {figures['sense_v'] * 1e3:.1f} mV")
    compare("anode stage vdd current at ff_hot, the pull-up off", figures["anode_vdd_a"],
            circuit.off_current("anode_stage", "pullup", c, c.vdd), "pA", 1e12)


def test_recharge_against_the_anode_bench(circuit, corners, tmp_path):
    c = equations.Condition.of(corners["tt"], 2.0)
    where = "tt vex=2.0"
    found = simulate_bench(tmp_path, "anode", "tt", at="vex=2.0")
    simulated = found.get(where, {}).get("recharge_ns")
    if simulated is None:
        pytest.fail(f"the anode bench gave no recharge_ns at {where}: {found}")
    compare("recharge at tt, Vex 2 V", simulated * 1e-9, equations.recharge(circuit, c), "ns", 1e9)
