import math
from dataclasses import replace

from kotsa.equations.common import EquationError, cached
from kotsa.equations.bias import bias_wakeup, vcas_after_step
from kotsa.equations.control import edge, _stages
from kotsa.equations.discriminator import detection, discriminator_release, discriminator_delays
from kotsa.equations.anode import anode_after_step, time_to_threshold, sense_lag, recharge, quench
from kotsa.equations.level_shifter import shifter_edge
from kotsa.equations.holdoff import holdoff


# The supply row steps vdd this long before the avalanche.
SUPPLY_STEP_LEAD = 2e-9


@cached()
def latency(circuit, c):
    """Avalanche onset to out at vdd / 2 from the armed idle state."""
    return detection(circuit, c)["out"]


def largest_change(nominal, changed):
    """The largest magnitude of the changes from nominal among changed."""
    values = [nominal, *changed]
    if not changed or not all(math.isfinite(value) for value in values):
        raise EquationError(f"no change to pick from {nominal!r} and {changed!r}")
    return max(abs(value - nominal) for value in changed)


@cached()
def latency_shift(circuit, c):
    """The largest latency change when vdd steps by 100 mV up or down SUPPLY_STEP_LEAD before the
    avalanche. By then the anode has moved from its idle level with the step and vcas has not yet
    settled, so the avalanche starts from both as they are at that instant."""
    changed = []
    for step in (0.1, -0.1):
        stepped = replace(c, vdd=round(c.vdd + step, 6))
        start = anode_after_step(circuit, stepped, c.vdd, SUPPLY_STEP_LEAD)
        bias = vcas_after_step(circuit, stepped, c.vdd, SUPPLY_STEP_LEAD)
        changed.append(detection(circuit, stepped, start=start, bias=bias)["out"])
    return largest_change(latency(circuit, c), changed)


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
