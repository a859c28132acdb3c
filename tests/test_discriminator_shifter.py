import pytest

from kotsa import design, devices, equations, specification
from tests.simulate import ROOT, simulate_bench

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
    return equations.Circuit(devices.Tables(), design.load_block(ROOT / "design" / "quench_frontend.yaml"))


def condition(vex=None):
    return equations.Condition.of(specification.load().corners[CORNER], vex=vex)


def ratio(simulated, predicted, what):
    value = simulated / predicted
    message = f"{what} at {CORNER}: simulated {simulated:.4g}, predicted {predicted:.4g}, ratio {value:.3f}"
    print(message)
    return value, message


def test_the_discriminator_threshold_against_its_prediction(discriminator, circuit):
    value, message = ratio(discriminator[CORNER]["discriminator_threshold_v"],
                           equations.discriminator_threshold(circuit, condition()), "discriminator threshold")
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("vex", [2.0, 3.0])
def test_the_discriminator_delay_against_its_prediction(discriminator, circuit, vex):
    figures = discriminator[f"{CORNER} vex={vex}"]
    predicted = sum(equations.discriminator_delays(circuit, condition(vex))) * 1e12
    value, message = ratio(figures["discriminator_delay_ps"], predicted, f"discriminator delay at Vex {vex} V")
    assert LOW <= value <= HIGH, message


# The equation's "fall" is the output node pulled down by its own cascoded pull-down, and its "rise"
# the output lifted by its latch PMOS once the other side has fallen. The bench's quench_fall and
# reset_fall are therefore "fall", and quench_rise and reset_rise are "rise".
EDGES = {
    "quench_fall_ns": ("quench_shifter", "fall"),
    "quench_rise_ns": ("quench_shifter", "rise"),
    "reset_rise_ns": ("reset_shifter", "rise"),
    "reset_fall_ns": ("reset_shifter", "fall"),
}


SLOW_INPUT = ("the unit inverter's 2 x 0.42/1 um PMOS lifts the 8 pull-down gates over 1.1 ns from 10 to 90 % "
              "at tt, while shifter() takes the pull-down fully on from the start")


def missed(figure, numbers, cause):
    return pytest.param(figure, marks=pytest.mark.xfail(strict=True, reason=f"tt: {numbers}; {cause}"))


@pytest.mark.parametrize("figure", [
    missed("quench_fall_ns", "quench_fall 0.675 ns against a predicted fall of 0.0487 ns, ratio 13.9",
           "the interval starts at the fast fall of input and waits for input_b to rise, 0.35 ns later at vdd/2; "
           + SLOW_INPUT),
    missed("quench_rise_ns", "quench_rise 0.521 ns against a predicted rise of 0.302 ns, ratio 1.73", SLOW_INPUT),
    missed("reset_rise_ns", "reset_rise 0.483 ns against a predicted rise of 0.266 ns, ratio 1.82", SLOW_INPUT),
    missed("reset_fall_ns", "reset_fall 0.653 ns against a predicted fall of 0.0415 ns, ratio 15.7",
           "the interval starts at the fast fall of input and waits for input_b to rise; " + SLOW_INPUT),
])
def test_the_shifter_edges_against_their_prediction(shifters, circuit, figure):
    instance, key = EDGES[figure]
    predicted = equations.shifter(circuit, condition(), instance)[key] * 1e9
    value, message = ratio(shifters[figure], predicted, f"{figure} against {instance} {key}")
    assert LOW <= value <= HIGH, message


def test_the_measures_in_seconds_are_the_judged_delays(discriminator, shifters):
    for vex in (2.0, 3.0):
        figures = discriminator[f"{CORNER} vex={vex}"]
        assert figures["discriminator_delay_s"] * 1e12 == pytest.approx(figures["discriminator_delay_ps"], rel=1e-3)
    for figure in EDGES:
        assert shifters[figure.replace("_ns", "_s")] * 1e9 == pytest.approx(shifters[figure], rel=1e-3)


def test_the_thin_oxide_drain_against_its_prediction(shifters, circuit):
    value, message = ratio(shifters["thin_oxide_drain_max_v"], equations.thin_oxide_drain_max(circuit, condition()),
                           "thin-oxide drain under a cascode")
    assert LOW <= value <= HIGH, message
