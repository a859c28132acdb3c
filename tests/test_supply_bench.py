import math

import pytest

from kotsa import equations, spice
from tests.simulate import ROOT

DECK = ROOT / "benches" / "supply.sp"
FIRST = "let up_shift"
LAST = 'echo "latency_shift_ps'


def pick():
    """The bench's own lines from the two changes to the printed shift."""
    lines = DECK.read_text().splitlines()
    begin = next((index for index, line in enumerate(lines) if line.startswith(FIRST)), None)
    end = next((index for index, line in enumerate(lines) if line.startswith(LAST)), None)
    assert begin is not None and end is not None and begin < end, f"{DECK} has no shift pick"
    return "\n".join(lines[begin:end + 1])


def run_pick(tmp_path, latencies):
    settings = "\n".join(f"set latency_{name} = {value}" for name, value in latencies.items())
    deck = f"""pick of the supply bench
vone one 0 1
rone one 0 1k
.control
op
{settings}
{pick()}
.endc
.end
"""
    return spice.figures(spice.run(deck, tmp_path))


@pytest.mark.parametrize("up, down", [(362.5, 377.0), (381.0, 366.5)])
def test_the_bench_prints_the_larger_shift_either_way(tmp_path, up, down):
    found = run_pick(tmp_path, {"nominal": 370.0, "up": up, "down": down})
    assert found["latency_shift_ps"] == pytest.approx(max(abs(up - 370.0), abs(down - 370.0)), abs=1e-6)


def test_the_bench_shift_is_a_magnitude(tmp_path):
    found = run_pick(tmp_path, {"nominal": 370.0, "up": 361.0, "down": 379.5})
    assert found["latency_shift_ps"] == pytest.approx(9.5, abs=1e-6)


def test_the_bench_prints_no_shift_without_a_latency(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_pick(tmp_path, {"nominal": 370.0, "up": 362.5})


@pytest.mark.parametrize("changed", [[362.5, 377.0], [377.0, 362.5], [381.0, 366.5], [366.5, 381.0]])
def test_the_equation_picks_the_larger_change_either_way(changed):
    assert equations.largest_change(370.0, changed) == pytest.approx(max(abs(value - 370.0) for value in changed))


def test_the_equation_change_is_a_magnitude():
    assert equations.largest_change(370.0, [361.0, 379.5]) == pytest.approx(9.5)


@pytest.mark.parametrize("nominal, changed", [(370.0, []), (370.0, [math.nan, 362.5]), (math.inf, [362.5, 377.0])])
def test_the_equation_refuses_a_missing_or_garbled_latency(nominal, changed):
    with pytest.raises(equations.EquationError):
        equations.largest_change(nominal, changed)
