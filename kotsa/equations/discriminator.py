import math

import numpy as np

from kotsa.equations.common import BOLTZMANN, KELVIN, EquationError, cached, inverter_threshold, _schematic
from kotsa.equations.bias import vcas, vcas_capacitance
from kotsa.equations.anode import anode_capacitance, anode_slope, idle_anode, sense_capacitance


# Excess noise factor of the discriminator's input pair; short channels sit near 1.
NOISE_GAMMA = 1.0


@cached(vex=False, reads=(("discriminator", "input_n"), ("discriminator", "input_p")))
def discriminator_threshold(circuit, c):
    return inverter_threshold(circuit, "discriminator", "input_n", "input_p", c)


# Integration step of the detection; halving it moves the latency by under 1 ps and its shift with vdd
# by under 0.1 ps.
STEP = 2e-12
# The detection must reach out at vdd / 2 within this time from the onset.
DETECTION_LIMIT = 5e-9
# Share of a channel's charge taken through its drain: the PDK's BSIM4 models partition it 40/60 in
# saturation (xpart = 0) and half and half in triode.
SATURATED_SHARE = 0.4
TRIODE_SHARE = 0.5


class _Surface:
    """A device's drain current over a uniform grid of a node level and a drain voltage, looked up one
    point at a time. Below the tables' least drain voltage the current falls linearly to zero, and
    a negative drain voltage reverses it."""

    def __init__(self, levels, drains, currents):
        self.level, self.level_step, self.levels = float(levels[0]), float(levels[1] - levels[0]), len(levels)
        self.drain, self.drain_step, self.drains = float(drains[0]), float(drains[1] - drains[0]), len(drains)
        self.rows = currents.tolist()

    def __call__(self, level, drain):
        scale = 1.0
        if drain < self.drain:
            scale, drain = drain / self.drain, self.drain
        across = (level - self.level) / self.level_step
        along = (drain - self.drain) / self.drain_step
        row = min(max(int(across), 0), self.levels - 2)
        column = min(max(int(along), 0), self.drains - 2)
        across = min(max(across - row, 0.0), 1.0)
        along = min(max(along - column, 0.0), 1.0)
        low, high = self.rows[row], self.rows[row + 1]
        below = low[column] + along * (low[column + 1] - low[column])
        above = high[column] + along * (high[column + 1] - high[column])
        return scale * (below + across * (above - below))


class _Profile:
    """A quantity over a uniform grid of one node level, looked up by linear interpolation."""

    def __init__(self, levels, values):
        self.level, self.level_step = float(levels[0]), float(levels[1] - levels[0])
        self.values = np.broadcast_to(values, levels.shape).tolist()

    def __call__(self, level):
        position = min(max((level - self.level) / self.level_step, 0.0), len(self.values) - 1.000001)
        index = int(position)
        return self.values[index] + (position - index) * (self.values[index + 1] - self.values[index])


def _per_width(circuit, cell, name, quantity, c, vgs, vds, vsb=0.0):
    device = circuit.device(cell, name)
    least = circuit.least_vds(cell, name)
    return circuit.tables.values(device.model, quantity, c.process, device.length_um, circuit.gate(cell, name, vgs),
                                 np.maximum(vds, least), c.temperature, vsb) * device.width_um * device.fingers


def _surface(circuit, name, c, levels, drains, gate):
    grid, drain = np.meshgrid(levels, drains, indexing="ij")
    return _Surface(levels, drains, _per_width(circuit, "discriminator", name, "id", c, gate(grid), drain))


def _stack(circuit, c, levels, drains):
    """The input NMOS over the armed NMOS, which the armed flag holds on in triode: its drop, the
    current times its on-resistance at the least drain voltage, comes off the input's gate and drain
    voltages. Three passes settle the drop to a tenth of a millivolt."""
    least = circuit.least_vds("discriminator", "armed_n")
    resistance = least / circuit.current("discriminator", "armed_n", c, c.vdd, least)
    grid, drain = np.meshgrid(levels, drains, indexing="ij")
    gate = np.clip(grid, 0.0, c.vdd)
    current = _per_width(circuit, "discriminator", "input_n", "id", c, gate, drain)
    for _ in range(3):
        drop = current * resistance
        current = _per_width(circuit, "discriminator", "input_n", "id", c, np.clip(gate - drop, 0.0, None),
                             drain - drop)
    return _Surface(levels, drains, current)


def _drive_reads(circuit, low, name):
    return (("discriminator", name), ("discriminator", "armed_n")) if name == "input_n" else (("discriminator", name),)


@cached(vex=False, reads=_drive_reads)
def _drive(circuit, c, low, name):
    """A device's current over the model's node levels and drain voltages, its gate at the node's level
    or, for a PMOS, at vdd less it; the input NMOS sits over the armed NMOS."""
    levels = np.linspace(low, c.vdd + 0.3, 57)
    drains = np.linspace(circuit.least_vds("discriminator", "input_n"), c.vdd + 0.3, 41)
    if name == "input_n":
        return _stack(circuit, c, levels, drains)
    pmos = circuit.device("discriminator", name).model.startswith("pfet")
    return _surface(circuit, name, c, levels, drains, lambda v: np.clip(c.vdd - v if pmos else v, 0.0, c.vdd))


def _channel(circuit, name, c, levels, gate, drain, share):
    """Gate-to-drain coupling of a discriminator device: its overlap, and the drain's share of the
    channel charge that forms or leaves as its gate moves."""
    gates = _per_width(circuit, "discriminator", name, "cgg", c, gate(levels), drain)
    overlap = circuit.capacitance("discriminator", name, "cgd", c, 0.0, c.vdd)
    return overlap + share * (gates - gates.min())


@cached(vex=False)
def _discriminator_model(circuit, c, low):
    """The discriminator's currents, node capacitances and couplings over node levels from low to
    above vdd, none of which depends on the excess bias."""
    vdd, half = c.vdd, c.vdd / 2
    threshold = discriminator_threshold(circuit, c)
    least = circuit.least_vds("discriminator", "input_n")
    levels = np.linspace(low, vdd + 0.3, 57)

    def clip(v):
        return np.clip(v, 0.0, vdd)

    def against(v):
        return np.clip(vdd - v, 0.0, vdd)

    # node capacitances, the gates at the level of the node that drives them
    sense = sense_capacitance(circuit, c, threshold, inputs=False) \
        + _per_width(circuit, "discriminator", "input_n", "cgg", c, clip(levels), vdd) \
        + _per_width(circuit, "discriminator", "input_p", "cgg", c, against(levels), least)
    detect_b = (_schematic(circuit, "discriminator", "input_n", c, threshold, half)
                + _schematic(circuit, "discriminator", "input_p", c, vdd - threshold, half)
                + _schematic(circuit, "discriminator", "armed_p", c, 0.0, half)
                + _per_width(circuit, "discriminator", "buffer_p", "cgg", c, against(levels), vdd)
                + _per_width(circuit, "discriminator", "buffer_n", "cgg", c, clip(levels), least)
                + _per_width(circuit, "control", "detect_p", "cgg", c, against(levels), half)
                + _per_width(circuit, "control", "detect_n", "cgg", c, clip(levels), half)
                + circuit.wire("detect_b"))
    # the sense node turns input_n on against detect_b at vdd and input_p off in triode; detect_b's
    # fall turns buffer_n off in triode against out at vss and buffer_p on in saturation
    into_detect = _channel(circuit, "input_n", c, levels, clip, vdd, SATURATED_SHARE) \
        + _channel(circuit, "input_p", c, levels, against, least, TRIODE_SHARE)
    into_out = _channel(circuit, "buffer_n", c, levels, clip, least, TRIODE_SHARE) \
        + _channel(circuit, "buffer_p", c, levels, against, vdd, SATURATED_SHARE)
    return {
        "levels": levels,
        **{name: _drive(circuit, c, low, name) for name in ("input_n", "input_p", "buffer_n", "buffer_p")},
        "sense": _Profile(levels, sense),
        "detect_b": _Profile(levels, detect_b),
        "out": (circuit.inputs["out_load_ff"] * 1e-15 + circuit.wire("out")
                + _schematic(circuit, "discriminator", "buffer_p", c, half, half)
                + _schematic(circuit, "discriminator", "buffer_n", c, half, half)),
        "into_detect": _Profile(levels, into_detect),
        "into_out": _Profile(levels, into_out),
        "back_sense": (circuit.capacitance("discriminator", "input_n", "cgd", c, 0.0, vdd)
                       + circuit.capacitance("discriminator", "input_p", "cgd", c, 0.0, vdd)),
        "back_detect": (circuit.capacitance("discriminator", "buffer_n", "cgd", c, 0.0, vdd)
                        + circuit.capacitance("discriminator", "buffer_p", "cgd", c, 0.0, vdd)),
    }


def _cascode_reads(circuit, low, bias):
    return (("anode_stage", "cascode"), ("discriminator", "input_n"), ("discriminator", "input_p"),
            *((cell, device.name) for cell, device, _ in circuit.nets["vcas"]))


@cached(vex=False, reads=_cascode_reads)
def _cascode_model(circuit, c, low, bias):
    """The cascode's current over sense levels, lifts of vcas and drain-source voltages, and the lift
    of vcas per volt of the sense node and of the anode."""
    threshold = discriminator_threshold(circuit, c)
    levels = np.linspace(low, c.vdd + 0.3, 57)
    least = circuit.least_vds("anode_stage", "cascode")
    source_gate = bias - threshold
    gate_source = circuit.capacitance("anode_stage", "cascode", "cgg", c, source_gate, least, threshold)
    gate_drain = circuit.capacitance("anode_stage", "cascode", "cgd", c, source_gate, least, threshold)
    on_vcas = vcas_capacitance(circuit, c, bias)
    lifts = np.linspace(0.0, 0.3, 4)
    lags = np.linspace(least, least + 1.2, 25)
    grid, lift, lag = np.meshgrid(levels, lifts, lags, indexing="ij")
    device = circuit.device("anode_stage", "cascode")
    currents = circuit.tables.values(device.model, "id", c.process, device.length_um,
                                     circuit.gate("anode_stage", "cascode", bias + lift - grid), lag, c.temperature,
                                     np.clip(grid, 0.0, None)) * device.width_um * device.fingers
    return {"surfaces": [_Surface(lifts, lags, currents[index]) for index in range(len(levels))],
            "from_sense": (gate_source - gate_drain) / on_vcas, "from_anode": gate_drain / on_vcas}


@cached()
def detection(circuit, c, start=None, bias=None, slope=None, step=STEP):
    """Instants in seconds from the avalanche onset at which the anode and the sense node reach the
    threshold, detect_b falls through vdd / 2 and out rises through it.
    The anode follows the avalanche from start, its idle level unless given, and the sense node follows
    it through the cascode, whose gate vcas starts at bias and is lifted by the cascode's own gate
    charge as the sense node and the anode rise, since nothing on vcas can move that charge within a
    nanosecond. detect_b and out are integrated on their devices' currents at the nodes' own voltages,
    with each gate's swing coupled into the drain it drives. With slope given, the sense node is
    instead a ramp at that slope, as a bench with an ideal source drives it. step is the integration's
    time step."""
    vdd, half = c.vdd, c.vdd / 2
    threshold = discriminator_threshold(circuit, c)
    start = idle_anode(circuit, c) if start is None else start
    bias = vcas(circuit, c) if bias is None else bias
    low = round(min(start, 0.0) - 0.1, 2)
    model = _discriminator_model(circuit, c, low)
    levels = model["levels"]
    level_step = levels[1] - levels[0]
    input_n, input_p, buffer_n, buffer_p = model["input_n"], model["input_p"], model["buffer_n"], model["buffer_p"]
    sense, detect_b, into_detect, into_out = model["sense"], model["detect_b"], model["into_detect"], model["into_out"]
    out, back_sense, back_detect = model["out"], model["back_sense"], model["back_detect"]
    if slope is None:
        tau = circuit.detector["rd"] * anode_capacitance(circuit, c)
        onset = circuit.detector["trise"]
        cascode = _cascode_model(circuit, c, low, bias)
        surfaces, from_sense, from_anode = cascode["surfaces"], cascode["from_sense"], cascode["from_anode"]
    begin = 100e-12

    anode, level, detect, rising = start, start if slope is None else 0.0, vdd, 0.0
    instants = {}
    detect_rate = out_rate = 0.0
    time = 0.0
    while "out" not in instants:
        time += step
        if time > DETECTION_LIMIT:
            raise EquationError(f"out does not reach vdd / 2 within {DETECTION_LIMIT * 1e9:.0f} ns of the "
                                f"avalanche at {c.corner}, vdd {vdd:.3f} V")
        previous = (anode, level, detect, rising)
        if slope is None:
            anode = start if time < onset else c.vex - (c.vex - start) * math.exp(-(time - onset) / tau)
            lift = from_sense * (level - start) + from_anode * (anode - start)
            position = min(max((level - low) / level_step, 0.0), len(levels) - 1.000001)
            index = int(position)
            below, above = surfaces[index](lift, anode - level), surfaces[index + 1](lift, anode - level)
            feed = below + (position - index) * (above - below)
            sense_rate = (feed + back_sense * detect_rate) / sense(level)
        else:
            anode = threshold + slope * (time - begin)
            sense_rate = slope if anode > 0.0 else 0.0
        pull = input_p(level, vdd - detect) - input_n(level, detect)
        detect_rate = (pull + into_detect(level) * sense_rate + back_detect * out_rate) / detect_b(detect)
        push = buffer_p(detect, vdd - rising) - buffer_n(detect, rising)
        out_rate = (push + into_out(detect) * detect_rate) / out
        level = max(anode, 0.0) if slope is not None else level + sense_rate * step
        detect += detect_rate * step
        rising += out_rate * step
        for name, index, target, sign in (("anode", 0, threshold, 1), ("sense", 1, threshold, 1),
                                          ("detect_b", 2, half, -1), ("out", 3, half, 1)):
            now = (anode, level, detect, rising)[index]
            if name not in instants and sign * (now - target) >= 0:
                # a node that starts past its target, as an anode held above the threshold does, has no step to interpolate
                moved = now - previous[index]
                instants[name] = time - step * (now - target) / moved if moved else time - step
    return instants


@cached()
def discriminator_delays(circuit, c, slope=None):
    """(first stage, output stage) in seconds: the sense node at the threshold to detect_b at vdd / 2,
    and that to out at vdd / 2, in the block's detection transient or, with slope given, on an ideal
    sense ramp."""
    instants = detection(circuit, c) if slope is None else detection(circuit, c, slope=slope)
    return instants["detect_b"] - instants["sense"], instants["out"] - instants["detect_b"]


def discriminator_delay(circuit, c):
    return sum(discriminator_delays(circuit, c))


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
