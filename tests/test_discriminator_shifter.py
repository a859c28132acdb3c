import pytest

from kotsa import equations, predict
from tests.simulate import committed_circuit, compare, condition, simulate_bench

CORNER = "tt"
LOW, HIGH = 0.7, 1.4


@pytest.fixture(scope="module")
def discriminator(tmp_path_factory):
    return simulate_bench(tmp_path_factory.mktemp("discriminator"), "discriminator", CORNER, may_miss=True)


@pytest.fixture(scope="module")
def shifters(tmp_path_factory):
    return simulate_bench(tmp_path_factory.mktemp("level_shifter"), "level_shifter", CORNER, may_miss=True)[CORNER]


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


def corner_condition(vex=None):
    return condition(CORNER, vex)


def ratio(simulated, predicted, what):
    return compare(simulated, predicted, f"{what} at {CORNER}")


def test_the_discriminator_threshold_against_its_prediction(discriminator, circuit):
    value, message = ratio(discriminator[CORNER]["discriminator_threshold_v"],
                           equations.discriminator_threshold(circuit, corner_condition()), "discriminator threshold")
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("vex", [2.0, 3.0])
def test_the_discriminator_delay_against_its_prediction(discriminator, circuit, vex):
    figures = discriminator[f"{CORNER} vex={vex}"]
    predicted = sum(equations.discriminator_delays(circuit, corner_condition(vex))) * 1e12
    value, message = ratio(figures["discriminator_delay_ps"], predicted, f"discriminator delay at Vex {vex} V")
    assert LOW <= value <= HIGH, message


# each bench figure and the row that predicts it
EDGES = {
    "quench_fall_ns": "level_shifter_quench_fall",
    "quench_rise_ns": "level_shifter_quench_rise",
    "reset_rise_ns": "level_shifter_reset_rise",
    "reset_fall_ns": "level_shifter_reset_fall",
}


@pytest.mark.parametrize("figure", list(EDGES))
def test_the_shifter_edges_against_their_prediction(shifters, circuit, figure):
    predicted = predict.FIGURES[EDGES[figure]](circuit, corner_condition())
    value, message = ratio(shifters[figure], predicted, f"{figure} against {EDGES[figure]}")
    assert LOW <= value <= HIGH, message


def test_the_measures_in_seconds_are_the_judged_delays(discriminator, shifters):
    for vex in (2.0, 3.0):
        figures = discriminator[f"{CORNER} vex={vex}"]
        assert figures["discriminator_delay_s"] * 1e12 == pytest.approx(figures["discriminator_delay_ps"], rel=1e-3)
    for figure in EDGES:
        assert shifters[figure.replace("_ns", "_s")] * 1e9 == pytest.approx(shifters[figure], rel=1e-3)


def test_the_thin_oxide_drain_against_its_prediction(shifters, circuit):
    value, message = ratio(shifters["thin_oxide_drain_max_v"], equations.thin_oxide_drain_max(circuit, corner_condition()),
                           "thin-oxide drain under a cascode")
    assert LOW <= value <= HIGH, message
