import numpy as np

from kotsa.equations.common import EquationError, cached, inverter_threshold, _schematic
from kotsa.equations.bias import nbias, _nbias_capacitance
from kotsa.equations.control import edge


TIMER = "holdoff_timer"


# Points of the time grid on which a hold-off is followed from the start edge to expired.
TIMER_STEPS = 400


# Lifts of the bias node over which the legs' kicked current is tabulated.
KICKS = np.linspace(0.0, 0.3, 31)


@cached(vex=False)
def timer_threshold(circuit, c):
    return inverter_threshold(circuit, "holdoff_timer", "sharpen_n", "sharpen_p", c)


def _timer_sweep(circuit, name, quantity, c, vgs, drains):
    """A timer device's current or capacitance over a few drain voltages, one table lookup each,
    because the tables answer a drain sweep far slower than these few points."""
    if quantity == "id":
        return np.array([circuit.current(TIMER, name, c, vgs, drain) for drain in drains])
    return np.array([circuit.capacitance(TIMER, name, quantity, c, vgs, drain) for drain in drains])


def _swing_charge(circuit, name, c, vgs, vds, swing):
    """A timer device's gate charge per volt over swing, its gate at vgs along it and its drain held at vds."""
    return float(np.trapezoid(_timer_gates(circuit, name, c, vgs, vds), swing) / (swing[-1] - swing[0]))


def _timer_gates(circuit, name, c, vgs, vds):
    """A timer device's gate capacitance over many gate voltages at one drain voltage."""
    device = circuit.device(TIMER, name)
    return circuit.tables.values(device.model, "cgg", c.process, device.length_um, vgs, vds, c.temperature) \
        * device.width_um * device.fingers


@cached(vex=False)
def _timer(circuit, c):
    """What every code's hold-off shares: the comparator's threshold and loads, the timing node's
    capacitance over its swing, the switches' coupling, the bias node, and each leg's figures."""
    trip = timer_threshold(circuit, c)
    half = c.vdd / 2
    middle = 0.5 * (c.vdd + trip)
    gate = nbias(circuit, c)
    least = circuit.least_vds(TIMER, "capacitor")
    levels = np.linspace(least, c.vdd, 64)
    # the capacitor's gate charge moves most over the swing, so it is taken level by level
    node = (_timer_gates(circuit, "capacitor", c, levels, least) + _timer_gates(circuit, "sharpen_n", c, levels, half)
            + _timer_gates(circuit, "sharpen_p", c, c.vdd - levels, half))
    legs = []
    for leg in range(4):
        # Once start is high the switch works as a follower that passes the mirror's current, so
        # the lower node rises to where the two currents meet. The tables hold no body bias, so
        # this level comes out without the switch's body effect, about 0.1 V above the simulated one.
        drains = np.linspace(least, middle, 8)
        currents = _timer_sweep(circuit, f"leg{leg}_mirror", "id", c, gate, drains)
        surplus = circuit.currents(TIMER, f"leg{leg}_switch", c, c.vdd - levels, half) \
            - np.interp(levels, drains, currents)
        low = float(np.interp(0.0, surplus[::-1], levels[::-1]))
        # the switch's source side and what hangs under it, on or off with the leg's code bit
        source = (circuit.capacitance(TIMER, f"leg{leg}_switch", "cgg", c, c.vdd - low, least)
                  - circuit.capacitance(TIMER, f"leg{leg}_switch", "cgd", c, c.vdd - low, least))
        enabled = source + _schematic(circuit, TIMER, f"leg{leg}_mirror", c, gate, low)
        disabled = source
        if leg:
            enabled += 2 * _schematic(circuit, TIMER, f"leg{leg}_enable", c, c.vdd, least)
            disabled += _schematic(circuit, TIMER, f"leg{leg}_enable", c, 0.0, least)
        legs.append({
            "mirror": f"leg{leg}_mirror", "low": low, "enabled": enabled, "disabled": disabled, "drains": drains,
            "currents": currents,
            "kick": circuit.capacitance(TIMER, f"leg{leg}_mirror", "cgd", c, gate, low / 2) * low,
            "kicked": circuit.currents(TIMER, f"leg{leg}_mirror", c, gate + KICKS, low),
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
        + _schematic(circuit, TIMER, "sharpen_p", c, c.vdd - trip, half),
        _swing_charge(circuit, "expire_n0", c, c.vdd - swing, least, swing)
        + _swing_charge(circuit, "expire_p0", c, swing, c.vdd, swing)
        + _schematic(circuit, TIMER, "level_n", c, half, half)
        + _schematic(circuit, TIMER, "level_p", c, half, half),
    ]
    # the power-down gate conducts and ties its whole channel to the bias node
    bias_node = _nbias_capacitance(circuit, c, gate) \
        + circuit.capacitance("bias", "pass_n", "cgg", c, c.vdd - gate, least) \
        + circuit.capacitance("bias", "pass_p", "cgg", c, gate, least)
    # the comparator's inverters on a slow input, each at the drain voltages of a quarter swing
    inputs = np.linspace(0.0, c.vdd, 64)
    stages = (circuit.currents(TIMER, "sharpen_p", c, c.vdd - inputs, 0.75 * c.vdd)
              - circuit.currents(TIMER, "sharpen_n", c, inputs, 0.25 * c.vdd),
              circuit.currents(TIMER, "level_n", c, inputs, 0.75 * c.vdd)
              - circuit.currents(TIMER, "level_p", c, c.vdd - inputs, 0.25 * c.vdd))
    return {
        "trip": trip, "levels": levels, "node": node, "charge": charge, "leak": leak, "legs": legs,
        "coupling": sum(circuit.capacitance(TIMER, f"leg{leg}_switch", "cgd", c, c.vdd, least) for leg in range(4)),
        "loads": loads, "bias_node": bias_node, "gate": gate, "inputs": inputs, "stages": stages, "kicks": KICKS,
        "settling": bias_node / circuit.conductance("bias", "reference", "gm", c, gate, gate),
    }


def _stage(c, times, level, inputs, net, load, rising):
    """An inverter of the comparator on a slow input: its output, from rest, as the net current of
    its two devices at the input level charges or discharges load."""
    moved = np.cumsum(np.maximum(np.interp(level, inputs, net), 0.0)) * (times[1] - times[0]) / load
    return np.minimum(moved, c.vdd) if rising else np.maximum(c.vdd - moved, 0.0)


@cached(vex=False)
def _discharge(circuit, c, code):
    """The timing node from start crossing half the supply, at code code: its times and levels and
    the instant expired crosses half the supply.

    start lifts the node through the switches' gate-drain capacitance, and the lower nodes under the
    switches, those of the enabled legs held at vss by their mirrors, rise to the switches' source
    level by taking charge from it. Below that level they follow the node, and the mirrors leave
    saturation. The mirror
    drains jumping up kick the bias node through their gate-drain capacitance. The kick builds as
    start rises, over start's own step time, and decays with the reference's time constant, and it
    raises the legs' current for the first nanoseconds, which is most of a short hold-off. The
    comparator's two inverters then switch on the slow ramp, and the NAND lifts expired."""
    if code not in range(8):
        raise EquationError(f"hold-off code {code} is not 0 to 7")
    timer = _timer(circuit, c)
    levels = timer["levels"]
    enabled = [0] + [leg for leg, bit in ((1, 1), (2, 2), (3, 4)) if code & bit]
    legs = [timer["legs"][leg] for leg in enabled]
    # every lower node rises to its source level from the node, and follows the node below it
    charge = timer["charge"] + sum((figures["enabled"] if leg in enabled else figures["disabled"])
                                   * np.minimum(levels, figures["low"]) for leg, figures in enumerate(timer["legs"]))
    lifted = timer["charge"][-1] + timer["coupling"] * c.vdd
    current = sum(np.interp(np.minimum(levels, leg["low"]), leg["drains"], leg["currents"]) for leg in legs) \
        - timer["leak"]
    # Where start lifts more charge than the lower nodes take, the node starts above vdd, on the
    # capacitance it has at vdd.
    if lifted > charge[-1]:
        levels = np.append(levels, c.vdd + (lifted - charge[-1]) / timer["node"][-1])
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
    # two outputs take to swing half the supply at full drive.
    end = 3 * float(np.interp(timer["trip"], levels[::-1], settled[::-1])) \
        + c.vdd * (timer["loads"][0] / timer["stages"][0][0] + timer["loads"][1] / timer["stages"][1][-1])
    times = np.arange(1, TIMER_STEPS + 1) * end / TIMER_STEPS
    rise = edge(circuit, c, "start", "nand2", True)
    decay = timer["settling"]
    # equal time constants would divide by zero below
    if abs(decay - rise) < 1e-3 * decay:
        rise = 0.999 * decay
    kick = sum(leg["kick"] for leg in legs) / timer["bias_node"] * decay / (decay - rise) \
        * (np.exp(-times / decay) - np.exp(-times / rise))
    gain = sum(np.interp(kick, timer["kicks"], leg["kicked"]) for leg in legs) / sum(leg["kicked"][0] for leg in legs)
    stretched = np.cumsum(gain) * (times[1] - times[0])
    level = np.interp(stretched, settled, levels)
    inverted = _stage(c, times, level, timer["inputs"], timer["stages"][0], timer["loads"][0], True)
    high = _stage(c, times, inverted, timer["inputs"], timer["stages"][1], timer["loads"][1], False)
    crossed = np.nonzero(high <= c.vdd / 2)[0]
    if not len(crossed):
        raise EquationError(f"hold-off code {code} at {c.corner}: the comparator does not switch within {end * 1e9:.1f} ns")
    switched = float(times[crossed[0]])
    return {"times": times, "levels": level, "begin": begin,
            "expired": switched + edge(circuit, c, "expired", "nand2", True)}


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
    drains = np.linspace(least, c.vdd - least, 12)
    pulled = np.interp(np.maximum(c.vdd - levels, least), drains,
                       _timer_sweep(circuit, "precharge", "id", c, c.vdd, drains))
    span = (levels >= level) & (levels <= 0.98 * c.vdd)
    points = np.concatenate(([level], levels[span], [0.98 * c.vdd]))
    rates = np.interp(points, levels, node / pulled)
    return float(np.sum(0.5 * (rates[1:] + rates[:-1]) * np.diff(points)))


@cached(vex=False)
def holdoff_step(circuit, c):
    """Least step, over codes 6 down to 0, of the hold-off over that at the code above, less one."""
    times = [holdoff(circuit, c, code) for code in range(8)]
    return min(times[code] / times[code + 1] - 1 for code in range(7))
