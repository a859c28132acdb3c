import re

import pytest

from kotsa import equations
from tests.simulate import ROOT, committed_circuit, compare, condition, simulate_bench

CORNER = "tt"
LOW, HIGH = 0.7, 1.4
REFERENCE_UA = 1.0
DECK = ROOT / "benches" / "bias.sp"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    # bias_wakeup misses at tt, so signoff sim exits 1 with the figures printed
    figures = simulate_bench(tmp_path_factory.mktemp("bias"), "bias", CORNER, may_miss=True)
    return figures[CORNER]


@pytest.fixture(scope="module")
def prediction():
    return committed_circuit(), condition(CORNER)


def deck_parameter(name):
    match = re.search(rf"\b{name}=(\S+)", DECK.read_text())
    return equations._spice_number(match.group(1))


def ratio(simulated, predicted, what):
    return compare(simulated, predicted, f"{what} at {CORNER}")


def test_the_wakeup_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["wakeup_ns"], equations.bias_wakeup(circuit, c) * 1e9, "bias wake-up")
    assert LOW <= value <= HIGH, message


def test_vcas_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["vcas_armed_v"], equations.vcas(circuit, c), "vcas armed")
    assert LOW <= value <= HIGH, message


def test_nbias_against_its_prediction(bench, prediction):
    circuit, c = prediction
    value, message = ratio(bench["nbias_armed_v"], equations.nbias(circuit, c), "nbias armed")
    assert LOW <= value <= HIGH, message


def test_the_armed_pin_current_is_the_reference(bench):
    assert abs(bench["ibias_armed_ua"] / REFERENCE_UA - 1) <= 0.1, bench["ibias_armed_ua"]
    assert bench["armed_pin"] * 1e6 == pytest.approx(bench["ibias_armed_ua"], rel=1e-3)


def test_the_sleep_pin_current_is_the_open_gate_leakage(bench, prediction):
    # In sleep the periphery lifts the pin to vdd and nbias sits at vss, so both devices of the open
    # transmission gate see vdd across them with their gates off.
    circuit, c = prediction
    leakage = circuit.off_current("bias", "pass_n", c, c.vdd) + circuit.off_current("bias", "pass_p", c, c.vdd)
    value, message = ratio(bench["ibias_sleep_na"], leakage * 1e9, "ibias in sleep")
    assert LOW <= value <= HIGH, message
    assert bench["sleep_pin"] * 1e9 == pytest.approx(bench["ibias_sleep_na"], rel=1e-3)


def test_en_crosses_half_vdd_mid_edge(bench):
    expected = deck_parameter("t_enable") + deck_parameter("t_edge") / 2
    assert bench["enable_s"] == pytest.approx(expected, abs=5e-12)
