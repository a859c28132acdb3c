import importlib

import pytest

from kotsa import equations, predict
from tests.simulate import committed_circuit, condition


# the package exports the function timeline under the module's name
TIMELINE = importlib.import_module("kotsa.equations.timeline")

# instants in ns from the onset, as the timeline gives them; armed and pulse_end move per case
EVENTS = {"reset_on": 10.0, "disarmed": 10.1, "released": 10.9, "sense_low": 10.7, "recharged": 11.0,
          "armed": 12.0, "pulse_end": 12.5}


def planted(monkeypatch, **moved):
    events = {name: value * 1e-9 for name, value in {**EVENTS, **moved}.items()}
    monkeypatch.setattr(TIMELINE, "timeline", lambda circuit, c, code=7: events)


def check(name):
    return next(entry for entry in predict.CHECKS if entry.name == name)


@pytest.fixture(scope="module")
def tt():
    return condition("tt", 2.0)


@pytest.mark.parametrize("armed, holds", [(10.89, False), (10.91, True)])
def test_the_armed_flag_must_rise_after_the_release(monkeypatch, tt, armed, holds):
    planted(monkeypatch, armed=armed)
    value = check("detect_release").figure(None, tt)
    assert value == pytest.approx(armed - 10.9, abs=1e-9)
    assert (value >= check("detect_release").least) is holds


@pytest.mark.parametrize("released, sense_low", [(10.9, 10.7), (10.7, 10.9)])
def test_the_release_is_the_later_of_detect_and_the_sense_node(monkeypatch, tt, released, sense_low):
    planted(monkeypatch, released=released, sense_low=sense_low, armed=10.95)
    assert check("detect_release").figure(None, tt) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("pulse_end, holds", [(11.49, False), (11.51, True)])
def test_the_pulse_must_outlast_the_recharge_by_its_margin(monkeypatch, tt, pulse_end, holds):
    planted(monkeypatch, pulse_end=pulse_end)
    value = check("reset_pulse").figure(None, tt)
    assert value == pytest.approx(pulse_end - 11.0, abs=1e-9)
    assert check("reset_pulse").least == pytest.approx(equations.PULSE_MARGIN * 1e9)
    assert (value >= check("reset_pulse").least) is holds


def test_the_committed_point_releases_before_it_arms_again():
    """On the committed point at tt the phase disarms the discriminator before the anode has fallen,
    and the flag rises again after both and before the reset switch opens."""
    circuit = committed_circuit()
    events = equations.timeline(circuit, condition("tt", 2.0))
    assert events["reset_on"] < events["sense_low"] < events["recharged"]
    assert events["disarmed"] < events["released"] < events["armed"] < events["pulse_end"]
