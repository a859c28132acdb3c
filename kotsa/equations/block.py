from kotsa.layout import tech, templates
from kotsa.equations.common import cached
from kotsa.equations.bias import reference_current, vcas_current
from kotsa.equations.control import LOGIC_CELLS, logic_leakage


# Thin-oxide devices have no layout template yet. Their footprint is the gate pitches of their
# fingers plus 0.8 um of contact and spacing, by their width plus 1.2 um of implant and tap.
THIN_EXTRA_LENGTH_UM = 0.8


THIN_EXTRA_WIDTH_UM = 1.2


# Wells, spacing and routing between the device rows, as a share of the rows' own area.
AREA_ALLOWANCE = 1.5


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


BIAS_BRANCH = {("bias", "reference"), ("bias", "vcas_leg"), ("bias", "mirror_diode"), ("bias", "mirror_out")}


# start is low whenever the block idles or sleeps, so the timer's precharge PMOS conducts and cannot leak
PRECHARGE = {("holdoff_timer", "precharge")}


@cached(vex=False)
def armed_current(circuit, c):
    """Into vdd, vq and ibias while armed and idle: the bias current and its vcas branch, the sense
    pull-up, which the armed flag holds off, and the leakage of every device. With the sense node low
    and out low, the discriminator's off devices are its input NMOS and its output PMOS."""
    bias = reference_current(circuit, c) * (1 + circuit.device("bias", "vcas_leg").fingers
                                         / circuit.device("bias", "reference").fingers) + vcas_current(circuit, c)
    pullup = circuit.off_current("anode_stage", "pullup", c, c.vdd)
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
