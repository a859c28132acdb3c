import os
import re
import shutil
import subprocess
import sys

import pytest

from kotsa import equations, spice
from tests.simulate import (ROOT, committed_circuit, compare, condition, deck_defines, deck_lines,
                            run_on_wave, simulate_bench)

CORNER = "tt"
CORNERS = ("tt", "ss_cold")
VEX = 2.0
WHERE = f"{CORNER} vex={VEX}"
LOW, HIGH = 0.85, 1.15
DECK = ROOT / "benches" / "deadtime.sp"
SHORT_WINDOW_NS = 6.0

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One bench run per corner, made when a test first needs it."""
    found = {}

    def run(corner):
        if corner not in found:
            figures = simulate_bench(tmp_path_factory.mktemp(f"deadtime_{corner}"), "deadtime", corner,
                                     at=f"vex={VEX}")
            found[corner] = figures[f"{corner} vex={VEX}"]
        return found[corner]

    return run


@pytest.fixture(scope="module")
def bench(runs):
    return runs(CORNER)


@pytest.fixture(scope="module")
def short_window(tmp_path_factory):
    """The bench with a window shorter than the block's dead time, so that the first run never sees
    it re-armed and every row fails."""
    text = re.sub(r"\bt_window=\S+", f"t_window={SHORT_WINDOW_NS:g}n", DECK.read_text())
    text = re.sub(r"\bt_first=\S+", f"t_first={SHORT_WINDOW_NS:g}n", text)
    figures = simulate_bench(tmp_path_factory.mktemp("deadtime_short"), "deadtime", CORNER, at=f"vex={VEX}",
                             may_miss=True, decks={"deadtime.sp": text})
    return figures[WHERE]


@pytest.fixture(scope="module")
def short_first_run(tmp_path_factory):
    """The bench with its first run shorter than the dead time and the full window, so that the
    block re-arms only in the window's run: the dead time is measured and the later cases are not run."""
    text = re.sub(r"\bt_first=\S+", f"t_first={SHORT_WINDOW_NS:g}n", DECK.read_text())
    figures = simulate_bench(tmp_path_factory.mktemp("deadtime_first"), "deadtime", CORNER, at=f"vex={VEX}",
                             may_miss=True, decks={"deadtime.sp": text})
    return figures[WHERE]


@pytest.fixture(scope="module")
def circuit():
    return committed_circuit()


def ratio(simulated, predicted, what, corner):
    return compare(simulated, predicted, f"{what} at {corner}, Vex {VEX:g} V")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_dead_time_against_its_prediction(runs, circuit, corner):
    value, message = ratio(runs(corner)["dead_time_min_ns"], equations.dead_time(circuit, condition(corner, VEX)) * 1e9,
                           "dead time", corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_quench_hold_against_its_prediction(runs, circuit, corner):
    value, message = ratio(runs(corner)["quench_hold_ns"], equations.quench_hold(circuit, condition(corner, VEX)) * 1e9,
                           "quench hold", corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_onset_to_the_anode_recharged_against_the_timeline(runs, circuit, corner):
    predicted = equations.timeline(circuit, condition(corner, VEX))["recharged"] * 1e9
    value, message = ratio(runs(corner)["recharged_ns"], predicted, "onset to the anode below 10 % of Vex", corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_reset_pulse_against_its_delay_chain(runs, circuit, corner):
    """A swapped reset-gate edge would give a pulse of zero or one reaching past the window."""
    events = equations.timeline(circuit, condition(corner, VEX))
    figures = runs(corner)
    pulse = figures["reset_end_ns"] - figures["reset_start_ns"]
    value, message = ratio(pulse, (events["pulse_end"] - events["reset_on"]) * 1e9, "reset pulse", corner)
    assert LOW <= value <= HIGH, message


@pytest.mark.parametrize("corner", CORNERS)
def test_the_recharge_rearm_against_its_prediction(runs, circuit, corner):
    predicted = equations.recharge_rearm(circuit, condition(corner, VEX)) * 1e9
    value, message = ratio(runs(corner)["deadtime_recharge_rearm_ns"], predicted,
                           "avalanche in the pulse to re-armed", corner)
    assert LOW <= value <= HIGH, message


def test_the_second_avalanche_sits_at_the_later_of_the_two_ends(bench):
    """The second avalanche's instant, which no row judges, from the bench's own instants: the later
    of the anode recharged and the reset pulse's end, each measured from the first onset."""
    later = max(bench["recharged_ns"], bench["reset_end_ns"])
    assert bench["second_onset_ns"] == pytest.approx(later, abs=1e-3)
    assert bench["dead_time_min_ns"] == pytest.approx(later, abs=1e-3)
    assert bench["recharged_ns"] > bench["reset_start_ns"]


def test_every_case_ends_rearmed_and_the_second_hold_is_full(bench):
    assert bench["deadtime_rearm_latency_ps"] <= 500
    assert bench["deadtime_rearm_hold_ratio"] >= 0.95
    for name in ("deadtime_rearm_rearmed", "deadtime_recharge_quench_25", "deadtime_recharge_quench_50",
                 "deadtime_recharge_quench_75", "deadtime_recharge_rearmed_25", "deadtime_recharge_rearmed_50",
                 "deadtime_recharge_rearmed_75"):
        assert bench[name] == 1, name


def test_the_recharge_rearm_is_the_longest_of_the_three(bench):
    each = [bench[f"deadtime_recharge_rearm_{percent}_ns"] for percent in (25, 50, 75)]
    assert bench["deadtime_recharge_rearm_ns"] == max(each)
    assert all(bench["dead_time_min_ns"] / 2 < value < 20 for value in each), each


def test_a_block_not_rearmed_within_the_window_prints_the_window(short_window):
    assert short_window["dead_time_min_ns"] == pytest.approx(SHORT_WINDOW_NS, abs=1e-3)
    assert short_window["deadtime_rearm_latency_ps"] > SHORT_WINDOW_NS * 1e3
    assert short_window["reset_end_ns"] is None and short_window["recharged_ns"] is None
    for percent in (25, 50, 75):
        assert short_window[f"deadtime_recharge_rearm_{percent}_ns"] == pytest.approx(
            short_window["deadtime_rearm_latency_ps"] / 1e3, abs=1e-3)
    assert short_window["deadtime_recharge_rearm_ns"] > SHORT_WINDOW_NS
    assert short_window["deadtime_rearm_hold_ratio"] == 0
    for name in ("deadtime_rearm_rearmed", "deadtime_recharge_quench_25", "deadtime_recharge_rearmed_75"):
        assert short_window[name] == 0, name


def test_a_block_rearmed_after_the_first_run_gets_its_dead_time_and_no_later_case(short_first_run, bench):
    assert short_first_run["dead_time_min_ns"] == pytest.approx(bench["dead_time_min_ns"], rel=0.01)
    assert short_first_run["dead_time_min_ns"] > SHORT_WINDOW_NS
    assert short_first_run["deadtime_rearm_hold_ratio"] == 0
    assert short_first_run["recharged_ns"] == pytest.approx(bench["recharged_ns"], rel=0.01)
    assert short_first_run["deadtime_recharge_rearm_ns"] > 20
    for name in ("deadtime_rearm_rearmed", "deadtime_recharge_quench_50", "deadtime_recharge_rearmed_25"):
        assert short_first_run[name] == 0, name


# the functions of the bench that its tests run
DEFINED = {"crossing", "larger", "smaller", "whole_ns"}


def measures():
    return deck_defines(DECK, DEFINED)


# a ramp up from 1 to 2 ns, down from 4 to 5 ns and up again from 7 to 8 ns
WAVE = "0 0 1n 0 2n 1 4n 1 5n 0 7n 0 8n 1"


def run_measures(tmp_path, body):
    return run_on_wave(tmp_path, DECK, DEFINED, WAVE, body)


def test_crossing_interpolates_rising_and_falling_edges(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let rising = crossing(v(wave) - 0.25, time, 0)",
        'echo "rising = $&rising"',
        "let falling = crossing(0.25 - v(wave), time, 0)",
        'echo "falling = $&falling"',
    ]))
    assert found["rising"] == pytest.approx(1.25e-9, abs=1e-13)
    assert found["falling"] == pytest.approx(4.75e-9, abs=1e-13)


def test_crossing_takes_the_first_edge_after_since(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let before = crossing(v(wave) - 0.25, time, 1.24n)",
        'echo "before = $&before"',
        "let past = crossing(v(wave) - 0.25, time, 1.26n)",
        'echo "past = $&past"',
    ]))
    assert found["before"] == pytest.approx(1.25e-9, abs=1e-13)
    assert found["past"] == pytest.approx(7.25e-9, abs=1e-13)


def test_crossing_gives_one_second_when_nothing_crosses(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let above = crossing(v(wave) - 1.5, time, 0)",
        'echo "above = $&above"',
        "let late = crossing(v(wave) - 0.25, time, 7.5n)",
        'echo "late = $&late"',
    ]))
    assert found["above"] == 1
    assert found["late"] == 1


def test_larger_and_smaller_in_both_orders(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let first = larger(2, -3)",
        "let second = larger(-3, 2)",
        "let third = smaller(2, -3)",
        "let fourth = smaller(-3, 2)",
        "let rounded = whole_ns(12.2n)",
        'echo "first = $&first"',
        'echo "second = $&second"',
        'echo "third = $&third"',
        'echo "fourth = $&fourth"',
        'echo "rounded = $&rounded"',
    ]))
    assert (found["first"], found["second"]) == (2, 2)
    assert (found["third"], found["fourth"]) == (-3, -3)
    assert found["rounded"] == pytest.approx(13e-9, abs=1e-15)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_measures(tmp_path, "\n".join([
            "let missing = crossing(v(nowhere) - 0.25, time, 0)",
            'echo "missing = $&missing"',
        ]))


def bench_lines(first, last):
    return deck_lines(DECK, first, last)


def run_rearm(tmp_path, gate, anode):
    """The bench's re-arm measure of the run with an avalanche at 3 ns in the first reset pulse, on a
    planted reset gate and anode, in a run that ends at 20 ns."""
    deck = f"""re-arm measure of the dead-time bench
.subckt block
vgate reset_gate 0 pwl({gate})
rgate reset_gate 0 1k
.ends
xdut block
vanode anode 0 pwl({anode})
ranode anode 0 1k
.control
{measures()}
set gate_level = 1.65
set anode_level = 0.2
set later_onset = 3n
set run_end = 20n
set percent = 25
set in_ns = _ns
tran 10p 20n 0 50p
{bench_lines("let first_pulse_end", 'echo "deadtime_recharge_rearm_')}
.endc
.end
"""
    return spice.figures(spice.run(deck, tmp_path))["deadtime_recharge_rearm_25_ns"]


# reset pulses from 2 to 4 ns and from 10 to 12 ns, with an anode quenched from 4 ns
FIRST_PULSE = "0 0 1.9n 0 2n 3.3 3.9n 3.3 4n 0"
BOTH_PULSES = FIRST_PULSE + " 9.9n 0 10n 3.3 11.9n 3.3 12n 0"
QUENCHED = "0 0 3.9n 0 4n 3.3 10.5n 3.3 {fall} 0"


@pytest.mark.parametrize("fall", ["11n", "13n"])
def test_the_recharge_rearm_is_the_later_of_the_anode_and_the_second_pulse(tmp_path, fall):
    """The anode falls from 3.3 V at 10.5 ns to 0 at fall, through its 0.2 V level before the second
    pulse ends at 11.95 ns, or after it."""
    found = run_rearm(tmp_path, BOTH_PULSES, QUENCHED.format(fall=fall))
    crossing = 10.5 + (float(fall[:-1]) - 10.5) * (3.3 - 0.2) / 3.3
    assert found == pytest.approx(max(crossing, 11.95) - 3, abs=2e-3)


def test_a_run_with_no_second_pulse_gives_its_end(tmp_path):
    assert run_rearm(tmp_path, FIRST_PULSE, QUENCHED.format(fall="11n")) == pytest.approx(17, abs=1e-6)


def run_pick(tmp_path, settings):
    deck = f"""pick of the dead-time bench
vone one 0 1
rone one 0 1k
.control
{measures()}
op
{settings}
{bench_lines("let deadtime_recharge_rearm_ns", 'echo "deadtime_recharge_rearm_ns')}
.endc
.end
"""
    return spice.figures(spice.run(deck, tmp_path))["deadtime_recharge_rearm_ns"]


@pytest.mark.parametrize("times", [(17.1, 16.9, 15.9), (15.9, 16.9, 17.1), (16.9, 17.1, 15.9)])
def test_the_bench_picks_the_longest_recharge_rearm_in_any_order(tmp_path, times):
    settings = "\n".join(f"set recharge_rearm_{percent} = {value}" for percent, value in zip((25, 50, 75), times))
    assert run_pick(tmp_path, settings) == pytest.approx(17.1, abs=1e-9)


@pytest.mark.parametrize("times", [(17.1, 16.9), (17.1, "none", 15.9)])
def test_the_bench_prints_no_recharge_rearm_from_a_missing_or_garbled_time(tmp_path, times):
    settings = "\n".join(f"set recharge_rearm_{percent} = {value}" for percent, value in zip((25, 50, 75), times))
    with pytest.raises(spice.SimulationError):
        run_pick(tmp_path, settings)


def test_the_hold_off_fault_patches_the_design_point_and_its_netlist_alike(tmp_path):
    patch = ROOT / "tests" / "faults" / "holdoff_reference_wide.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    for part in ("design", "cells"):
        shutil.copytree(ROOT / part, tmp_path / part)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    # rendered from the copy's root, as make netlist does, so that the header names the same path
    rendered = tmp_path / "bias.spice"
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    subprocess.run([sys.executable, "-m", "kotsa", "netlist", "design/quench_frontend.yaml", str(rendered),
                    "--cell", "bias"], cwd=tmp_path, env=environment, check=True, capture_output=True)
    patched = (tmp_path / "cells" / "bias.spice").read_text()
    assert rendered.read_text() == patched
    assert re.search(r"^Xreference .* m=10$", patched, re.MULTILINE)
    assert re.search(r"^Xvcas_leg .* m=1$", patched, re.MULTILINE)
