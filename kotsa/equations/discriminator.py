import math

import numpy as np

from kotsa.equations.common import BOLTZMANN, KELVIN, RECHARGE_END, cached, charge_time, inverter_threshold
from kotsa.equations.control import Wave, respond
from kotsa.equations.anode import anode_reset, anode_slope, sense_capacitance


# Excess noise factor of the discriminator's input pair; short channels sit near 1.
NOISE_GAMMA = 1.0


@cached(vex=False)
def discriminator_threshold(circuit, c):
    return inverter_threshold(circuit, "discriminator", "input_n", "input_p", c)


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


@cached(vex=False)
def _release(circuit, c):
    """The reset gate crossing vq / 2 to detect falling. The reset switch takes the anode to vss, and
    the sense node follows it down from vdd once the cascode conducts. As it falls the input PMOS
    alone lifts detect_b, whose NMOS had held it low, and the detect inverter answers detect_b's
    slow rise."""
    anode = anode_reset(circuit, c)
    sense = Wave(anode.start, np.minimum(anode.levels, c.vdd))
    detect_b = respond(circuit, c, "detect_b", "sense", sense)
    return respond(circuit, c, "control.detect", "detect_b", detect_b).crossing(c.vdd / 2, False)


@cached()
def discriminator_release(circuit, c):
    """Anode recharged to 10 % of Vex to detect falling."""
    return _release(circuit, c) - anode_reset(circuit, c).crossing(RECHARGE_END * c.vex, False)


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
