import math

import numpy as np

from kotsa.equations.common import EquationError, cached, bisect, charge_time, _schematic
from kotsa.equations.bias import vcas
from kotsa.equations.control import WAVE_STEP, respond, step_wave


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


def _path_currents(circuit, c, v_output, cascode, pull, cascode_gate):
    """(gate voltages from 0 to vdd, currents) of pull under cascode with the latch node at v_output,
    the cascode's gate at cascode_gate(gates). At each gate voltage the middle node sits where the two
    devices carry equal current, found between neighbours on a grid of middle voltages."""
    least = circuit.least_vds("level_shifter", pull)
    gates = np.linspace(0.0, c.vdd, SHIFTER_GATES)
    middles = np.linspace(least, min(v_output - least, 1.8), SHIFTER_MIDDLES)
    pulled = circuit.currents("level_shifter", pull, c, gates[:, None], middles[None, :])
    # a cascode whose gate sits below the table's lowest drive carries what it carries there, nothing
    lowest = circuit.tables.family(circuit.device("level_shifter", cascode).model).vgs[0]
    held = circuit.currents("level_shifter", cascode, c,
                            np.maximum(cascode_gate(gates)[:, None] - middles[None, :], lowest),
                            v_output - middles[None, :], middles[None, :])
    balance = pulled - held
    # the balance grows with the middle voltage; a row without a root stays on its weaker device
    above = np.argmax(balance >= 0, axis=1)
    below = np.maximum(above - 1, 0)
    rows = np.arange(SHIFTER_GATES)
    low, high = balance[rows, below], balance[rows, above]
    fraction = np.where(high > low, -low / np.where(high > low, high - low, 1.0), 0.0)
    current = pulled[rows, below] + fraction * (pulled[rows, above] - pulled[rows, below])
    current = np.where(balance[:, 0] >= 0, held[:, 0], current)
    current = np.where(balance[:, -1] < 0, pulled[:, -1], current)
    return gates, current


@cached(vex=False)
def _shifter_path(circuit, c, v_output, dipped=False):
    """(gate voltages from 0 to vdd, currents) of a pull-down under its cascode with the latch node at
    v_output, and vcas lowered by its dip while the shifter flips where dipped."""
    bias = vcas(circuit, c) - (vcas_dip(circuit, c) if dipped else 0.0)
    return _path_currents(circuit, c, v_output, "cascode_left", "pull_left", lambda gates: np.full_like(gates, bias))


@cached(vex=False)
def _park_path(circuit, c, v_output):
    """(gate voltages from 0 to vdd, currents) of the park branch, whose cascode and pull-down share
    their gate, with the latch node at v_output."""
    return _path_currents(circuit, c, v_output, "park_cascode", "park_pull", lambda gates: gates)


# levels of a cascode's gate over its source at which the charge it draws from vcas is summed
DIP_LEVELS = 20


@cached(vex=False)
def vcas_dip(circuit, c):
    """How far vcas falls as a shifter flips: the cascode over the pull-down that turns on draws its
    channel's charge from vcas as its source falls from the off level to the on level, and that
    charge spreads over every device on vcas. Of the four shifter cascodes one in each shifter
    conducts, its source low, and the other sits off over its pull-down's off drain. The anode
    stage's cascode is off, the sense node at vdd."""
    bias = vcas(circuit, c)
    off_level = thin_oxide_drain_max(circuit, c)
    on_level, _ = _shifter_middle(circuit, c, "left", c.vq / 2)
    cascode = circuit.device("level_shifter", "cascode_left")
    width = cascode.width_um * cascode.fingers

    def gate(source, drain):
        return circuit.tables.value(cascode.model, "cgg", c.process, cascode.length_um, bias - source,
                                    max(drain - source, circuit.least_vds("level_shifter", "cascode_left")),
                                    c.temperature, source) * width

    sources = np.linspace(on_level, off_level, DIP_LEVELS)
    drawn = float(np.trapezoid([gate(source, c.vq) for source in sources], sources))
    held = circuit.wire("vcas") + 2 * (gate(on_level, on_level) + gate(off_level, c.vq))
    anode = circuit.device("anode_stage", "cascode")
    for cell, device, terminal in circuit.nets["vcas"]:
        if device.model == cascode.model and cell == "level_shifter":
            continue
        if device is anode:
            held += circuit.capacitance(cell, device.name, "cgg", c, bias - c.vdd, c.vq - c.vdd, c.vdd)
        elif terminal == "gate":
            vgs = c.vdd - bias if device.model.startswith("pfet") else bias
            held += circuit.capacitance(cell, device.name, "cgg", c, vgs, c.vdd / 2)
        else:
            held += _schematic(circuit, cell, device.name, c, c.vdd / 2, c.vdd / 2)
    return drawn / held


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


def _shifter_net(circuit, instance, port):
    """Block-level name of a shifter's port or inner node."""
    nets = circuit.block.instances[instance]["nets"]
    return nets.get(port, f"{instance}.{port}")


@cached(vex=False)
def _shifter_output_capacitance(circuit, c, instance, rising, junctions=True):
    """The output node: its own latch drain, cascode drain and park cascode's drain, the other latch
    PMOS's gate, the switch gate over the half swing, and the output's wire."""
    half = c.vq / 2
    return (_shifter_drain(circuit, "latch_right", c, half, half, junctions=junctions)
            + _shifter_drain(circuit, "cascode_right", c, 0.0, half, junctions=junctions)
            + _shifter_drain(circuit, "park_cascode", c, 0.0, half, junctions=junctions)
            + circuit.capacitance("level_shifter", "latch_left", "cgg", c, half, half)
            + _switch_gate_capacitance(circuit, c, instance, rising)
            + circuit.wire(_shifter_net(circuit, instance, "output")))


@cached(vex=False)
def _shifter_complement_capacitance(circuit, c, instance, junctions=True):
    """The complement node: its latch drain, cascode drain, the output latch PMOS's gate and its wire."""
    half = c.vq / 2
    return (_shifter_drain(circuit, "latch_left", c, half, half, junctions=junctions)
            + _shifter_drain(circuit, "cascode_left", c, 0.0, half, junctions=junctions)
            + circuit.capacitance("level_shifter", "latch_right", "cgg", c, half, half)
            + circuit.wire(_shifter_net(circuit, instance, "output_b")))


@cached(vex=False)
def _shifter_middle_capacitance(circuit, c, instance, side, middle, junctions=True):
    """The node between a pull-down and its cascode on side, left or right, with its wire."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("level_shifter", "cascode_left")
    return (_shifter_drain(circuit, "pull_left", c, c.vdd, middle, junctions=junctions)
            + _shifter_drain(circuit, "cascode_left", c, bias - middle, least, middle, junctions=junctions)
            + circuit.wire(_shifter_net(circuit, instance, f"pull_{side}")))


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


# the switch gate's levels over which the opposing latch PMOS's current is tabulated
OPPOSING_LEVELS = 34


def _falling(circuit, c, times, pull, output, middle_charge, target, where):
    """The instant of times at which a falling output has dropped by target from vq, pulled by pull on
    a uniform grid of times once the node under its cascode holds middle_charge no more. Its own latch
    PMOS opposes it at full drive, with the complement still held low, and carries only what the
    output's drop leaves across it, so the output is followed step by step."""
    step = times[1] - times[0]
    emptied = np.nonzero(np.cumsum(pull) * step >= middle_charge)[0]
    if not len(emptied):
        raise EquationError(f"{where}: the pull-down does not empty its node within {times[-1] * 1e9:.1f} ns")
    least = circuit.least_vds("level_shifter", "latch_right")
    drops = np.linspace(0.0, max(target, c.vq / 2), OPPOSING_LEVELS)
    opposing = (circuit.currents("level_shifter", "latch_right", c, c.vq, np.maximum(drops, least))
                * np.minimum(drops / least, 1.0)).tolist()
    pitch, drop, pulls = drops[1], 0.0, pull.tolist()
    for index in range(int(emptied[0]), len(times)):
        position = min(drop / pitch, OPPOSING_LEVELS - 1.001)
        j = int(position)
        before = drop
        drop += (pulls[index] - opposing[j] - (opposing[j + 1] - opposing[j]) * (position - j)) * step / output
        drop = max(drop, 0.0)
        if drop >= target:
            # the crossing is placed inside the step, which a 10 ps grid would otherwise round away
            return float(times[index]) - step * (drop - target) / (drop - before)
    raise EquationError(f"{where}: the load does not move within {times[-1] * 1e9:.1f} ns")


def _shifter_response(circuit, c, instance, rising, times, levels, junctions, dipped=True):
    """The instant of times at which the switch gate crosses vq / 2, while the pull-down that moves
    it sees levels on its gate, on a uniform grid of times. The pull-down's current follows its gate,
    under a cascode whose gate vcas has dipped unless dipped is false, and it first empties the node
    under the cascode from the off level.

    A falling output comes down on that current less its own latch PMOS, which its complement, still
    held low, keeps at full drive. That PMOS carries only what the output's drop leaves across it, so
    the output is followed step by step. For a rising output the pulled charge lowers the complement
    against the other latch PMOS at full drive, and the output's latch PMOS lifts it as its gate comes
    down. The node under the output's own cascode is lifted with it until the native cascode stops
    conducting, at vcas less its threshold."""
    if not _shifter_flips(circuit, c):
        return math.inf
    half = c.vq / 2
    step = times[1] - times[0]
    gates, path = _shifter_path(circuit, c, half, dipped)
    off_level = thin_oxide_drain_max(circuit, c)
    middle_half, _ = _shifter_middle(circuit, c, "left", half)
    middle = _shifter_middle_capacitance(circuit, c, instance, "left" if rising else "right", middle_half, junctions)
    middle_charge = middle * max(off_level - middle_half, 0.0)
    output = _shifter_output_capacitance(circuit, c, instance, rising, junctions)
    where = f"{instance} {'rising' if rising else 'falling'} at {c.corner}"
    pull = np.interp(levels, gates, path)
    if not rising:
        return _falling(circuit, c, times, pull, output, middle_charge, half, where)
    latch_full = circuit.current("level_shifter", "latch_left", c, c.vq, half)
    pulled = np.maximum(pull - latch_full, 0.0)
    complement = _shifter_complement_capacitance(circuit, c, instance, junctions)
    lowered = np.maximum(np.cumsum(pulled) * step - middle_charge, 0.0)
    level = np.clip(c.vq - lowered / complement, 0.0, c.vq)
    drives, currents = _shifter_lift(circuit, c)
    lift = np.interp(c.vq - level, drives, currents)
    follower = _shifter_middle_capacitance(circuit, c, instance, "right", middle_half, junctions)
    return charge_time(times, lift, output * half + follower * _shifter_follow(circuit, c), where)


@cached(vex=False)
def _shifter_crossing(circuit, c, instance, rising, input_edge, junctions, dipped):
    """From a shifter input crossing vdd / 2, with the edge of _shifter_input, to the switch gate
    crossing vq / 2."""
    times = np.arange(-input_edge, SHIFTER_WINDOW, SHIFTER_STEP)
    return _shifter_response(circuit, c, instance, rising, times, _shifter_input(times, c.vdd, input_edge),
                             junctions, dipped)


def switch_gate(circuit, c, instance, rising, wave):
    """Instant at which a switch gate crosses vq / 2 as its shifter's pull-down follows wave, the
    block's own input on that pull-down, with the drains as the circuit's wiring has them."""
    times = _times(wave)
    return _shifter_response(circuit, c, instance, rising, times, _held(wave, times), False)


@cached(vex=False)
def shifter(circuit, c, instance):
    """Flip ratio and edge delays of a level shifter with its inputs stepped, vcas held and its drains'
    junctions counted; shifter_edge() gives the cell bench's edges and switch_gate() the block's."""
    _, pull_half = _shifter_middle(circuit, c, "left", c.vq / 2)
    latch_full = circuit.current("level_shifter", "latch_left", c, c.vq, c.vq / 2)
    return {"flip_ratio": pull_half / latch_full,
            "rise": _shifter_crossing(circuit, c, instance, True, 0.0, True, False),
            "fall": _shifter_crossing(circuit, c, instance, False, 0.0, True, False)}


@cached(vex=False)
def park_flip(circuit, c):
    """The park branch's current at the shifter's trip point, its gate at vdd, over the latch PMOS's at
    full drive: the flip ratio of review R8 for the branch that sets the latch in sleep."""
    gates, path = _park_path(circuit, c, c.vq / 2)
    return float(path[-1]) / circuit.current("level_shifter", "latch_left", c, c.vq, c.vq / 2)


def _times(wave):
    return wave.start + WAVE_STEP * np.arange(len(wave.levels) + int(SHIFTER_WINDOW / WAVE_STEP))


def _held(wave, times):
    return np.concatenate((wave.levels, np.full(len(times) - len(wave.levels), wave.levels[-1])))


def switch_gate_drop(circuit, c, instance, wave, target, park=False):
    """Instant at which a switch gate has fallen by target from vq, pulled by its shifter's input
    pull-down under vcas as that pull-down's gate follows wave, or by the park branch where park. The
    park branch's node sits low while it is off, so it holds no charge to empty."""
    if not (park_flip(circuit, c) > 1.0 if park else _shifter_flips(circuit, c)):
        return math.inf
    times = _times(wave)
    levels = _held(wave, times)
    half = c.vq / 2
    where = f"{instance} falling{' on its park branch' if park else ''} at {c.corner}"
    output = _shifter_output_capacitance(circuit, c, instance, False, False)
    if park:
        gates, path = _park_path(circuit, c, half)
        return _falling(circuit, c, times, np.interp(levels, gates, path), output, 0.0, target, where)
    gates, path = _shifter_path(circuit, c, half, True)
    off_level = thin_oxide_drain_max(circuit, c)
    middle_half, _ = _shifter_middle(circuit, c, "left", half)
    middle = _shifter_middle_capacitance(circuit, c, instance, "right", middle_half, False)
    return _falling(circuit, c, times, np.interp(levels, gates, path), output,
                    middle * max(off_level - middle_half, 0.0), target, where)


# each shifter's input whose pull-down lifts the output and the one whose pull-down lowers it, each
# with the control net that moves it
SHIFTER_INPUTS = {
    "quench_shifter": {True: ("quench_off", "quench_off_b"), False: ("quench_off_b", "control.hold_b")},
    "reset_shifter": {True: ("reset_on", "reset_on_b"), False: ("reset_on_b", "control.done_b")},
}


@cached(vex=False)
def shifter_edge(circuit, c, instance, rising):
    """A switch gate's edge in the shifter's cell bench, from its input crossing half the supply, with
    that input rising as its control gate answers a step. switch_gate() gives the edges on the
    block's own waves."""
    net, driving = SHIFTER_INPUTS[instance][rising]
    wave = respond(circuit, c, net, driving, step_wave(0.0, c.vdd, 0.0))
    return switch_gate(circuit, c, instance, rising, wave) - wave.crossing(c.vdd / 2, True)


@cached(vex=False)
def gate_rise(circuit, c, instance):
    """(times from the switch gate's crossing of vq / 2, its levels) from a quarter of vq on, as the
    output's latch PMOS, its complement by then nearly low, lifts it to vq. The switch conducts from
    about its threshold, so the gate's last quarter below the crossing counts too."""
    least = circuit.least_vds("level_shifter", "latch_right")
    drops = np.geomspace(1e-3, 0.75 * c.vq, OPPOSING_LEVELS)
    lift = circuit.currents("level_shifter", "latch_right", c, c.vq, np.maximum(drops, least)) \
        * np.minimum(drops / least, 1.0)
    output = _shifter_output_capacitance(circuit, c, instance, True, False)
    rates = output / lift
    # time to each drop left below vq, from the lowest level
    spent = np.concatenate((np.cumsum((0.5 * (rates[1:] + rates[:-1]) * np.diff(drops))[::-1])[::-1], [0.0]))
    crossed = float(np.interp(c.vq / 2, drops, spent))
    times = WAVE_STEP * np.arange(int(min(spent[0], SHIFTER_WINDOW) / WAVE_STEP) + 1)
    return times - crossed, c.vq - np.interp(times, spent[::-1], drops[::-1])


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
