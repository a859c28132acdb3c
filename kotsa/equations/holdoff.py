import numpy as np
from scipy.interpolate import RegularGridInterpolator

from kotsa.equations.common import EquationError, cached, inverter_threshold, shared, _schematic
from kotsa.equations.bias import nbias, _nbias_capacitance
from kotsa.equations.control import edge


TIMER = "holdoff_timer"


# Points of the time grid on which a hold-off is followed from the start edge to expired.
TIMER_STEPS = 400


# Lifts of the bias node over which the legs' kicked current is tabulated.
KICKS = np.linspace(0.0, 0.3, 31)


# time steps over which the bias node's kick is followed
KICK_STEPS = 600


# lower-node levels over which each switch's follower level is sought
FOLLOWER_POINTS = 48


# lower-node levels, from vss to vdd, over which the charge under each switch is integrated
LOWER_POINTS = 17


# output voltages over which each comparator stage's drive is tabulated
STAGE_POINTS = 33


# a comparator stage this close to its resting output, as a fraction of vdd, is taken as at rest
QUIET = 0.005


# the timer's instance in the block, whose own nets are named timer.NET
INSTANCE = "timer"
# every cell whose devices the timer's figures read
TIMER_CELLS = ("holdoff_timer", "bias", "control")


@cached(vex=False)
def timer_threshold(circuit, c):
    return inverter_threshold(circuit, "holdoff_timer", "sharpen_n", "sharpen_p", c)


def _timer_sweep(circuit, name, quantity, c, vgs, drains):
    """A timer device's current or capacitance over a few drain voltages, one table lookup each,
    because the tables answer a drain sweep far slower than these few points."""
    if quantity == "id":
        return np.array([circuit.current(TIMER, name, c, vgs, drain) for drain in drains])
    return np.array([circuit.capacitance(TIMER, name, quantity, c, vgs, drain) for drain in drains])


def _swing_charge(circuit, name, c, vgs, vds, swing, cell=TIMER):
    """A device's gate charge per volt over swing, its gate at vgs along it and its drain held at vds."""
    return float(np.trapezoid(_gates(circuit, name, c, vgs, vds, cell), swing) / (swing[-1] - swing[0]))


def _gates(circuit, name, c, vgs, vds, cell=TIMER):
    """A device's gate capacitance over many gate voltages at one drain voltage."""
    device = circuit.device(cell, name)
    return circuit.tables.values(device.model, "cgg", c.process, device.length_um, vgs, vds, c.temperature) \
        * device.width_um * device.fingers


def _junction(circuit, name, c, reverse):
    """A timer device's source or drain junction at reverse bias, where the circuit's wiring counts
    junctions, and nothing on the schematic."""
    total = circuit.capacitance(TIMER, name, "cdd", c, 0.0, reverse)
    junction = circuit.capacitance(TIMER, name, "cjd", c, 0.0, reverse)
    return _schematic(circuit, TIMER, name, c, 0.0, reverse) - total + junction


def _lower_nets(leg):
    """The nets under a leg's switch: the switch's source, then the mirror's drain where an enable
    device sits between them."""
    return (f"{INSTANCE}.leg{leg}",) if leg == 0 else (f"{INSTANCE}.leg{leg}_enable", f"{INSTANCE}.leg{leg}")


def _lower_capacitance(circuit, c, leg, gate, level, enabled):
    """What the start edge and the timing node charge under a leg's switch at level: the switch's
    source side, facing its gate at vdd, and the enable device and mirror below it."""
    switch = f"leg{leg}_switch"
    least = circuit.least_vds(TIMER, switch)
    drain = max(c.vdd - level, least)
    total = circuit.capacitance(TIMER, switch, "cgg", c, c.vdd - level, drain) \
        - circuit.capacitance(TIMER, switch, "cgd", c, c.vdd - level, drain) \
        + _junction(circuit, switch, c, max(level, least)) + circuit.wire(_lower_nets(leg)[0])
    if leg == 0:
        return total + _schematic(circuit, TIMER, "leg0_mirror", c, gate, max(level, least))
    if not enabled:
        return total + _schematic(circuit, TIMER, f"leg{leg}_enable", c, 0.0, max(level, least))
    return total + 2 * _schematic(circuit, TIMER, f"leg{leg}_enable", c, c.vdd - level, least) \
        + _schematic(circuit, TIMER, f"leg{leg}_mirror", c, gate, max(level, least)) + circuit.wire(_lower_nets(leg)[1])


def _follower(circuit, c, leg, gate, levels):
    """The level under a leg's switch at each timing level, where the switch, as a follower with its
    gate at vdd, passes the mirror's current. The tables hold no body bias, so this level comes out
    without the switch's body effect, 0.05 to 0.09 V above the simulated one at tt and ss_cold."""
    least = circuit.least_vds(TIMER, f"leg{leg}_switch")
    lows = np.linspace(least, c.vdd - least, FOLLOWER_POINTS)
    mirror = circuit.currents(TIMER, f"leg{leg}_mirror", c, gate, lows)
    switch = circuit.currents(TIMER, f"leg{leg}_switch", c, (c.vdd - lows)[None, :],
                              np.maximum(levels[:, None] - lows[None, :], least))
    surplus = switch - mirror[None, :]
    found = np.empty(len(levels))
    for row, values in enumerate(surplus):
        if values[0] <= 0:
            found[row] = lows[0]
        elif values[-1] > 0:
            found[row] = lows[-1]
        else:
            crossing = int(np.nonzero(values <= 0)[0][0])
            found[row] = np.interp(0.0, [-values[crossing - 1], -values[crossing]], lows[crossing - 1:crossing + 1])
    return np.minimum(found, levels)


def _start_charge(circuit, c):
    """Charge the start edge puts on the timing node and the nodes under the switches.

    Taken with those nodes held where the edge finds them, each switch's gate charge over the edge
    lands on them, less the part that ends on the body before the channel forms. The precharge
    PMOS, turning off, hands the charge of its gate-drain capacitance to the timing node."""
    gates = np.linspace(0.0, c.vdd, 25)
    least = circuit.least_vds(TIMER, "precharge")
    total = 0.0
    for leg in range(4):
        switch = f"leg{leg}_switch"
        device = circuit.device(TIMER, switch)
        threshold = circuit.tables.value(device.model, "vth", c.process, device.length_um, 0.0, c.vdd, c.temperature)
        body = circuit.capacitance(TIMER, switch, "cgg", c, 0.0, c.vdd) \
            - 2 * circuit.capacitance(TIMER, switch, "cgd", c, 0.0, c.vdd)
        total += np.trapezoid(_gates(circuit, switch, c, gates, c.vdd), gates) - max(body, 0.0) * min(threshold, c.vdd)
    precharge = np.array([circuit.capacitance(TIMER, "precharge", "cgd", c, c.vdd - gate, least) for gate in gates])
    return float(total + np.trapezoid(precharge, gates))


@shared(*TIMER_CELLS)
def _timer(circuit, c):
    """What every code's hold-off shares: the comparator's threshold and loads, the timing node's
    capacitance over its swing, the charge of the start edge, the bias node, and each leg's figures."""
    trip = timer_threshold(circuit, c)
    half = c.vdd / 2
    middle = 0.5 * (c.vdd + trip)
    gate = nbias(circuit, c)
    least = circuit.least_vds(TIMER, "capacitor")
    levels = np.linspace(least, c.vdd, 64)
    # the capacitor's gate charge moves most over the swing, so it is taken level by level
    node = (_gates(circuit, "capacitor", c, levels, least) + _gates(circuit, "sharpen_n", c, levels, half)
            + _gates(circuit, "sharpen_p", c, c.vdd - levels, half) + circuit.wire(f"{INSTANCE}.timing"))
    legs = []
    for leg in range(4):
        following = _follower(circuit, c, leg, gate, levels)
        low = float(np.interp(middle, levels, following))
        # the lower nodes are charged from vss, so their charge is integrated from there
        lows = np.linspace(0.0, c.vdd, LOWER_POINTS)
        lower = {True: np.array([_lower_capacitance(circuit, c, leg, gate, level, True) for level in lows])}
        # leg 0 has no enable device, so it is the same either way
        lower[False] = np.array([_lower_capacitance(circuit, c, leg, gate, level, False) for level in lows]) \
            if leg else lower[True]
        charge = {state: np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(lows))))
                  for state, values in lower.items()}
        drains = np.linspace(least, c.vdd - least, 12)
        mirror = f"leg{leg}_mirror"
        rising = np.linspace(least, max(following[-1], 2 * least), 9)
        kick = np.concatenate(([0.0], rising))
        legs.append({
            "following": following, "low": low, "lows": lows, "enabled": charge[True], "disabled": charge[False],
            "currents": np.interp(following, drains, _timer_sweep(circuit, mirror, "id", c, gate, drains)),
            "kick": float(np.trapezoid(_timer_sweep(circuit, mirror, "cgd", c, gate, np.maximum(kick, least)), kick)),
            "kicked": RegularGridInterpolator(
                (KICKS, rising), circuit.currents(TIMER, mirror, c, gate + KICKS[:, None], rising[None, :])),
            "rising": rising,
        })
        node = node + _schematic(circuit, TIMER, f"leg{leg}_switch", c, c.vdd - low, max(middle - low, least))
    node = node + _schematic(circuit, TIMER, "precharge", c, 0.0, c.vdd - middle)
    # the precharge device, off, leaks into the node against the legs
    drains = np.linspace(least, c.vdd - least, 8)
    leak = np.interp(c.vdd - levels, drains, _timer_sweep(circuit, "precharge", "id", c, 0.0, drains))
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (node[1:] + node[:-1]) * np.diff(levels))))
    # Each comparator output swings its first half against gates whose own drains still rest where
    # the previous state left them, so the on device of the next stage sits in triode and the off one
    # sees the full supply across it. The load is that gate charge over the half swing.
    swing = np.linspace(0.0, half, 9)
    loads = [
        _swing_charge(circuit, "level_p", c, c.vdd - swing, least, swing)
        + _swing_charge(circuit, "level_n", c, swing, c.vdd, swing)
        + _schematic(circuit, TIMER, "sharpen_n", c, trip, half)
        + _schematic(circuit, TIMER, "sharpen_p", c, c.vdd - trip, half) + circuit.wire(f"{INSTANCE}.timing_b"),
        _swing_charge(circuit, "expire_n0", c, c.vdd - swing, least, swing)
        + _swing_charge(circuit, "expire_p0", c, swing, c.vdd, swing)
        + _schematic(circuit, TIMER, "level_n", c, half, half)
        + _schematic(circuit, TIMER, "level_p", c, half, half) + circuit.wire(f"{INSTANCE}.timing_high"),
        _swing_charge(circuit, "expired_invert_n", c, swing, c.vdd, swing, "control")
        + _swing_charge(circuit, "expired_invert_p", c, c.vdd - swing, least, swing, "control")
        + _schematic(circuit, TIMER, "expire_n0", c, 0.0, half) + _schematic(circuit, TIMER, "expire_p0", c, half, half)
        + _schematic(circuit, TIMER, "expire_p1", c, 0.0, half) + circuit.wire("expired"),
    ]
    # the power-down gate conducts and ties its whole channel to the bias node
    bias_node = _nbias_capacitance(circuit, c, gate) \
        + circuit.capacitance("bias", "pass_n", "cgg", c, c.vdd - gate, least) \
        + circuit.capacitance("bias", "pass_p", "cgg", c, gate, least)
    # the comparator's three stages, the NAND's pull-down a stack of two with en's device fully on
    inputs = np.linspace(0.0, c.vdd, 64)
    outputs = np.linspace(0.0, c.vdd, STAGE_POINTS)
    devices = (("sharpen_p", "sharpen_n", 1), ("level_p", "level_n", 1), ("expire_p0", "expire_n0", 2))
    millers = [circuit.capacitance(TIMER, up, "cgd", c, half, half)
               + circuit.capacitance(TIMER, down, "cgd", c, half, half) for up, down, _ in devices]
    # Each next stage's output swings against this one, so its gate-drain capacitance counts twice.
    following = millers[1:] + [circuit.capacitance("control", "expired_invert_p", "cgd", c, half, half)
                               + circuit.capacitance("control", "expired_invert_n", "cgd", c, half, half)]
    stages = []
    for (up, down, series), load, miller, extra in zip(devices, loads, millers, following):
        drive = _drive(circuit, c, up, down, series, inputs, outputs)
        stages.append({"drive": drive, "load": load + extra, "miller": miller, "settled": _settled(drive, outputs)})
    return {
        "trip": trip, "levels": levels, "node": node, "charge": charge, "leak": leak, "legs": legs,
        "start": _start_charge(circuit, c),
        "coupling": sum(circuit.capacitance(TIMER, f"leg{leg}_switch", "cgd", c, c.vdd, least) for leg in range(4)),
        "bias_node": bias_node, "gate": gate, "inputs": inputs, "outputs": outputs, "stages": stages, "kicks": KICKS,
        "reference": circuit.currents("bias", "reference", c, gate + KICKS, gate + KICKS),
    }


def _bias_kick(circuit, c, timer, charge, times):
    """nbias over times as the mirror drains kick charge onto it over start's rise and the reference
    diode draws it off again. The diode's current grows steeply with the lift, so the node is
    stepped in time rather than given one time constant."""
    rise = edge(circuit, c, "start", "nand2", True)
    settling = timer["bias_node"] / circuit.conductance("bias", "reference", "gm", c, timer["gate"], timer["gate"])
    span = 12 * (rise + settling)
    fine = np.linspace(0.0, span, KICK_STEPS + 1)
    arrivals = np.diff(charge * (1 - np.exp(-fine / rise))).tolist()
    spacing, reference = timer["kicks"][1] - timer["kicks"][0], timer["reference"].tolist()
    last, duration, node = len(reference) - 2, fine[1] - fine[0], timer["bias_node"]
    lift = [0.0]
    for arrival in arrivals:
        position = lift[-1] / spacing
        index = min(int(position), last)
        drawn = reference[index] + (position - index) * (reference[index + 1] - reference[index]) - reference[0]
        lift.append(max(lift[-1] + (arrival - drawn * duration) / node, 0.0))
    return np.interp(times, fine, lift, right=0.0)


def _drive(circuit, c, up, down, series, inputs, outputs):
    """Current into a comparator stage's output over its input (rows) and output (columns) voltage:
    the pull-up's less the pull-down's, which is a stack of series equal devices. Below the tables'
    least drain voltage a device conducts in proportion to its drain voltage."""
    least = circuit.least_vds(TIMER, down)

    def conducted(name, vgs, vds):
        return circuit.currents(TIMER, name, c, vgs, np.maximum(vds, least)) * np.minimum(vds / least, 1.0)

    rows, columns = inputs[:, None], outputs[None, :]
    return conducted(up, c.vdd - rows, c.vdd - columns) - conducted(down, rows, columns) / series


def _settled(drive, outputs):
    """A comparator stage's output at rest for each input voltage: where its drive crosses zero."""
    found = np.empty(len(drive))
    for row, values in enumerate(drive):
        below = np.nonzero(values <= 0)[0]
        if not len(below):
            found[row] = outputs[-1]
        elif below[0] == 0:
            found[row] = outputs[0]
        else:
            crossing = int(below[0])
            found[row] = np.interp(0.0, [-values[crossing - 1], -values[crossing]], outputs[crossing - 1:crossing + 1])
    return found


def _stage(timer, stage, times, level, rest):
    """A comparator stage's output over times as its input follows level, from rest. Each step is
    taken implicitly, since a stage at full drive settles far within one step of a long hold-off.
    The stage's own gate-drain capacitance carries its input's movement onto its output. Away from
    its switching the stage sits at its resting output for the input of the moment."""
    outputs = timer["outputs"]
    resting = np.interp(level, timer["inputs"], stage["settled"])
    found = resting.copy()
    moving = np.nonzero(np.abs(resting - rest) > QUIET * outputs[-1])[0]
    if not len(moving):
        return found
    first = int(moving[0])
    drives = np.stack([np.interp(level[first:], timer["inputs"], column) for column in stage["drive"].T], axis=-1)
    if first:
        previous, before, elapsed = found[first - 1], level[first - 1], times[first - 1]
    else:
        previous, before, elapsed = rest, level[0], 0.0
    far = outputs[-1] - rest
    for step in range(first, len(times)):
        balance = stage["load"] * (outputs - previous) - (times[step] - elapsed) * drives[step - first] \
            - stage["miller"] * (level[step] - before)
        crossing = int(np.searchsorted(balance, 0.0))
        if crossing == 0:
            previous = outputs[0]
        elif crossing == len(outputs):
            previous = outputs[-1]
        else:
            previous = float(np.interp(0.0, balance[crossing - 1:crossing + 1], outputs[crossing - 1:crossing + 1]))
        found[step], before, elapsed = previous, level[step], times[step]
        # once at the other rail it stays there at rest
        if abs(previous - far) < QUIET * outputs[-1] and abs(resting[step] - far) < QUIET * outputs[-1]:
            break
    return found


@shared(*TIMER_CELLS)
def _discharge(circuit, c, code):
    """The timing node from start crossing half the supply, at code code: its times and levels and
    the instant expired crosses half the supply.

    The start edge lifts the timing node and the nodes under the switches, and the lower nodes come
    to rest where each switch passes its mirror's current, the disabled ones where the enabled ones
    do. Below that level they follow the timing node. The enabled mirror drains, jumping up, kick the
    bias node through their gate-drain capacitance, and the extra current they draw until the
    reference diode pulls the node back is a good part of a short hold-off. The comparator's two
    inverters and the NAND that lifts expired each follow their input as it moves."""
    if code not in range(8):
        raise EquationError(f"hold-off code {code} is not 0 to 7")
    timer = _timer(circuit, c)
    levels, node = timer["levels"], timer["node"]
    enabled = [0] + [leg for leg, bit in ((1, 1), (2, 2), (3, 4)) if code & bit]
    legs = [timer["legs"][leg] for leg in enabled]
    # every lower node at its follower level, each charged from vss
    charge = timer["charge"] + sum(
        np.interp(figures["following"], figures["lows"], figures["enabled"] if leg in enabled else figures["disabled"])
        for leg, figures in enumerate(timer["legs"]))
    lifted = timer["charge"][-1] + timer["start"]
    current = sum(leg["currents"] for leg in legs) - timer["leak"]
    # Where start lifts more charge than the lower nodes take, the node starts above vdd, on the
    # capacitance it has at vdd.
    if lifted > charge[-1]:
        levels = np.append(levels, c.vdd + (lifted - charge[-1]) / node[-1])
        charge = np.append(charge, lifted)
        current = np.append(current, current[-1])
    begin = float(np.interp(lifted, charge, levels))
    # the node settles where the precharge device's leakage matches the legs, and goes no lower
    stuck = levels[(current <= 0) & (levels <= begin)]
    falling = (levels <= begin) & (levels > (stuck.max() if len(stuck) else 0.0))
    if not falling.any() or levels[falling].min() >= timer["trip"]:
        raise EquationError(f"hold-off code {code} at {c.corner}: the precharge device's leakage holds the "
                            "timing node above the comparator's threshold")
    levels, charge, current = levels[falling][::-1], charge[falling][::-1], current[falling][::-1]
    # time to each level at the legs' settled current, then stretched by the kick
    spans = -np.diff(charge) / (0.5 * (current[1:] + current[:-1]))
    settled = np.concatenate(([0.0], np.cumsum(spans)))
    settled = settled - float(np.interp(begin, levels[::-1], settled[::-1]))
    # A short ramp leaves the comparator most of the hold-off, so the window also holds the time its
    # three stages take to swing their outputs at full drive.
    end = 3 * float(np.interp(timer["trip"], levels[::-1], settled[::-1])) \
        + c.vdd * sum(stage["load"] / abs(stage["drive"][0, 0] if rising else stage["drive"][-1, -1])
                      for stage, rising in zip(timer["stages"], (True, False, True)))
    times = np.arange(1, TIMER_STEPS + 1) * end / TIMER_STEPS
    lift = _bias_kick(circuit, c, timer, sum(leg["kick"] for leg in legs), times)
    # the mirror drains rise with start, and a mirror near vss in triode draws less of the kick
    rise = edge(circuit, c, "start", "nand2", True)
    drains = [np.maximum(leg["rising"][-1] * (1 - np.exp(-times / rise)), leg["rising"][0]) for leg in legs]
    gain = sum(leg["kicked"](np.stack((lift, drain), axis=-1)) for leg, drain in zip(legs, drains)) \
        / sum(leg["kicked"]([[0.0, leg["rising"][-1]]])[0] for leg in legs)
    stretched = np.cumsum(gain) * (times[1] - times[0])
    level = np.interp(stretched, settled, levels)
    inverted = _stage(timer, timer["stages"][0], times, level, 0.0)
    high = _stage(timer, timer["stages"][1], times, inverted, c.vdd)
    expired = _stage(timer, timer["stages"][2], times, high, 0.0)
    crossed = np.nonzero(expired >= c.vdd / 2)[0]
    if not len(crossed):
        raise EquationError(
            f"hold-off code {code} at {c.corner}: the comparator does not switch within {end * 1e9:.1f} ns")
    switched = float(times[crossed[0]])
    return {"times": times, "levels": level, "begin": begin, "lift": lift,
            "expired": switched}


@cached(vex=False)
def holdoff(circuit, c, code):
    """start rising to expired rising at code code, each crossing half the supply."""
    return _discharge(circuit, c, code)["expired"]


@cached(vex=False)
def precharge(circuit, c):
    """start falling after a code-0 hold-off to the timing node within 2 % of vdd. The node has kept
    falling while expired turned start around, and start falling pulls it down once more through the
    switches. The precharge PMOS, fully on, then lifts it over its swing."""
    timer = _timer(circuit, c)
    discharge = _discharge(circuit, c, 0)
    turned = discharge["expired"] + edge(circuit, c, "control.expired_b", "inv", False) \
        + edge(circuit, c, "control.hold_b", "nand2", True) + edge(circuit, c, "start", "nand2", False)
    levels, node = timer["levels"], timer["node"]
    level = float(np.interp(turned, discharge["times"], discharge["levels"]))
    level -= timer["coupling"] * c.vdd / float(np.interp(level, levels, node))
    least = circuit.least_vds(TIMER, "precharge")
    # The precharge PMOS conducts over the whole lift and ends it in triode, so its drain takes the
    # on-state capacitance, half its channel, in place of the off-state one that the node holds.
    drain = np.maximum(c.vdd - levels, least)
    node = node + np.array([_schematic(circuit, TIMER, "precharge", c, c.vdd, vds)
                            - _schematic(circuit, TIMER, "precharge", c, 0.0, vds) for vds in drain])
    drains = np.linspace(least, c.vdd - least, 12)
    pulled = np.interp(drain, drains, _timer_sweep(circuit, "precharge", "id", c, c.vdd, drains))
    span = (levels >= level) & (levels <= 0.98 * c.vdd)
    points = np.concatenate(([level], levels[span], [0.98 * c.vdd]))
    rates = np.interp(points, levels, node / pulled)
    return float(np.sum(0.5 * (rates[1:] + rates[:-1]) * np.diff(points)))


@cached(vex=False)
def holdoff_step(circuit, c):
    """Least step, over codes 6 down to 0, of the hold-off over that at the code above, less one."""
    times = [holdoff(circuit, c, code) for code in range(8)]
    return min(times[code] / times[code + 1] - 1 for code in range(7))
