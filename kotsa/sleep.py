"""The sleep check: in sleep at tt the bias branch carries no current."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from kotsa import spice, table_check

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "quench_frontend.toml"
RUNS = ROOT / "build" / "check-sleep"
CORNER = "tt"
BLOCK = "quench_frontend"
# a tenth of the 1 uA bias
LIMIT_NA = 100.0
FALL_S = 10e-9
EDGE_S = 100e-12
SETTLE_S = 1e-6
AFTER_S = 50e-9
FIGURES = ("armed_before", "parked", "sleep_ibias_na", "sleep_vdd_na", "sleep_vq_na", "sleep_na")
JUDGED = {"sleep_ibias_na": "the current into ibias from the periphery mirror",
          "sleep_na": "the sum into the vdd, vq and ibias pins"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SleepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    figure: str
    value_na: float
    limit_na: float

    @property
    def passed(self):
        return math.isfinite(self.value_na) and self.value_na < self.limit_na


def configuration(path=CONFIGURATION):
    """(simulator options, the schematic netlists of every cell) from the sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise SleepError(f"{path}: no configuration")
    try:
        data = tomllib.loads(path.read_text())
        options = data["spice"]["options"]
        netlists = [ROOT / cell["schematic"] for cell in data["cell"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SleepError(f"{path}: no readable [spice] options or [[cell]] schematics: {error}") from error
    missing = [str(p) for p in netlists if not p.is_file()]
    if missing:
        raise SleepError(f"missing netlists: {', '.join(missing)}")
    if not any(p.name == f"{BLOCK}.spice" for p in netlists):
        raise SleepError(f"{path}: no schematic of {BLOCK}")
    return options, netlists


def render(path=CONFIGURATION, limits=table_check.LIMITS):
    corners = table_check.locked_corners(limits)
    if CORNER not in corners:
        raise SleepError(f"{limits}: no corner {CORNER}")
    process, temperature, vdd, vq = corners[CORNER]
    options, netlists = configuration(path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    measure = FALL_S + EDGE_S / 2 + SETTLE_S
    return environment.get_template("sleep.sp.j2").render(
        corner=CORNER, library=spice.model_library(), process=process, temperature=temperature, vdd=vdd, vq=vq,
        options=options, netlists=netlists, fall_s=FALL_S, edge_s=EDGE_S, measure_s=measure,
        stop_s=measure + AFTER_S)


def figures(output):
    """The check's figures from ngspice's output; a missing, repeated or unreadable one fails."""
    found = {}
    for line in output.splitlines():
        name, equals, text = line.strip().partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        text = text.strip()
        if name in found or not NUMBER.fullmatch(text):
            raise SleepError(f"unreadable or repeated figure in the line {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SleepError(f"{name} is {value}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SleepError(f"ngspice printed no {', '.join(missing)}")
    return found


def judge(found):
    """The judged currents, each against the limit; the block must have been armed before en fell."""
    if found["armed_before"] != 1:
        raise SleepError("the block was not in the armed idle state before en fell")
    if found["parked"] != 1:
        raise SleepError("the block was not asleep with the anode parked at vq when the currents were read")
    return [Result(name, found[name], LIMIT_NA) for name in JUDGED]


def report(results):
    if not results:
        raise SleepError("no current was judged")
    lines = [f"check-sleep at {CORNER}, 1 us after en falls from the armed idle state",
             f"{'figure':16} {'current':>12} {'limit':>9}  result"]
    for r in results:
        lines.append(f"{r.figure:16} {r.value_na:9.4g} nA {r.limit_na:6g} nA  {'pass' if r.passed else 'FAIL'}"
                     f"  ({JUDGED[r.figure]})")
    worst = max(results, key=lambda r: r.value_na if math.isfinite(r.value_na) else math.inf)
    failed = [r for r in results if not r.passed]
    if any(r.figure == "sleep_ibias_na" for r in failed):
        lines.append("check-sleep: the bias branch conducts in sleep")
    if failed:
        lines.append(f"check-sleep: FAIL, worst {worst.figure} {worst.value_na:.4g} nA against {LIMIT_NA:g} nA")
    else:
        lines.append(f"check-sleep: pass, worst {worst.figure} {worst.value_na:.4g} nA against {LIMIT_NA:g} nA")
    return "\n".join(lines), not failed


def run(runs=RUNS, path=CONFIGURATION):
    output = spice.run(render(path), Path(runs), timeout=300)
    found = figures(output)
    text, passed = report(judge(found))
    pins = ", ".join(f"{name} {found[name]:.4g} nA" for name in ("sleep_vdd_na", "sleep_vq_na", "sleep_ibias_na"))
    return f"{text}\npins: {pins}", passed
