"""Reading and checking a design point."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from kotsa import KIT

MODELS = ("pfet_g5v0d10v5", "nfet_g5v0d10v5", "nfet_03v3_nvt", "nfet_01v8_lvt", "pfet_01v8_lvt")
TERMINALS = ("drain", "gate", "source", "body")

# shortest channel each family accepts in the kit's models
MINIMUM_LENGTH_UM = {
    "pfet_g5v0d10v5": 0.5,
    "nfet_g5v0d10v5": 0.5,
    "nfet_03v3_nvt": 0.5,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8_lvt": 0.35,
}
MINIMUM_WIDTH_UM = 0.42


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    fingers: int
    width_um: float
    length_um: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def total_width_um(self):
        return self.fingers * self.width_um


@dataclass(frozen=True)
class DesignPoint:
    cell: str
    ports: tuple
    devices: tuple
    values: dict

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.cell}: no device named {name!r}")


def _number(where, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: expected a number, got {value!r}")
    if value < minimum:
        raise DesignError(f"{where}: {value} is below the least allowed value {minimum}")
    return float(value)


def _count(where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: expected a whole number of at least 1, got {value!r}")
    return value


def parse(data, source="design point"):
    if not isinstance(data, dict):
        raise DesignError(f"{source}: expected a mapping at the top level")
    for key in ("kit", "cell", "ports", "finger_width_um", "devices"):
        if key not in data:
            raise DesignError(f"{source}: missing key {key!r}")
    if data["kit"] != KIT:
        raise DesignError(f"{source}: kit {data['kit']!r} is not supported; only {KIT} is")
    cell = data["cell"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{source}: cell name {cell!r} is not an identifier")
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports):
        raise DesignError(f"{source}: ports must be a list of names")
    if len(set(ports)) != len(ports):
        raise DesignError(f"{source}: a port is listed twice")
    widths = data["finger_width_um"]
    if not isinstance(widths, dict):
        raise DesignError(f"{source}: finger_width_um must map each model to one finger width")
    devices = []
    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise DesignError(f"{source}: devices must be a mapping of names to devices")
    nets = set()
    for name, entry in data["devices"].items():
        where = f"{source}: device {name}"
        if not isinstance(entry, dict):
            raise DesignError(f"{where}: expected a mapping")
        for key in ("model", "fingers", "length_um") + TERMINALS:
            if key not in entry:
                raise DesignError(f"{where}: missing key {key!r}")
        model = entry["model"]
        if model not in MODELS:
            raise DesignError(f"{where}: unknown model {model!r}")
        if model not in widths:
            raise DesignError(f"{where}: no finger width is given for {model}")
        width = _number(f"{source}: finger_width_um.{model}", widths[model], MINIMUM_WIDTH_UM)
        fingers = _count(f"{where}.fingers", entry["fingers"])
        length = _number(f"{where}.length_um", entry["length_um"], MINIMUM_LENGTH_UM[model])
        if model == "nfet_03v3_nvt" and fingers % 5:
            raise DesignError(f"{where}: the native cascode needs a finger count that is a multiple of five, got {fingers}")
        terminals = {}
        for key in TERMINALS:
            net = entry[key]
            if not isinstance(net, str) or not net:
                raise DesignError(f"{where}.{key}: expected a net name, got {net!r}")
            terminals[key] = net
            nets.add(net)
        devices.append(Device(name, model, fingers, width, length, **terminals))
    unused = [p for p in ports if p not in nets]
    if unused:
        raise DesignError(f"{source}: ports {unused} reach no device")
    values = {k: v for k, v in data.items() if k not in ("kit", "cell", "ports", "finger_width_um", "devices")}
    return DesignPoint(cell, tuple(ports), tuple(devices), values)


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    cells: dict
    instances: dict
    sizes: dict
    inputs: dict
    wiring: dict
    wire_estimate: dict


def parse_block(data, source="design point"):
    """The block's design point: every cell as a DesignPoint, and the instances that join them."""
    if not isinstance(data, dict):
        raise DesignError(f"{source}: expected a mapping at the top level")
    for key in ("kit", "block", "ports", "finger_width_um", "sizes", "inputs", "wiring", "wire_estimate", "cells",
                "instances"):
        if key not in data:
            raise DesignError(f"{source}: missing key {key!r}")
    wire_estimate(data["wire_estimate"], source)
    for key in ("inputs", "wiring"):
        if not isinstance(data[key], dict) or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and v >= 0 for v in data[key].values()):
            raise DesignError(f"{source}: {key} must map names to numbers of at least 0")
    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise DesignError(f"{source}: cells must map cell names to their ports and devices")
    cells = {}
    for name, entry in data["cells"].items():
        if not isinstance(entry, dict):
            raise DesignError(f"{source}: cell {name}: expected a mapping")
        cell = {"kit": data["kit"], "cell": name, "ports": entry.get("ports"),
                "finger_width_um": data["finger_width_um"], "devices": entry.get("devices")}
        cells[name] = parse(cell, f"{source}: cell {name}")
    instances = data["instances"]
    if not isinstance(instances, dict):
        raise DesignError(f"{source}: instances must map instance names to a cell and its nets")
    ports = data["ports"]
    if not isinstance(ports, list) or len(set(ports)) != len(ports):
        raise DesignError(f"{source}: the block's ports must be a list that names each port once")
    reached = set()
    for name, entry in instances.items():
        where = f"{source}: instance {name}"
        if not isinstance(entry, dict) or entry.get("cell") not in cells:
            raise DesignError(f"{where}: names no cell of the design point")
        nets = entry.get("nets")
        cell_ports = cells[entry["cell"]].ports
        if not isinstance(nets, dict) or sorted(nets) != sorted(cell_ports):
            raise DesignError(f"{where}: must connect exactly the ports {list(cell_ports)} of {entry['cell']}")
        reached |= set(nets.values())
    unconnected = [port for port in ports if port not in reached]
    if unconnected:
        raise DesignError(f"{source}: block ports {unconnected} reach no instance")
    return Block(data["block"], tuple(data["ports"]), cells, instances, dict(data["sizes"]), dict(data["inputs"]),
                 dict(data["wiring"]), dict(data["wire_estimate"]))


WIRE_ESTIMATE = ("inside_ff", "inside_per_gate_ff", "between_ff", "between_per_gate_ff")


def wire_estimate(values, source):
    """The wire estimate per fan-out: each of its four values a number of fF of at least 0."""
    if not isinstance(values, dict):
        raise DesignError(f"{source}: wire_estimate must map {', '.join(WIRE_ESTIMATE)} to numbers")
    for key in WIRE_ESTIMATE:
        value = values.get(key)
        if value is None:
            raise DesignError(f"{source}: wire_estimate lacks {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or value == float("inf"):
            raise DesignError(f"{source}: wire_estimate {key} is {value!r}, not a number of fF of at least 0")
    unknown = sorted(set(values) - set(WIRE_ESTIMATE))
    if unknown:
        raise DesignError(f"{source}: wire_estimate has unknown keys {unknown}")
    return values


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point")
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable as YAML: {error}") from error


def load_block(path):
    return parse_block(_read(path), str(path))


def block_name(path):
    """The block's name in a block's design point, or None for a cell's own."""
    data = _read(path)
    return data.get("block") if isinstance(data, dict) else None


def load(path, cell=None):
    """One cell's design point, from a cell's own file or, with cell, from the block's."""
    data = _read(path)
    if cell is None:
        return parse(data, str(path))
    block = parse_block(data, str(path))
    if cell not in block.cells:
        raise DesignError(f"{path}: no cell {cell!r}; it holds {', '.join(block.cells)}")
    return block.cells[cell]
