import hashlib
import weakref
from collections import OrderedDict
from dataclasses import dataclass

import numpy as np

from kotsa.equations.common import DRAWN_CELLS, EquationError, cached, _schematic
from kotsa.equations.bias import nbias, vcas


@cached(vex=False)
def _per_width(circuit, c, model, length, quantity):
    half = c.vdd / 2
    return circuit.tables.value(model, quantity, c.process, length, half, half, c.temperature)


@cached(vex=False)
def net_capacitance(circuit, c, net):
    """Every gate on a block-level net, every drain or source on it at half the supply, with their
    junctions where the circuit's wiring counts them, and the net's wire."""
    if net not in circuit.nets:
        raise EquationError(f"no net {net!r} in the block")
    total = 0.0
    for cell, device, terminal in circuit.nets[net]:
        if terminal == "gate":
            per_um = _per_width(circuit, c, device.model, device.length_um, "cgg")
        else:
            per_um = _per_width(circuit, c, device.model, device.length_um, "cdd")
            if not circuit.wires.junctions or cell in DRAWN_CELLS:
                per_um -= _per_width(circuit, c, device.model, device.length_um, "cjd")
        total += per_um * device.width_um * device.fingers
    return total + circuit.wire(net)


SERIES = {"inv": (1, 1), "nand2": (2, 1), "nand3": (3, 1), "nor2": (1, 2)}


def driver(circuit, net, rising):
    """(cell, device) of the gate that moves net: its widest PMOS (rising) or NMOS (falling) with a
    drain on the net."""
    model = "pfet_01v8_lvt" if rising else "nfet_01v8_lvt"
    found = [(cell, device) for cell, device, terminal in circuit.nets.get(net, [])
             if terminal == "drain" and device.model == model]
    if not found:
        raise EquationError(f"no {model} drives the net {net!r}")
    return max(found, key=lambda entry: entry[1].fingers)


@cached(vex=False)
def edge(circuit, c, net, kind, rising):
    """A gate of kind moving net half the supply after a step on its input: its NMOS stack pulls down
    and its PMOS stack lifts, each device carrying its current averaged over an output moving from the
    rail to vdd / 2. The timeline follows each gate's answer to its input's wave with respond()."""
    n_series, p_series = SERIES[kind]
    cell, device = driver(circuit, net, rising)
    half = c.vdd / 2
    current = 0.5 * (circuit.current(cell, device.name, c, c.vdd, c.vdd) + circuit.current(cell, device.name, c, c.vdd, half))
    return net_capacitance(circuit, c, net) * half * (p_series if rising else n_series) / current


# Time step of the gate responses, and the longest a gate may take to settle after its input.
WAVE_STEP = 8e-12


WAVE_WINDOW = 20e-9


# Levels of a gate's input and output at which its currents are tabulated. The output runs past
# both rails, where the gate-drain coupling of a fast input throws it.
GATE_INPUTS = 49


GATE_OUTPUTS = 65


OVERSHOOT = 0.4


# drain voltages of the current surfaces, from 0 to the tables' top
DRAIN_LEVELS = np.linspace(0.0, 1.8, 73)


# A response has settled within this share of the supply of its final rail.
SETTLED_SHARE = 0.02


# The models' xpart = 0 gives the drain 40 % of the channel charge in saturation, so a device turning
# on there draws that share through its drain, while the tables' cgd, the gate charge's dependence on
# the drain, is only the overlap.
DRAIN_SHARE = 0.4


@dataclass(frozen=True)
class Wave:
    """A net's level sampled every WAVE_STEP from start, in s; it holds its first level before and its
    last level after."""
    start: float
    levels: np.ndarray

    @property
    def times(self):
        return self.start + WAVE_STEP * np.arange(len(self.levels))

    def shifted(self, delay):
        return Wave(self.start + delay, self.levels)

    def crossing(self, level, rising):
        """First instant the wave passes level in the given direction."""
        above = self.levels >= level
        passed = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
        if not len(passed):
            raise EquationError(f"the wave does not {'rise' if rising else 'fall'} through {level:.3f} V")
        index = int(passed[0])
        low, high = float(self.levels[index]), float(self.levels[index + 1])
        return float(self.start + WAVE_STEP * (index + (level - low) / (high - low)))


def step_wave(instant, low, high):
    """A step from low to high, through their middle at instant."""
    return Wave(instant - WAVE_STEP / 2, np.array([low, high]))


# The surfaces depend only on the tables and the condition, so every circuit a search builds from the
# same tables shares them.
_SURFACES = weakref.WeakKeyDictionary()


# Responses kept per table set, the least recently used dropped first, since a search's trials mostly
# repeat the same gates on the same waves.
KEPT_RESPONSES = 4000


# Gates kept per table set likewise; each holds its tables as lists too, about 0.2 MB.
KEPT_GATES = 600


def _shared(circuit, key, compute):
    """compute() kept under key for every circuit on the same tables."""
    kept = _SURFACES.setdefault(circuit.tables, {})
    if key not in kept:
        kept[key] = compute()
    return kept[key]


def _surface(circuit, c, model, length, quantity):
    """(gate voltages, values per um over gate voltage and DRAIN_LEVELS) of a thin-oxide family; a
    current below the tables' least drain voltage falls in proportion to the drain voltage."""
    kept = _SURFACES.setdefault(circuit.tables, {})
    key = (model, length, quantity, c.process, c.temperature)
    if key not in kept:
        family = circuit.tables.family(model)
        gates = np.asarray(family.vgs, float)
        drains = np.clip(DRAIN_LEVELS, family.vds[0], family.vds[-1])
        values = circuit.tables.values(model, quantity, c.process, length, gates[:, None], drains[None, :],
                                       c.temperature)
        if quantity == "id":
            values = values * np.minimum(DRAIN_LEVELS / family.vds[0], 1.0)[None, :]
        kept[key] = (gates, values)
    return kept[key]


def _lookup(surface, vgs, vds):
    gates, values = surface
    vgs = np.clip(vgs, gates[0], gates[-1])
    vds = np.clip(vds, DRAIN_LEVELS[0], DRAIN_LEVELS[-1])
    gate_spacing, drain_spacing = gates[1] - gates[0], DRAIN_LEVELS[1] - DRAIN_LEVELS[0]
    row = np.clip(((vgs - gates[0]) / gate_spacing).astype(int), 0, len(gates) - 2)
    column = np.clip((vds / drain_spacing).astype(int), 0, len(DRAIN_LEVELS) - 2)
    across = (vgs - gates[row]) / gate_spacing
    down = (vds - DRAIN_LEVELS[column]) / drain_spacing
    return (values[row, column] * (1 - across) * (1 - down) + values[row + 1, column] * across * (1 - down)
            + values[row, column + 1] * (1 - across) * down + values[row + 1, column + 1] * across * down)


def _channel(circuit, c, device, vgs, vds):
    """Drain current of a device at any drain voltage: a negative one swaps drain and source."""
    surface = _surface(circuit, c, device.model, device.length_um, "id")
    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    size = abs(vds)
    current = np.where(vds >= 0, _lookup(surface, vgs, size), -_lookup(surface, vgs + size, size))
    return current * device.width_um * device.fingers


def _coupling(circuit, c, device, vgs, vds):
    """Charge per volt of its gate that a device moves through its drain: the tables' cgd in triode,
    and in saturation the overlap with the drain's share of the channel charge."""
    def value(quantity, gate, drain):
        surface = _surface(circuit, c, device.model, device.length_um, quantity)
        return _lookup(surface, gate, np.maximum(drain, circuit.tables.family(device.model).vds[0])) \
            * device.width_um * device.fingers

    vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
    overlap = value("cgd", np.zeros_like(vgs), np.full_like(vds, c.vdd))
    channel = value("cgg", vgs, vds) - value("cgg", np.zeros_like(vgs), vds)
    return np.maximum(value("cgd", vgs, vds), overlap + DRAIN_SHARE * np.maximum(channel, 0.0))


def _devices(circuit):
    """(cell, device, drain, gate, source) under block-level net names for every thin-oxide device."""
    key = ("thin_devices",)
    if key not in circuit.cache:
        found = []
        for instance, entry in circuit.block.instances.items():
            cell = circuit.block.cells[entry["cell"]]
            for device in cell.devices:
                if device.model in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
                    names = [entry["nets"].get(net, f"{instance}.{net}")
                             for net in (device.drain, device.gate, device.source)]
                    found.append((cell.cell, device, *names))
        circuit.cache[key] = found
    return circuit.cache[key]


def _network(circuit, net, input_net):
    """(PMOS lifting net from vdd with input_net on their gate, NMOS chain from net to vss as
    (cell, device, gate net) from the top) of the gate that drives net."""
    found = _devices(circuit)
    lifting = [(cell, device) for cell, device, drain, gate, source in found
               if drain == net and device.model.startswith("pfet") and source == "vdd" and gate == input_net]
    chain, node = [], net
    while node != "vss":
        below = [(cell, device, gate, source) for cell, device, drain, gate, source in found
                 if drain == node and device.model.startswith("nfet")]
        if len(below) != 1:
            raise EquationError(f"the pull-down of {net} is not one series chain at {node}")
        cell, device, gate, node = below[0]
        chain.append((cell, device, gate))
    if not lifting and all(gate != input_net for _, _, gate in chain):
        raise EquationError(f"{input_net} drives no device of the gate on {net}")
    return lifting, chain


def _drain_voltage(circuit, c, device, vgs, current):
    """Drain voltage at which a device at vgs carries current, inf where it cannot."""
    gates, values = _surface(circuit, c, device.model, device.length_um, "id")
    vgs = np.clip(vgs, gates[0], gates[-1])
    spacing = gates[1] - gates[0]
    row = np.clip(((vgs - gates[0]) / spacing).astype(int), 0, len(gates) - 2)
    across = ((vgs - gates[row]) / spacing)[..., None]
    curves = np.maximum.accumulate((values[row] * (1 - across) + values[row + 1] * across)
                                   * device.width_um * device.fingers, axis=-1)
    index = (curves < current[..., None]).sum(axis=-1)
    reached = index < len(DRAIN_LEVELS)
    index = np.clip(index, 1, len(DRAIN_LEVELS) - 1)
    low = np.take_along_axis(curves, (index - 1)[..., None], -1)[..., 0]
    high = np.take_along_axis(curves, index[..., None], -1)[..., 0]
    fraction = np.clip((current - low) / np.maximum(high - low, 1e-30), 0.0, 1.0)
    return np.where(reached, DRAIN_LEVELS[index - 1] + fraction * (DRAIN_LEVELS[1] - DRAIN_LEVELS[0]), np.inf)


# currents, as shares of the switching device's own, at which a series chain is solved
CHAIN_SHARES = np.logspace(-7, 0, 56)


def _chain_current(circuit, c, chain, input_net, inputs, outputs):
    """Current of a series NMOS chain at every input and output level: for a ladder of currents, the
    drain voltage each device needs, from the bottom up, adds up to the output level that carries it.
    The other inputs sit at vdd, and the tables hold no body effect."""
    switching = next(device for _, device, gate in chain if gate == input_net)
    ladder = np.maximum(_channel(circuit, c, switching, inputs, np.full_like(inputs, c.vdd)), 1e-15)[:, None] \
        * CHAIN_SHARES[None, :]
    source = np.zeros_like(ladder)
    for _, device, gate in reversed(chain):
        level = inputs[:, None] if gate == input_net else c.vdd
        source = source + _drain_voltage(circuit, c, device, level - source, ladder)
    result = np.empty((len(inputs), len(outputs)))
    for row in range(len(inputs)):
        carried = np.isfinite(source[row])
        result[row] = np.interp(outputs, np.concatenate(([0.0], source[row][carried])),
                                np.concatenate(([0.0], ladder[row][carried])))
    # below vss the top device conducts backwards
    top = chain[0]
    below = outputs < 0
    gate = inputs[:, None] if top[2] == input_net else np.full((len(inputs), 1), c.vdd)
    result[:, below] = _channel(circuit, c, top[1], gate + 0 * outputs[below], outputs[below] + 0 * gate)
    return result


def _drain_curve(circuit, cell, device, c, vgs, vds_levels):
    """A drain's capacitance at several drain voltages, each through _schematic()."""
    least = circuit.tables.family(device.model).vds[0]
    key = ("drain", cell, _signature(device), circuit.wires.junctions, c.process, c.temperature, vgs, tuple(vds_levels))
    return _shared(circuit, key, lambda: np.array([_schematic(circuit, cell, device.name, c, vgs, max(level, least))
                                                  for level in vds_levels]))


# output levels, as shares of the supply, at which the drains' capacitance is taken
DRAIN_SHARES = np.linspace(0.0, 1.0, 5)


def _signature(device):
    return device.model, device.length_um, device.width_um, device.fingers


def _drive(circuit, c, lifting, chain, input_net):
    """(input levels, output levels, current into the output, the switching devices' coupling of the
    input into the output) of a gate's PMOS lifting and NMOS chain, kept per table set like the
    surfaces, since the control's gates are the same in every trial of a search."""
    kept = _SURFACES.setdefault(circuit.tables, {})
    key = ("drive", tuple(_signature(device) for _, device in lifting),
           tuple((_signature(device), gate == input_net) for _, device, gate in chain),
           c.process, c.temperature, c.vdd)
    if key in kept:
        return kept[key]
    inputs = np.linspace(0.0, c.vdd, GATE_INPUTS)
    outputs = np.linspace(-OVERSHOOT, c.vdd + OVERSHOOT, GATE_OUTPUTS)
    columns, rows = np.meshgrid(outputs, inputs)
    current = np.zeros_like(rows)
    coupling = np.zeros_like(rows)
    for _, device in lifting:
        current = current + _channel(circuit, c, device, c.vdd - rows, c.vdd - columns)
        coupling = coupling + _coupling(circuit, c, device, c.vdd - rows, c.vdd - columns)
    if any(gate == input_net for _, _, gate in chain):
        current = current - _chain_current(circuit, c, chain, input_net, inputs, outputs)
        if chain[0][2] == input_net:
            coupling = coupling + _coupling(circuit, c, chain[0][1], rows, columns)
    kept[key] = inputs, outputs, current, coupling
    return kept[key]


def _gate_key(circuit, c, net, input_net, rising):
    """Everything _gate() reads: the devices on net and on the nodes its fan-out moves, their nets,
    the wiring and the condition, so that circuits of different design points share equal gates."""
    key = ("gate_key", net, input_net, rising, c.corner, c.process, c.temperature, c.vdd, c.vq)
    if key not in circuit.cache:
        circuit.cache[key] = _read_gate_key(circuit, c, net, input_net, rising)
    return circuit.cache[key]


def _read_gate_key(circuit, c, net, input_net, rising):
    def terminals(name):
        return tuple((cell, device.name, _signature(device), terminal) for cell, device, terminal in circuit.nets[name])

    fanout = tuple((drain, terminals(drain), _chain_below(circuit, drain)) for _, _, drain, gate, _ in _devices(circuit)
                   if gate == net and drain in circuit.nets)
    lifting, chain = _network(circuit, net, input_net)
    inner = tuple(terminals(_source_net(circuit, cell, device)) for cell, device, _ in chain[:-1])
    gates = tuple((cell, device.name, gate) for cell, device, gate in chain)
    cascoded = any(terminal == "source" and signature[0] == "nfet_03v3_nvt"
                   for _, nets, _ in fanout for _, _, signature, terminal in nets)
    return (net, input_net, rising, c.process, c.temperature, c.vdd, c.vq, circuit.wires, terminals(net), fanout,
            inner, gates, vcas(circuit, c) if cascoded else None)


def _chain_below(circuit, node):
    """The NMOS in series from node down to vss, as far as they form one chain."""
    found = []
    while node != "vss":
        below = [(cell, device, gate, source) for cell, device, drain, gate, source in _devices(circuit)
                 if drain == node and device.model.startswith("nfet")]
        if len(below) != 1:
            break
        cell, device, gate, node = below[0]
        found.append((cell, device.name, _signature(device), gate))
    return tuple(found)


def _gate(circuit, c, net, input_net, rising):
    """_measured_gate() of a gate, and its current, coupling and capacitance as lists, kept per
    circuit and shared between circuits whose gate reads the same devices."""
    key = ("gate", net, input_net, rising, c.corner, c.process, c.temperature, c.vdd, c.vq)
    if key not in circuit.cache:
        kept = _SURFACES.setdefault(circuit.tables, {}).setdefault("gates", OrderedDict())
        shared = _gate_key(circuit, c, net, input_net, rising)
        if shared in kept:
            kept.move_to_end(shared)
        else:
            measured = _measured_gate(circuit, c, net, input_net, rising)
            # the step loop reads the tables as lists, which index far quicker than arrays
            kept[shared] = measured + tuple(table.tolist() for table in measured[2:])
            while len(kept) > KEPT_GATES:
                kept.popitem(last=False)
        circuit.cache[key] = kept[shared]
    return circuit.cache[key]


def _measured_gate(circuit, c, net, input_net, rising):
    """A gate moving net while input_net moves the other way, the other inputs at vdd: (input levels,
    output levels, current into net, the switching devices' coupling of the input into net, and net's
    capacitance) over the input and output levels.

    Each fan-out gate's capacitance is taken at its own input level, net, with its drain where the
    previous state left it, the NMOS off over vdd and the PMOS on with no drain voltage for a rising
    net. A drain on net is taken at its gate's level after the edge. Nodes inside the chain above the
    switching device hang on net through the devices that conduct."""
    lifting, chain = _network(circuit, net, input_net)
    inputs, outputs, current, coupling = _drive(circuit, c, lifting, chain, input_net)
    swing = np.clip(outputs, 0.0, c.vdd)
    capacitance = np.full_like(outputs, circuit.wire(net))
    after = 0.0 if rising else c.vdd
    for cell, device, terminal in circuit.nets[net]:
        family = circuit.tables.family(device.model)
        pmos = device.model.startswith("pfet")
        if terminal == "gate":
            rest = (family.vds[0] if rising else c.vdd) if pmos else (c.vdd if rising else family.vds[0])
            surface = _surface(circuit, c, device.model, device.length_um, "cgg")
            capacitance = capacitance + _lookup(surface, c.vdd - swing if pmos else swing, np.full_like(swing, rest)) \
                * device.width_um * device.fingers
        elif terminal == "drain":
            gate_net = _gate_net(circuit, cell, device, net)
            level = after if gate_net == input_net else c.vdd
            drains = c.vdd - DRAIN_SHARES * c.vdd if pmos else DRAIN_SHARES * c.vdd
            curve = _drain_curve(circuit, cell, device, c, c.vdd - level if pmos else level, drains)
            capacitance = capacitance + np.interp(swing, DRAIN_SHARES * c.vdd, curve)
    capacitance = capacitance + _inner_nodes(circuit, c, chain, input_net) + _fanout_coupling(circuit, c, net, outputs)
    return inputs, outputs, current, coupling, capacitance


# net levels on which a fan-out's static transfer is followed
FANOUT_LEVELS = 121


def _static_output(circuit, c, output, input_net, levels):
    """The level a fan-out gate's output settles at for each level of input_net, where the gate's
    current into it is zero; the gate's other inputs sit at vdd."""
    lifting, chain = _network(circuit, output, input_net)
    inputs, outputs, current, _ = _drive(circuit, c, lifting, chain, input_net)
    inside = (outputs >= 0.0) & (outputs <= c.vdd)
    outputs, current = outputs[inside], current[:, inside]
    # the current falls with the output level, so the first level where it turns negative settles
    index = np.clip(np.argmax(current < 0, axis=1), 1, len(outputs) - 1)
    rows = np.arange(len(inputs))
    above, below = current[rows, index - 1], current[rows, index]
    fraction = np.where(above > below, above / np.where(above > below, above - below, 1.0), 0.0)
    settled = outputs[index - 1] + np.clip(fraction, 0.0, 1.0) * (outputs[1] - outputs[0])
    settled = np.where(current[:, 0] <= 0, outputs[0], np.where(current[:, -1] >= 0, outputs[-1], settled))
    return np.interp(levels, inputs, settled)


def _under_cascode(circuit, c, node, levels):
    """Static level of a node between a pull-down and the native cascode above it, for each gate level
    of the pull-down: the cascode, its gate at vcas and its drain still at vq, passes what the
    pull-down takes."""
    cascode = next((cell, device) for cell, device, terminal in circuit.nets[node]
                   if terminal == "source" and device.model == "nfet_03v3_nvt")
    pull = next((cell, device) for cell, device, terminal in circuit.nets[node] if terminal == "drain"
                and device.model == "nfet_01v8_lvt")
    bias = vcas(circuit, c)
    least = circuit.tables.family(cascode[1].model).vds[0]
    middles = np.linspace(least, min(c.vq - least, 1.8), 40)
    passed = circuit.currents(cascode[0], cascode[1].name, c, bias - middles, c.vq - middles, middles)
    taken = _channel(circuit, c, pull[1], levels[:, None], middles[None, :])
    balance = taken - passed[None, :]
    index = np.clip(np.argmax(balance >= 0, axis=1), 1, len(middles) - 1)
    rows = np.arange(len(levels))
    low, high = balance[rows, index - 1], balance[rows, index]
    fraction = np.clip(np.where(high > low, -low / np.where(high > low, high - low, 1.0), 0.0), 0.0, 1.0)
    settled = middles[index - 1] + fraction * (middles[1] - middles[0])
    return np.where(balance[:, -1] < 0, middles[-1], np.where(balance[:, 0] >= 0, middles[0], settled))


def _fanout_coupling(circuit, c, net, outputs):
    """Capacitance that the fan-out gates' drains add to net as they move against it: each device with
    its gate on net and its drain on a node that follows net's level, taken as the node's static
    level, moves its gate-drain charge cgd times the node's move. A logic gate's output follows its
    static transfer, and a shifter pull-down's drain falls from under its cascode."""
    levels = np.linspace(0.0, c.vdd, FANOUT_LEVELS)
    charge = np.zeros_like(levels)
    for cell, device, drain, gate, source in _devices(circuit):
        if gate != net or drain in ("vdd", "vss"):
            continue
        nodes = {terminal for _, _, terminal in circuit.nets.get(drain, [])}
        if any(other.model == "nfet_03v3_nvt" and terminal == "source"
               for _, other, terminal in circuit.nets.get(drain, [])):
            under = tuple((other.name, _signature(other), terminal) for _, other, terminal in circuit.nets[drain])
            key = ("cascoded", _signature(device), under, vcas(circuit, c), c.process, c.temperature, c.vdd, c.vq)
            node = _shared(circuit, key, lambda: _under_cascode(circuit, c, drain, levels))
        elif "gate" in nodes and _drives(circuit, drain, net):
            lifting, chain = _network(circuit, drain, net)
            key = ("static", tuple(_signature(other) for _, other in lifting),
                   tuple((_signature(other), gate == net) for _, other, gate in chain), c.process, c.temperature, c.vdd)
            node = _shared(circuit, key, lambda: _static_output(circuit, c, drain, net, levels))
        else:
            continue
        pmos = device.model.startswith("pfet")
        surface = _surface(circuit, c, device.model, device.length_um, "cgd")
        couple = _lookup(surface, c.vdd - levels if pmos else levels, c.vdd - node if pmos else node) \
            * device.width_um * device.fingers
        moves = np.abs(np.diff(node))
        charge = charge + np.concatenate(([0.0], np.cumsum(0.5 * (couple[1:] + couple[:-1]) * moves)))
    # charge per volt over each output level's share of the swing
    pitch = outputs[1] - outputs[0]
    upper = np.interp(outputs + pitch / 2, levels, charge)
    lower = np.interp(outputs - pitch / 2, levels, charge)
    return (upper - lower) / pitch


def _drives(circuit, output, input_net):
    """Whether input_net moves output through a logic gate: a PMOS from vdd or the top of its NMOS
    chain has input_net on its gate."""
    try:
        lifting, chain = _network(circuit, output, input_net)
    except EquationError:
        return False
    return bool(lifting) or chain[0][2] == input_net


def _gate_net(circuit, cell, device, net):
    for found_cell, found, drain, gate, source in _devices(circuit):
        if found is device and found_cell == cell and drain == net:
            return gate
    raise EquationError(f"{cell}.{device.name} has no drain on {net}")


def _inner_nodes(circuit, c, chain, input_net):
    """Capacitance of the chain's nodes between net and the switching device: the lower device's
    drain and the upper one's source, a conducting device being symmetric."""
    total = 0.0
    for (upper_cell, upper, gate), (lower_cell, lower, _) in zip(chain, chain[1:]):
        if gate == input_net:
            break
        least = circuit.tables.family(upper.model).vds[0]
        half = c.vdd / 2
        total += _schematic(circuit, upper_cell, upper.name, c, c.vdd - half, least) \
            + _schematic(circuit, lower_cell, lower.name, c, half, half) \
            + circuit.wire(_source_net(circuit, upper_cell, upper))
    return total


def _source_net(circuit, cell, device):
    for found_cell, found, drain, gate, source in _devices(circuit):
        if found is device and found_cell == cell:
            return source
    raise EquationError(f"{cell}.{device.name} is not in the block")


def respond(circuit, c, net, input_net, wave):
    """net's wave as its gate answers input_net's wave, which moves it the other way."""
    rising = bool(wave.levels[-1] < wave.levels[0])
    kept = _SURFACES.setdefault(circuit.tables, {}).setdefault("responses", OrderedDict())
    levels = np.ascontiguousarray(wave.levels, dtype=float)
    key = (_gate_key(circuit, c, net, input_net, rising), wave.start, len(levels),
           hashlib.blake2b(levels.tobytes(), digest_size=16).digest())
    if key in kept:
        kept.move_to_end(key)
    else:
        kept[key] = _respond(circuit, c, net, input_net, wave, rising)
        while len(kept) > KEPT_RESPONSES:
            kept.popitem(last=False)
    return kept[key]


def _respond(circuit, c, net, input_net, wave, rising):
    """The gate's current and the input's coupling charge net's capacitance, step by step."""
    inputs, outputs, _, _, _, currents, couplings, capacitances = _gate(circuit, c, net, input_net, rising)
    levels = np.asarray(wave.levels, float)
    moved = np.nonzero(np.abs(levels - levels[0]) > 1e-3 * c.vdd)[0]
    begin = max(int(moved[0]) - 1, 0) if len(moved) else 0
    levels = levels[begin:]
    held = np.clip(levels, inputs[0], inputs[-1])
    spacing = inputs[1] - inputs[0]
    rows = np.clip((held / spacing).astype(int), 0, len(inputs) - 2)
    acrosses = ((held - inputs[rows]) / spacing).tolist()
    rows = rows.tolist()
    moves = np.diff(levels, prepend=levels[0]).tolist()
    low, pitch, last = outputs[0], outputs[1] - outputs[0], len(outputs) - 2
    target = c.vdd if rising else 0.0
    settled = SETTLED_SHARE * c.vdd
    v = 0.0 if rising else c.vdd
    result = []
    count = len(levels)
    for index in range(count + int(WAVE_WINDOW / WAVE_STEP)):
        if index < count:
            row, across, move = rows[index], acrosses[index], moves[index]
        elif -settled < v - target < settled:
            break
        else:
            move = 0.0
        position = (v - low) / pitch
        j = int(position)
        if j < 0:
            j = 0
        elif j > last:
            j = last
        f = position - j
        below, above = currents[row], currents[row + 1]
        drive = below[j] + (above[j] - below[j]) * across
        next_drive = below[j + 1] + (above[j + 1] - below[j + 1]) * across
        flow = drive + (next_drive - drive) * f
        charge = couplings[row][j] + (couplings[row + 1][j] - couplings[row][j]) * across
        load = capacitances[j] + (capacitances[j + 1] - capacitances[j]) * f
        # the current's slope against the level enters implicitly, since a small node settles within a step
        slope = (next_drive - drive) / pitch
        v += (flow * WAVE_STEP + charge * move) / (load - slope * WAVE_STEP if slope < 0 else load)
        result.append(v)
    else:
        raise EquationError(f"{net} does not settle within {WAVE_WINDOW * 1e9:.0f} ns of {input_net} at {c.corner}")
    # the wave starts where net leaves its rail and ends on the rail it settles to
    result = np.array(result + [target])
    left = np.nonzero(np.abs(result - (c.vdd - target)) > 1e-3 * c.vdd)[0]
    first = max(int(left[0]) - 1, 0) if len(left) else 0
    return Wave(wave.start + (begin + first) * WAVE_STEP, result[first:])


def _stages(circuit, name):
    return circuit.block.sizes[name]


# Logic levels while the block idles armed and while it sleeps: its inputs, and the latch nets whose
# stored state the idle sets. vcas and nbias stand as logic levels for the gates they reach.
STATES = {
    "armed": {"inputs": {"en": 1, "detect_b": 1, "vcas": 1, "nbias": 1, "dt0": 1, "dt1": 1, "dt2": 1},
              "latches": {"start": 0, "control.hold_b": 1, "control.recharge": 0, "control.recharge_b": 1,
                          "armed": 1, "control.armed_hold": 0}},
    "sleep": {"inputs": {"en": 0, "detect_b": 1, "vcas": 0, "nbias": 0, "dt0": 1, "dt1": 1, "dt2": 1},
              "latches": {"start": 0, "control.hold_b": 1, "control.recharge": 1, "control.recharge_b": 0,
                          "armed": 0, "control.armed_hold": 1}},
}


LOGIC_CELLS = ("control", "holdoff_timer")


def _logic_devices(circuit):
    """(device, drain, gate, source) under block-level net names for every device of the logic cells."""
    found = []
    for instance, entry in circuit.block.instances.items():
        cell = circuit.block.cells[entry["cell"]]
        if cell.cell not in LOGIC_CELLS:
            continue
        def net(name):
            return entry["nets"].get(name, f"{instance}.{name}")
        found += [(device, net(device.drain), net(device.gate), net(device.source)) for device in cell.devices]
    return found


def logic_levels(circuit, state):
    """Each net of the logic cells at 1, 0 or None in state, by switch-level evaluation: a net is 1 where
    conducting devices join it to vdd and 0 where they join it to vss, repeated until nothing changes."""
    key = ("logic_levels", state)
    if key in circuit.cache:
        return circuit.cache[key]
    devices = _logic_devices(circuit)
    fixed = {"vdd": 1, "vss": 0, **STATES[state]["inputs"]}
    levels = {**STATES[state]["latches"], **fixed}
    for _ in range(4 * len(devices)):
        neighbours = {}
        for device, drain, gate, source in devices:
            on = levels.get(gate) == (1 if device.model.startswith("nfet") else 0)
            if on:
                neighbours.setdefault(drain, set()).add(source)
                neighbours.setdefault(source, set()).add(drain)
        updated = dict(levels)
        for rail, value in (("vdd", 1), ("vss", 0)):
            reached, frontier = {rail}, [rail]
            while frontier:
                for other in neighbours.get(frontier.pop(), ()):
                    if other not in reached and other not in fixed:
                        reached.add(other)
                        frontier.append(other)
            for net in reached - {rail}:
                if net in fixed:
                    continue
                if updated.get(net) == 1 - value and net in reached and levels.get(net) == 1 - value \
                        and net not in STATES[state]["latches"]:
                    raise EquationError(f"the net {net} is driven both ways in the {state} state")
                updated[net] = value
        if updated == levels:
            break
        levels = updated
    else:
        raise EquationError(f"the logic levels of the {state} state do not settle")
    circuit.cache[key] = levels
    return levels


def logic_leakage(circuit, c, state):
    """Off devices of the logic cells with one rail on each side in state: those whose drain and
    source nets sit at different levels. Devices inside a series stack are left out, since the stack
    leaks far less than a single device. A PMOS whose gate is vcas or nbias sees the bias level, not
    vdd, so it carries the current of that gate voltage."""
    levels = logic_levels(circuit, state)
    analog = {"vcas": vcas(circuit, c), "nbias": nbias(circuit, c)} if state == "armed" else {}
    total = 0.0
    for device, drain, gate, source in _logic_devices(circuit):
        on = levels.get(gate) == (1 if device.model.startswith("nfet") else 0)
        ends = {levels.get(drain), levels.get(source)}
        if not on and ends == {0, 1}:
            vgs = c.vdd - analog[gate] if gate in analog and device.model.startswith("pfet") else 0.0
            total += circuit.tables.drive_current(device.model, c.process, device.length_um, vgs, c.vdd,
                                                  c.temperature, device.fingers)
    return total
