import pytest

from kotsa import design, devices, equations, specification
from tests.simulate import ROOT, simulate_bench

CORNER = "tt"
LOW, HIGH = 0.7, 1.4


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    figures = simulate_bench(tmp_path_factory.mktemp("function"), "function", CORNER)
    return figures[CORNER]


@pytest.fixture(scope="module")
def prediction():
    circuit = equations.Circuit(devices.Tables(), design.load_block(ROOT / "design" / "quench_frontend.yaml"))
    return circuit, equations.Condition.of(specification.load().corners[CORNER])


def ratio(simulated, predicted, what):
    value = simulated / predicted
    message = f"{what} at {CORNER}: simulated {simulated:.4g}, predicted {predicted:.4g}, ratio {value:.3f}"
    print(message)
    return value, message


def test_the_block_wakes_detects_and_rearms(bench):
    assert bench["function_out_before_armed_ratio"] < 0.5
    assert bench["function_rearmed"] == 1
    assert bench["latency_ps"] > 0


@pytest.mark.xfail(strict=True, reason=(
    "tt: the reset pulse is 2.36 ns in the functional bench against 1.52 ns from the chain of unit "
    "inverters, ratio 1.55; the unit inverter's rising edge through its 1 um PMOS is slower than its "
    "step delay and the previous edge allow"))
def test_the_reset_pulse_against_its_delay_chain(bench, prediction):
    circuit, c = prediction
    events = equations.timeline(circuit, c)
    value, message = ratio(bench["reset_pulse_ns"], (events["pulse_end"] - events["reset_on"]) * 1e9, "reset pulse")
    assert LOW <= value <= HIGH, message


def test_the_dead_time_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["rearmed_ns"], equations.dead_time(circuit, c) * 1e9, "avalanche onset to re-armed")
    assert LOW <= value <= HIGH, message


def test_the_latency_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["latency_ps"], equations.latency(circuit, c) * 1e12, "latency")
    assert LOW <= value <= HIGH, message
