import math
from dataclasses import replace

from kotsa import hand
from kotsa.equations.common import RECHARGE_END, EquationError, cached, bisect, _schematic
from kotsa.equations.bias import vcas
from kotsa.equations import discriminator


@cached(vex=False)
def sense_capacitance(circuit, c, v_sense=0.0, wiring=True, inputs=True):
    """Sense node: cascode source, pull-up drain, the discriminator's gates, and the node's wire."""
    bias = vcas(circuit, c)
    least = circuit.least_vds("anode_stage", "cascode")
    cascode = _schematic(circuit, "anode_stage", "cascode", c, bias - v_sense, least, v_sense)
    pullup = _schematic(circuit, "anode_stage", "pullup", c, c.vdd, c.vdd - v_sense)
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
    """The armed anode's level, where the pull-up's current through the cascode and the quench switch's
    leakage from vq meet the keeper and the reset switch. It is a few millivolts above vss, and the
    avalanche starts from it."""
    inflow = circuit.current("anode_stage", "pullup", c, c.vdd, c.vdd) \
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
