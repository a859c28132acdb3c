import pytest

from kotsa import cli, sleep, spice
from kotsa.sleep import LIMIT_NA, SleepError

STATE = {"armed_before": 1.0, "parked": 1.0, "sleep_vdd_na": 20.0, "sleep_vq_na": 0.1}


def output(**figures):
    values = {**STATE, "sleep_ibias_na": 0.01, "sleep_na": 20.1, **figures}
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def verdict(**figures):
    return sleep.report(sleep.judge(sleep.figures(output(**figures))))


@pytest.mark.parametrize("figure", ["sleep_ibias_na", "sleep_na"])
def test_a_current_just_past_the_limit_fails(figure):
    assert not verdict(**{figure: LIMIT_NA * 1.001})[1]
    assert verdict(**{figure: LIMIT_NA * 0.999})[1]


def test_either_current_over_the_limit_fails_in_both_orders():
    text, passed = verdict(sleep_ibias_na=150.0, sleep_na=50.0)
    assert not passed and "worst sleep_ibias_na 150 nA" in text
    text, passed = verdict(sleep_ibias_na=50.0, sleep_na=150.0)
    assert not passed and "worst sleep_na 150 nA" in text


def test_the_worst_is_the_greater_current_in_both_orders():
    assert "worst sleep_ibias_na 60 nA" in verdict(sleep_ibias_na=60.0, sleep_na=40.0)[0]
    assert "worst sleep_na 60 nA" in verdict(sleep_ibias_na=40.0, sleep_na=60.0)[0]


def test_the_fault_phrase_names_the_bias_pin_only():
    assert "the bias branch conducts in sleep" in verdict(sleep_ibias_na=1000.0, sleep_na=1020.0)[0]
    assert "the bias branch conducts in sleep" not in verdict(sleep_ibias_na=1.0, sleep_na=150.0)[0]


def test_missing_output_fails():
    with pytest.raises(SleepError, match="printed no"):
        sleep.figures("")
    with pytest.raises(SleepError, match="sleep_ibias_na"):
        sleep.figures(output().replace("sleep_ibias_na", "ibias"))


@pytest.mark.parametrize("garbled", ["sleep_na = 2.0.1", "sleep_na = nan", "sleep_na = ", "sleep_na = 12 nA"])
def test_garbled_output_fails(garbled):
    text = output().replace("sleep_na = 20.1", garbled)
    with pytest.raises(SleepError):
        sleep.figures(text)


def test_a_repeated_figure_fails():
    with pytest.raises(SleepError, match="repeated"):
        sleep.figures(output() + "\nsleep_na = 1.0")


@pytest.mark.parametrize("state", ["armed_before", "parked"])
def test_a_block_in_the_wrong_state_fails(state):
    with pytest.raises(SleepError):
        sleep.judge(sleep.figures(output(**{state: 0.0})))


def test_missing_netlist_fails(tmp_path):
    configuration = tmp_path / "quench_frontend.toml"
    configuration.write_text('[spice]\noptions = "gmin=1e-15"\n[[cell]]\nname = "bias"\nschematic = "cells/none.spice"\n')
    with pytest.raises(SleepError, match="missing netlists"):
        sleep.configuration(configuration)


def test_garbled_configuration_fails(tmp_path):
    configuration = tmp_path / "quench_frontend.toml"
    configuration.write_text("[[cell]\n")
    with pytest.raises(SleepError, match="no readable"):
        sleep.configuration(configuration)


def test_without_ngspice_the_check_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert cli.main(["check-sleep"]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_unreadable_ngspice_output_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout: "sleep_na = 2.0.1\n")
    assert cli.main(["check-sleep"]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_the_committed_block_passes_at_tt(tmp_path):
    text, passed = sleep.run(tmp_path)
    print(text)
    found = sleep.figures((tmp_path / "run.log").read_text())
    assert passed, text
    # asleep the pin sees only the open transmission gate's leakage, picoamperes at tt
    assert 0 < found["sleep_ibias_na"] < 1
    # the check prints six significant figures, so the parts add up to the sum within their rounding
    assert found["sleep_na"] == pytest.approx(found["sleep_vdd_na"] + found["sleep_vq_na"] + found["sleep_ibias_na"],
                                              rel=1e-5)
