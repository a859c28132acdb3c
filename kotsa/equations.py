import functools
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kotsa import hand
from kotsa.design import DesignError
from kotsa.devices import DeviceError
from kotsa.layout import tech, templates

ROOT = Path(__file__).resolve().parent.parent
DETECTOR = ROOT / "benches" / "spad.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# The shifter's pull-down must carry this many times the latch PMOS current at the trip point (R8).
FLIP_RATIO = 2.0
# Excess noise factor of the discriminator's input pair; short channels sit near 1.
NOISE_GAMMA = 1.0
# The anode must pass this far below vq, as a fraction of Vex, for the recharge to count.
RECHARGE_END = 0.1
# An armed anode reaches its final level within 2 %: ln(1 / 0.02) time constants.
SETTLED = math.log(50)
# Thin-oxide devices have no layout template yet. Their footprint is the gate pitches of their
# fingers plus 0.8 um of contact and spacing, by their width plus 1.2 um of implant and tap.
THIN_EXTRA_LENGTH_UM = 0.8
THIN_EXTRA_WIDTH_UM = 1.2
# Wells, spacing and routing between the device rows, as a share of the rows' own area.
AREA_ALLOWANCE = 1.5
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


def cached(vex=True):
    """Keep a figure per circuit, condition and arguments; a figure that does not depend on Vex is
    kept once for both excess biases."""
    def decorate(function):
        @functools.wraps(function)
        def wrapper(circuit, c, *arguments, **keywords):
            condition = c if vex else (c.corner, c.process, c.temperature, c.vdd, c.vq)
            key = (function.__name__, condition, arguments, tuple(sorted(keywords.items())) if keywords else ())
            if key not in circuit.cache:
                circuit.cache[key] = function(circuit, c, *arguments, **keywords)
            return circuit.cache[key]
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


class Circuit:
    """The block's design point seen through the device tables at one condition."""

    def __init__(self, tables, block, detector_values=None):
        self.tables = tables
        self.block = block
        self.detector = detector_values or detector()
        self.inputs = block.inputs
        self.wiring = block.wiring
        self.cache = {}
        self.devices = {(cell.cell, device.name): device for cell in block.cells.values() for device in cell.devices}
        for name in ("ibias_ua", "out_load_ff"):
            if name not in self.inputs:
                raise DesignError(f"the design point's inputs lack {name}")
        for name in ("anode_ff", "sense_ff"):
            if name not in self.wiring:
                raise DesignError(f"the design point's wiring lacks {name}")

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
        return self.tables.drive_current(device.model, c.process, device.length_um, vgs, vds, c.temperature,
                                         device.fingers, vsb)

    def capacitance(self, cell, name, quantity, c, vgs, vds, vsb=0.0):
        device = self.device(cell, name)
        per_um = self.tables.value(device.model, quantity, c.process, device.length_um, vgs, vds, c.temperature, vsb)
        return per_um * device.fingers * device.width_um

    # gm and gds are stored per um like the capacitances
    conductance = capacitance

    def off_current(self, cell, name, c, vds, vsb=0.0):
        return self.current(cell, name, c, 0.0, vds, vsb)

    def currents(self, cell, name, c, vgs, vds, vsb=0.0):
        """Drain currents at many biases at once; vgs, vds and vsb may be arrays."""
        device = self.device(cell, name)
        return self.tables.values(device.model, "id", c.process, device.length_um, vgs, vds, c.temperature, vsb) \
            * device.width_um * device.fingers


def _diode_voltage(circuit, cell, name, c, current):
    """Gate voltage of a diode-connected device that carries current."""
    device = circuit.device(cell, name)
    axis = circuit.tables.family(device.model).vgs
    low = max(axis[0], circuit.tables.family(device.model).vds[0])
    return bisect(lambda v: circuit.current(cell, name, c, v, v) - current, low, axis[-1],
                  f"{cell}.{name} as a diode at {current:.3g} A, {c.corner}")


def reference_current(circuit):
    return circuit.inputs["ibias_ua"] * 1e-6


@cached(vex=False)
def nbias(circuit, c):
    return _diode_voltage(circuit, "bias", "reference", c, reference_current(circuit))


@cached(vex=False)
@cached(vex=False)
def _vcas_point(circuit, c):
    """(vcas, its current, the mirror's source-gate voltage) where the mirror's output PMOS and the
    vcas diode carry the same current.
    The PMOS gives the leg current times the mirror ratio while it saturates, and less where the diode
    needs nearly all of vdd, as the thick diode does at ss and -20 C."""
    leg = reference_current(circuit) * circuit.device("bias", "vcas_leg").fingers \
        / circuit.device("bias", "reference").fingers
    source_gate = _diode_voltage(circuit, "bias", "mirror_diode", c, leg)
    diode = circuit.device("bias", "vcas_diode")
    family = circuit.tables.family(diode.model)
    low = max(family.vgs[0], family.vds[0])
    high = c.vdd - circuit.tables.family(circuit.device("bias", "mirror_out").model).vds[0]
    def excess(v):
        return circuit.current("bias", "mirror_out", c, source_gate, c.vdd - v) - circuit.current("bias", "vcas_diode", c, v, v)

    # A diode that needs more than vdd less the tables' least drain voltage leaves the PMOS in deep
    # triode with vcas at that bound, the nearest to vdd the tables reach.
    level = high if excess(high) >= 0 else bisect(excess, low, high, f"vcas at {c.corner}")
    return level, circuit.current("bias", "vcas_diode", c, level, level), source_gate


def vcas_current(circuit, c):
    """Current the PMOS mirror puts into the vcas diode."""
    return _vcas_point(circuit, c)[1]


def vcas(circuit, c):
    return _vcas_point(circuit, c)[0]


def inverter_threshold(circuit, cell, n_name, p_name, c):
    """Input voltage at which the NMOS and PMOS of an inverter carry equal current, output at vdd / 2."""
    half = c.vdd / 2

    def balance(v):
        return circuit.current(cell, n_name, c, v, half) - circuit.current(cell, p_name, c, c.vdd - v, half)

    return bisect(balance, 0.05, c.vdd - 0.05, f"{cell} threshold at {c.corner}")


@cached(vex=False)
def discriminator_threshold(circuit, c):
    return inverter_threshold(circuit, "discriminator", "input_n", "input_p", c)


def _schematic(circuit, cell, name, c, vgs, vds, vsb=0.0):
    """A device's drain capacitance as the schematic simulates it, without the junction, because the
    schematic gives no junction areas; the extraction adds the junctions with the wires."""
    return (circuit.capacitance(cell, name, "cdd", c, vgs, vds, vsb)
            - circuit.capacitance(cell, name, "cjd", c, vgs, vds, vsb))


@cached(vex=False)
def sense_capacitance(circuit, c, v_sense=0.0, wiring=True, inputs=True):
    """Sense node: cascode source, pull-up drain, the discriminator's gates, and what the extraction of
    the anode stage adds to the node."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "cascode")
    cascode = _schematic(circuit, "anode_stage", "cascode", c, bias - v_sense, least, v_sense)
    pullup = _schematic(circuit, "anode_stage", "pullup", c, c.vdd, c.vdd - v_sense)
    gates = (circuit.capacitance("discriminator", "input_n", "cgg", c, v_sense, c.vdd / 2)
             + circuit.capacitance("discriminator", "input_p", "cgg", c, c.vdd - v_sense, c.vdd / 2))
    return cascode + pullup + (gates if inputs else 0.0) + (circuit.wiring["sense_ff"] * 1e-15 if wiring else 0.0)


@cached(vex=False)
def added_capacitance(circuit, c):
    """Capacitance the armed stage adds to the anode, as its own bench measures it with the sense node
    open: every drain on it, the sense node through the conducting cascode, and what the extraction
    adds over the schematic."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "reset")
    drains = (_schematic(circuit, "anode_stage", "quench", c, 0.0, c.vq)
              + _schematic(circuit, "anode_stage", "reset", c, 0.0, least)
              + _schematic(circuit, "anode_stage", "keeper", c, c.vdd, least)
              + _schematic(circuit, "anode_stage", "cascode", c, bias, circuit.least_vds("anode_stage", "cascode")))
    # the anode's extraction already holds the sense wire
    return drains + sense_capacitance(circuit, c, wiring=False, inputs=False) + circuit.wiring["anode_ff"] * 1e-15


@cached(vex=False)
def anode_capacitance(circuit, c):
    """Everything on the anode in the block: the detector, the stage and the discriminator's gates,
    which the anode sees through the conducting cascode."""
    gates = sense_capacitance(circuit, c) - sense_capacitance(circuit, c, inputs=False)
    return circuit.detector["cd"] + added_capacitance(circuit, c) + gates


@cached()
def time_to_threshold(circuit, c):
    """Avalanche onset to the anode at the discriminator threshold: the avalanche current (Vex - V) / Rd
    charges the anode, so V(t) = Vex (1 - exp(-t / (Rd C))), after half the avalanche's rise."""
    threshold = discriminator_threshold(circuit, c)
    if threshold >= c.vex:
        raise EquationError(f"the threshold {threshold:.3f} V is not below Vex {c.vex} V at {c.corner}")
    tau = circuit.detector["rd"] * anode_capacitance(circuit, c)
    return circuit.detector["trise"] / 2 + tau * math.log(c.vex / (c.vex - threshold))


@cached()
def anode_slope(circuit, c):
    """Anode slope in V/s as it crosses the threshold."""
    threshold = discriminator_threshold(circuit, c)
    return (c.vex - threshold) / (circuit.detector["rd"] * anode_capacitance(circuit, c))


@cached(vex=False)
def sense_lag(circuit, c):
    """The sense node follows the ramping anode through the conducting cascode with a lag of its time
    constant C / g, with g the cascode's channel conductance at the threshold."""
    threshold = discriminator_threshold(circuit, c)
    least = circuit.least_vds("anode_stage", "cascode")
    conductance = circuit.conductance("anode_stage", "cascode", "gds", c, vcas(circuit, c) - threshold, least, threshold)
    return sense_capacitance(circuit, c, threshold) / conductance


SUPPLIES = ("vdd", "vss", "vq")


def _block_nets(circuit):
    """Every device terminal of the block under its block-level name: a cell port takes the net its
    instance connects, and a cell's own net becomes INSTANCE.NET."""
    if "nets" not in circuit.cache:
        terminals = {}
        for instance, entry in circuit.block.instances.items():
            cell = circuit.block.cells[entry["cell"]]
            for device in cell.devices:
                for terminal in ("drain", "gate", "source"):
                    net = getattr(device, terminal)
                    name = entry["nets"][net] if net in entry["nets"] else f"{instance}.{net}"
                    if name not in SUPPLIES:
                        terminals.setdefault(name, []).append((cell.cell, device, terminal))
        circuit.cache["nets"] = terminals
    return circuit.cache["nets"]


@cached(vex=False)
def _per_width(circuit, c, model, length, quantity):
    half = c.vdd / 2
    return circuit.tables.value(model, quantity, c.process, length, half, half, c.temperature)


@cached(vex=False)
def net_capacitance(circuit, c, net):
    """Every gate on a block-level net, and every drain or source on it, at half the supply."""
    if net not in _block_nets(circuit):
        raise EquationError(f"no net {net!r} in the block")
    total = 0.0
    for _, device, terminal in _block_nets(circuit)[net]:
        quantity = "cgg" if terminal == "gate" else "cdd"
        total += _per_width(circuit, c, device.model, device.length_um, quantity) * device.width_um * device.fingers
    return total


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


def _detect_capacitance(circuit, c, sense):
    """Everything on detect_b with the sense node at sense and detect_b at vdd / 2."""
    half = c.vdd / 2
    return (circuit.capacitance("discriminator", "input_n", "cdd", c, sense, half)
            + circuit.capacitance("discriminator", "input_p", "cdd", c, c.vdd - sense, half)
            + circuit.capacitance("discriminator", "armed_p", "cdd", c, 0.0, half)
            + circuit.capacitance("discriminator", "buffer_p", "cgg", c, half, half)
            + circuit.capacitance("discriminator", "buffer_n", "cgg", c, half, half)
            + circuit.capacitance("control", "detect_n", "cgg", c, half, half)
            + circuit.capacitance("control", "detect_p", "cgg", c, half, half))


@cached()
def discriminator_release(circuit, c):
    """Anode recharged to detect falling: the input PMOS alone lifts detect_b to vdd / 2 on the average
    of its currents over that swing, then the detect inverter falls. The recharged anode, and the
    sense node with it, still sits at 10 % of Vex, so the PMOS starts with that much less gate drive
    and reaches its full drive as the sense node settles at vss."""
    half = c.vdd / 2
    recharged = 0.1 * c.vex
    current = 0.25 * sum(circuit.current("discriminator", "input_p", c, c.vdd - sense, drain)
                         for sense in (recharged, 0.0) for drain in (c.vdd, half))
    return _detect_capacitance(circuit, c, 0.0) * half / current + edge(circuit, c, "control.detect", "inv", False)


@cached()
def discriminator_delays(circuit, c):
    """(first stage, output stage) in seconds. The skewed NAND's net current grows as the sense node
    ramps on past the threshold, with its armed NMOS taken as a closed switch. The output inverter's
    PMOS only gains drive as detect_b falls, so its current follows detect_b's fall, taken as straight
    lines through vdd / 2 at the first stage's delay and 0.1 vdd where its charge is 0.9 vdd."""
    threshold = discriminator_threshold(circuit, c)
    slope = anode_slope(circuit, c)
    half = c.vdd / 2
    detect_b = _detect_capacitance(circuit, c, threshold)
    # A node moving from its rail to vdd / 2 leaves its driving device with 3/4 of vdd on average
    # and the opposing one with 1/4; those are the drain voltages of the currents below.
    drive, oppose = 0.75 * c.vdd, 0.25 * c.vdd
    times = np.arange(1, 1501) * 2e-12
    gate = np.minimum(threshold + slope * times, c.vdd)
    net = circuit.currents("discriminator", "input_n", c, gate, drive) \
        - circuit.currents("discriminator", "input_p", c, c.vdd - gate, oppose)
    where = f"discriminator first stage at {c.corner}"
    first = charge_time(times, net, detect_b * half, where)
    full = charge_time(times, net, detect_b * 0.9 * c.vdd, where)
    level = np.interp(times, [0.0, first, full, 2 * full], [c.vdd, half, 0.1 * c.vdd, 0.0])
    out = (circuit.inputs["out_load_ff"] * 1e-15
           + circuit.capacitance("discriminator", "buffer_p", "cdd", c, half, half)
           + circuit.capacitance("discriminator", "buffer_n", "cdd", c, half, half))
    lift = circuit.currents("discriminator", "buffer_p", c, c.vdd - level, drive) \
        - circuit.currents("discriminator", "buffer_n", c, level, oppose)
    rising = charge_time(times, lift, out * half, f"discriminator output at {c.corner}")
    return first, rising - first


def discriminator_delay(circuit, c):
    return sum(discriminator_delays(circuit, c))


@cached()
def latency(circuit, c):
    return time_to_threshold(circuit, c) + sense_lag(circuit, c) + discriminator_delay(circuit, c)


@cached()
def latency_shift(circuit, c):
    base = latency(circuit, c)
    return max(abs(latency(circuit, replace(c, vdd=round(c.vdd + step, 6))) - base) for step in (-0.1, 0.1))


@cached()
def jitter(circuit, c):
    """RMS timing noise: the sense node's kT/C and the first stage's input-referred channel noise,
    4 k T gamma / gm over the stage's noise bandwidth 1 / (4 t), divided by the sense-node slope."""
    temperature = c.temperature + KELVIN
    threshold = discriminator_threshold(circuit, c)
    half = c.vdd / 2
    transconductance = (circuit.conductance("discriminator", "input_n", "gm", c, threshold, half)
                        + circuit.conductance("discriminator", "input_p", "gm", c, c.vdd - threshold, half))
    first, _ = discriminator_delays(circuit, c)
    ktc = BOLTZMANN * temperature / sense_capacitance(circuit, c, threshold)
    channel = 4 * BOLTZMANN * temperature * NOISE_GAMMA / transconductance / (4 * first)
    return math.sqrt(ktc + channel) / anode_slope(circuit, c)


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


@cached()
def recharge(circuit, c):
    """Reset gate at vq to the anode below 10 % of Vex, from vq: the reset switch's saturated current,
    then its on-resistance at the least drain voltage of the tables (kotsa.hand.recharge_time)."""
    least = circuit.least_vds("anode_stage", "reset")
    saturated = circuit.current("anode_stage", "reset", c, c.vq, c.vq)
    resistance = least / circuit.current("anode_stage", "reset", c, c.vq, least)
    return hand.recharge_time(anode_capacitance(circuit, c), c.vq, RECHARGE_END * c.vex, saturated, resistance)


@cached()
def quench(circuit, c):
    """The quench switch lifts the anode from where the avalanche stops by itself, Vex - Ilatch Rd,
    to within 0.1 V of vq, on the average of its current at the start and the end."""
    start = max(c.vex - circuit.detector["ilatch"] * circuit.detector["rd"], 0.0)
    end = c.vq - 0.1
    current = 0.5 * (circuit.current("anode_stage", "quench", c, c.vq, c.vq - start)
                     + circuit.current("anode_stage", "quench", c, c.vq, 0.1))
    return anode_capacitance(circuit, c) * (end - start) / current


TIMER = "holdoff_timer"
# Points of the time grid on which a hold-off is followed from the start edge to expired.
TIMER_STEPS = 400
# Lifts of the bias node over which the legs' kicked current is tabulated.
KICKS = np.linspace(0.0, 0.3, 31)


@cached(vex=False)
def timer_threshold(circuit, c):
    return inverter_threshold(circuit, "holdoff_timer", "sharpen_n", "sharpen_p", c)


def _nbias_capacitance(circuit, c, gate):
    """Gates on the bias node: the reference, the vcas leg and the timer's mirror legs, at the bias."""
    diode = max(gate, circuit.least_vds("bias", "reference"))
    legs = sum(circuit.capacitance("holdoff_timer", f"leg{leg}_mirror", "cgg", c, gate, c.vdd / 2) for leg in range(4))
    return (circuit.capacitance("bias", "reference", "cgg", c, gate, diode)
            + circuit.capacitance("bias", "vcas_leg", "cgg", c, gate, diode) + legs)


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


def _stages(circuit, name):
    return circuit.block.sizes[name]


@cached()
def timeline(circuit, c, code=7):
    """Instants in seconds from the avalanche onset of one detection at hold-off code code, each gate's
    edge taken on its own output net's load. A gate driven by a slow edge starts late, so each edge
    also waits for the one before it to finish: its step delay plus that of the edge driving it."""
    def at(*edges):
        steps = [edge(circuit, c, net, kind, rising) for net, kind, rising in edges]
        return sum(steps) + sum(steps[:-1])

    first, _ = discriminator_delays(circuit, c)
    detected = time_to_threshold(circuit, c) + sense_lag(circuit, c) + first
    start = detected + at(("control.detect", "inv", True), ("control.hold_set_b", "nand2", False),
                          ("start", "nand2", True))
    # the switch turns on through the pull-down under quench_off_b, the release through that under quench_off
    quench_on = start + at(("control.hold_b", "nand2", False), ("quench_off_b", "nand2", True)) \
        + shifter_edge(circuit, c, "quench_shifter", False)
    quenched = quench_on + quench(circuit, c)
    expired = start + holdoff(circuit, c, code)
    release = (("control.expired_b", "inv", False), ("control.hold_b", "nand2", True),
               ("quench_off_b", "nand2", False), ("quench_off", "inv", True))
    quench_off = expired + at(*release) + shifter_edge(circuit, c, "quench_shifter", True)
    recharge_set = expired + at(("control.expired_b", "inv", False), ("control.recharge", "nand2", True))
    # the recharge phase waits for the quench release's logic edge, so the switches never overlap
    phase = max(recharge_set, expired + at(*release))
    chain = [(f"control.break_chain_stage{index}", "inv", index % 2 == 1)
             for index in range(1, _stages(circuit, "break_stages"))]
    pulse_begin = phase + at(("control.phase_b", "nand3", False), *chain, ("control.pulse_begin", "inv", True))
    reset_on = pulse_begin + at(("reset_on_b", "nand2", False), ("reset_on", "inv", True)) \
        + shifter_edge(circuit, c, "reset_shifter", True)
    pulse = [(f"control.pulse_chain_stage{index}", "inv", index % 2 == 0)
             for index in range(1, _stages(circuit, "pulse_stages"))] + [("control.pulse_end", "inv", True)]
    recharged = reset_on + recharge(circuit, c)
    pulse_end = pulse_begin + at(*pulse, ("control.done_b", "inv", False), ("reset_on_b", "nand2", True)) \
        + shifter_edge(circuit, c, "reset_shifter", False)
    # the pulse's end lifts recharge_b, and a detect still asserted then starts a new quench
    phase_end = pulse_begin + at(*pulse, ("control.done_b", "inv", False), ("control.recharge_b", "nand2", True))
    released = recharged + discriminator_release(circuit, c)
    return {
        "detected": detected, "start": start, "quench_on": quench_on, "quenched": quenched, "expired": expired,
        "quench_off": quench_off, "pulse_begin": pulse_begin, "reset_on": reset_on, "recharged": recharged,
        "pulse_end": pulse_end, "phase_end": phase_end, "released": released,
    }


def dead_time(circuit, c):
    """At code 7, the onset to the later of the anode recharged and the reset pulse's end."""
    events = timeline(circuit, c)
    return max(events["recharged"], events["pulse_end"])


def quench_hold(circuit, c):
    """At code 7, the anode stays near vq from the end of the quench until the reset switch turns on."""
    events = timeline(circuit, c)
    return events["reset_on"] - events["quenched"]


def break_before_make(circuit, c):
    """Time from the quench switch off to the reset switch on; negative is an overlap."""
    events = timeline(circuit, c)
    return events["reset_on"] - events["quench_off"]


def release_margin(circuit, c):
    """The recharge phase's end less detect falling after the recharge; negative starts a new quench
    after every avalanche, and the block never re-arms."""
    events = timeline(circuit, c)
    return events["phase_end"] - events["released"]


def pulse_margin(circuit, c):
    """Reset pulse end less the recharge end; negative leaves the anode above 10 % of Vex."""
    events = timeline(circuit, c)
    return events["pulse_end"] - events["recharged"]


@cached(vex=False)
def _bias_wake(circuit, c):
    """The parts of the bias wake-up: nbias's time, and vcas's level, its mean capacitance, the
    mirror's charging current and its settling time."""
    def mean(capacitance, level):
        return (capacitance(0.0) + 4 * capacitance(level / 2) + capacitance(level)) / 6

    gate = nbias(circuit, c)
    current = reference_current(circuit)
    nodes = mean(lambda v: _nbias_capacitance(circuit, c, v)
                 + circuit.capacitance("bias", "sleep_nbias", "cdd", c, 0.0, max(v, circuit.least_vds("bias", "sleep_nbias"))),
                 gate)
    settled = _nbias_capacitance(circuit, c, gate)
    transconductance = circuit.conductance("bias", "reference", "gm", c, gate, gate)
    nbias_time = nodes * gate / current + SETTLED * settled / transconductance
    level = vcas(circuit, c)

    def cascodes(v):
        return (circuit.capacitance("anode_stage", "cascode", "cgg", c, v, c.vq)
                + 4 * circuit.capacitance("level_shifter", "cascode_left", "cgg", c, v, c.vq / 2)
                + circuit.capacitance("bias", "vcas_diode", "cgg", c, v, max(v, circuit.least_vds("bias", "vcas_diode"))))

    # The mirror charges vcas with the headroom of half the swing, and at the end the diode's gm and
    # the output PMOS's gds, which is large where that PMOS runs out of headroom, settle it together.
    source_gate = _vcas_point(circuit, c)[2]
    charging = circuit.current("bias", "mirror_out", c, source_gate, c.vdd - level / 2)
    settling = circuit.conductance("bias", "vcas_diode", "gm", c, level, level) \
        + circuit.conductance("bias", "mirror_out", "gds", c, source_gate, c.vdd - level)
    return {"nbias": nbias_time, "level": level, "capacitance": mean(cascodes, level), "charging": charging,
            "settling": SETTLED * cascodes(level) / settling}


@cached(vex=False)
def bias_wakeup(circuit, c):
    """en to nbias and vcas within 2 %: ibias charges the bias node's gates to the diode voltage, which
    then settles on the reference's gm; vcas follows on the mirrored current in the same way. The gates
    gain capacitance as they turn on, so the charge is Simpson's mean of the capacitance at 0, half
    and the full voltage."""
    parts = _bias_wake(circuit, c)
    return parts["nbias"] + parts["capacitance"] * parts["level"] / parts["charging"] + parts["settling"]


@cached()
def enable_to_armed(circuit, c):
    """en rising to the wake recharge done: the wake pulse waits for vcas, which comes last in the bias,
    so the bias wake-up and the pulse's path add."""
    chain = [(f"control.break_chain_stage{index}", "inv", index % 2 == 1)
             for index in range(1, _stages(circuit, "break_stages"))]
    steps = [edge(circuit, c, net, kind, rising) for net, kind, rising in (
        ("control.vcas_low", "inv", False), ("control.vcas_ready", "inv", True), ("control.phase_b", "nand3", False),
        *chain, ("control.pulse_begin", "inv", True), ("reset_on_b", "nand2", False), ("reset_on", "inv", True))]
    wake = sum(steps) + sum(steps[:-1]) + shifter_edge(circuit, c, "reset_shifter", True) + recharge(circuit, c)
    return bias_wakeup(circuit, c) + wake


@cached(vex=False)
def sense_max(circuit, c):
    """Parked sense node with vcas at its armed value: the cascode's current from vq flows back through
    the pull-up into vdd, lifting the node above vdd until the two match."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "pullup")

    def surplus(v):
        cascode = circuit.current("anode_stage", "cascode", c, bias - v, c.vq - v, v)
        return cascode - circuit.current("anode_stage", "pullup", c, v, v - c.vdd)

    ceiling = circuit.tables.family(circuit.device("anode_stage", "cascode").model).vsb[-1]
    if surplus(c.vdd + least) <= 0:
        return c.vdd + least
    if surplus(ceiling) > 0:
        # above the tables, so the figure is only known to exceed their top
        return ceiling + least
    return bisect(surplus, c.vdd + least, ceiling, f"parked sense node at {c.corner}")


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


def _thin_leakage(circuit, c, skip):
    """Every thin-oxide device of every instance counted off with vdd across it: an upper bound, since
    in a static gate only one side is off."""
    widths = {}
    for instance in circuit.block.instances.values():
        cell = circuit.block.cells[instance["cell"]]
        for device in cell.devices:
            if device.model not in ("nfet_01v8_lvt", "pfet_01v8_lvt") or (cell.cell, device.name) in skip \
                    or cell.cell in skip:
                continue
            key = (device.model, device.length_um)
            widths[key] = widths.get(key, 0.0) + device.width_um * device.fingers
    return sum(width * circuit.tables.value(model, "id", c.process, length, 0.0, c.vdd, c.temperature)
               for (model, length), width in widths.items())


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


BIAS_BRANCH = {("bias", "reference"), ("bias", "vcas_leg"), ("bias", "mirror_diode"), ("bias", "mirror_out")}
# start is low whenever the block idles or sleeps, so the timer's precharge PMOS conducts and cannot leak
PRECHARGE = {("holdoff_timer", "precharge")}


@cached(vex=False)
def armed_current(circuit, c):
    """Into vdd, vq and ibias while armed and idle: the bias current and its vcas branch, the sense
    pull-up through the cascode and keeper, and the leakage of every device. With the sense node low
    and out low, the discriminator's off devices are its input NMOS and its output PMOS."""
    bias = reference_current(circuit) * (1 + circuit.device("bias", "vcas_leg").fingers
                                         / circuit.device("bias", "reference").fingers) + vcas_current(circuit, c)
    pullup = circuit.current("anode_stage", "pullup", c, c.vdd, c.vdd)
    thick = (circuit.off_current("anode_stage", "quench", c, c.vq)
             + 2 * circuit.off_current("level_shifter", "latch_left", c, c.vq))
    discriminator = (circuit.off_current("discriminator", "input_n", c, c.vdd)
                     + circuit.off_current("discriminator", "buffer_p", c, c.vdd))
    return bias + pullup + thick + discriminator + logic_leakage(circuit, c, "armed") \
        + _thin_leakage(circuit, c, BIAS_BRANCH | {"discriminator", *LOGIC_CELLS})


@cached(vex=False)
def sleep_current(circuit, c):
    """Into vdd, vq and ibias asleep: no branch conducts, so it is the leakage of every device, with the
    anode and the shifters' latch nodes at vq and the cascode's gate at vss."""
    anode = (circuit.off_current("anode_stage", "reset", c, c.vq)
             + circuit.off_current("anode_stage", "keeper", c, c.vq)
             + circuit.current("anode_stage", "cascode", c, -c.vdd, c.vq - c.vdd, c.vdd))
    shifters = 2 * circuit.off_current("level_shifter", "latch_right", c, c.vq)
    # sense at vdd and the block disarmed: the armed NMOS and the output PMOS are off
    discriminator = (circuit.off_current("discriminator", "armed_n", c, c.vdd)
                     + circuit.off_current("discriminator", "buffer_p", c, c.vdd))
    return anode + shifters + discriminator + logic_leakage(circuit, c, "sleep") \
        + _thin_leakage(circuit, c, {"discriminator", *LOGIC_CELLS})


def _row_area(model, fingers, width, length):
    if model in tech.FAMILIES:
        size = templates.geometry({"model": model, "fingers": fingers, "width": tech.nm(width),
                                   "length": tech.nm(length)}).size
        return size[0] * size[1] * 1e-6
    pitch = tech.gate_pitch(tech.nm(length)) / 1000
    return (fingers * pitch + THIN_EXTRA_LENGTH_UM) * (width + THIN_EXTRA_WIDTH_UM)


def area(circuit):
    """Footprints of every device row in um2, from the project's templates where they exist, times the
    allowance for wells, spacing and routing."""
    total = 0.0
    for instance in circuit.block.instances.values():
        for device in circuit.block.cells[instance["cell"]].devices:
            total += _row_area(device.model, device.fingers, device.width_um, device.length_um)
    return total * AREA_ALLOWANCE
