import math

import numpy as np

from kotsa.equations.common import cached, bisect, charge_time, _schematic
from kotsa.equations.bias import vcas
from kotsa.equations.control import edge


# The shifter's pull-down must carry this many times the latch PMOS current at the trip point (R8).
FLIP_RATIO = 2.0


@cached(vex=False)
def _shifter_middle(circuit, c, side, v_output):
    """Voltage between a shifter's pull-down and its cascode, and the current, with the pull-down on."""
    cascode, pull = ("cascode_left", "pull_left") if side == "left" else ("cascode_right", "pull_right")
    bias = vcas(circuit, c)
    least = circuit.least_vds("level_shifter", pull)

    def balance(v):
        return circuit.current("level_shifter", pull, c, c.vdd, v) - \
            circuit.current("level_shifter", cascode, c, bias - v, v_output - v, v)

    high = min(v_output - least - 1e-9, 1.8)
    # Near the bottom of the swing one device drops less than the tables' least drain voltage;
    # the other then sets the current alone.
    if balance(high) < 0:
        return high, circuit.current("level_shifter", pull, c, c.vdd, high)
    if balance(least) > 0:
        return least, circuit.current("level_shifter", cascode, c, bias - least, v_output - least, least)
    middle = bisect(balance, least, high, f"shifter pull-down at {c.corner}")
    return middle, circuit.current("level_shifter", pull, c, c.vdd, middle)


# gate voltages at which the pull-down path's and the latch PMOS's currents are tabulated, and the
# middle voltages searched
SHIFTER_GATES = 17


SHIFTER_MIDDLES = 20


SHIFTER_STEP = 2e-12


SHIFTER_WINDOW = 5e-9


SWITCH_LEVELS = 9


@cached(vex=False)
def _shifter_path(circuit, c, v_output):
    """(gate voltages from 0 to vdd, currents) of a pull-down under its cascode with the latch node at
    v_output. At each gate voltage the middle node sits where the two devices carry equal current,
    found between neighbours on a grid of middle voltages."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("level_shifter", "pull_left")
    gates = np.linspace(0.0, c.vdd, SHIFTER_GATES)
    middles = np.linspace(least, min(v_output - least, 1.8), SHIFTER_MIDDLES)
    pull = circuit.currents("level_shifter", "pull_left", c, gates[:, None], middles[None, :])
    cascode = circuit.currents("level_shifter", "cascode_left", c, bias - middles, v_output - middles, middles)
    balance = pull - cascode
    # the balance grows with the middle voltage; a row without a root stays on its weaker device
    above = np.argmax(balance >= 0, axis=1)
    below = np.maximum(above - 1, 0)
    rows = np.arange(SHIFTER_GATES)
    low, high = balance[rows, below], balance[rows, above]
    fraction = np.where(high > low, -low / np.where(high > low, high - low, 1.0), 0.0)
    current = pull[rows, below] + fraction * (pull[rows, above] - pull[rows, below])
    current = np.where(balance[:, 0] >= 0, cascode[0], current)
    current = np.where(balance[:, -1] < 0, pull[:, -1], current)
    return gates, current


@cached(vex=False)
def _shifter_flips(circuit, c):
    """The pull-down path outruns the latch PMOS at full drive from the top of the swing to 0.1 vq."""
    least = circuit.least_vds("level_shifter", "latch_left")
    for level in (c.vq - least, c.vq / 2, 0.1 * c.vq):
        _, pull = _shifter_middle(circuit, c, "left", level)
        if pull <= circuit.current("level_shifter", "latch_left", c, c.vq, max(c.vq - level, least)):
            return False
    return True


def _shifter_drain(circuit, name, c, vgs, vds, vsb=0.0, junctions=True):
    if junctions:
        return circuit.capacitance("level_shifter", name, "cdd", c, vgs, vds, vsb)
    return _schematic(circuit, "level_shifter", name, c, vgs, vds, vsb)


@cached(vex=False)
def _switch_gate_capacitance(circuit, c, instance, rising):
    """The switch gate's charge per volt over the output's half swing: its gate capacitance averaged
    from the rail the output leaves to vq / 2. The quench switch's source sits at vq and the reset
    switch's at vss, and the drain is taken at the source's level."""
    switch = circuit.device("anode_stage", "quench" if instance == "quench_shifter" else "reset")
    family = circuit.tables.family(switch.model)
    levels = np.linspace(0.0 if rising else c.vq, c.vq / 2, SWITCH_LEVELS)
    vgs = c.vq - levels if family.kind == "p" else levels
    per_um = circuit.tables.values(switch.model, "cgg", c.process, switch.length_um, vgs, family.vds[0],
                                   c.temperature)
    return float(np.mean(per_um)) * switch.width_um * switch.fingers


@cached(vex=False)
def _shifter_output_capacitance(circuit, c, instance, rising, junctions=True):
    """The output node: its own latch drain, cascode drain and the other latch PMOS's gate, and the
    switch gate over the half swing."""
    half = c.vq / 2
    return (_shifter_drain(circuit, "latch_right", c, half, half, junctions=junctions)
            + _shifter_drain(circuit, "cascode_right", c, 0.0, half, junctions=junctions)
            + circuit.capacitance("level_shifter", "latch_left", "cgg", c, half, half)
            + _switch_gate_capacitance(circuit, c, instance, rising))


@cached(vex=False)
def _shifter_middle_capacitance(circuit, c, middle, junctions=True):
    """The node between a pull-down and its cascode."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("level_shifter", "cascode_left")
    return (_shifter_drain(circuit, "pull_left", c, c.vdd, middle, junctions=junctions)
            + _shifter_drain(circuit, "cascode_left", c, bias - middle, least, middle, junctions=junctions))


@cached(vex=False)
def _shifter_lift(circuit, c):
    """(gate drives from 0 to vq, currents) of a latch PMOS lifting its output through vq / 2."""
    drives = np.linspace(0.0, c.vq, SHIFTER_GATES)
    return drives, circuit.currents("level_shifter", "latch_right", c, drives, c.vq / 2)


@cached(vex=False)
def _shifter_follow(circuit, c):
    """Level up to which the node under a rising output's cascode follows the output: vcas less the
    native cascode's threshold, and never above the off level."""
    bias = vcas(circuit, c)
    cascode = circuit.device("level_shifter", "cascode_right")
    threshold = circuit.tables.value(cascode.model, "vth", c.process, cascode.length_um, 0.0, c.vq / 2 - bias,
                                     c.temperature, bias)
    return min(max(bias - threshold, 0.0), thin_oxide_drain_max(circuit, c))


def _shifter_input(times, vdd, edge_time):
    """A shifter input's level against time from its crossing of vdd / 2. Below that it rises in a
    straight line at the driver's slope. Above it the driver's PMOS leaves saturation, and the input
    approaches vdd with the time constant edge_time, which keeps the slope. A zero edge is a step."""
    half = vdd / 2
    if edge_time <= 0:
        return np.where(times < 0, 0.0, vdd)
    below = np.maximum(half + half * times / edge_time, 0.0)
    above = vdd - half * np.exp(-np.maximum(times, 0.0) / edge_time)
    return np.where(times < 0, below, above)


@cached(vex=False)
def _shifter_crossing(circuit, c, instance, rising, input_edge, junctions):
    """From a shifter input crossing vdd / 2, with the edge of _shifter_input, to the switch gate
    crossing vq / 2. The pull-down's current follows its gate up the input's ramp, less the latch PMOS
    at full drive. It first empties the node under its cascode from the off level. A falling output
    then comes down on what is left. For a rising output that charge lowers the complement, and the
    latch PMOS lifts the output as its gate comes down. The node under the output's own cascode is
    lifted with it until the native cascode stops conducting, at vcas less its threshold."""
    if not _shifter_flips(circuit, c):
        return math.inf
    half = c.vq / 2
    times = np.arange(-input_edge, SHIFTER_WINDOW, SHIFTER_STEP)
    gates, path = _shifter_path(circuit, c, half)
    latch_full = circuit.current("level_shifter", "latch_left", c, c.vq, half)
    pulled = np.maximum(np.interp(_shifter_input(times, c.vdd, input_edge), gates, path) - latch_full, 0.0)
    off_level = thin_oxide_drain_max(circuit, c)
    middle_half, _ = _shifter_middle(circuit, c, "left", half)
    middle = _shifter_middle_capacitance(circuit, c, middle_half, junctions)
    middle_charge = middle * max(off_level - middle_half, 0.0)
    output = _shifter_output_capacitance(circuit, c, instance, rising, junctions)
    where = f"{instance} {'rising' if rising else 'falling'} at {c.corner}"
    if not rising:
        return charge_time(times, pulled, output * half + middle_charge, where)
    complement = (_shifter_drain(circuit, "latch_left", c, half, half, junctions=junctions)
                  + _shifter_drain(circuit, "cascode_left", c, 0.0, half, junctions=junctions)
                  + circuit.capacitance("level_shifter", "latch_right", "cgg", c, half, half))
    lowered = np.maximum(np.cumsum(pulled) * SHIFTER_STEP - middle_charge, 0.0)
    level = np.clip(c.vq - lowered / complement, 0.0, c.vq)
    drives, currents = _shifter_lift(circuit, c)
    lift = np.interp(c.vq - level, drives, currents)
    return charge_time(times, lift, output * half + middle * _shifter_follow(circuit, c), where)


@cached(vex=False)
def shifter(circuit, c, instance):
    """Flip ratio and edge delays of a level shifter with its inputs stepped and its drains' junctions
    counted; shifter_edge() gives the edges on the block's input ramps."""
    _, pull_half = _shifter_middle(circuit, c, "left", c.vq / 2)
    latch_full = circuit.current("level_shifter", "latch_left", c, c.vq, c.vq / 2)
    return {"flip_ratio": pull_half / latch_full,
            "rise": _shifter_crossing(circuit, c, instance, True, 0.0, True),
            "fall": _shifter_crossing(circuit, c, instance, False, 0.0, True)}


# the control gates on each shifter's inputs: (net, gate kind) of the input whose pull-down lifts
# the output and of the one whose pull-down lowers it
SHIFTER_INPUTS = {
    "quench_shifter": {True: ("quench_off", "inv"), False: ("quench_off_b", "nand2")},
    "reset_shifter": {True: ("reset_on", "inv"), False: ("reset_on_b", "nand2")},
}


def shifter_edge(circuit, c, instance, rising):
    """A switch gate's edge in the shifter's cell bench, from its input crossing half the supply. The
    pull-down conducts while that input still rises, so the input's edge enters as the ramp on the
    pull-down's gate, and the schematic gives the drains no junctions."""
    net, kind = SHIFTER_INPUTS[instance][rising]
    return _shifter_crossing(circuit, c, instance, rising, edge(circuit, c, net, kind, True), False)


@cached(vex=False)
def thin_oxide_drain_max(circuit, c):
    """Drain of an off shifter pull-down under its cascode, with the latch node at vq: it rises until the
    cascode's current equals the pull-down's off current."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("level_shifter", "pull_left")

    def surplus(v):
        return circuit.current("level_shifter", "cascode_left", c, bias - v, c.vq - v, v) - \
            circuit.off_current("level_shifter", "pull_left", c, v)

    if surplus(1.8) > 0:
        return 1.8 + least
    return bisect(surplus, least, 1.8, f"shifter pull-down drain at {c.corner}")
