import importlib

import pytest

from kotsa import equations, spice
from tests.simulate import (ROOT, committed_circuit, compare, condition, deck_defines, deck_lines,
                            patched_copy, run_on_wave, simulate_bench)

DECK = ROOT / "benches" / "sleep_entry.sp"
CORNER = "ss_cold"
FAULT = ROOT / "tests" / "faults" / "park_gate_grounded.patch"
# the module, which the package's function of the same name hides
timeline = importlib.import_module("kotsa.equations.timeline")
LOW, HIGH = 0.7, 1.4
# sleeps of the planted second run start at these instants and last 30 ns, read over their last 5 ns
SLEEPS = (10e-9, 40e-9, 70e-9)
ASLEEP = 30e-9
CHECK = 5e-9


# the functions of the bench that its tests run
DEFINED = {"first_below", "larger", "smaller"}


def measures():
    return deck_defines(DECK, DEFINED)


def bench_lines(first, last):
    return deck_lines(DECK, first, last)


# a wave at 1 V that falls to 0 from 2 to 3 ns and rises again from 6 to 7 ns
WAVE = "0 1 2n 1 3n 0 6n 0 7n 1"


def run_measures(tmp_path, body):
    return run_on_wave(tmp_path, DECK, DEFINED, WAVE, body)


def test_first_below_takes_the_first_sample_past_the_level_after_since(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let falling = first_below(v(wave), 0.5, time, 0)",
        'echo "falling = $&falling"',
        "let already = first_below(v(wave), 0.5, time, 4n)",
        'echo "already = $&already"',
    ]))
    assert found["falling"] == pytest.approx(2.5e-9, abs=60e-12)
    assert found["already"] == pytest.approx(4e-9, abs=60e-12)


def test_first_below_gives_a_second_past_the_start_when_nothing_falls(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let never = first_below(v(wave), -0.5, time, 0)",
        'echo "never = $&never"',
        "let late = first_below(v(wave), 0.5, time, 7.5n)",
        'echo "late = $&late"',
    ]))
    assert found["never"] >= 1
    assert found["late"] >= 1


def test_larger_and_smaller_in_both_orders(tmp_path):
    found = run_measures(tmp_path, "\n".join([
        "let first = larger(2, -3)",
        "let second = larger(-3, 2)",
        "let third = smaller(2, -3)",
        "let fourth = smaller(-3, 2)",
        'echo "first = $&first"',
        'echo "second = $&second"',
        'echo "third = $&third"',
        'echo "fourth = $&fourth"',
    ]))
    assert (found["first"], found["second"]) == (2, 2)
    assert (found["third"], found["fourth"]) == (-3, -3)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_measures(tmp_path, "\n".join([
            "let missing = first_below(v(nowhere), 0.5, time, 0)",
            'echo "missing = $&missing"',
        ]))


def pwl(points):
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def gate(falls, high=3.3):
    """A switch gate at high that falls in 100 ps at each instant of falls, None for a case where it stays."""
    points = [(0, high)]
    for start, fall in zip(SLEEPS, falls):
        if fall is not None:
            points += [(start + fall, high), (start + fall + 0.1e-9, 0), (start + ASLEEP - 0.2e-9, 0),
                       (start + ASLEEP - 0.1e-9, high)]
    return pwl(points)


def steps(levels):
    """A level that takes each of levels for the read span of each sleep and 0 elsewhere."""
    points = [(0, 0)]
    for start, level in zip(SLEEPS, levels):
        begin = start + ASLEEP - CHECK - 2e-9
        points += [(begin, 0), (begin + 0.1e-9, level), (start + ASLEEP, level), (start + ASLEEP + 0.1e-9, 0)]
    return pwl(points)


def run_cases(tmp_path, reset, quench, currents=(0.0, 0.0, 0.0), anodes=(3.3, 3.3, 3.3)):
    """The bench's read of a sleep entered in the reset pulse, three times over one planted run, on
    planted switch gates, vq currents in uA and anode levels."""
    chosen = "\n".join(f"if $case_index eq {index}\nset sleep = {start:g}\nend" for index, start in enumerate(SLEEPS))
    deck = f"""read of the sleep-entry bench
.subckt block
vreset reset_gate 0 pwl({gate(reset)})
rreset reset_gate 0 1k
vquench quench_gate 0 pwl({gate(quench)})
rquench quench_gate 0 1k
.ends
xdut block
vanode anode 0 pwl({steps(anodes)})
ranode anode 0 1k
vvq_pin pin 0 0
iload 0 pin pwl({steps([current * 1e-6 for current in currents])})
.control
{measures()}
tran 10p 100n 0 50p
set asleep_time = {ASLEEP:g}
set check_time = {CHECK:g}
set switch_on = 2.8
set vq_ua_max = 0
set anode_min = 10
set quench_gate_max = 0
set reset_gate_max = 0
set break_min = 1e3
set case_index = 0
foreach case pulse_start pulse_middle pulse_end
{chosen}
{bench_lines("let check_end = $sleep + $asleep_time - 1n", "set reset_gate_max = $&reset_gate_max")}
let next_index = $case_index + 1
set case_index = $&next_index
end
echo "vq_ua_max = $vq_ua_max"
echo "anode_min = $anode_min"
echo "quench_gate_max = $quench_gate_max"
echo "reset_gate_max = $reset_gate_max"
echo "break_min = $break_min"
.endc
.end
"""
    return spice.figures(spice.run(deck, tmp_path))


def passing(fall, level):
    """Instant in ns at which a planted gate falling from 3.3 V at fall passes level."""
    return (fall + 0.1e-9 * (3.3 - level) / 3.3) * 1e9


def expected_break(reset, quench):
    return passing(quench, 2.8) - passing(reset, 0.5)


# the measure takes the first sample past each level, and the run's step near the planted edges is
# under 50 ps
SAMPLE_NS = 0.1


def test_the_break_is_the_quench_closing_less_the_reset_opening(tmp_path):
    found = run_cases(tmp_path, reset=(1e-9, 1e-9, 1e-9), quench=(3e-9, 5e-9, 4e-9))
    assert found["break_ns_pulse_start"] == pytest.approx(expected_break(1e-9, 3e-9), abs=SAMPLE_NS)
    assert found["break_ns_pulse_middle"] == pytest.approx(expected_break(1e-9, 5e-9), abs=SAMPLE_NS)
    assert found["break_min"] == pytest.approx(expected_break(1e-9, 3e-9), abs=SAMPLE_NS)


def test_a_reset_switch_that_never_opens_gives_a_negative_break(tmp_path):
    found = run_cases(tmp_path, reset=(1e-9, None, 1e-9), quench=(3e-9, 3e-9, 3e-9))
    assert found["break_ns_pulse_middle"] < -20
    assert found["break_min"] < -20
    assert found["reset_gate_max"] == pytest.approx(3.3, abs=1e-3)


def test_a_quench_closing_first_gives_a_negative_break(tmp_path):
    found = run_cases(tmp_path, reset=(2e-9, 2e-9, 2e-9), quench=(1e-9, 3e-9, 3e-9))
    assert found["break_ns_pulse_start"] == pytest.approx(expected_break(2e-9, 1e-9), abs=SAMPLE_NS)
    assert found["break_min"] == pytest.approx(expected_break(2e-9, 1e-9), abs=SAMPLE_NS)


@pytest.mark.parametrize("currents", [(850.0, 0.5, 2.0), (2.0, 0.5, 850.0), (0.5, 850.0, 2.0)])
def test_the_largest_vq_current_is_kept_in_any_order(tmp_path, currents):
    found = run_cases(tmp_path, reset=(1e-9,) * 3, quench=(3e-9,) * 3, currents=currents)
    assert found["vq_ua_max"] == pytest.approx(850.0, rel=1e-3)


@pytest.mark.parametrize("anodes", [(1.8, 3.3, 3.25), (3.25, 3.3, 1.8)])
def test_the_lowest_anode_is_kept_in_any_order(tmp_path, anodes):
    found = run_cases(tmp_path, reset=(1e-9,) * 3, quench=(3e-9,) * 3, anodes=anodes)
    assert found["anode_min"] == pytest.approx(1.8, abs=1e-3)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate_bench(tmp_path_factory.mktemp("sleep_entry"), "sleep_entry", CORNER)[CORNER]


def test_every_sleep_parks_the_anode_with_the_reset_switch_open_first(bench):
    assert bench["function_sleep_entry_anode_v"] > 3.2
    assert bench["function_sleep_entry_vq_ua"] < 1
    assert bench["function_sleep_entry_break_ns"] > 0


def test_the_break_against_the_park_branch_equation(bench):
    """By the time en_stretched falls, the sleep pull-down on vcas has emptied it, so the quench closes on
    its park branch. The sizer's check also counts the input pull-down at a full vcas, which closes it
    sooner, so the check's figure must lie under the park branch's."""
    circuit, c = committed_circuit(), condition(CORNER)
    instants = timeline.sleep_instants(circuit, c)
    parked = (instants["quench_on_park"] - instants["reset_off"]) * 1e9
    value, message = compare(bench["function_sleep_entry_break_ns"], parked,
                             f"break at sleep entry on the park branch at {CORNER}")
    assert LOW <= value <= HIGH, message
    assert equations.sleep_break(circuit, c) * 1e9 <= parked


@pytest.fixture(scope="module")
def grounded(tmp_path_factory):
    """The bench on the level shifter of the planted fault park_gate_grounded."""
    folder = patched_copy(tmp_path_factory.mktemp("park_gate_grounded"), FAULT)
    netlist = (folder / "cells" / "level_shifter.spice").read_text()
    return simulate_bench(folder / "runs", "sleep_entry", CORNER, netlists={"level_shifter": netlist},
                          may_miss=True)[CORNER]


def test_the_grounded_park_gate_is_caught(grounded):
    """With no park branch the latches keep the state the .ic gives them, so the runs that start with a
    wrong latch leave the anode off vq or a switch gate high."""
    assert (grounded["function_sleep_entry_anode_v"] < 3.2 or grounded["function_sleep_entry_quench_gate_v"] > 0.33
            or grounded["function_sleep_entry_reset_gate_v"] > 0.33)
