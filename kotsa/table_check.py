import math
import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from kotsa import devices as devices_module
from kotsa import spice, tables

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quench_frontend.limits.toml"
RUNS = ROOT / "build" / "check-tables"
POINT_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.10
# a threshold near 0 V (the native device, or a PMOS at fs) passes within 1 mV where 1 % is less
THRESHOLD_ABSOLUTE = 1e-3
AC_FREQUENCY = 1e6


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    kind: str
    width: float
    length: float
    vgs: float
    vds: float
    vsb: float
    sign: int
    area: float
    perimeter: float


@dataclass(frozen=True)
class Comparison:
    corner: str
    device: str
    figure: str
    table: float
    direct: float
    tolerance: float
    absolute: float = 0.0

    @property
    def error(self):
        if self.table == 0:
            return math.inf if self.direct != 0 else 0.0
        return abs(self.direct - self.table) / abs(self.table)

    @property
    def passed(self):
        difference = abs(self.direct - self.table)
        if not math.isfinite(difference):
            return False
        return self.error <= self.tolerance or difference <= self.absolute


def locked_corners(path=LIMITS):
    """{corner name: (process, temperature, vdd, vq)} of the locked specification."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no limits file")
    try:
        entries = tomllib.loads(path.read_text())["corner"]
        return {c["name"]: (c["process"], float(c["temp"]), float(c["vdd"]), float(c["params"]["vq"])) for c in entries}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{path}: no readable corner list: {error}") from error


def temperatures(corners, processes):
    """The temperature at which each process is checked: that of its first locked corner."""
    found = {}
    for process, temperature, _, _ in corners.values():
        found.setdefault(process, temperature)
    missing = [p for p in processes if p not in found]
    if missing:
        raise CheckError(f"no locked corner uses the process {', '.join(missing)}")
    return {p: found[p] for p in processes}


def _nearest(values, target):
    return min(values, key=lambda v: (abs(v - target), v))


def points(grid):
    """An on point and an off point of each family, both on the grid."""
    chosen = []
    for family in grid.families.values():
        on_gate = _nearest(family.vgs, 0.6 * family.vgs[-1])
        middle_rail = family.rails[len(family.rails) // 2]
        chosen.append(("on", Point(family.name, family.kind, family.width, family.lengths[len(family.lengths) // 2],
                                   on_gate, middle_rail, family.vsb[len(family.vsb) // 2], family.sign,
                                   family.area, family.perimeter)))
        chosen.append(("off", Point(family.name, family.kind, family.width, family.lengths[0],
                                    0.0, family.rails[-1], 0.0, family.sign, family.area, family.perimeter)))
    return chosen


def render(corner, temperature, chosen, library):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("table_check.sp.j2").render(
        corner=corner, temperature=temperature, points=chosen, library=library, gmin=tables.GMIN, abstol=tables.ABSTOL,
        frequency=AC_FREQUENCY)


def simulate(corner, temperature, chosen, library, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    output = spice.run(render(corner, temperature, chosen, library), folder, timeout=600)
    return spice.figures(output)


def _figure(figures, name, corner):
    if name not in figures:
        raise CheckError(f"{corner}: the direct run printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CheckError(f"{corner}: the direct run printed {name} = {value}")
    return value


def compare(table_set, corner, temperature, chosen, figures):
    results = []
    for state, point in chosen:
        key = f"{state}_{point.device}"
        at = dict(corner=corner, length=point.length, vgs=point.vgs, vds=point.vds, temperature=temperature, vsb=point.vsb)
        width = point.width

        def table(quantity):
            return table_set.value(point.device, quantity, **at)

        current = Comparison(corner, point.device, f"{state} id", table("id") * width,
                             _figure(figures, f"{key}_id", corner), POINT_TOLERANCE)
        results.append(current)
        if state == "off":
            continue
        results += [
            Comparison(corner, point.device, "gm", table("gm") * width, _figure(figures, f"{key}_gm", corner), POINT_TOLERANCE),
            Comparison(corner, point.device, "gds", table("gds") * width, _figure(figures, f"{key}_gds", corner), POINT_TOLERANCE),
            Comparison(corner, point.device, "vth", table("vth"), _figure(figures, f"{key}_vth", corner), POINT_TOLERANCE,
                       THRESHOLD_ABSOLUTE),
            Comparison(corner, point.device, "cgg against ac", table("cgg") * width,
                       _figure(figures, f"{key}_cgg_ac", corner), CAPACITANCE_TOLERANCE),
            Comparison(corner, point.device, "cdd against ac", table("cdd") * width,
                       _figure(figures, f"{key}_cdd_ac", corner), CAPACITANCE_TOLERANCE),
        ]
    return results


def review_facts(table_set, corners):
    """The three figures the design review rests on, read from the tables."""
    facts = []

    def at(name):
        if name not in corners:
            raise CheckError(f"the locked specification has no corner {name}")
        return corners[name]

    for name in ("tt", "ff_hot"):
        process, temperature, vdd, _ = at(name)
        for length in (0.35, 1.0):
            current = table_set.leakage("pfet_01v8_lvt", process, length, vdd, temperature)
            width = table_set.family("pfet_01v8_lvt").width
            facts.append(f"pfet_01v8_lvt {width}/{length} um off current at {name} ({process}, {temperature:g} C, "
                         f"{vdd} V drain): {current * 1e9:.4g} nA")
    process, temperature, vdd, vq = at("ss_cold")
    pull_down = table_set.value("nfet_g5v0d10v5", "id", process, 0.5, vdd, vq, temperature)
    latch = table_set.value("pfet_g5v0d10v5", "id", process, 0.5, vq, vq, temperature)
    facts.append(f"at ss_cold ({process}, {temperature:g} C), L 0.5 um, drain at {vq} V: nfet_g5v0d10v5 at a {vdd} V "
                 f"gate {pull_down * 1e6:.4g} uA/um, pfet_g5v0d10v5 at {vq} V {latch * 1e6:.4g} uA/um, "
                 f"ratio {latch / pull_down:.3g}")
    for name, (process, temperature, _, _) in corners.items():
        threshold = table_set.value("nfet_03v3_nvt", "vth", process, 0.5, 0.0, 0.1, temperature)
        facts.append(f"nfet_03v3_nvt 0.42/0.5 um threshold at {name} ({process}, {temperature:g} C, VDS 0.1 V): "
                     f"{threshold * 1e3:.1f} mV")
    return facts


def run(folder=devices_module.FOLDER, runs=RUNS, limits=LIMITS, jobs=None):
    """Compare the tables with direct runs at every corner; returns (comparisons, facts)."""
    table_set = devices_module.Tables(folder)
    corners = locked_corners(limits)
    checked = temperatures(corners, table_set.corners)
    library = tables.model_library()
    chosen = points(table_set.grid)
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=min(jobs, len(checked))) as pool:
        outputs = dict(zip(checked, pool.map(
            lambda c: simulate(c, checked[c], chosen, library, Path(runs) / c), checked)))
    comparisons = []
    for corner, figures in outputs.items():
        comparisons += compare(table_set, corner, checked[corner], chosen, figures)
    return comparisons, review_facts(table_set, corners)


def report(comparisons, facts):
    lines = [f"{'corner':6} {'device':15} {'figure':15} {'table':>12} {'direct':>12} {'error':>8}  result"]
    for c in comparisons:
        lines.append(f"{c.corner:6} {c.device:15} {c.figure:15} {c.table:12.5g} {c.direct:12.5g} "
                     f"{c.error * 100:7.3f}%  {'pass' if c.passed else 'FAIL'} (within {c.tolerance:.0%})")
    failed = [c for c in comparisons if not c.passed]
    lines.append("")
    lines += facts
    lines.append("")
    lines.append(f"check-tables: {len(comparisons) - len(failed)} of {len(comparisons)} comparisons pass")
    return "\n".join(lines), not failed and bool(comparisons)
