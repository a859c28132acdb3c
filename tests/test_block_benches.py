import pytest

from kotsa import equations
from tests.simulate import committed_circuit, compare, condition, simulate_bench

CORNERS = ("tt", "ss_cold")
LOW, HIGH = 0.7, 1.4
VEX = 2.0

HELD_LOW, HELD_HIGH = 0.85, 1.15

LATENCY_SHIFT_TT = pytest.mark.xfail(strict=True, reason=(
    "latency shift at tt, Vex 2 V: 5.94 ps simulated against 4.37 ps predicted, ratio 1.36; on an ideal sense "
    "ramp the equation's output stage is 7 to 9 % fast and moves 16 % less with vdd, and its sense lag grows "
    "by 1.2 ps per 100 mV where the bench's grows by 0.6 ps"))
LATENCY_SHIFT_COLD = pytest.mark.xfail(strict=True, reason=(
    "latency shift at ss_cold, Vex 2 V: 28.02 ps simulated against 23.89 ps predicted, ratio 1.17, on the point "
    "with eleven output PMOS fingers; the equation's output stage moves less with vdd than the bench's"))


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return request.param


@pytest.fixture(scope="module")
def runs(tmp_path_factory, corner):
    found = {}
    for bench in ("latency", "enable", "supply"):
        figures = simulate_bench(tmp_path_factory.mktemp(f"{bench}_{corner}"), bench, corner, at=f"vex={VEX}",
                                 may_miss=True, samples=0)
        found[bench] = figures[f"{corner} vex={VEX}"]
    return found


def ratio(simulated, predicted, what, corner):
    return compare(simulated, predicted, f"{what} at {corner}, Vex {VEX} V")


def test_the_latency_against_its_prediction(runs, circuit, corner):
    predicted = equations.latency(circuit, condition(corner, vex=VEX)) * 1e12
    value, message = ratio(runs["latency"]["latency_ps"], predicted, "latency", corner)
    assert HELD_LOW <= value <= HELD_HIGH, message


def test_the_sense_lag_against_its_prediction(runs, circuit, corner):
    predicted = equations.sense_lag(circuit, condition(corner, vex=VEX)) * 1e12
    value, message = ratio(runs["latency"]["sense_lag_ps"], predicted, "sense lag", corner)
    assert LOW <= value <= HIGH, message


def test_the_anode_reaches_the_threshold_as_predicted(runs, circuit, corner):
    """A second calculation of the instant the sense lag starts from: onset to the anode at the
    threshold, against the equation's time to threshold. The trigger crosses half way at 105 ps."""
    simulated = (runs["latency"]["anode_at_threshold"] - 105e-12) * 1e12
    predicted = equations.time_to_threshold(circuit, condition(corner, vex=VEX)) * 1e12
    value, message = ratio(simulated, predicted, "onset to the anode at the threshold", corner)
    assert LOW <= value <= HIGH, message


def test_the_bench_threshold_is_the_discriminators(runs, circuit, corner):
    value, message = ratio(runs["latency"]["threshold_v"],
                           equations.discriminator_threshold(circuit, condition(corner)), "threshold", corner)
    assert 0.9 <= value <= 1.1, message


def test_the_enable_time_against_its_prediction(runs, circuit, corner):
    predicted = equations.enable_to_armed(circuit, condition(corner, vex=VEX)) * 1e9
    value, message = ratio(runs["enable"]["armed_ns"], predicted, "en to armed", corner)
    assert LOW <= value <= HIGH, message


def test_the_armed_flag_is_up_by_the_armed_instant(runs):
    """The armed flag rises at the end of the wake pulse. Where it rises after the instant the figure
    calls armed, an avalanche at that instant waits for it."""
    assert runs["enable"]["enable_flag_ns"] <= runs["enable"]["armed_ns"] + 0.5


def test_the_latency_shift_against_its_prediction(runs, circuit, corner, request):
    request.applymarker(LATENCY_SHIFT_TT if corner == "tt" else LATENCY_SHIFT_COLD)
    predicted = equations.latency_shift(circuit, condition(corner, vex=VEX)) * 1e12
    value, message = ratio(runs["supply"]["latency_shift_ps"], predicted, "latency shift", corner)
    assert HELD_LOW <= value <= HELD_HIGH, message


def test_the_supply_bench_nominal_latency_is_the_latency_benchs(runs):
    """The supply bench's run without a step repeats the latency bench at a later photon and the same
    step, so the two agree within the settling of the operating point."""
    assert runs["supply"]["latency_nominal_ps"] == pytest.approx(runs["latency"]["latency_ps"], rel=0.005)
