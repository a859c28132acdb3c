import math
import os
import re
from pathlib import Path

from kotsa.equations.common import EquationError, cached
from kotsa.equations.discriminator import detection


# the PDK's matching constants, under PDK_ROOT
MATCHING = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"
MATCHING_LINE = re.compile(r"^\+?\s*(sw_mm_vth0_\w+)\s*=\s*([^;\s]+)")

# In models_fet.spice each family's delvto carries the mismatch term sw_mm_vth0_<model> times
# mismatch_factor, MC_MM_SWITCH and a unit AGAUSS, over the square root of l, w and mult in um. The
# native device draws it inside swx_vth with the constant sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat, and
# its delvto scales swx_vth by 1.37 and a width term, 0.974 + 0.26 / w.
MISMATCH = {
    "nfet_01v8_lvt": ("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", lambda width: 1.0),
    "pfet_01v8_lvt": ("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt", lambda width: 1.0),
    "nfet_03v3_nvt": ("sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat", lambda width: 1.37 * (0.974 + 0.26 / width)),
}

# Devices whose threshold moves the latency. The armed PMOS is left out, since the armed flag holds it
# off through the detection. The pull-up, keeper and anode switches only set the idle anode a few
# millivolts above vss, and the control and level shifters act after out. The bias cell is left out
# for its cost: it moves the cascode's gate through vcas, and at ss_cold its mirror output, mirror
# diode and vcas diode each move the latency by at most 3.3 ps per sigma, which adds about 1 % to the
# spread in quadrature. The reference and the vcas leg, and with them the current into ibias, move
# vcas by under 0.1 mV per sigma there in the equations.
PATH = (("discriminator", "input_n"), ("discriminator", "armed_n"), ("discriminator", "input_p"),
        ("discriminator", "buffer_n"), ("discriminator", "buffer_p"), ("anode_stage", "cascode"))


def matching_constants(path=None):
    """{parameter: constant in V um} of every sw_mm_vth0_ parameter of the PDK's global model file."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise EquationError("PDK_ROOT is not set, so the PDK's mismatch model cannot be read")
        path = Path(root) / MATCHING
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"{path}: no mismatch model")
    constants = {}
    for line in path.read_text(errors="replace").splitlines():
        match = MATCHING_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise EquationError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise EquationError(f"{path}: {match[1]} is {value}, not a positive constant")
        constants[match[1]] = value
    if not constants:
        raise EquationError(f"{path}: no sw_mm_vth0_ parameter")
    return constants


def threshold_sigma(device, constants):
    """A device's threshold sigma in V as the Monte Carlo draws it. The netlists give a device's fingers
    as the instance's m, which copies one draw of the model's subcircuit, and as the subcircuit's mult,
    which divides that draw's sigma by the square root of the fingers, as independent fingers average.
    tests/test_spread.py checks this with ngspice."""
    if device.model not in MISMATCH:
        raise EquationError(f"{device.name}: no mismatch model for {device.model}")
    parameter, factor = MISMATCH[device.model]
    if parameter not in constants:
        raise EquationError(f"the PDK's mismatch model lacks {parameter}")
    return constants[parameter] * factor(device.width_um) / math.sqrt(device.width_um * device.length_um * device.fingers)


def root_sum_square(changes):
    values = list(changes)
    if not values or not all(math.isfinite(value) for value in values):
        raise EquationError(f"no spread from the changes {values!r}")
    return math.sqrt(sum(value * value for value in values))


def _shifted(circuit):
    """One circuit for each device of PATH with its threshold raised by its sigma, kept with the circuit
    so that both excess biases share their figures that do not depend on it."""
    key = ("_shifted",)
    if key not in circuit.cache:
        constants = matching_constants()
        circuit.cache[key] = [circuit.offset({(cell, name): threshold_sigma(circuit.device(cell, name), constants)})
                              for cell, name in PATH]
    return circuit.cache[key]


# Time step of the detections the spread compares. Each change is taken between two detections on
# the same step, so most of the step's error cancels: at twice the latency's step the spread moves by
# 0.3 % against a step of 1 ps, and it costs 0.25 s of CPU per evaluation in place of 0.38 s.
SPREAD_STEP = 4e-12


def _out(circuit, c):
    return detection(circuit, c, step=SPREAD_STEP)["out"]


@cached()
def latency_spread(circuit, c):
    """The latency's sigma under threshold mismatch: the root sum of squares of the latency's change
    when each device of PATH has its threshold raised by its sigma, the others held."""
    nominal = _out(circuit, c)
    return root_sum_square(_out(shifted, c) - nominal for shifted in _shifted(circuit))
