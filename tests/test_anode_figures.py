import math
from pathlib import Path

import jinja2
import pytest

from kotsa import design, hand, spice
from tests.simulate import model_section, simulate_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUNS = ROOT / "build" / "tests" / "anode_figures"

VDD = 1.2
VQ = 3.3
VEX = 2.0
VCAS = 0.8
WHERE = f"tt vex={VEX}"
DETECTOR_CAPACITANCE = 0.2e-12
TRIODE_VDS = 0.1
AGREEMENT = 1.25


def render(name, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(CASES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(name).render(model_section=model_section("tt"), **values)


def simulate(name, folder, **values):
    output = spice.run(render(name, **values), RUNS / folder, timeout=300)
    return spice.figures(output)


def agrees(ratio):
    return 1 / AGREEMENT <= ratio <= AGREEMENT


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("anode_bench")
    printed = simulate_bench(folder, "anode", "tt", at=f"vex={VEX}")
    values = folder / "runs" / "spec" / "values.csv"
    figures = {"reset_hold_v": printed[WHERE]["reset_hold_v"]}
    for row in ("anode_recharge", "anode_added_capacitance"):
        try:
            figures[row] = hand.read_value(values, row, WHERE)
        except hand.ValuesError as error:
            pytest.fail(str(error))
    return figures


@pytest.fixture(scope="module")
def stage():
    return design.load(ROOT / "design" / "quench_frontend.yaml", "anode_stage")


def test_recharge_matches_switch_estimate(bench, stage):
    reset = stage.device("reset")
    currents = simulate(
        "reset_switch_op.sp.j2",
        "reset_switch",
        model=reset.model,
        width=reset.width_um,
        length=reset.length_um,
        fingers=reset.fingers,
        vgs=VQ,
        vds_saturation=VQ,
        vds_triode=TRIODE_VDS,
    )
    i_saturation = currents["i_saturation"]
    r_on = TRIODE_VDS / currents["i_triode"]
    capacitance = DETECTOR_CAPACITANCE + bench["anode_added_capacitance"] * 1e-15
    estimate_ns = hand.recharge_time(capacitance, VQ, 0.1 * VEX, i_saturation, r_on) * 1e9
    ratio = bench["anode_recharge"] / estimate_ns
    assert agrees(ratio), (
        f"bench recharge {bench['anode_recharge']:.3f} ns against {estimate_ns:.3f} ns from "
        f"{i_saturation * 1e3:.3f} mA and {r_on:.0f} Ohm into {capacitance * 1e15:.1f} fF, ratio {ratio:.3f}"
    )


def test_added_capacitance_matches_triangle_drive(bench):
    figures = simulate(
        "armed_capacitance.sp.j2",
        "armed_capacitance",
        cell_netlist=ROOT / "cells" / "anode_stage.spice",
        vdd=VDD,
        vq=VQ,
        vcas=VCAS,
    )
    transient_ff = figures["capacitance_ff"]
    assert math.isfinite(transient_ff) and transient_ff > 0, f"triangle drive gave {transient_ff} fF"
    ratio = bench["anode_added_capacitance"] / transient_ff
    assert agrees(ratio), (
        f"bench added capacitance {bench['anode_added_capacitance']:.2f} fF against "
        f"{transient_ff:.2f} fF from the triangle drive, ratio {ratio:.3f}"
    )


def test_the_anode_held_by_the_reset_switch_against_its_equation(bench):
    """The level at which the reset switch holds an avalanche, which the re-arm equation starts the
    next detection from, against the bench's reset_hold_v at tt."""
    from kotsa import equations
    from tests.simulate import committed_circuit, condition

    predicted = equations.held_anode(committed_circuit(), condition("tt", VEX))
    ratio = bench["reset_hold_v"] / predicted
    print(f"anode held by the reset switch: simulated {bench['reset_hold_v']:.3f} V, predicted {predicted:.3f} V")
    assert agrees(ratio), ratio
