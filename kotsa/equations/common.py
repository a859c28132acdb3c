import copy
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kotsa.design import DesignError


ROOT = Path(__file__).resolve().parents[2]


DETECTOR = ROOT / "benches" / "spad.sp"


BOLTZMANN = 1.380649e-23


KELVIN = 273.15


# The anode must pass this far below vq, as a fraction of Vex, for the recharge to count.
RECHARGE_END = 0.1


# An armed anode reaches its final level within 2 %: ln(1 / 0.02) time constants.
SETTLED = math.log(50)


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class EquationError(RuntimeError):
    pass


def _spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise EquationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS[match.group(2)]


def detector(path=DETECTOR):
    """The detector model's parameters (cd, rd, vbd, ilatch, trise) in SI units, from its subcircuit line."""
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"{path}: no detector model")
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt spad "):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            try:
                return {name: _spice_number(values[name]) for name in ("cd", "rd", "vbd", "ilatch", "trise")}
            except KeyError as error:
                raise EquationError(f"{path}: the spad subcircuit has no parameter {error}") from error
    raise EquationError(f"{path}: no .subckt spad line")


@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    temperature: float
    vdd: float
    vq: float
    vex: float

    @classmethod
    def of(cls, corner, vex=None):
        return cls(corner.name, corner.process, corner.temperature, corner.vdd, corner.vq,
                   corner.vex if vex is None else vex)


def cached(vex=True, reads=None):
    """Keep a figure per circuit, condition and arguments; a figure that does not depend on Vex is
    kept once for both excess biases. reads names the cells and (cell, device) pairs the figure reads,
    or gives them from the circuit and the figure's arguments. A circuit with threshold offsets on
    none of them takes the figure of the circuit it was derived from, so reads must name every device
    whose lookups the figure makes, through the figures it calls as well."""
    def decorate(function):
        @functools.wraps(function)
        def wrapper(circuit, c, *arguments, **keywords):
            if reads is not None and circuit.offsets:
                named = reads(circuit, *arguments) if callable(reads) else reads
                if not circuit.moves(named):
                    return wrapper(circuit.parent, c, *arguments, **keywords)
            condition = c if vex else (c.corner, c.process, c.temperature, c.vdd, c.vq)
            key = (function.__name__, condition, arguments, tuple(sorted(keywords.items())) if keywords else ())
            if key not in circuit.cache:
                circuit.cache[key] = function(circuit, c, *arguments, **keywords)
            return circuit.cache[key]
        return wrapper
    return decorate


# figures kept across circuits, see shared()
SHARED = {}
SHARED_LIMIT = 4000


def shared(*cells):
    """Like cached(vex=False), and kept across circuits whose named cells, wiring, inputs, detector and
    tables are the same. The search asks the timer's figures again at every trial while other cells'
    sizes change, and they are most of a trial's time. A figure kept this way must read no cell but
    those named, and its callers must not change what it returns."""
    def decorate(function):
        @functools.wraps(function)
        def wrapper(circuit, c, *arguments):
            key = (function.__name__, (c.corner, c.process, c.temperature, c.vdd, c.vq), arguments,
                   id(circuit.tables), circuit.wires, tuple(sorted(circuit.inputs.items())),
                   tuple(sorted(circuit.detector.items())),
                   tuple(circuit.block.cells[cell].devices for cell in cells),
                   tuple(sorted(item for item in circuit.offsets.items() if item[0][0] in cells)))
            if key not in SHARED:
                if len(SHARED) >= SHARED_LIMIT:
                    SHARED.clear()
                SHARED[key] = function(circuit, c, *arguments)
            return SHARED[key]
        return wrapper
    return decorate


def bisect(function, low, high, where, steps=16):
    """The root of function between low and high, where it changes sign."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise EquationError(f"{where}: no root between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def charge_time(times, current, charge, where):
    """First instant of times at which current, integrated over times, has delivered charge."""
    step = times[1] - times[0]
    reached = np.nonzero(np.cumsum(current) * step >= charge)[0]
    if not len(reached):
        raise EquationError(f"{where}: the load does not move within {times[-1] * 1e9:.1f} ns")
    return float(times[reached[0]])


SUPPLIES = ("vdd", "vss", "vq")
ESTIMATE_KEYS = ("inside_ff", "inside_per_gate_ff", "between_ff", "between_per_gate_ff")
# block nets that only the anode stage's extraction has measured, under the design point's wiring keys
DRAWN_NETS = {"anode": "anode_ff", "sense": "sense_ff"}
DRAWN_CELLS = ("anode_stage",)


@dataclass(frozen=True)
class Wiring:
    """Wire on each block net, in fF, and whether drains carry their junctions. A net inside one cell
    is named INSTANCE.NET, and any other net joins cells."""
    inside_ff: float = 0.0
    inside_per_gate_ff: float = 0.0
    between_ff: float = 0.0
    between_per_gate_ff: float = 0.0
    drawn: tuple = ()
    junctions: bool = False

    @classmethod
    def schematic(cls):
        """The schematic netlists: no wire and no junctions."""
        return cls()

    @classmethod
    def fixed(cls, inside_ff, between_ff):
        """The same wire on every net of each kind, on the schematic's devices."""
        return cls(inside_ff=inside_ff, between_ff=between_ff)

    @classmethod
    def estimate(cls, block):
        """The layout to come: the design point's estimate per fan-out on every net, the anode stage's
        extracted wire on its own nets, and every drain with its junction."""
        values = block.wire_estimate
        return cls(*(float(values[key]) for key in ESTIMATE_KEYS),
                   drawn=tuple((net, float(block.wiring[key])) for net, key in DRAWN_NETS.items()), junctions=True)

    def capacitance(self, net, gates):
        """Wire on net in F, with gates the number of device gates on it."""
        if net in SUPPLIES:
            return 0.0
        if "." in net:
            return (self.inside_ff + self.inside_per_gate_ff * gates) * 1e-15
        return (dict(self.drawn).get(net, 0.0) + self.between_ff + self.between_per_gate_ff * gates) * 1e-15


class Circuit:
    """The block's design point seen through the device tables at one condition, with wiring on its
    nets; the default wiring is the layout's estimate."""

    def __init__(self, tables, block, detector_values=None, wiring=None):
        self.tables = tables
        self.block = block
        self.detector = detector_values or detector()
        self.inputs = block.inputs
        self.wiring = block.wiring
        self.cache = {}
        self.devices = {(cell.cell, device.name): device for cell in block.cells.values() for device in cell.devices}
        for name in ("ibias_ua", "out_load_ff", "periphery_fingers", "periphery_length_um"):
            if name not in self.inputs:
                raise DesignError(f"the design point's inputs lack {name}")
        for name in ("anode_ff", "sense_ff"):
            if name not in self.wiring:
                raise DesignError(f"the design point's wiring lacks {name}")
        self.wires = wiring if wiring is not None else Wiring.estimate(block)
        self.nets = self._terminals()
        self.offsets = {}
        self.parent = None

    def offset(self, offsets):
        """The same circuit with threshold offsets in V, {(cell, device): offset}, added to this one's. A
        threshold that rises by the offset is a gate-source voltage that falls by it, so every lookup of
        that device through the circuit takes its gate voltage less the offset. The new circuit keeps
        its own figures, and this one's stay those of its own devices."""
        for cell, name in offsets:
            self.device(cell, name)
        derived = copy.copy(self)
        derived.offsets = dict(self.offsets)
        for key, value in offsets.items():
            derived.offsets[key] = derived.offsets.get(key, 0.0) + float(value)
        derived.cache = {}
        derived.parent = self
        return derived

    def moves(self, named):
        """Whether any of named, cells and (cell, device) pairs, carries a threshold offset."""
        return any(key in named or key[0] in named for key in self.offsets)

    def gate(self, cell, name, vgs):
        """The gate voltage, or magnitude for a PMOS, at which the tables give a device's figures: vgs
        less the device's threshold offset, held on the tables' gate axis."""
        offset = self.offsets.get((cell, name))
        if not offset:
            return vgs
        axis = self.tables.family(self.device(cell, name).model).vgs
        if np.ndim(vgs):
            return np.clip(np.asarray(vgs, float) - offset, axis[0], axis[-1])
        return min(max(float(vgs) - offset, axis[0]), axis[-1])

    def _terminals(self):
        """Every device terminal of the block under its block-level name: a cell port takes the net its
        instance connects, and a cell's own net becomes INSTANCE.NET."""
        terminals = {}
        for instance, entry in self.block.instances.items():
            cell = self.block.cells[entry["cell"]]
            for device in cell.devices:
                for terminal in ("drain", "gate", "source"):
                    net = getattr(device, terminal)
                    name = entry["nets"][net] if net in entry["nets"] else f"{instance}.{net}"
                    if name not in SUPPLIES:
                        terminals.setdefault(name, []).append((cell.cell, device, terminal))
        return terminals

    def wire(self, net):
        """Wiring capacitance of a block-level net in F."""
        if net not in self.nets:
            raise EquationError(f"no net {net!r} in the block")
        gates = sum(1 for _, _, terminal in self.nets[net] if terminal == "gate")
        return self.wires.capacitance(net, gates)

    def device(self, cell, name):
        if (cell, name) not in self.devices:
            if cell not in self.block.cells:
                raise DesignError(f"no cell {cell!r} in the design point")
            return self.block.cells[cell].device(name)
        return self.devices[(cell, name)]

    def least_vds(self, cell, name):
        return self.tables.family(self.device(cell, name).model).vds[0]

    def current(self, cell, name, c, vgs, vds, vsb=0.0):
        device = self.device(cell, name)
        return self.tables.drive_current(device.model, c.process, device.length_um, self.gate(cell, name, vgs), vds,
                                         c.temperature, device.fingers, vsb)

    def capacitance(self, cell, name, quantity, c, vgs, vds, vsb=0.0):
        device = self.device(cell, name)
        per_um = self.tables.value(device.model, quantity, c.process, device.length_um, self.gate(cell, name, vgs), vds,
                                   c.temperature, vsb)
        return per_um * device.fingers * device.width_um

    # gm and gds are stored per um like the capacitances
    conductance = capacitance

    def off_current(self, cell, name, c, vds, vsb=0.0):
        return self.current(cell, name, c, 0.0, vds, vsb)

    def currents(self, cell, name, c, vgs, vds, vsb=0.0):
        """Drain currents at many biases at once; vgs, vds and vsb may be arrays."""
        device = self.device(cell, name)
        return self.tables.values(device.model, "id", c.process, device.length_um, self.gate(cell, name, vgs), vds,
                                  c.temperature, vsb) * device.width_um * device.fingers


def _diode_voltage(circuit, cell, name, c, current):
    """Gate voltage of a diode-connected device that carries current."""
    device = circuit.device(cell, name)
    axis = circuit.tables.family(device.model).vgs
    low = max(axis[0], circuit.tables.family(device.model).vds[0])
    return bisect(lambda v: circuit.current(cell, name, c, v, v) - current, low, axis[-1],
                  f"{cell}.{name} as a diode at {current:.3g} A, {c.corner}")


def inverter_threshold(circuit, cell, n_name, p_name, c):
    """Input voltage at which the NMOS and PMOS of an inverter carry equal current, output at vdd / 2."""
    half = c.vdd / 2

    def balance(v):
        return circuit.current(cell, n_name, c, v, half) - circuit.current(cell, p_name, c, c.vdd - v, half)

    return bisect(balance, 0.05, c.vdd - 0.05, f"{cell} threshold at {c.corner}")


def _schematic(circuit, cell, name, c, vgs, vds, vsb=0.0):
    """A device's drain capacitance as the circuit's wiring has it: without the junction on the
    schematic, which gives no junction areas, and with it in the layout's estimate. A drawn cell's
    junctions are in its extracted wiring already."""
    total = circuit.capacitance(cell, name, "cdd", c, vgs, vds, vsb)
    if circuit.wires.junctions and cell not in DRAWN_CELLS:
        return total
    return total - circuit.capacitance(cell, name, "cjd", c, vgs, vds, vsb)
