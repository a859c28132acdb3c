import math
from dataclasses import replace

import numpy as np

from kotsa.equations.common import RECHARGE_END, EquationError, cached
from kotsa.equations.bias import bias_wakeup, vcas, vcas_after_step
from kotsa.equations.control import WAVE_STEP, Wave, respond, step_wave, _stages
from kotsa.equations.discriminator import detection, discriminator_release
from kotsa.equations.anode import (
    anode_after_step, anode_capacitance, anode_reset, time_to_threshold, recharge, quench)
from kotsa.equations.level_shifter import switch_gate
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


def _through(circuit, c, wave, input_net, nets):
    """wave passed along a chain of gates, each net driven from the one before it."""
    for net in nets:
        wave = respond(circuit, c, net, input_net, wave)
        input_net = net
    return wave


# each delay chain of the control and the size that counts its stages
CHAINS = {"break_chain": "break_stages", "pulse_chain": "pulse_stages"}


def _chain(circuit, name, output):
    """The nets of a delay chain of the control, its last stage driving output."""
    return [f"control.{name}_stage{index}" for index in range(1, _stages(circuit, CHAINS[name]))] + [output]


def _detection(circuit, c, detected):
    """detect_b falling through vdd / 2 at detected. Its shape is the discriminator's NAND answering
    the sense node, which follows the anode's charging from vss."""
    reach = time_to_threshold(circuit, c) - circuit.detector["trise"] / 2
    tau = circuit.detector["rd"] * anode_capacitance(circuit, c)
    times = WAVE_STEP * np.arange(int(3 * reach / WAVE_STEP) + 2)
    sense = Wave(0.0, np.minimum(c.vex * (1 - np.exp(-times / tau)), c.vdd))
    wave = respond(circuit, c, "detect_b", "sense", sense)
    return wave.shifted(detected - wave.crossing(c.vdd / 2, False))


def _expiry(circuit, c, expired):
    """expired rising through vdd / 2 at expired, shaped as the timer's NAND answering a step on the
    comparator's output."""
    wave = respond(circuit, c, "expired", "timer.timing_high", step_wave(0.0, c.vdd, 0.0))
    return wave.shifted(expired - wave.crossing(c.vdd / 2, True))


def _later(half, *entries):
    """The (net, wave) whose wave rises through half last."""
    return max(entries, key=lambda entry: entry[1].crossing(half, True))


@cached()
def _detection_edges(circuit, c):
    """start rising and the quench gate falling, from detect_b falling through vdd / 2."""
    half = c.vdd / 2
    detect = respond(circuit, c, "control.detect", "detect_b", _detection(circuit, c, 0.0))
    start = _through(circuit, c, detect, "control.detect", ["control.hold_set_b", "start"])
    # the switch turns on through the pull-down under quench_off_b, the release through that under quench_off
    quench_off_b = _through(circuit, c, start, "start", ["control.hold_b", "quench_off_b"])
    return {"start": start.crossing(half, True),
            "quench_on": switch_gate(circuit, c, "quench_shifter", False, quench_off_b)}


@cached(vex=False)
def _expiry_edges(circuit, c):
    """The quench release, the reset pulse and the recharge phase's end, from expired rising through
    vdd / 2."""
    half = c.vdd / 2
    expired_b = respond(circuit, c, "control.expired_b", "expired", _expiry(circuit, c, 0.0))
    released_off = _through(circuit, c, expired_b, "control.expired_b",
                            ["control.hold_b", "quench_off_b", "quench_off"])
    recharge_set = respond(circuit, c, "control.recharge", "control.expired_b", expired_b)
    # the recharge phase waits for the quench release's logic edge, so the switches never overlap
    phase_b = respond(circuit, c, "control.phase_b",
                      *_later(half, ("control.recharge", recharge_set), ("quench_off", released_off)))
    pulse_begin = _through(circuit, c, phase_b, "control.phase_b",
                           _chain(circuit, "break_chain", "control.pulse_begin"))
    reset_on = _through(circuit, c, pulse_begin, "control.pulse_begin", ["reset_on_b", "reset_on"])
    done_b = _through(circuit, c, pulse_begin, "control.pulse_begin",
                      _chain(circuit, "pulse_chain", "control.pulse_end") + ["control.done_b"])
    reset_off_b = respond(circuit, c, "reset_on_b", "control.done_b", done_b)
    # the pulse's end lifts recharge_b, and a detect still asserted then starts a new quench
    recharge_end = respond(circuit, c, "control.recharge_b", "control.done_b", done_b)
    return {"quench_off": switch_gate(circuit, c, "quench_shifter", True, released_off),
            "pulse_begin": pulse_begin.crossing(half, True),
            "reset_on": switch_gate(circuit, c, "reset_shifter", True, reset_on),
            "pulse_end": switch_gate(circuit, c, "reset_shifter", False, reset_off_b),
            "phase_end": recharge_end.crossing(half, True)}


@cached()
def timeline(circuit, c, code=7):
    """Instants in seconds from the avalanche onset of one detection at hold-off code code. Each gate
    answers the wave its input gives it, so a slow input edge delays the gate it drives."""
    detected = detection(circuit, c)["detect_b"]
    onset = {name: detected + instant for name, instant in _detection_edges(circuit, c).items()}
    expired = onset["start"] + holdoff(circuit, c, code)
    events = {name: expired + instant for name, instant in _expiry_edges(circuit, c).items()}
    anode = anode_reset(circuit, c)
    recharged = events["reset_on"] + anode.crossing(RECHARGE_END * c.vex, False)
    return {
        "detected": detected, **onset, "quenched": onset["quench_on"] + quench(circuit, c), "expired": expired,
        **events, "held": events["reset_on"] + anode.crossing(c.vq - 0.1, False), "recharged": recharged,
        "released": recharged + discriminator_release(circuit, c),
    }


def dead_time(circuit, c):
    """At code 7, the onset to the later of the anode recharged and the reset pulse's end."""
    events = timeline(circuit, c)
    return max(events["recharged"], events["pulse_end"])


def quench_hold(circuit, c):
    """At code 7, the anode stays within 0.1 V of vq from the end of the quench until the reset switch
    has pulled it that far down."""
    events = timeline(circuit, c)
    return events["held"] - events["quenched"]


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
    so the bias wake-up and the pulse's path add. vcas reaches the inverter that watches it as a step."""
    vcas_ready = _through(circuit, c, step_wave(0.0, 0.0, vcas(circuit, c)), "vcas",
                          ["control.vcas_low", "control.vcas_ready"])
    phase_b = respond(circuit, c, "control.phase_b", "control.vcas_ready", vcas_ready)
    reset_on = _through(circuit, c, phase_b, "control.phase_b",
                        _chain(circuit, "break_chain", "control.pulse_begin") + ["reset_on_b", "reset_on"])
    wake = switch_gate(circuit, c, "reset_shifter", True, reset_on) + recharge(circuit, c)
    return bias_wakeup(circuit, c) + wake
