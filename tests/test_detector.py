import math
from pathlib import Path

import pytest

from kotsa import spice

MODEL = Path(__file__).resolve().parents[1] / "benches" / "spad.sp"

BREAKDOWN = 20.0
SPACE_CHARGE_RESISTANCE = 2e3
DETECTOR_CAPACITANCE = 0.2e-12
LATCHING_CURRENT = 100e-6
AVALANCHE_RISE = 20e-12
QUENCH_RESISTANCE = 200e3
EXCESS_BIASES = (2.0, 3.0)

# Cap the time step at half the avalanche rise. With a free step ngspice
# strides across the quench in one step and the anode overshoots by a few percent.
MAXIMUM_STEP = AVALANCHE_RISE / 2
AVALANCHE = "i(v.xdetector.vavalanche)"


def simulate(folder, circuit, stop, measurements):
    deck = "\n".join(
        [
            "spad detector testbench",
            f".include {MODEL}",
            "xdetector cathode anode trigger spad",
            *circuit,
            f".tran 1p {stop:g} 0 {MAXIMUM_STEP:g}",
            ".control",
            "run",
            *measurements,
            ".endc",
            ".end",
            "",
        ]
    )
    output = spice.run(deck, folder)
    assert "timestep too small" not in output.lower()
    return spice.figures(output)


def figure(values, name):
    if name not in values:
        pytest.fail(f"ngspice printed no figure named {name}")
    return values[name]


def passive_quench(folder, excess_bias, stop, trigger_period, extra=()):
    quiet_end = min(stop, trigger_period)
    return simulate(
        folder,
        [
            f"vcathode cathode 0 {BREAKDOWN + excess_bias:g}",
            f"rquench anode 0 {QUENCH_RESISTANCE:g}",
            f"vtrigger trigger 0 pulse(0 1 1n 10p 10p 5n {trigger_period:g})",
        ],
        stop,
        [
            "meas tran peak_anode max v(anode) from=0 to=100n",
            "meas tran peak_time max_at v(anode) from=0 to=100n",
            "meas tran peak_current max " + AVALANCHE + " from=0 to=100n",
            "meas tran end_current find " + AVALANCHE + " at=$&peak_time",
            "let quiet_start = peak_time + 1n",
            "meas tran off_current max " + AVALANCHE + f" from=$&quiet_start to={quiet_end:g}",
            "let recovery_level = peak_anode / exp(1)",
            "meas tran recovery_crossing when v(anode)=$&recovery_level fall=1",
            "let recovery_time = recovery_crossing - peak_time",
            "print recovery_time",
            f"meas tran final_anode find v(anode) at={stop:g}",
            *extra,
        ],
    )


@pytest.mark.parametrize("excess_bias", EXCESS_BIASES)
def test_onset_current_is_excess_bias_over_space_charge_resistance(tmp_path, excess_bias):
    expected = excess_bias / SPACE_CHARGE_RESISTANCE
    values = simulate(
        tmp_path,
        [
            f"vcathode cathode 0 {BREAKDOWN + excess_bias:g}",
            "vanode anode 0 0",
            "vtrigger trigger 0 pulse(0 1 100p 10p 10p 1n 2n)",
        ],
        1e-9,
        [
            "meas tran onset_current max i(vanode)",
            "meas tran trigger_time when v(trigger)=0.5 rise=1",
            f"meas tran rise_time when i(vanode)={0.9 * expected:g} rise=1",
        ],
    )
    assert figure(values, "onset_current") == pytest.approx(expected, rel=0.03)
    delay = figure(values, "rise_time") - figure(values, "trigger_time")
    assert 0 < delay < 3 * AVALANCHE_RISE


@pytest.mark.parametrize("excess_bias", EXCESS_BIASES)
def test_passive_load_quenches_and_recovers(tmp_path, excess_bias):
    assert excess_bias / (SPACE_CHARGE_RESISTANCE + QUENCH_RESISTANCE) < LATCHING_CURRENT
    values = passive_quench(tmp_path, excess_bias, 150e-9, 1.0)

    assert figure(values, "peak_current") > LATCHING_CURRENT
    # The anode charges until the avalanche current falls to the latching current.
    quench_level = excess_bias - LATCHING_CURRENT * SPACE_CHARGE_RESISTANCE
    assert figure(values, "peak_anode") == pytest.approx(quench_level, rel=0.02)
    assert figure(values, "end_current") < LATCHING_CURRENT

    # The latch stays released while the diode recharges above breakdown.
    assert abs(figure(values, "off_current")) < 1e-9

    recharge = QUENCH_RESISTANCE * DETECTOR_CAPACITANCE
    assert figure(values, "recovery_time") == pytest.approx(recharge, rel=0.02)
    assert 0 <= figure(values, "final_anode") < 0.05 * excess_bias


def test_no_avalanche_below_breakdown(tmp_path):
    values = simulate(
        tmp_path,
        [
            f"vcathode cathode 0 {BREAKDOWN - 0.3:g}",
            "vanode anode 0 0",
            "vtrigger trigger 0 pulse(0 1 100p 10p 10p 1n 2n)",
        ],
        1e-9,
        [
            "meas tran trigger_time when v(trigger)=0.5 rise=1",
            "meas tran highest_current max i(vanode)",
            "meas tran lowest_current min i(vanode)",
        ],
    )
    assert figure(values, "trigger_time") == pytest.approx(105e-12, rel=0.05)
    assert abs(figure(values, "highest_current")) < 1e-6
    assert abs(figure(values, "lowest_current")) < 1e-6


def test_second_trigger_after_recovery_starts_second_avalanche(tmp_path):
    excess_bias = 2.0
    period = 5 * QUENCH_RESISTANCE * DETECTOR_CAPACITANCE
    second = f"from={period + 1e-9:g} to={period + 30e-9:g}"
    values = passive_quench(
        tmp_path,
        excess_bias,
        period + 30e-9,
        period,
        [
            f"meas tran rearm_anode find v(anode) at={period + 1e-9:g}",
            f"meas tran second_current max {AVALANCHE} {second}",
            f"meas tran second_anode max v(anode) {second}",
        ],
    )
    assert figure(values, "rearm_anode") < 0.01 * excess_bias
    assert figure(values, "peak_current") > LATCHING_CURRENT
    assert figure(values, "second_current") > LATCHING_CURRENT
    assert figure(values, "second_anode") == pytest.approx(figure(values, "peak_anode"), rel=0.02)
