import tomllib

import pytest

from kotsa import design, netlist
from tests.conftest import cell_data
from tests.simulate import ROOT, bench_figures, log_figures, simulate_bench

CASES = ROOT / "tests" / "cases"
# The floating node moves most with gmin at the cold fast corner (0.16 V from 1e-15 to 1e-18).
CORNER = "ff_cold"
SLOW_CORNER = "ss_hot"


def row(name):
    rows = tomllib.loads((ROOT / "signoff" / "quench_frontend.toml").read_text())["spec"]
    found = [entry for entry in rows if entry["name"] == name]
    assert len(found) == 1, f"the configuration has {len(found)} rows named {name}"
    return found[0]


def converged(figures):
    shift = figures["sense_max_shift_mv"]
    assert shift is not None, "the bench printed no sense_max_shift_mv"
    return shift <= row("anode_sense_convergence")["max"]


def test_designed_sense_node_converges(tmp_path):
    figures = simulate_bench(tmp_path, "anode", CORNER)
    for where, values in figures.items():
        assert converged(values), f"{where}: the sense maximum moved {values['sense_max_shift_mv']} mV with gmin"
        assert values["sense_max_v"] <= row("anode_sense_max")["max"]


def test_floating_sense_node_fails_convergence(tmp_path):
    floating = (CASES / "anode_stage_floating.spice").read_text()
    figures = simulate_bench(tmp_path, "anode", CORNER, netlists={"anode_stage": floating}, may_miss=True)
    for where, values in figures.items():
        assert not converged(values), f"{where}: the floating sense node moved only {values['sense_max_shift_mv']} mV"


def test_one_finger_reset_still_gives_a_recharge_figure(tmp_path):
    data = cell_data()
    data["devices"]["reset"]["fingers"] = 1
    text = netlist.render(design.parse(data), "a test copy of design/quench_frontend.yaml")
    figures = simulate_bench(tmp_path, "anode", SLOW_CORNER, netlists={"anode_stage": text}, may_miss=True)
    limit = row("anode_recharge")["max"]
    for where, values in figures.items():
        assert values["recharge_ns"] is not None, f"{where}: no recharge figure with one reset finger"
        assert values["recharge_ns"] > limit, f"{where}: one reset finger met the row at {values['recharge_ns']} ns"


def test_bench_lines_are_read_per_place():
    output = "anode tt vex=2.0: recharge_ns=0.85, sense_max_v=none\nrow anode_recharge, met\n"
    assert bench_figures(output, "anode") == {"tt vex=2.0": {"recharge_ns": 0.85, "sense_max_v": None}}


def test_bench_lines_refuse_a_garbled_figure():
    with pytest.raises(ValueError, match="unreadable figure"):
        bench_figures("anode tt: recharge_ns\n", "anode")


def test_bench_lines_refuse_an_output_without_the_bench():
    with pytest.raises(ValueError, match="no figures"):
        bench_figures("latency tt: latency_ps=300\n", "anode")


def test_a_bench_with_only_a_monte_carlo_gives_no_nominal_figures():
    output = "holdoff_mismatch ff_hot mismatch: holdoff_code0_ns=26.3..79.0(sigma 15.9)\n"
    assert bench_figures(output, "holdoff_mismatch") == {}
    with pytest.raises(ValueError, match="no figures"):
        bench_figures(output, "holdoff")


def test_a_shortened_line_keeps_its_first_figures():
    assert bench_figures("function tt: a=1, b=2 and 20 more\n", "function") == {"tt": {"a": 1.0, "b": 2.0}}


def test_a_run_log_gives_every_figure_and_a_missing_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("latency_s           =  3.3e-10 targ=  1.0e-07 trig=  1.0e-07\nlatency_ps = 330.5\nnote: text\n")
    assert log_figures(log) == {"latency_s": 3.3e-10, "latency_ps": 330.5}
    with pytest.raises(ValueError, match="no run log"):
        log_figures(tmp_path / "missing.log")
    (tmp_path / "empty.log").write_text("Error: nothing\n")
    with pytest.raises(ValueError, match="holds no figure"):
        log_figures(tmp_path / "empty.log")
