import json
import math
from dataclasses import dataclass
from pathlib import Path

from kotsa import equations as eq
from kotsa import specification
from kotsa.design import DesignError
from kotsa.devices import DeviceError

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "predict" / "quench_frontend.json"


# figure of each row in the row's unit, from the equations at one condition
FIGURES = {
    "latency": lambda circuit, c: eq.latency(circuit, c) * 1e12,
    "latency_3sigma_slow": lambda circuit, c: (eq.latency(circuit, c) + 3 * eq.latency_spread(circuit, c)) * 1e12,
    "jitter": lambda circuit, c: eq.jitter(circuit, c) * 1e12,
    "dead_time": lambda circuit, c: eq.dead_time(circuit, c) * 1e9,
    "enable_to_armed": lambda circuit, c: eq.enable_to_armed(circuit, c) * 1e9,
    "armed_current": lambda circuit, c: eq.armed_current(circuit, c) * 1e6,
    "sleep_current": lambda circuit, c: eq.sleep_current(circuit, c) * 1e9,
    "latency_shift": lambda circuit, c: eq.latency_shift(circuit, c) * 1e12,
    "area": lambda circuit, c: eq.area(circuit),
    "anode_sense_max": lambda circuit, c: eq.sense_max(circuit, c),
    "anode_recharge": lambda circuit, c: eq.recharge(circuit, c) * 1e9,
    "anode_added_capacitance": lambda circuit, c: eq.added_capacitance(circuit, c) * 1e15,
    "sense_lag": lambda circuit, c: eq.sense_lag(circuit, c) * 1e12,
    "sense_max": lambda circuit, c: eq.sense_max(circuit, c),
    "quench_hold": lambda circuit, c: eq.quench_hold(circuit, c) * 1e9,
    "deadtime_recharge_rearm": lambda circuit, c: eq.recharge_rearm(circuit, c) * 1e9,
    "holdoff_step": lambda circuit, c: eq.holdoff_step(circuit, c) * 100,
    "holdoff_code7": lambda circuit, c: eq.holdoff(circuit, c, 7) * 1e9,
    "holdoff_precharge": lambda circuit, c: eq.precharge(circuit, c) * 1e9,
    "bias_wakeup": lambda circuit, c: eq.bias_wakeup(circuit, c) * 1e9,
    "discriminator_threshold": lambda circuit, c: eq.discriminator_threshold(circuit, c),
    "discriminator_delay": lambda circuit, c: eq.discriminator_delay(circuit, c) * 1e12,
    "level_shifter_quench_fall": lambda circuit, c: eq.shifter_edge(circuit, c, "quench_shifter", False) * 1e9,
    "level_shifter_quench_rise": lambda circuit, c: eq.shifter_edge(circuit, c, "quench_shifter", True) * 1e9,
    "level_shifter_reset_rise": lambda circuit, c: eq.shifter_edge(circuit, c, "reset_shifter", True) * 1e9,
    "level_shifter_reset_fall": lambda circuit, c: eq.shifter_edge(circuit, c, "reset_shifter", False) * 1e9,
    "thin_oxide_drain_max": lambda circuit, c: eq.thin_oxide_drain_max(circuit, c),
}
# rows that no equation predicts, with the reason
UNPREDICTED = {
    "latency_sigma": "the Monte Carlo at tt; latency_3sigma_slow holds the spread at ss_cold, where it is larger",
    "holdoff_code0_mismatch": "a Monte Carlo row; the equations give the nominal hold-off at code 0, with the precharge "
                              "device's leakage against the leg",
    "anode_sense_convergence": "a property of the simulator's gmin, not of the sizes",
    "sense_max_convergence": "a property of the simulator's gmin, not of the sizes",
    "current_drain_convergence": "a property of the simulator's gmin, not of the sizes",
    "sense_max_current": "the current bench's copy of sense_max, whose row the equation predicts",
    "thin_oxide_drain_max_current": "the current bench's copy of thin_oxide_drain_max, whose row the equation predicts",
    "jitter_distinct_crossings": "a count of the jitter bench's windows, which holds its noise sources apart",
    "sense_max_jitter": "the jitter bench's windows end before the quench, below the parked level that sense_max predicts",
    "thin_oxide_drain_max_jitter": "the jitter bench's windows end before the shifters switch, so thin_oxide_drain_max predicts the highest level",
}


@dataclass(frozen=True)
class Check:
    """A condition of the design that no row names but the equations need: a least value."""
    name: str
    unit: str
    least: float
    figure: object
    about: str


CHECKS = (
    Check("shifter_flip", "", eq.FLIP_RATIO, lambda circuit, c: min(
        eq.shifter(circuit, c, name)["flip_ratio"] for name in ("quench_shifter", "reset_shifter")),
        "pull-down over latch PMOS current at the shifter's trip point (R8)"),
    Check("shifter_park_flip", "", eq.FLIP_RATIO, lambda circuit, c: eq.park_flip(circuit, c),
          "park branch over latch PMOS current at the shifter's trip point, which sets the latch in sleep"),
    Check("break_before_make", "ns", 0.0, lambda circuit, c: eq.break_before_make(circuit, c) * 1e9,
          "quench switch off to reset switch on"),
    Check("sleep_break", "ns", 0.0, lambda circuit, c: eq.sleep_break(circuit, c) * 1e9,
          "en falling in the reset pulse: reset switch off to quench switch on"),
    Check("reset_pulse", "ns", eq.PULSE_MARGIN * 1e9, lambda circuit, c: eq.pulse_margin(circuit, c) * 1e9,
          "reset pulse end less the recharge end"),
    Check("detect_release", "ns", 0.0, lambda circuit, c: eq.release_margin(circuit, c) * 1e9,
          "armed rising at the pulse end less the discriminator released and the sense node below threshold"),
)


@dataclass
class Result:
    name: str
    kind: str
    unit: str
    limit: str
    worst: float = None
    where: str = ""
    margin: float = None
    note: str = ""
    values: dict = None

    @property
    def met(self):
        return self.margin is not None and self.margin >= 0


def _conditions(spec, row_corners, vex):
    for name in row_corners:
        corner = spec.corners[name]
        for value in (vex or (corner.vex,)):
            yield (f"{name} vex={value:g}" if vex else name), eq.Condition.of(corner, value)


def _evaluate(figure, circuit, spec, corners, vex):
    values = {}
    for where, condition in _conditions(spec, corners, vex):
        try:
            values[where] = float(figure(circuit, condition))
        except (eq.EquationError, DeviceError) as error:
            values[where] = math.nan
            values.setdefault("errors", []).append(f"{where}: {error}")
    return values


def _worst(values, largest):
    numbers = {k: v for k, v in values.items() if k != "errors"}
    if any(math.isnan(v) for v in numbers.values()):
        where = next(k for k, v in numbers.items() if math.isnan(v))
        return math.nan, where
    where = (max if largest else min)(numbers, key=lambda k: numbers[k])
    return numbers[where], where


def predict(circuit, spec, names=None):
    """Every row and check at every corner and excess bias it names, each with its worst value; names
    keeps only the rows and checks named."""
    results = []
    for row in spec.rows.values():
        if names is not None and row.name not in names:
            continue
        kind = "stretch" if row.stretch else ("binding" if row.locked else "own")
        result = Result(row.name, kind, row.unit, row.describe())
        if row.name not in FIGURES:
            result.note = UNPREDICTED.get(row.name) or ("a figure of the functional bench alone"
                                                        if row.name.startswith("function_") else "no equation")
            results.append(result)
            continue
        values = _evaluate(FIGURES[row.name], circuit, spec, row.corners, row.vex)
        result.worst, result.where = _worst(values, largest=row.high is not None)
        result.margin = row.margin(result.worst) if not math.isnan(result.worst) else -math.inf
        result.values = values
        if "errors" in values:
            result.note = "; ".join(values["errors"])
        results.append(result)
    for check in CHECKS:
        if names is not None and check.name not in names:
            continue
        result = Result(check.name, "check", check.unit, f"at least {check.least:g} {check.unit}".strip())
        values = _evaluate(check.figure, circuit, spec, list(spec.corners), (2.0, 3.0))
        result.worst, result.where = _worst(values, largest=False)
        if math.isnan(result.worst):
            result.margin = -math.inf
        else:
            result.margin = (result.worst - check.least) / (abs(check.least) if check.least else 1.0)
        result.values = values
        result.note = "; ".join(values.get("errors", [])) or check.about
        results.append(result)
    return results


def table(results):
    lines = [f"{'row':26} {'kind':8} {'limit':22} {'worst':>10}  {'where':18} {'margin':>8}"]
    for r in results:
        if r.worst is None:
            lines.append(f"{r.name:26} {r.kind:8} {r.limit:22} {'':>10}  {'':18} {'':>8}  not predicted: {r.note}")
            continue
        margin = "miss" if not r.met else f"{r.margin * 100:7.1f}%"
        worst = "error" if math.isnan(r.worst) else f"{r.worst:10.4g}"
        lines.append(f"{r.name:26} {r.kind:8} {r.limit:22} {worst:>10}  {r.where:18} {margin:>8}")
    return "\n".join(lines)


def write(results, path=OUTPUT, design=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for r in results:
        entry = {"name": r.name, "kind": r.kind, "unit": r.unit, "limit": r.limit, "worst": r.worst,
                 "where": r.where, "margin": r.margin, "met": r.met if r.worst is not None else None,
                 "note": r.note, "values": {k: v for k, v in (r.values or {}).items() if k != "errors"}}
        rows.append({k: (None if isinstance(v, float) and not math.isfinite(v) else v) for k, v in entry.items()})
    path.write_text(json.dumps({"design": str(design) if design else None, "rows": rows}, indent=1) + "\n")
    return path


def run(design_path, tables, spec_path=specification.CONFIGURATION, output=OUTPUT):
    from kotsa import design
    block = design.load_block(design_path)
    circuit = eq.Circuit(tables, block)
    spec = specification.load(spec_path)
    results = predict(circuit, spec)
    write(results, output, design_path)
    return results
