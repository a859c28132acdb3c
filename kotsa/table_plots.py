from dataclasses import dataclass
from pathlib import Path

import jinja2
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from kotsa import devices

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
TEMPLATE = "device_tables.md.j2"
DOCUMENT = "device_tables.md"
PLOTS = "device_tables"
GENERATOR = "kotsa.table_plots"
TARGET = "make doc-tables"
CORNER = "tt"
TEMPERATURE = 27.0
HOT = 85.0
CURRENT_FLOOR = 1e-12
SIZE = (5.0, 3.5)
DPI = 100
MEANINGS = {
    "id": "drain current",
    "gm": "transconductance",
    "gds": "output conductance",
    "vth": "threshold voltage as ngspice gives it, positive in enhancement for both types",
    "cgg": "gate capacitance, overlaps included",
    "cgd": "gate-to-drain capacitance, overlap included",
    "cdd": "drain capacitance, overlap and junction included",
    "cjd": "drain junction capacitance",
}
DERIVED = (
    ("gm_id", "1/V", "gm/ID, the transconductance efficiency"),
    ("gm_gds", "1", "gm/gds, the intrinsic gain"),
    ("ft", "Hz", "gm/(2 pi cgg), the transit frequency"),
)


@dataclass
class Curve:
    label: str
    x: list
    y: list


@dataclass
class Plot:
    file: str
    title: str
    xlabel: str
    ylabel: str
    curves: list
    xscale: str = "linear"
    yscale: str = "linear"
    xticks: tuple = ()
    floor: float = None


def _number(value):
    return f"{value:g}"


def _list(values):
    return ", ".join(_number(value) for value in values)


def _sentence_list(words):
    words = [str(word) for word in words]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _span(values):
    if len(values) == 1:
        return _number(values[0])
    return f"{_number(values[0])} to {_number(values[-1])}, {len(values)} values"


def _scientific(value):
    return f"{value:.3g}" if 1e-3 <= abs(value) < 1e3 else f"{value:.2e}"


def _manifest(tables, *keys):
    entry = tables.manifest
    try:
        for key in keys:
            entry = entry[key]
    except (KeyError, TypeError) as error:
        raise devices.DeviceError(f"{tables.folder / 'manifest.json'}: no entry {'.'.join(keys)}") from error
    return entry


def _source(tables):
    try:
        return tables.folder.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return tables.folder.as_posix()


def drain_voltage(family):
    """The middle rail, the lower of the two middle ones when the count is even."""
    return family.rails[(len(family.rails) - 1) // 2]


def _voltage_names(family):
    return ("VGS", "VDS") if family.kind == "n" else ("|VGS|", "|VDS|")


def _gm_id_plot(tables, device):
    family = tables.family(device)
    vds = drain_voltage(family)
    curves = []
    for length in family.lengths:
        currents, ratios = [], []
        for vgs in family.vgs:
            current = tables.value(device, "id", CORNER, length, vgs, vds, TEMPERATURE)
            if current < CURRENT_FLOOR:
                continue
            currents.append(current)
            ratios.append(tables.value(device, "gm", CORNER, length, vgs, vds, TEMPERATURE) / current)
        curves.append(Curve(f"L = {_number(length)} um", currents, ratios))
    _, drain = _voltage_names(family)
    return Plot(f"{PLOTS}/{device}_gm_id.png", f"{device}, {CORNER}, {_number(TEMPERATURE)} C, {drain} = {_number(vds)} V, VSB = 0",
                "drain current per um, ID/W (A/um)", "gm/ID (1/V)", curves, xscale="log")


def _off_current(tables, device, corner, temperature):
    family = tables.family(device)
    return tables.leakage(device, corner, family.lengths[0], family.rails[-1], temperature) / family.width


def _off_current_plot(tables, device, gmin):
    family = tables.family(device)
    temperatures = list(tables.grid.temperatures)
    curves = []
    for corner in tables.corners:
        currents = [_off_current(tables, device, corner, temperature) for temperature in temperatures]
        curves.append(Curve(corner, temperatures, currents))
    gate, drain = _voltage_names(family)
    return Plot(f"{PLOTS}/{device}_off_current.png",
                f"{device}, all corners, L = {_number(family.lengths[0])} um, {gate} = 0, {drain} = {_number(family.rails[-1])} V",
                "temperature (C)", "off current per um, ID/W (A/um)", curves, yscale="log",
                xticks=tuple(temperatures), floor=gmin * family.rails[-1] / family.width)


def _draw(plot, path, description):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    marker = "o" if plot.xticks else None
    for curve in plot.curves:
        axes.plot(curve.x, curve.y, marker=marker, markersize=3, linewidth=1.2, label=curve.label)
    if plot.floor is not None:
        axes.axhline(plot.floor, color="grey", linestyle="--", linewidth=0.8, label="gmin floor")
    axes.set_xscale(plot.xscale)
    axes.set_yscale(plot.yscale)
    if plot.xticks:
        axes.set_xticks(plot.xticks)
    axes.set_xlabel(plot.xlabel, fontsize=8)
    axes.set_ylabel(plot.ylabel, fontsize=8)
    axes.set_title(plot.title, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=6.5, loc="best")
    # fixed margins, because tight_layout doubles the drawing time of every figure
    figure.subplots_adjust(left=0.15, right=0.97, bottom=0.14, top=0.92)
    # matplotlib writes its version under Software unless told not to, which would make every
    # upgrade rewrite the committed PNGs
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": description})


def _family_row(tables, device):
    family = tables.family(device)
    return {
        "name": device,
        "type": "NMOS" if family.kind == "n" else "PMOS",
        "width": _number(family.width),
        "lengths": _list(family.lengths),
        "vgs": f"{_number(family.vgs_start)} to {_number(family.vgs_stop)} in steps of {_number(family.vgs_step)}",
        "vds": _span(family.vds),
        "vsb": _span(family.vsb),
        "rails": _list(family.rails),
        "plot_drain": _number(drain_voltage(family)),
    }


def _off_current_row(tables, device, gmin):
    family = tables.family(device)
    corner, hot = devices.worst({corner: _off_current(tables, device, corner, HOT) for corner in tables.corners})
    return {
        "name": device,
        "length": _number(family.lengths[0]),
        "drain": _number(family.rails[-1]),
        "typical": _scientific(_off_current(tables, device, CORNER, TEMPERATURE)),
        "hot": _scientific(hot),
        "corner": corner,
        "floor": _scientific(gmin * family.rails[-1] / family.width),
    }


def _conducting(tables, device):
    family = tables.family(device)
    vth = tables.value(device, "vth", CORNER, family.lengths[0], 0.0, family.rails[-1], TEMPERATURE)
    return {"name": device, "vth": _number(round(vth, 3))} if vth < 0 else None


def _fast_nmos_in_sf(tables):
    """True when every NMOS family leaks more in sf than in fs and every PMOS family less."""
    if not {"sf", "fs"} <= set(tables.corners):
        return False
    for device in tables.devices:
        family = tables.family(device)
        sf = _off_current(tables, device, "sf", TEMPERATURE)
        fs = _off_current(tables, device, "fs", TEMPERATURE)
        if (sf > fs) != (family.kind == "n"):
            return False
    return True


def _render(values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(TEMPLATE).render(**values)


def write(output_folder, tables=None):
    """Plot every family of the device tables and write device_tables.md beside the plots; returns the paths written."""
    tables = tables if tables is not None else devices.Tables()
    output_folder = Path(output_folder)

    # every number first
    ngspice = _manifest(tables, "ngspice")
    model = _manifest(tables, "model", "path")
    gmin = float(_manifest(tables, "gmin"))
    units = _manifest(tables, "units")
    unknown = sorted(set(units) - set(MEANINGS))
    if unknown:
        raise devices.DeviceError(f"{tables.folder / 'manifest.json'}: no description for {', '.join(unknown)}")
    plots = []
    for device in tables.devices:
        plots.append(_gm_id_plot(tables, device))
        plots.append(_off_current_plot(tables, device, gmin))
    source = _source(tables)
    document = _render({
        "generator": GENERATOR,
        "source": source,
        "target": TARGET,
        "ngspice": ngspice,
        "model": model,
        "gmin": _number(gmin),
        "kit": tables.grid.kit,
        "corners": _sentence_list(tables.corners),
        "temperatures": _sentence_list(_number(temperature) for temperature in tables.grid.temperatures),
        "corner": CORNER,
        "temperature": _number(TEMPERATURE),
        "hot": _number(HOT),
        "current_floor": _number(CURRENT_FLOOR),
        "families": [_family_row(tables, device) for device in tables.devices],
        "quantities": [{"name": name, "unit": unit, "meaning": MEANINGS[name]} for name, unit in units.items()],
        "derived": [{"name": name, "unit": unit, "meaning": meaning} for name, unit, meaning in DERIVED],
        "plots": [{"name": device, "gm_id": f"{PLOTS}/{device}_gm_id.png",
                   "off_current": f"{PLOTS}/{device}_off_current.png"}
                  for device in tables.devices],
        "off_currents": [_off_current_row(tables, device, gmin) for device in tables.devices],
        "conducting": [row for row in (_conducting(tables, device) for device in tables.devices) if row],
        "fast_nmos_in_sf": _fast_nmos_in_sf(tables),
    })

    # then the files
    (output_folder / PLOTS).mkdir(parents=True, exist_ok=True)
    description = f"Generated by {GENERATOR} from {source} by {TARGET} (ngspice {ngspice}). Do not edit."
    written = []
    for plot in plots:
        path = output_folder / plot.file
        _draw(plot, path, description)
        written.append(path)
    path = output_folder / DOCUMENT
    path.write_text(document)
    written.append(path)
    return written
