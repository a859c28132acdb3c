import math
from dataclasses import replace

import numpy as np

from kotsa.equations.common import RECHARGE_END, EquationError, cached, bisect, _schematic
from kotsa.equations.bias import vcas
from kotsa.equations.control import Wave
from kotsa.equations import discriminator, level_shifter


@cached(vex=False)
def sense_capacitance(circuit, c, v_sense=0.0, wiring=True, inputs=True):
    """Sense node while armed: cascode source, the drain of the pull-up, which the armed flag turns off,
    the discriminator's gates, and the node's wire."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "cascode")
    cascode = _schematic(circuit, "anode_stage", "cascode", c, bias - v_sense, least, v_sense)
    pullup = _schematic(circuit, "anode_stage", "pullup", c, 0.0, c.vdd - v_sense)
    gates = (circuit.capacitance("discriminator", "input_n", "cgg", c, v_sense, c.vdd / 2)
             + circuit.capacitance("discriminator", "input_p", "cgg", c, c.vdd - v_sense, c.vdd / 2))
    return cascode + pullup + (gates if inputs else 0.0) + (circuit.wire("sense") if wiring else 0.0)


@cached(vex=False)
def _anode_drains(circuit, c):
    """Every drain of the armed anode stage on the anode, and the cascode's channel to the sense node."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "reset")
    return (_schematic(circuit, "anode_stage", "quench", c, 0.0, c.vq)
            + _schematic(circuit, "anode_stage", "reset", c, 0.0, least)
            + _schematic(circuit, "anode_stage", "keeper", c, c.vdd, least)
            + _schematic(circuit, "anode_stage", "cascode", c, bias, circuit.least_vds("anode_stage", "cascode")))


@cached(vex=False)
def added_capacitance(circuit, c):
    """Capacitance the armed stage adds to the anode, as its own bench measures it on its extraction
    with the sense node open: every drain on it, the sense node through the conducting cascode, and
    what the extraction adds over the schematic, which already holds the sense wire."""
    return _anode_drains(circuit, c) + sense_capacitance(circuit, c, wiring=False, inputs=False) \
        + circuit.wiring["anode_ff"] * 1e-15


@cached(vex=False)
def anode_capacitance(circuit, c):
    """Everything on the anode in the block: the detector, the stage, the discriminator's gates, which
    the anode sees through the conducting cascode, and the anode's wire."""
    return circuit.detector["cd"] + _anode_drains(circuit, c) + sense_capacitance(circuit, c, wiring=False) \
        + circuit.wire("anode")


@cached(vex=False)
def idle_conductance(circuit, c):
    """Conductance that holds the armed anode near vss: the keeper, its gate on en at vdd, and the
    reset switch off."""
    least = circuit.least_vds("anode_stage", "keeper")
    return (circuit.current("anode_stage", "keeper", c, c.vdd, least)
            + circuit.current("anode_stage", "reset", c, 0.0, least)) / least


@cached(vex=False)
def idle_anode(circuit, c):
    """The armed anode's level, where the off pull-up's current through the cascode and the quench
    switch's leakage from vq meet the keeper and the reset switch. It is a little above vss, and the
    avalanche starts from it."""
    inflow = circuit.off_current("anode_stage", "pullup", c, c.vdd) \
        + circuit.off_current("anode_stage", "quench", c, c.vq)
    return inflow / idle_conductance(circuit, c)


def anode_after_step(circuit, c, before, delay):
    """The armed anode delay seconds after vdd steps to c.vdd from before. The keeper's gate on en and
    the input PMOS's source on vdd move the anode at once by their coupling over its capacitance,
    and it then settles on the idle conductance towards its new level."""
    old = replace(c, vdd=before)
    step = c.vdd - before
    keeper = circuit.least_vds("anode_stage", "keeper")
    input_p = circuit.least_vds("discriminator", "input_p")
    coupling = (circuit.capacitance("anode_stage", "keeper", "cgd", c, c.vdd, keeper)
                + circuit.capacitance("discriminator", "input_p", "cgg", c, c.vdd, input_p)
                - circuit.capacitance("discriminator", "input_p", "cgd", c, c.vdd, input_p))
    capacitance = anode_capacitance(circuit, c)
    moved = idle_anode(circuit, old) + coupling * step / capacitance
    final = idle_anode(circuit, c)
    return final + (moved - final) * math.exp(-delay * idle_conductance(circuit, c) / capacitance)


@cached()
def time_to_threshold(circuit, c):
    """Avalanche onset to the anode at the discriminator threshold: the avalanche current (Vex - V) / Rd
    charges the anode from its idle level, V(t) = Vex - (Vex - V0) exp(-t / (Rd C)). The detector's
    current follows its state, which rises with the time constant trise, so the charge starts trise
    late."""
    threshold = discriminator.discriminator_threshold(circuit, c)
    if threshold >= c.vex:
        raise EquationError(f"the threshold {threshold:.3f} V is not below Vex {c.vex} V at {c.corner}")
    tau = circuit.detector["rd"] * anode_capacitance(circuit, c)
    start = idle_anode(circuit, c)
    return circuit.detector["trise"] + tau * math.log((c.vex - start) / (c.vex - threshold))


@cached()
def anode_slope(circuit, c):
    """Anode slope in V/s as it crosses the threshold."""
    threshold = discriminator.discriminator_threshold(circuit, c)
    return (c.vex - threshold) / (circuit.detector["rd"] * anode_capacitance(circuit, c))


@cached(vex=False)
def sense_lag(circuit, c):
    """The sense node follows the ramping anode through the conducting cascode with a lag of its time
    constant C / g, with g the cascode's channel conductance at the threshold."""
    threshold = discriminator.discriminator_threshold(circuit, c)
    least = circuit.least_vds("anode_stage", "cascode")
    conductance = circuit.conductance("anode_stage", "cascode", "gds", c, vcas(circuit, c) - threshold, least, threshold)
    return sense_capacitance(circuit, c, threshold) / conductance


# anode levels over which the switches' charge integrals are taken
SWITCH_LEVELS = 200


# The anode's fall on the reset switch is followed at most this long.
SWITCH_WINDOW = 20e-9


def _switch_current(circuit, c, name, drops):
    """Current of an anode switch at full gate drive with drops across it; below the tables' least
    drain voltage it falls in proportion."""
    least = circuit.least_vds("anode_stage", name)
    return circuit.currents("anode_stage", name, c, c.vq, np.maximum(drops, least)) * np.minimum(drops / least, 1.0)


@cached(vex=False)
def cascode_cutoff(circuit, c):
    """Anode level above which the native cascode stops conducting and the sense node parks at vdd:
    vcas less the cascode's threshold."""
    bias = vcas(circuit, c)
    cascode = circuit.device("anode_stage", "cascode")
    return bias - circuit.tables.value(cascode.model, "vth", c.process, cascode.length_um, 0.0, c.vq - c.vdd,
                                       c.temperature, bias)


def anode_levels(circuit, c, levels):
    """The anode's capacitance at each of levels: above the cascode's cutoff it no longer sees the
    sense node."""
    parked = sense_capacitance(circuit, c, wiring=False)
    return anode_capacitance(circuit, c) - np.where(np.asarray(levels) > cascode_cutoff(circuit, c), parked, 0.0)


@cached()
def recharge(circuit, c):
    """Reset gate at vq to the anode below 10 % of Vex, from vq: the anode's charge over the reset
    switch's current at each level it passes, which falls as the switch leaves saturation for its
    linear region."""
    levels = np.linspace(RECHARGE_END * c.vex, c.vq, SWITCH_LEVELS)
    return float(np.trapezoid(anode_levels(circuit, c, levels) / _switch_current(circuit, c, "reset", levels), levels))


@cached()
def quench(circuit, c):
    """The quench switch lifts the anode from where the avalanche stops by itself, Vex - Ilatch Rd,
    to within 0.1 V of vq: the anode's charge over the switch's current at each level it passes."""
    start = max(c.vex - circuit.detector["ilatch"] * circuit.detector["rd"], 0.0)
    levels = np.linspace(start, c.vq - 0.1, SWITCH_LEVELS)
    return float(np.trapezoid(anode_levels(circuit, c, levels) / _switch_current(circuit, c, "quench", c.vq - levels),
                              levels))


# gate and drain levels over which the reset switch's current is tabulated for the anode's fall
RESET_GATES = 34


RESET_DRAINS = 67


@cached(vex=False)
def release_lift(circuit, c):
    """How far above vq the quench switch leaves the anode as it turns off: its gate-drain charge over
    the gate's swing to vq, with no voltage across the switch, on the anode's capacitance."""
    switch = circuit.device("anode_stage", "quench")
    least = circuit.least_vds("anode_stage", "quench")
    gates = np.linspace(0.0, c.vq, RESET_GATES)
    coupling = circuit.tables.values(switch.model, "cgd", c.process, switch.length_um, gates, least, c.temperature) \
        * switch.width_um * switch.fingers
    return float(np.trapezoid(coupling, gates)) / float(anode_levels(circuit, c, c.vq))


@cached(vex=False)
def anode_reset(circuit, c):
    """The anode's wave from the reset gate crossing vq / 2, falling from where the quench switch's
    release left it as the reset switch's gate rises on to vq, until it is within 1 mV of vss."""
    times, gate = level_shifter.gate_rise(circuit, c, "reset_shifter")
    step = times[1] - times[0]
    gates = np.linspace(0.0, c.vq, RESET_GATES)
    start = c.vq + release_lift(circuit, c)
    drains = np.linspace(0.0, start, RESET_DRAINS)
    family = circuit.tables.family(circuit.device("anode_stage", "reset").model)
    # above the tables' top drain voltage the saturated switch is taken at that top
    table = circuit.currents("anode_stage", "reset", c, gates[:, None],
                             np.clip(drains, family.vds[0], family.vds[-1])[None, :]) \
        * np.minimum(drains / family.vds[0], 1.0)[None, :]
    rows = np.array([np.interp(gate, gates, column) for column in table.T]).T.tolist()
    capacitance = anode_levels(circuit, c, drains).tolist()
    pitch = drains[1] - drains[0]
    level, levels = start, []
    while level > 1e-3:
        row = rows[min(len(levels), len(rows) - 1)]
        position = level / pitch
        j = min(int(position), RESET_DRAINS - 2)
        flow = row[j] + (row[j + 1] - row[j]) * (position - j)
        # the linear region's current falls with the level, so the step is taken implicitly
        slope = (row[j + 1] - row[j]) / pitch
        level -= flow * step / (capacitance[j] + slope * step)
        levels.append(level)
        if len(levels) * step > SWITCH_WINDOW:
            raise EquationError(f"the anode does not reach vss within {SWITCH_WINDOW * 1e9:.0f} ns at {c.corner}")
    return Wave(float(times[0]), np.array(levels))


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
