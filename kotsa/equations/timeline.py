import math
from dataclasses import replace

import numpy as np

from kotsa.equations.common import RECHARGE_END, EquationError, bisect, cached
from kotsa.equations.bias import bias_wakeup, vcas, vcas_after_step
from kotsa.equations.control import WAVE_STEP, Wave, respond, step_wave, _stages
from kotsa.equations.discriminator import detection, discriminator_threshold
from kotsa.equations.anode import (
    _switch_current, anode_after_step, anode_capacitance, anode_reset, time_to_threshold, recharge, quench)
from kotsa.equations.level_shifter import switch_gate, switch_gate_drop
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
    late = _through(circuit, c, pulse_begin, "control.pulse_begin", _chain(circuit, "pulse_chain", "control.pulse_late"))
    arm_b = respond(circuit, c, "control.arm_b", "control.pulse_late", late)
    done_b = _through(circuit, c, arm_b, "control.arm_b", ["control.pulse_end", "control.done_b"])
    reset_off_b = respond(circuit, c, "reset_on_b", "control.done_b", done_b)
    # the phase disarms the discriminator, whose armed PMOS lifts detect_b with the input stack cut off
    armed_hold = respond(circuit, c, "control.armed_hold", "control.phase_b", phase_b)
    disarmed = respond(circuit, c, "armed", "control.armed_hold", armed_hold)
    released = respond(circuit, c, "control.detect", "detect_b", respond(circuit, c, "detect_b", "armed", disarmed))
    # the pulse's end lifts recharge_b and arms the discriminator again
    recharge_end = respond(circuit, c, "control.recharge_b", "control.done_b", done_b)
    armed = respond(circuit, c, "armed", "control.arm_b", arm_b)
    return {"quench_off": switch_gate(circuit, c, "quench_shifter", True, released_off),
            "pulse_begin": pulse_begin.crossing(half, True),
            "reset_on": switch_gate(circuit, c, "reset_shifter", True, reset_on),
            "pulse_end": switch_gate(circuit, c, "reset_shifter", False, reset_off_b),
            "phase_end": recharge_end.crossing(half, True),
            "disarmed": disarmed.crossing(half, False),
            "released": released.crossing(half, False),
            "armed": armed.crossing(half, True)}


@cached()
def timeline(circuit, c, code=7):
    """Instants in seconds from the avalanche onset of one detection at hold-off code code. Each gate
    answers the wave its input gives it, so a slow input edge delays the gate it drives."""
    detected = detection(circuit, c)["detect_b"]
    onset = {name: detected + instant for name, instant in _detection_edges(circuit, c).items()}
    expired = onset["start"] + holdoff(circuit, c, code)
    events = {name: expired + instant for name, instant in _expiry_edges(circuit, c).items()}
    anode = anode_reset(circuit, c)
    return {
        "detected": detected, **onset, "quenched": onset["quench_on"] + quench(circuit, c), "expired": expired,
        **events, "held": events["reset_on"] + anode.crossing(c.vq - 0.1, False),
        "recharged": events["reset_on"] + anode.crossing(RECHARGE_END * c.vex, False),
        "sense_low": events["reset_on"] + anode.crossing(discriminator_threshold(circuit, c), False),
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
    """The armed flag rising at the pulse's end less the later of detect falling, once the phase has
    disarmed the discriminator, and the anode falling below the threshold. Negative starts a new
    quench after every avalanche, and the block never re-arms."""
    events = timeline(circuit, c)
    return events["armed"] - max(events["released"], events["sense_low"])


# A switch counts as off or on this far from its gate's rail, below its thick-oxide threshold, as the
# functional and sleep-entry benches count it.
SWITCH_LEVEL = 0.5


# stages of the chain that holds en_stretched up after en falls
STRETCH_STAGES = 5


@cached(vex=False)
def sleep_instants(circuit, c):
    """From en falling in the reset pulse: the reset gate below SWITCH_LEVEL, opened by the reset
    shifter's park branch, and the quench gate SWITCH_LEVEL below vq, closed either by the quench
    shifter's input pull-down with vcas still at its armed level or by its park branch, each once
    en_stretched has fallen."""
    fall = step_wave(0.0, c.vdd, 0.0)
    reset_park = respond(circuit, c, "reset_park", "en", fall)
    chain = [f"control.stretch_chain_stage{index}" for index in range(1, STRETCH_STAGES)] + ["control.en_late_b"]
    stretched = _through(circuit, c, fall, "en", chain + ["en_stretched"])
    released = respond(circuit, c, "quench_off_b", "en_stretched", stretched)
    parked = respond(circuit, c, "quench_park", "en_stretched", stretched)
    return {"reset_off": switch_gate_drop(circuit, c, "reset_shifter", reset_park, c.vq - SWITCH_LEVEL, park=True),
            "quench_on_input": switch_gate_drop(circuit, c, "quench_shifter", released, SWITCH_LEVEL),
            "quench_on_park": switch_gate_drop(circuit, c, "quench_shifter", parked, SWITCH_LEVEL, park=True)}


def sleep_break(circuit, c):
    """en falling in the reset pulse: the quench switch closing less the reset switch opening. The
    quench shifter's input pull-down counts with vcas at its armed level, although the sleep pull-down
    on vcas has mostly emptied it by then, so the figure errs short."""
    instants = sleep_instants(circuit, c)
    return min(instants["quench_on_input"], instants["quench_on_park"]) - instants["reset_off"]


# The reset pulse outlasts the recharge by at least this at every corner. The equations' dead time
# runs about a tenth short of the bench's, about 1 ns at ss_cold, and half of that is the recharge.
PULSE_MARGIN = 0.5e-9


def pulse_margin(circuit, c):
    """Reset pulse end less the recharge end; negative leaves the anode above 10 % of Vex."""
    events = timeline(circuit, c)
    return events["pulse_end"] - events["recharged"]


# shares of the reset pulse at which the dead-time bench fires a second avalanche
RECHARGE_SHARES = (0.25, 0.5, 0.75)


@cached()
def held_anode(circuit, c):
    """The anode's level while an avalanche flows into the conducting reset switch, where the
    detector's current through rd matches the switch's."""
    rd = circuit.detector["rd"]

    def surplus(level):
        return (c.vex - level) / rd - float(_switch_current(circuit, c, "reset", np.array([level]))[0])

    return bisect(surplus, 1e-6, c.vex, f"anode held by the reset switch at {c.corner}")


@cached()
def recharge_rearm(circuit, c):
    """An avalanche that lands in the reset pulse, from its onset to the block re-armed after the
    quench it starts. The switch holds the anode at held_anode until the pulse ends, the
    discriminator detects as the anode rises from there, and a whole dead time follows that
    detection. The earliest share of the pulse waits longest."""
    events = timeline(circuit, c)
    pulse = events["pulse_end"] - events["reset_on"]
    detected = events["pulse_end"] + detection(circuit, c, start=held_anode(circuit, c))["detect_b"]
    rearmed = detected + dead_time(circuit, c) - events["detected"]
    return rearmed - (events["reset_on"] + min(RECHARGE_SHARES) * pulse)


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
