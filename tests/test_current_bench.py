import pytest

from kotsa import equations
from tests.simulate import committed_circuit, compare, condition, simulate_bench

CORNERS = ("tt", "ss_cold")
LOW, HIGH = 0.7, 1.4
REFERENCE_UA = 1.0
# The discriminator's output PMOS is the largest leakage asleep; the rest of the block adds less than this.
OTHER_LEAKAGE = 1.4

SLEEP_SS_COLD = pytest.mark.xfail(strict=True, reason=(
    "sleep current at ss_cold: 0.132 nA simulated against 0.0131 nA predicted; 1 us after en falls the vdd "
    "current is still decaying at -20 C (65 pA at 2 us and 12 pA at 100 us in a longer run), while "
    "equations.sleep_current gives the settled leakage"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # sleep_current misses at tt, so signoff sim exits 1 with the figures printed
    return {corner: simulate_bench(tmp_path_factory.mktemp(f"current_{corner}"), "current", corner,
                                   may_miss=True)[corner]
            for corner in CORNERS}


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


@pytest.mark.parametrize("corner", CORNERS)
def test_the_armed_current_against_its_prediction(runs, circuit, corner):
    predicted = equations.armed_current(circuit, condition(corner)) * 1e6
    value, message = compare(runs[corner]["armed_ua"], predicted, f"armed current at {corner}")
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_cold", marks=SLEEP_SS_COLD)])
def test_the_sleep_current_against_its_prediction(runs, circuit, corner):
    predicted = equations.sleep_current(circuit, condition(corner)) * 1e9
    value, message = compare(runs[corner]["sleep_na"], predicted, f"sleep current at {corner}")
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_figures_are_the_sums_of_the_pins(runs, corner):
    run = runs[corner]
    assert run["armed_ua"] == pytest.approx(run["armed_vdd_ua"] + run["armed_vq_ua"] + run["armed_ibias_ua"], rel=1e-4)
    assert run["sleep_na"] == pytest.approx(run["sleep_vdd_na"] + run["sleep_vq_na"] + run["sleep_ibias_na"], rel=1e-4)
    assert run["armed_ibias"] * 1e6 == pytest.approx(run["armed_ibias_ua"], rel=1e-4)


def test_the_armed_ibias_pin_carries_the_reference_through_the_mirror(runs):
    # the periphery's diode and output are equal devices, so the pin carries the 1 uA reference
    assert abs(runs["tt"]["armed_ibias_ua"] / REFERENCE_UA - 1) <= 0.05, runs["tt"]["armed_ibias_ua"]


def test_the_sleep_vdd_current_is_mostly_the_output_pmos_leakage(runs, circuit):
    # Asleep, out is low and detect_b high, so the discriminator's output PMOS is off with vdd across it.
    c = condition("tt")
    leakage = circuit.off_current("discriminator", "buffer_p", c, c.vdd) * 1e9
    value, message = compare(runs["tt"]["sleep_vdd_na"], leakage, "vdd asleep over the output PMOS leakage at tt")
    assert 1 <= value <= OTHER_LEAKAGE, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_block_arms_and_the_sense_node_is_held_asleep(runs, corner):
    run = runs[corner]
    assert 0 < run["wake_ns"] < 50
    vdd = condition(corner).vdd
    assert run["sense_asleep_v"] == pytest.approx(vdd, abs=0.01)
