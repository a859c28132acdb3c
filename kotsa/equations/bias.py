import math
from dataclasses import replace

from kotsa.equations.common import SETTLED, cached, bisect, _diode_voltage, _schematic


PERIPHERY = "pfet_01v8_lvt"


def _periphery_current(circuit, c, vgs, vds):
    fingers, length = int(circuit.inputs["periphery_fingers"]), circuit.inputs["periphery_length_um"]
    return circuit.tables.drive_current(PERIPHERY, c.process, length, vgs, vds, c.temperature, fingers)


@cached(vex=False)
def _periphery_gate(circuit, c):
    family = circuit.tables.family(PERIPHERY)
    fed = circuit.inputs["ibias_ua"] * 1e-6
    return bisect(lambda v: _periphery_current(circuit, c, v, v) - fed, family.vds[0], family.vgs[-1],
                  f"periphery diode at {c.corner}")


def _periphery(circuit, c, pin):
    """Current the benches' periphery mirror puts into the ibias pin at the pin voltage pin: a PMOS
    mirror of periphery_fingers of PERIPHERY at periphery_length_um from vdd, fed ibias_ua. Below the
    tables' least drain voltage the output is taken as a resistor."""
    family = circuit.tables.family(PERIPHERY)
    gate = _periphery_gate(circuit, c)

    def current(vgs, vds):
        return _periphery_current(circuit, c, vgs, vds)

    least = family.vds[0]
    headroom = c.vdd - pin
    if headroom >= least:
        return current(gate, headroom)
    return current(gate, least) * max(headroom, 0.0) / least


def _pass_drop(circuit, c, current, level):
    """Voltage across the conducting power-down gate carrying current into nbias at level. Below the
    tables' least drain voltage each device is taken as a resistor."""
    least = max(circuit.least_vds("bias", "pass_n"), circuit.least_vds("bias", "pass_p"))

    def passed(drop):
        scale = min(drop / least, 1.0)
        drain = max(drop, least)
        return scale * (circuit.current("bias", "pass_n", c, c.vdd - level, drain)
                        + circuit.current("bias", "pass_p", c, level + drop, drain))

    return bisect(lambda drop: passed(drop) - current, 0.0, c.vdd - level, f"power-down gate at {c.corner}")


# The pin's current moves the pin's level only through the diode's and the gate's slopes, so a few
# passes of the fixed point settle it far below the tables' own error.
PIN_PASSES = 4


@cached(vex=False)
def reference_current(circuit, c):
    """Current the reference diode carries while armed: the periphery mirror's output where the pin
    sits at nbias plus the drop of the power-down gate. At ss and -20 C the pin comes within 0.2 V of
    vdd and the mirror gives about 9 % less than it is fed."""
    current = circuit.inputs["ibias_ua"] * 1e-6
    for _ in range(PIN_PASSES):
        level = _diode_voltage(circuit, "bias", "reference", c, current)
        current = _periphery(circuit, c, level + _pass_drop(circuit, c, current, level))
    return current


@cached(vex=False)
def nbias(circuit, c):
    return _diode_voltage(circuit, "bias", "reference", c, reference_current(circuit, c))


@cached(vex=False, reads=("bias",))
def _vcas_point(circuit, c):
    """(vcas, its current, the mirror's source-gate voltage) where the mirror's output PMOS and the
    vcas diode carry the same current.
    The PMOS gives the leg current times the mirror ratio while it saturates, and less where the diode
    needs nearly all of vdd, as the thick diode does at ss and -20 C."""
    leg = reference_current(circuit, c) * circuit.device("bias", "vcas_leg").fingers \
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


def _nbias_capacitance(circuit, c, gate):
    """Gates on the bias node: the reference, the vcas leg and the timer's mirror legs, at the bias,
    and the node's wire."""
    diode = max(gate, circuit.least_vds("bias", "reference"))
    legs = sum(circuit.capacitance("holdoff_timer", f"leg{leg}_mirror", "cgg", c, gate, c.vdd / 2) for leg in range(4))
    return (circuit.capacitance("bias", "reference", "cgg", c, gate, diode)
            + circuit.capacitance("bias", "vcas_leg", "cgg", c, gate, diode) + legs + circuit.wire("nbias"))


@cached(vex=False)
def _bias_wake(circuit, c):
    """The parts of the bias wake-up: nbias's time, and vcas's level, its mean capacitance, the
    mirror's charging current and its settling time."""
    def mean(capacitance, level):
        return (capacitance(0.0) + 4 * capacitance(level / 2) + capacitance(level)) / 6

    gate = nbias(circuit, c)
    # while nbias rises the pin sits lower and the periphery mirror keeps its headroom
    current = _periphery(circuit, c, gate / 2)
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
                + circuit.capacitance("bias", "vcas_diode", "cgg", c, v, max(v, circuit.least_vds("bias", "vcas_diode")))
                + circuit.wire("vcas"))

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


def vcas_capacitance(circuit, c, bias):
    """Everything on vcas: its gates at the bias, a PMOS gate against vdd, its drains off or, for the
    diode, at the bias, and the net's wire."""
    total = circuit.wire("vcas")
    for cell, device, terminal in circuit.nets["vcas"]:
        pmos = device.model.startswith("pfet")
        drive = c.vdd - bias if pmos else bias
        if terminal == "gate":
            total += circuit.capacitance(cell, device.name, "cgg", c, drive, c.vdd / 2)
        elif terminal == "drain":
            diode = device.gate == device.drain
            least = circuit.least_vds(cell, device.name)
            total += _schematic(circuit, cell, device.name, c, drive if diode else 0.0, max(drive, least))
    return total


def vcas_after_step(circuit, c, before, delay):
    """vcas delay seconds after vdd steps to c.vdd from before. The PMOS on vcas whose sources sit on
    vdd carry the step onto it at once, through the vcas_low inverter's gate and the mirror output's
    drain, whose gate follows vdd through the mirror diode. vcas then settles towards its new level
    on the diode's gm and the output PMOS's gds, as at the wake-up."""
    old = vcas(circuit, replace(c, vdd=before))
    level, _, source_gate = _vcas_point(circuit, c)
    coupling = 0.0
    for cell, device, terminal in circuit.nets["vcas"]:
        if not device.model.startswith("pfet") or device.source != "vdd":
            continue
        if terminal == "gate":
            coupling += circuit.capacitance(cell, device.name, "cgg", c, c.vdd - level, c.vdd / 2) \
                - circuit.capacitance(cell, device.name, "cgd", c, c.vdd - level, c.vdd / 2)
        elif terminal == "drain":
            coupling += circuit.capacitance(cell, device.name, "cgd", c, source_gate,
                                            max(c.vdd - level, circuit.least_vds(cell, device.name)))
    capacitance = vcas_capacitance(circuit, c, level)
    settling = circuit.conductance("bias", "vcas_diode", "gm", c, level, level) \
        + circuit.conductance("bias", "mirror_out", "gds", c, source_gate,
                              max(c.vdd - level, circuit.least_vds("bias", "mirror_out")))
    moved = old + coupling * (c.vdd - before) / capacitance
    return level + (moved - level) * math.exp(-delay * settling / capacitance)
