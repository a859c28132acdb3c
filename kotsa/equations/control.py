from kotsa.equations.common import DRAWN_CELLS, EquationError, cached
from kotsa.equations.bias import nbias, vcas


def _block_nets(circuit):
    return circuit.nets


@cached(vex=False)
def _per_width(circuit, c, model, length, quantity):
    half = c.vdd / 2
    return circuit.tables.value(model, quantity, c.process, length, half, half, c.temperature)


@cached(vex=False)
def net_capacitance(circuit, c, net):
    """Every gate on a block-level net, every drain or source on it at half the supply, with their
    junctions where the circuit's wiring counts them, and the net's wire."""
    if net not in _block_nets(circuit):
        raise EquationError(f"no net {net!r} in the block")
    total = 0.0
    for cell, device, terminal in _block_nets(circuit)[net]:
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
    found = [(cell, device) for cell, device, terminal in _block_nets(circuit).get(net, [])
             if terminal == "drain" and device.model == model]
    if not found:
        raise EquationError(f"no {model} drives the net {net!r}")
    return max(found, key=lambda entry: entry[1].fingers)


@cached(vex=False)
def edge(circuit, c, net, kind, rising):
    """A gate of kind moving net half the supply: its NMOS stack pulls down and its PMOS stack lifts,
    each device carrying its current averaged over an output moving from the rail to vdd / 2."""
    n_series, p_series = SERIES[kind]
    cell, device = driver(circuit, net, rising)
    half = c.vdd / 2
    current = 0.5 * (circuit.current(cell, device.name, c, c.vdd, c.vdd) + circuit.current(cell, device.name, c, c.vdd, half))
    return net_capacitance(circuit, c, net) * half * (p_series if rising else n_series) / current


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
