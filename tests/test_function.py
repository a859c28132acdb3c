import pytest

from kotsa import equations
from tests.simulate import committed_circuit, compare, condition, simulate_bench

CORNER = "tt"
LOW, HIGH = 0.7, 1.4


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    figures = simulate_bench(tmp_path_factory.mktemp("function"), "function", CORNER)
    return figures[CORNER]


@pytest.fixture(scope="module")
def prediction():
    return committed_circuit(), condition(CORNER)


def ratio(simulated, predicted, what):
    return compare(simulated, predicted, f"{what} at {CORNER}")


def test_the_block_wakes_detects_and_rearms(bench):
    assert bench["function_out_before_armed_ratio"] < 0.5
    assert bench["function_rearmed"] == 1
    assert bench["latency_ps"] > 0


def test_the_reset_pulse_against_its_delay_chain(bench, prediction):
    circuit, c = prediction
    events = equations.timeline(circuit, c)
    value, message = ratio(bench["reset_pulse_ns"], (events["pulse_end"] - events["reset_on"]) * 1e9, "reset pulse")
    assert LOW <= value <= HIGH, message


def test_the_anode_recharged_against_the_timeline(bench, prediction):
    """The bench's re-armed instant is the anode's recharge, which the timeline gives apart from the
    pulse's end that the dead time also waits for."""
    circuit, c = prediction
    value, message = ratio(bench["rearmed_ns"], equations.timeline(circuit, c)["recharged"] * 1e9,
                           "avalanche onset to the anode recharged")
    assert LOW <= value <= HIGH, message


def test_the_latency_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["latency_ps"], equations.latency(circuit, c) * 1e12, "latency")
    assert LOW <= value <= HIGH, message


def test_the_wake_up_against_its_prediction(bench, prediction):
    circuit, c = prediction
    enable = circuit_enable_time(bench)
    value, message = ratio(enable, equations.enable_to_armed(circuit, c) * 1e9, "en to the armed flag")
    assert LOW <= value <= HIGH, message


def test_out_stays_high_from_detection_until_the_phase_disarms_the_discriminator(bench, prediction):
    """A second calculation of out's width: detect falling after the recharge phase disarms the
    discriminator, less the latency, both from the timeline."""
    circuit, c = prediction
    events = equations.timeline(circuit, c)
    expected = (events["released"] - equations.latency(circuit, c)) * 1e9
    value, message = ratio(bench["out_high_ns"], expected, "out high")
    assert LOW <= value <= HIGH, message


def circuit_enable_time(bench):
    """en to the armed flag in ns: en crosses vdd / 2 at the middle of its 100 ps edge from 10 ns."""
    return (bench["armed_s"] - 10.05e-9) * 1e9
