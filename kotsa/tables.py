import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import yaml

from kotsa import spice

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "design" / "devices.yaml"
TEMPLATES = ROOT / "templates"
KIT = "sky130"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
# Every node of the sweeps is held by a source, so gmin only shunts the junctions. At the benches'
# 1e-15 its current would stand for the cold off current of the thick PMOS, so the sweeps use less.
GMIN = 1e-18
# ngspice's default abstol of 1 pA would leave sub-picoampere off currents unconverged
ABSTOL = 1e-18
# op parameters read from ngspice for every point; the capacitances are combined in _quantities
PARAMETERS = ("gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdd", "capbd")
QUANTITIES = ("id", "gm", "gds", "vth", "cgg", "cgd", "cdd", "cjd")
PER_WIDTH = {"id", "gm", "gds", "cgg", "cgd", "cdd", "cjd"}


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    name: str
    kind: str
    width: float
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    rails: tuple
    diffusion_length: float

    @property
    def sign(self):
        return 1 if self.kind == "n" else -1

    @property
    def area(self):
        return round(self.width * self.diffusion_length, 6)

    @property
    def perimeter(self):
        return round(self.width + 2 * self.diffusion_length, 6)

    @property
    def vgs_start(self):
        return self.vgs[0]

    @property
    def vgs_stop(self):
        return self.vgs[-1]

    @property
    def vgs_step(self):
        return round(self.vgs[1] - self.vgs[0], 9)


@dataclass(frozen=True)
class Grid:
    kit: str
    corners: tuple
    temperatures: tuple
    families: dict
    source: dict


def _ascending(where, values):
    if not isinstance(values, list) or not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise TableError(f"{where}: expected a list of numbers, got {values!r}")
    values = tuple(float(v) for v in values)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{where}: values must rise, got {list(values)}")
    return values


def _sweep(where, value):
    if not isinstance(value, dict) or set(value) != {"start", "stop", "step"}:
        raise TableError(f"{where}: expected start, stop and step, got {value!r}")
    start, stop, step = (value[k] for k in ("start", "stop", "step"))
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (start, stop, step)) or step <= 0 or stop <= start:
        raise TableError(f"{where}: expected start below stop and a positive step, got {value!r}")
    count = round((stop - start) / step)
    if abs(start + count * step - stop) > 1e-9:
        raise TableError(f"{where}: the step {step} does not divide {start} to {stop}")
    return tuple(round(start + index * step, 9) for index in range(count + 1))


def parse_grid(data, source="grid"):
    if not isinstance(data, dict):
        raise TableError(f"{source}: expected a mapping at the top level")
    for key in ("kit", "corners", "temperatures_c", "diffusion_length_um", "families"):
        if key not in data:
            raise TableError(f"{source}: missing key {key!r}")
    if data["kit"] != KIT:
        raise TableError(f"{source}: kit {data['kit']!r} is not supported; the tables cover {KIT}")
    corners = data["corners"]
    if not isinstance(corners, list) or not corners or not all(c in ("tt", "ss", "ff", "sf", "fs") for c in corners):
        raise TableError(f"{source}: corners must be a list from tt, ss, ff, sf and fs, got {corners!r}")
    temperatures = _ascending(f"{source}: temperatures_c", data["temperatures_c"])
    diffusion = data["diffusion_length_um"]
    if not isinstance(diffusion, (int, float)) or diffusion <= 0:
        raise TableError(f"{source}: diffusion_length_um must be a positive number")
    families = {}
    if not isinstance(data["families"], dict) or not data["families"]:
        raise TableError(f"{source}: families must map device names to their grids")
    for name, entry in data["families"].items():
        where = f"{source}: families.{name}"
        if not isinstance(entry, dict):
            raise TableError(f"{where}: expected a mapping")
        for key in ("type", "finger_width_um", "lengths_um", "vgs", "vds", "vsb", "rails"):
            if key not in entry:
                raise TableError(f"{where}: missing key {key!r}")
        if entry["type"] not in ("n", "p"):
            raise TableError(f"{where}: type must be n or p, got {entry['type']!r}")
        width = entry["finger_width_um"]
        if not isinstance(width, (int, float)) or width <= 0:
            raise TableError(f"{where}: finger_width_um must be a positive number")
        vds = _ascending(f"{where}.vds", entry["vds"])
        vsb = _ascending(f"{where}.vsb", entry["vsb"])
        rails = _ascending(f"{where}.rails", entry["rails"])
        vgs = _sweep(f"{where}.vgs", entry["vgs"])
        if 0.0 not in vsb:
            raise TableError(f"{where}: vsb must hold 0")
        if 0.0 not in vgs:
            raise TableError(f"{where}: vgs must hold 0, where the off current is read")
        missing = [rail for rail in rails if rail not in vds]
        if missing:
            raise TableError(f"{where}: rails {missing} are not among the vds values")
        if entry["type"] == "p" and vsb != (0.0,):
            raise TableError(f"{where}: the PMOS families are swept with the body at the source only")
        families[name] = Family(name, entry["type"], float(width), _ascending(f"{where}.lengths_um", entry["lengths_um"]),
                                vgs, vds, vsb, rails, float(diffusion))
    return Grid(data["kit"], tuple(corners), temperatures, families, data)


def load_grid(path=GRID):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such grid")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TableError(f"{path}: not readable as YAML: {error}") from error
    return parse_grid(data, str(path))


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise TableError(f"no model library at {path}")
    return path


INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)


def included_files(library):
    """The library and every file its .include lines reach, in every section, as absolute paths."""
    found, waiting = set(), [Path(library).resolve()]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        if not path.is_file():
            raise TableError(f"the model library includes {path}, which does not exist")
        found.add(path)
        text = path.read_text(errors="replace")
        waiting += [(path.parent / name).resolve() for name in INCLUDE.findall(text)]
    return sorted(found)


def model_checksums(library, root):
    """sha256 of the library file, and of the library with every file it includes, in path order,
    each named by its path below root."""
    library, root = Path(library), Path(root).resolve()
    combined = hashlib.sha256()
    for path in included_files(library):
        combined.update(path.relative_to(root).as_posix().encode())
        combined.update(hashlib.sha256(path.read_bytes()).digest())
    return {"library": hashlib.sha256(library.read_bytes()).hexdigest(), "included": combined.hexdigest()}


def ngspice_version():
    executable = shutil.which("ngspice")
    if executable is None:
        raise TableError("ngspice is not on PATH")
    output = subprocess.run([executable, "-v"], capture_output=True, text=True, timeout=60).stdout
    match = re.search(r"ngspice-(\S+)", output)
    if not match:
        raise TableError(f"ngspice -v printed no version: {output[:200]!r}")
    return match.group(1)


def render(grid, corner, library):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("tables.sp.j2").render(
        corner=corner, library=library, gmin=GMIN, abstol=ABSTOL, families=list(grid.families.values()),
        temperatures=grid.temperatures, quantities=PARAMETERS)


def _columns(family):
    return 1 + 2 + len(family.lengths) * (1 + len(PARAMETERS))


def _read(family, grid, folder):
    path = Path(folder) / f"{family.name}.txt"
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep for {family.name}")
    try:
        numbers = np.array(path.read_text().split(), dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: unreadable number: {error}") from error
    columns = _columns(family)
    shape = (len(grid.temperatures), len(family.vsb), len(family.vds), len(family.vgs), columns)
    if numbers.size != np.prod(shape):
        raise TableError(f"{path}: {numbers.size} numbers, expected {int(np.prod(shape))} for the grid {shape[:-1]}")
    data = numbers.reshape(shape)
    sign = family.sign
    checks = (
        (data[..., 0], sign * np.array(family.vgs)[None, None, None, :], "gate sweep"),
        (data[..., 1], sign * np.array(family.vds)[None, None, :, None], "drain voltage"),
        (data[..., 2], -np.array(family.vsb)[None, :, None, None], "body voltage"),
    )
    for found, expected, what in checks:
        if not np.allclose(found, np.broadcast_to(expected, found.shape), atol=1e-6):
            raise TableError(f"{path}: the {what} does not follow the grid")
    return data


def _quantities(family, data):
    """{quantity: array (length, vgs, vds, vsb, temperature)} in SI units, per um of width where PER_WIDTH."""
    result = {name: [] for name in QUANTITIES}
    block = 1 + len(PARAMETERS)
    for index in range(len(family.lengths)):
        start = 3 + index * block
        columns = {"current": data[..., start]}
        columns.update({name: data[..., start + 1 + k] for k, name in enumerate(PARAMETERS)})
        # ngspice's BSIM4 cgg, cgd and cdd leave out the overlap capacitances, and its cgd is
        # dQg/dVd; these sums match the admittances of an AC run (make check-tables compares them).
        values = {
            "id": np.abs(columns["current"]),
            "gm": np.abs(columns["gm"]),
            "gds": np.abs(columns["gds"]),
            # ngspice gives vth already turned for the PMOS, positive in enhancement
            "vth": columns["vth"],
            "cgg": columns["cgg"] + columns["cgso"] + columns["cgdo"] + columns["cgbo"],
            "cgd": columns["cgdo"] - columns["cgd"],
            "cdd": columns["cdd"] + columns["cgdo"] + columns["capbd"],
            "cjd": columns["capbd"],
        }
        for name, value in values.items():
            if name in PER_WIDTH:
                value = value / family.width
            # stored axes: length, vgs, vds, vsb, temperature
            result[name].append(np.transpose(value, (3, 2, 1, 0)))
    return {name: np.stack(arrays) for name, arrays in result.items()}


def sweep(grid, corner, folder, library):
    """Run one corner in folder; returns {family.quantity: array}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    output = spice.run(render(grid, corner, library), folder, timeout=1800)
    if "tables done" not in output:
        raise TableError(f"ngspice stopped before the end of the sweeps in {folder}, see run.log")
    arrays = {}
    for family in grid.families.values():
        for name, value in _quantities(family, _read(family, grid, folder)).items():
            arrays[f"{family.name}.{name}"] = value
        (folder / f"{family.name}.txt").unlink()
    return arrays


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def build(output, grid_path=GRID, jobs=None):
    """Sweep every corner of the grid in parallel and write output/CORNER.npz and output/manifest.json."""
    grid = load_grid(grid_path)
    library = model_library()
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    runs = output / "runs"
    jobs = jobs or len(os.sched_getaffinity(0))
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=min(jobs, len(grid.corners))) as pool:
        results = dict(zip(grid.corners, pool.map(lambda c: sweep(grid, c, runs / c, library), grid.corners)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    files = {}
    for corner, arrays in results.items():
        path = output / f"{corner}.npz"
        np.savez_compressed(path, **arrays)
        files[corner] = {"file": path.name, "sha256": _digest(path)}
    manifest = {
        "kit": grid.kit,
        "ngspice": ngspice_version(),
        "model": {"path": LIBRARY.as_posix(), "sha256": model_checksums(library, os.environ["PDK_ROOT"])},
        "gmin": GMIN,
        "abstol": ABSTOL,
        "grid": grid.source,
        "axes": ["length_um", "vgs", "vds", "vsb", "temperature_c"],
        "units": {"id": "A/um", "gm": "S/um", "gds": "S/um", "vth": "V", "cgg": "F/um", "cgd": "F/um",
                  "cdd": "F/um", "cjd": "F/um"},
        "signs": "PMOS voltages, currents and thresholds are source-referred magnitudes",
        "corners": files,
    }
    (output / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return {"corners": len(results), "wall_s": time.monotonic() - start, "cpu_s": cpu}
