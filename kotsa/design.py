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


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable as YAML: {error}") from error
    return parse(data, str(path))
