import pytest

from kotsa import equations
from tests.simulate import (ROOT, committed_circuit, compare, condition, deck_lines, run_on_waves,
                            simulate_bench)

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


DECK = ROOT / "benches" / "function.sp"


def short_sleep_measures(tmp_path, out):
    """The fourth run's figures on a planted out wave, with en falling at 1 ns, the photon at 5 ns
    and half the supply at 0.6 V."""
    body = "\n".join(["set half = 0.6", "set short_fall = 1n", "set short_photon = 5n",
                      deck_lines(DECK, "let short_high", 'echo "function_short_sleep_latency_ps')])
    return run_on_waves(tmp_path, DECK, set(), {"out": out}, body)


def test_the_short_sleep_latency_is_taken_between_samples(tmp_path):
    found = short_sleep_measures(tmp_path, "0 0 5.2n 0 5.4n 1.2")
    assert found["function_short_sleep_out_edges"] == 0
    assert found["function_short_sleep_latency_ps"] == pytest.approx(300 - 5, abs=2)


def test_an_edge_of_out_before_the_photon_counts_and_the_photon_still_needs_its_own(tmp_path):
    found = short_sleep_measures(tmp_path, "0 0 2n 0 2.2n 1.2 3n 1.2 3.2n 0 6n 0 6.2n 1.2")
    assert found["function_short_sleep_out_edges"] == 1
    assert found["function_short_sleep_latency_ps"] == pytest.approx(1100 - 5, abs=2)


def test_out_already_high_at_the_photon_gives_no_latency(tmp_path):
    found = short_sleep_measures(tmp_path, "0 0 3n 0 3.2n 1.2")
    assert found["function_short_sleep_out_edges"] == 1
    assert found["function_short_sleep_latency_ps"] > 1e11


def test_out_that_never_rises_gives_no_latency(tmp_path):
    found = short_sleep_measures(tmp_path, "0 0")
    assert found["function_short_sleep_out_edges"] == 0
    assert found["function_short_sleep_latency_ps"] > 1e11


def test_an_edge_before_en_falls_is_not_counted(tmp_path):
    found = short_sleep_measures(tmp_path, "0 0 0.3n 0 0.5n 1.2 0.7n 1.2 0.9n 0 5.2n 0 5.4n 1.2")
    assert found["function_short_sleep_out_edges"] == 0


def test_the_short_sleep_latency_matches_the_first_runs(bench):
    """A second measure of the same kind of avalanche from the armed idle state: the first run's, at
    a 10 ps step cap, against the fourth run's, found between 50 ps samples."""
    value, message = ratio(bench["function_short_sleep_latency_ps"], bench["latency_ps"],
                           "latency after a short sleep over the first run's")
    assert 0.95 <= value <= 1.05, message
