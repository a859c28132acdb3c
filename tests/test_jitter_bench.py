import math

import pytest

from kotsa import equations, noise, spice
from kotsa.table_check import locked_corners
from tests.simulate import ROOT, committed_circuit, compare, condition, simulate_bench

CORNER = "tt"
VEX = 2.0
WINDOWS = 64
# the plan's prediction band for jitter
LOW, HIGH = 0.6, 1.6


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    figures = simulate_bench(tmp_path_factory.mktemp("jitter"), "jitter", CORNER, at=f"vex={VEX}", timeout=900)
    return figures[f"{CORNER} vex={VEX}"]


@pytest.fixture(scope="module")
def prediction():
    return committed_circuit(), condition(CORNER, VEX)


@pytest.fixture(scope="module")
def static_copy(tmp_path_factory):
    """The check's deck at tt with a short transient: the .noise figures of a discriminator that has no
    block beside it."""
    process, temperature, vdd, _ = locked_corners()[CORNER]
    folder = tmp_path_factory.mktemp("static")
    output = spice.run(noise.render(CORNER, process, temperature, vdd, spice.model_library(), length=2e-9), folder)
    return noise.read_figures(output, CORNER)


def test_every_window_gives_its_own_crossing(bench):
    assert bench["jitter_distinct_crossings"] == WINDOWS


def test_sigma_follows_from_the_printed_density_and_step(bench):
    density = (bench["noise_density_nv"] * 1e-9) ** 2
    step = bench["noise_step_ps"] * 1e-12
    assert step <= 2e-12
    sigma = math.sqrt(density / (2 * step))
    assert bench["noise_sigma_mv"] * 1e-3 == pytest.approx(sigma, rel=1e-4)
    assert bench["noise_cathode_sigma_mv"] == pytest.approx(bench["noise_sigma_mv"] / bench["noise_division"], rel=1e-4)


def test_the_plateau_density_against_the_input_pair(bench, prediction):
    # 4 k T / (gm_n + gm_p) of the skewed NAND's input pair at the threshold, gamma of 1
    circuit, c = prediction
    threshold = equations.discriminator_threshold(circuit, c)
    half = c.vdd / 2
    transconductance = (circuit.conductance("discriminator", "input_n", "gm", c, threshold, half)
                        + circuit.conductance("discriminator", "input_p", "gm", c, c.vdd - threshold, half))
    hand = 4 * equations.BOLTZMANN * (c.temperature + equations.KELVIN) * equations.NOISE_GAMMA / transconductance
    value, message = compare((bench["noise_spot_nv"] * 1e-9) ** 2, hand, f"input density at 100 MHz at {CORNER}")
    assert 0.7 <= value <= 1.4, message


def test_the_density_without_the_block_beside_it(bench, static_copy):
    # the block's keeper, a fully-on nfet_g5v0d10v5, has a negative thermal noise in the kit
    assert bench["noise_threshold_v"] == pytest.approx(static_copy["noise_threshold_v"], abs=1e-3)
    assert bench["noise_density_nv"] == pytest.approx(static_copy["noise_density_nv"], rel=0.01)
    assert bench["noise_sigma_mv"] == pytest.approx(static_copy["noise_sigma_mv"], rel=0.01)


def test_the_division_against_the_capacitive_divider(bench, prediction):
    # the detector's 0.2 pF against everything else on the anode; the band weighting adds the sense pole
    circuit, c = prediction
    hand = circuit.detector["cd"] / equations.anode_capacitance(circuit, c)
    value, message = compare(bench["noise_division"], hand, f"cathode-to-sense division at {CORNER}")
    assert 0.9 <= value <= 1.1, message


def test_the_mean_latency_against_the_sizer(bench, prediction):
    circuit, c = prediction
    value, message = compare(bench["jitter_latency_ps"], equations.latency(circuit, c) * 1e12,
                             f"latency at {CORNER}, Vex {VEX}")
    assert 0.7 <= value <= 1.4, message


def test_the_jitter_against_the_sizer(bench, prediction):
    circuit, c = prediction
    value, message = compare(bench["jitter_rms_ps"], equations.jitter(circuit, c) * 1e12,
                             f"jitter at {CORNER}, Vex {VEX}")
    assert LOW <= value <= HIGH, message


def crossing_script(tmp_path, crossings, found):
    """The bench's own lines from the distinct count to the jitter, run on given crossings."""
    text = (ROOT / "benches" / "jitter.sp").read_text()
    start = text.index("* two windows with the same crossing")
    block = text[start:text.index("let sense_max_v")]
    values = " ".join(f"{value:.15e}" for value in crossings)
    flags = " ".join(str(int(flag)) for flag in found)
    deck = (f"crossing count\nvsupply supply 0 1\nrload supply 0 1k\n.control\nop\nset onset = 26e-12\nsetplot new\n"
            f"compose crossings values {values}\ncompose found values {flags}\n{block}.endc\n.end\n")
    return spice.figures(spice.run(deck, tmp_path))


def crossings(count=WINDOWS):
    return [300e-12 + 0.2e-12 * math.sin(1.7 * index) for index in range(count)]


def test_distinct_crossings_give_the_rms_by_hand(tmp_path):
    values = crossings()
    figures = crossing_script(tmp_path, values, [1] * WINDOWS)
    mean = sum(values) / WINDOWS
    rms = math.sqrt(sum((value - mean) ** 2 for value in values) / WINDOWS)
    assert figures["jitter_distinct_crossings"] == WINDOWS
    assert figures["jitter_rms_ps"] == pytest.approx(rms * 1e12, rel=1e-4)
    assert figures["jitter_latency_ps"] == pytest.approx((mean - 26e-12) * 1e12, rel=1e-5)


def test_two_equal_crossings_withhold_the_jitter(tmp_path):
    values = crossings()
    values[40] = values[7]
    figures = crossing_script(tmp_path, values, [1] * WINDOWS)
    assert figures["jitter_distinct_crossings"] == WINDOWS - 2
    assert "jitter_rms_ps" not in figures


def test_a_window_without_a_crossing_withholds_the_jitter(tmp_path):
    values = crossings()
    values[12] = 0.0
    found = [1] * WINDOWS
    found[12] = 0
    figures = crossing_script(tmp_path, values, found)
    assert figures["jitter_distinct_crossings"] == WINDOWS - 1
    assert "jitter_rms_ps" not in figures
