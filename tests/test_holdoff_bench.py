import pytest

from kotsa import equations
from tests.simulate import committed_circuit, compare, condition, simulate_bench

CORNER = "tt"
LOW, HIGH = 0.7, 1.4
# a hand figure that is off by a factor of 2 either way falls outside
HAND_LOW, HAND_HIGH = 0.8, 1.25
CELL = "holdoff_timer"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    figures = simulate_bench(tmp_path_factory.mktemp("holdoff"), "holdoff", CORNER, may_miss=True)
    return figures[CORNER]


@pytest.fixture(scope="module")
def prediction():
    return committed_circuit(), condition(CORNER)


def ratio(simulated, predicted, what):
    return compare(simulated, predicted, f"{what} at {CORNER}")


def test_the_timer_is_held_expired_in_sleep(bench):
    assert bench["sleep_expired"] == 1


@pytest.mark.parametrize("code", range(7, -1, -1))
def test_the_holdoff_against_its_prediction(bench, prediction, code):
    circuit, c = prediction
    value, message = ratio(bench[f"holdoff_code{code}_ns"], equations.holdoff(circuit, c, code) * 1e9,
                           f"hold-off at code {code}, ns")
    assert LOW <= value <= HIGH, message


def test_the_step_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["step_pct"] / 100, equations.holdoff_step(circuit, c), "least step")
    assert LOW <= value <= HIGH, message


def test_the_precharge_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["precharge_ns"], equations.precharge(circuit, c) * 1e9, "precharge, ns")
    assert LOW <= value <= HIGH, message


def test_the_code0_holdoff_by_hand(bench, prediction):
    """The timing node ramps from vdd to the comparator's threshold on leg 0 alone, which mirrors the
    1 uA reference by its finger ratio. The node holds the capacitor's gate, the comparator's gates and
    the drains of the precharge device and the four leg switches, each taken from the tables at the
    middle of the ramp. The comparator's switching on the slow ramp is left out, so the bench runs a
    few percent longer."""
    circuit, c = prediction
    half = c.vdd / 2

    def balance(v):
        return (circuit.current(CELL, "sharpen_n", c, v, half)
                - circuit.current(CELL, "sharpen_p", c, c.vdd - v, half))

    threshold = equations.bisect(balance, 0.05, c.vdd - 0.05, "timer threshold")
    middle = (c.vdd + threshold) / 2
    capacitance = (
        circuit.capacitance(CELL, "capacitor", "cgg", c, middle, circuit.least_vds(CELL, "capacitor"))
        + circuit.capacitance(CELL, "sharpen_n", "cgg", c, middle, half)
        + circuit.capacitance(CELL, "sharpen_p", "cgg", c, c.vdd - middle, half)
        + circuit.capacitance(CELL, "precharge", "cdd", c, 0.0, c.vdd - middle)
        + sum(circuit.capacitance(CELL, f"leg{leg}_switch", "cdd", c, 0.0, middle) for leg in range(4)))
    mirror = circuit.device(CELL, "leg0_mirror").fingers / circuit.device("bias", "reference").fingers
    current = circuit.inputs["ibias_ua"] * 1e-6 * mirror
    hand = capacitance * (c.vdd - threshold) / current * 1e9
    value = bench["holdoff_code0_ns"] / hand
    message = (f"code-0 hold-off at {CORNER}: bench {bench['holdoff_code0_ns']:.3g} ns, hand "
               f"{capacitance * 1e15:.1f} fF x {c.vdd - threshold:.3f} V / {current * 1e6:.2f} uA = {hand:.3g} ns, "
               f"ratio {value:.3f}")
    print(message)
    assert HAND_LOW <= value <= HAND_HIGH, message
