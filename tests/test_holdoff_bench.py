import numpy as np
import pytest

from kotsa import design, devices, equations
from tests.simulate import (ROOT, committed_circuit, compare, condition, deck_lines, patched_copy, run_on_waves,
                            sample_figures, simulate_bench)

CORNERS = ("tt", "ss_cold")
LOW, HIGH = 0.85, 1.15
# a hand figure that is off by a factor of 2 either way falls outside
HAND_LOW, HAND_HIGH = 0.8, 1.25
CELL = "holdoff_timer"
# The tables put the leg switches' follower level without their body effect, and the schematic keeps
# each drain's gate-edge junction, which the equations leave out with the rest of the junction. With
# six timing capacitor fingers both weigh most at code 7.
SHORT = ("the tables hold the leg switches without their body effect, and the equations leave out the gate-edge "
         "junction that the schematic keeps on every drain")
# codes whose ratio lies outside the band, with the figures that put them there
MISSES = {
    ("tt", "holdoff_code7"): "bench 4.106 ns, predicted 3.518 ns, ratio 1.167",
    ("ss_cold", "holdoff_code7"): "bench 6.008 ns, predicted 5.121 ns, ratio 1.173, outside since the timing capacitor "
                                  "went from seven fingers to six",
    ("tt", "holdoff_step"): "bench 20.5 %, predicted 24.7 %, ratio 0.830",
}


def case(corner, *values, figure):
    """A test case at corner, marked as a listed miss where MISSES names it."""
    if (corner, figure) in MISSES:
        return pytest.param(corner, *values, marks=pytest.mark.xfail(
            strict=True, reason=f"{figure} at {corner}: {MISSES[(corner, figure)]}; {SHORT}"))
    return pytest.param(corner, *values)


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The bench's figures at a corner, run once per corner for the whole module."""
    runs = {}

    def run(corner):
        if corner not in runs:
            figures = simulate_bench(tmp_path_factory.mktemp(f"holdoff_{corner}"), "holdoff", corner, may_miss=True)
            runs[corner] = figures[corner]
        return runs[corner]

    return run


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


def ratio(simulated, predicted, what, corner):
    return compare(simulated, predicted, f"{what} at {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_timer_is_held_expired_in_sleep(benches, corner):
    assert benches(corner)["sleep_expired"] == 1


@pytest.mark.parametrize("corner, code", [case(corner, code, figure=f"holdoff_code{code}")
                                          for corner in CORNERS for code in range(7, -1, -1)])
def test_the_holdoff_against_its_prediction(benches, circuit, corner, code):
    figures = benches(corner)
    value, message = ratio(figures[f"holdoff_code{code}_ns"], equations.holdoff(circuit, condition(corner), code) * 1e9,
                           f"hold-off at code {code}, ns", corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", [case(corner, figure="holdoff_step") for corner in CORNERS])
def test_the_step_against_its_prediction(benches, circuit, corner):
    figures = benches(corner)
    value, message = ratio(figures["step_pct"] / 100, equations.holdoff_step(circuit, condition(corner)), "least step",
                           corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", [case(corner, figure="holdoff_precharge") for corner in CORNERS])
def test_the_precharge_against_its_prediction(benches, circuit, corner):
    figures = benches(corner)
    value, message = ratio(figures["precharge_ns"], equations.precharge(circuit, condition(corner)) * 1e9,
                           "precharge, ns", corner)
    assert LOW <= value <= HIGH, message


def test_the_code0_holdoff_by_hand(benches, circuit):
    """The timing node ramps from vdd to the comparator's threshold on leg 0 alone, which mirrors the
    1 uA reference by its finger ratio. The node holds the capacitor's gate, the comparator's gates and
    the drains of the precharge device and the four leg switches, each taken from the tables at the
    middle of the ramp. As start rises, the precharge PMOS turns off and hands the charge of its
    gate-drain capacitance to the node, which the leg then has to take off as well. The comparator's
    switching on the slow ramp is left out, so the bench runs a few percent longer."""
    corner = "tt"
    figures = benches(corner)
    c = condition(corner)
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
    gates = np.linspace(0.0, c.vdd, 25)
    least = circuit.least_vds(CELL, "precharge")
    handed = np.trapezoid([circuit.capacitance(CELL, "precharge", "cgd", c, c.vdd - gate, least) for gate in gates],
                          gates)
    mirror = circuit.device(CELL, "leg0_mirror").fingers / circuit.device("bias", "reference").fingers
    current = circuit.inputs["ibias_ua"] * 1e-6 * mirror
    hand = (capacitance * (c.vdd - threshold) + handed) / current * 1e9
    value = figures["holdoff_code0_ns"] / hand
    message = (f"code-0 hold-off at {corner}: bench {figures['holdoff_code0_ns']:.3g} ns, hand "
               f"({capacitance * 1e15:.1f} fF x {c.vdd - threshold:.3f} V + {handed * 1e15:.1f} fC) / "
               f"{current * 1e6:.2f} uA = {hand:.3g} ns, "
               f"ratio {value:.3f}")
    print(message)
    assert HAND_LOW <= value <= HAND_HIGH, message


MISMATCH_DECK = ROOT / "benches" / "holdoff_mismatch.sp"


def planted_holdoff(tmp_path, start, expired):
    """holdoff_code0_ns of the mismatch bench's measures on planted start and expired waves, with set
    at 0.5 ns and the window ending at 10 ns."""
    body = "\n".join(["set half = 0.5", "set set_time = 0.5n", "set window_end = 10n",
                      deck_lines(MISMATCH_DECK, "let started", 'echo "timing_last_v')])
    planted = ".subckt planted\nvtiming timing 0 1\n.ends planted\nxdut planted"
    return run_on_waves(tmp_path, MISMATCH_DECK, {"crossing", "smaller"}, {"start": start, "expired": expired}, body,
                        stop="12n", netlist=planted)


def test_the_mismatch_holdoff_runs_from_start_to_expired(tmp_path):
    found = planted_holdoff(tmp_path, "0 0 1n 0 1.1n 1", "0 0 6n 0 6.1n 1")
    assert found["holdoff_code0_ns"] == pytest.approx(5.0, abs=0.05)


def test_the_mismatch_holdoff_skips_an_expired_edge_before_start(tmp_path):
    found = planted_holdoff(tmp_path, "0 0 2n 0 2.1n 1", "0 0 0.8n 0 0.9n 1 1.4n 1 1.5n 0 7n 0 7.1n 1")
    assert found["holdoff_code0_ns"] == pytest.approx(5.0, abs=0.05)


def test_a_sample_that_never_expires_prints_the_window_end(tmp_path):
    found = planted_holdoff(tmp_path, "0 0 1n 0 1.1n 1", "0 0")
    assert found["holdoff_code0_ns"] == pytest.approx(10 - 1.05, abs=0.05)


def test_a_start_that_never_rises_prints_a_negative_holdoff(tmp_path):
    # signoff refuses a figure under a lone maximum that holds by its sign alone
    found = planted_holdoff(tmp_path, "0 0", "0 0 6n 0 6.1n 1")
    assert found["holdoff_code0_ns"] < 0


def test_the_mismatch_bench_matches_the_cell_bench_at_code0(benches, tmp_path):
    """A second simulation of the nominal code-0 hold-off: the mismatch bench holds start high through
    the hold latch with en high throughout, the cell bench steps through every code first."""
    corner = "tt"
    nominal = simulate_bench(tmp_path, "holdoff_mismatch", corner, samples=0)
    value, message = ratio(nominal[corner]["holdoff_code0_ns"], benches(corner)["holdoff_code0_ns"],
                           "code-0 hold-off, mismatch bench over cell bench", corner)
    assert 0.95 <= value <= 1.05, message


SHORT_CHANNEL = ROOT / "tests" / "faults" / "precharge_short_channel.patch"
LEAKY = "ff_hot"
BOUND_NS = 100


def test_the_code0_holdoff_at_ff_hot_against_its_prediction(tmp_path, circuit):
    """At ff_hot the precharge device's off current works against the one leg of code 0, which the
    equations take from the tables."""
    nominal = simulate_bench(tmp_path, "holdoff_mismatch", LEAKY, samples=0)[LEAKY]
    value, message = ratio(nominal["holdoff_code0_ns"], equations.holdoff(circuit, condition(LEAKY), 0) * 1e9,
                           "hold-off at code 0, ns", LEAKY)
    assert LOW <= value <= HIGH, message


@pytest.fixture(scope="module")
def short_channel(tmp_path_factory):
    """The patched design folder of the planted fault precharge_short_channel."""
    return patched_copy(tmp_path_factory.mktemp("precharge_short_channel"), SHORT_CHANNEL)


def test_the_short_channel_precharge_is_caught(short_channel):
    netlist = (short_channel / "cells" / "holdoff_timer.spice").read_text()
    runs = short_channel / "samples"
    simulate_bench(runs, "holdoff_mismatch", LEAKY, netlists={"holdoff_timer": netlist}, may_miss=True)
    longest = max(sample["holdoff_code0_ns"] for sample in sample_figures(runs / "runs", "holdoff_mismatch", LEAKY))
    assert longest > BOUND_NS


def test_the_equations_see_the_short_channel_leakage(short_channel):
    """The planted precharge device lengthens code 0 at ff_hot on the nominal devices, and the
    equations of the patched design point follow the bench."""
    netlist = (short_channel / "cells" / "holdoff_timer.spice").read_text()
    nominal = simulate_bench(short_channel / "nominal", "holdoff_mismatch", LEAKY,
                             netlists={"holdoff_timer": netlist}, samples=0)[LEAKY]
    patched = equations.Circuit(devices.Tables(), design.load_block(short_channel / "design" / "quench_frontend.yaml"),
                                wiring=equations.Wiring.schematic())
    value, message = ratio(nominal["holdoff_code0_ns"], equations.holdoff(patched, condition(LEAKY), 0) * 1e9,
                           "hold-off at code 0 with the planted precharge device, ns", LEAKY)
    assert LOW <= value <= HIGH, message
