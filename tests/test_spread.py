import math
import statistics
from pathlib import Path

import jinja2
import pytest

from kotsa import equations, predict, spice, specification
from kotsa.design import DesignError
from kotsa.equations import mismatch
from tests.simulate import (committed_circuit, compare, condition, latency_only_decks, sample_figures,
                            simulate_bench)

CASES = Path(__file__).resolve().parent / "cases"
RUNS = Path(__file__).resolve().parent.parent / "build" / "tests" / "spread"
ROW = "latency_3sigma_slow"
LOW = 0.7
HIGH = 1.4
SAMPLES = 40
# 82 runs of the latency bench on two cores
PROBE_TIMEOUT = 1500
# pairs of instances in the ngspice check of the threshold sigma, and the band that 150 samples hold
PAIRS = 150
SIGMA_LOW = 0.85
SIGMA_HIGH = 1.15
LIMIT = 500.0


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


@pytest.fixture(scope="module")
def spec():
    return specification.load()


def fake_latency(monkeypatch, latency_ps, spread_ps):
    """Stand-ins for the latency and its spread, each {Vex: ps}."""
    monkeypatch.setattr(equations, "latency", lambda circuit, c: latency_ps[c.vex] * 1e-12)
    monkeypatch.setattr(equations, "latency_spread", lambda circuit, c: spread_ps[c.vex] * 1e-12)


@pytest.mark.parametrize("over, met", [(0.01, False), (-0.01, True)])
def test_three_sigma_just_past_the_limit(monkeypatch, spec, over, met):
    fake_latency(monkeypatch, {2.0: 440.0, 3.0: 350.0}, {2.0: (LIMIT - 440.0 + over) / 3, 3.0: 40.0})
    [result] = predict.predict(None, spec, [ROW])
    assert result.met is met
    assert result.where == "ss_cold vex=2"
    assert result.worst == pytest.approx(LIMIT + over)
    assert set(result.values) == {"ss_cold vex=2", "ss_cold vex=3"}


def test_three_sigma_worst_excess_bias_in_both_orders(monkeypatch, spec):
    fake_latency(monkeypatch, {2.0: 440.0, 3.0: 350.0}, {2.0: 10.0, 3.0: 60.0})
    [result] = predict.predict(None, spec, [ROW])
    assert (result.where, result.worst) == ("ss_cold vex=3", pytest.approx(530.0))
    fake_latency(monkeypatch, {2.0: 350.0, 3.0: 440.0}, {2.0: 60.0, 3.0: 10.0})
    [result] = predict.predict(None, spec, [ROW])
    assert (result.where, result.worst) == ("ss_cold vex=2", pytest.approx(530.0))


@pytest.mark.parametrize("changes", [(3.0, 4.0), (4.0, 3.0), (-4.0, 3.0), (3.0, -4.0)])
def test_root_sum_square_of_unequal_changes(changes):
    assert equations.root_sum_square(changes) == pytest.approx(5.0)


@pytest.mark.parametrize("changes", [(), (1.0, math.nan), (math.inf,)])
def test_root_sum_square_without_changes_fails(changes):
    with pytest.raises(equations.EquationError):
        equations.root_sum_square(changes)


def test_spread_in_both_orders_of_the_devices(monkeypatch):
    c = condition("ss_cold", 2.0)
    forward = committed_circuit()
    changes = [mismatch._out(shifted, c) - mismatch._out(forward, c) for shifted in mismatch._shifted(forward)]
    assert max(abs(change) for change in changes) > 10 * min(abs(change) for change in changes)
    monkeypatch.setattr(mismatch, "PATH", tuple(reversed(mismatch.PATH)))
    backward = committed_circuit()
    assert equations.latency_spread(backward, c) == pytest.approx(equations.latency_spread(forward, c), rel=1e-12)


def test_offsets_leave_the_nominal_figures(circuit):
    c = condition("ss_cold", 2.0)
    equations.latency_spread(circuit, c)
    assert circuit.offsets == {}
    assert equations.latency(circuit, c) == equations.latency(committed_circuit(), c)
    assert equations.discriminator_threshold(circuit, c) == equations.discriminator_threshold(committed_circuit(), c)


def test_figures_taken_from_the_nominal_circuit_match_their_own(monkeypatch, circuit):
    """A derived circuit takes a figure from its parent where the figure names no offset device; with
    that turned off, every figure is its own, and the spread must not move."""
    c = condition("ss_cold", 2.0)
    taken = equations.latency_spread(committed_circuit(), c)
    monkeypatch.setattr(equations.Circuit, "moves", lambda self, named: True)
    assert equations.latency_spread(committed_circuit(), c) == taken


def test_offset_of_a_missing_device_fails(circuit):
    with pytest.raises(DesignError):
        circuit.offset({("discriminator", "no_such_device"): 0.01})


def models_global(tmp_path, text):
    path = tmp_path / mismatch.MATCHING
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


GOOD = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = 6.000e-03 ;  Native VT
"""


def test_matching_constants_of_the_kit(circuit):
    constants = equations.matching_constants()
    device = circuit.device("discriminator", "input_n")
    assert equations.threshold_sigma(device, constants) == pytest.approx(
        constants["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"]
        / math.sqrt(device.width_um * device.length_um * device.fingers))


@pytest.mark.parametrize("value", ["5.4x6e-03", "0", "-5.456e-03", "{5.456e-03}", "nan"])
def test_garbled_matching_constant_fails(tmp_path, value):
    path = models_global(tmp_path, GOOD.replace("5.456e-03", value))
    with pytest.raises(equations.EquationError, match="nfet_01v8_lvt"):
        equations.matching_constants(path)


def test_missing_matching_constant_fails(tmp_path, circuit):
    path = models_global(tmp_path, "\n".join(line for line in GOOD.splitlines() if "pfet" not in line))
    constants = equations.matching_constants(path)
    with pytest.raises(equations.EquationError, match="pfet_01v8_lvt"):
        equations.threshold_sigma(circuit.device("discriminator", "buffer_p"), constants)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(equations.EquationError):
        equations.matching_constants(tmp_path / "models_global.spice")


def test_garbled_constant_leaves_the_row_unpredicted(monkeypatch, tmp_path, spec):
    circuit = committed_circuit()
    models_global(tmp_path, GOOD.replace("1.089e-02", "1.O89e-02"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    [result] = predict.predict(circuit, spec, [ROW])
    assert math.isnan(result.worst) and not result.met
    assert "pfet_01v8_lvt" in result.note


def threshold_run(circuit, c, name, folder):
    """(threshold sigma at the device's fingers, at one finger) in V, from the drain currents of PAIRS
    instances of each in one Monte Carlo operating point: in weak inversion ln(id) moves linearly with
    the threshold, at the slope that a 10 mV gate step gives."""
    device = circuit.device(*name)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    deck = environment.get_template("threshold_mismatch.sp.j2").render(
        models=spice.model_library().parent / "continuous", process=c.process, seed=11, temperature=c.temperature,
        vgs=0.6, lift=0.01, vds=0.6, count=PAIRS, model=device.model, width=device.width_um,
        length=device.length_um, fingers=device.fingers)
    found = spice.figures(spice.run(deck, folder, timeout=120))
    sigmas = []
    for kind in ("fingers", "finger"):
        low = [math.log(abs(found[f"{kind}0_{index}"])) for index in range(PAIRS)]
        high = [math.log(abs(found[f"{kind}1_{index}"])) for index in range(PAIRS)]
        slope = statistics.mean(b - a for a, b in zip(low, high)) / 0.01
        sigmas.append(statistics.stdev(low) / slope)
    return sigmas


def test_fingers_average_their_threshold_draws(circuit):
    """The netlists' m copies one draw of the model's subcircuit and their mult divides its sigma by
    the square root of the fingers, so the sigma of one finger is that many times larger."""
    device = ("discriminator", "input_n")
    fingers = circuit.device(*device).fingers
    assert fingers > 1
    many, one = threshold_run(circuit, condition("ss_cold"), device, RUNS / "threshold")
    expected = equations.threshold_sigma(circuit.device(*device), equations.matching_constants())
    print(f"threshold sigma {many * 1e3:.2f} mV at {fingers} fingers, "
          f"{one * 1e3:.2f} mV at one, {expected * 1e3:.2f} mV from the model's constant")
    assert SIGMA_LOW <= many / expected <= SIGMA_HIGH
    assert SIGMA_LOW <= one / (expected * math.sqrt(fingers)) <= SIGMA_HIGH


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spread_probe")
    simulate_bench(folder, "latency", "ss_cold", may_miss=True, samples=SAMPLES, timeout=PROBE_TIMEOUT,
                   decks=latency_only_decks())
    return folder / "runs"


def probe_latencies(probe, vex):
    samples = sample_figures(probe, "latency", f"ss_cold vex={vex}")
    assert len(samples) == SAMPLES
    return [sample["latency_ps"] for sample in samples]


@pytest.mark.parametrize("vex", [2.0, 3.0])
def test_spread_against_the_probe(probe, circuit, vex):
    sigma = statistics.stdev(probe_latencies(probe, vex))
    spread = equations.latency_spread(circuit, condition("ss_cold", vex)) * 1e12
    value, message = compare(sigma, spread, f"latency sigma of {SAMPLES} samples at ss_cold, Vex {vex} V")
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("vex", [2.0, 3.0])
def test_three_sigma_verdict_against_the_probe(probe, circuit, vex):
    latencies = probe_latencies(probe, vex)
    simulated = statistics.mean(latencies) + 3 * statistics.stdev(latencies)
    predicted = predict.FIGURES[ROW](circuit, condition("ss_cold", vex))
    print(f"{ROW} at Vex {vex} V: samples {simulated:.1f} ps, predicted {predicted:.1f} ps")
    assert (simulated <= LIMIT) == (predicted <= LIMIT), \
        f"samples {simulated:.1f} ps and prediction {predicted:.1f} ps lie on either side of {LIMIT:g} ps"
