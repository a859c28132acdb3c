import copy
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from kotsa import KIT, tables
from kotsa.design import DesignError, wire_estimate

ROOT = Path(__file__).resolve().parent.parent
TOPOLOGY = ROOT / "design" / "topology.yaml"
GATE_INPUTS = {"inv": 1, "nand2": 2, "nand3": 3, "nor2": 2, "chain": 1}


@dataclass(frozen=True)
class Size:
    name: str
    low: float
    high: float
    step: float
    listed: tuple = ()
    start: float = None

    @property
    def choices(self):
        if self.listed:
            return list(self.listed)
        count = round((self.high - self.low) / self.step)
        return [self._kind(self.low + index * self.step) for index in range(count + 1)]

    def _kind(self, value):
        return int(round(value)) if float(self.step).is_integer() and float(self.low).is_integer() else round(value, 6)

    def check(self, value):
        if not any(math.isclose(value, choice, abs_tol=1e-9) for choice in self.choices):
            raise DesignError(f"size {self.name}: {value!r} is not one of {self.choices}")
        return self._kind(value)


@dataclass(frozen=True)
class Topology:
    data: dict
    sizes: dict

    def initial(self):
        """The search's first trial: each size's start where the topology gives one, else its first choice."""
        return {name: size.choices[0] if size.start is None else size.start for name, size in self.sizes.items()}


def load(path=TOPOLOGY):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such topology")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"{path}: not readable as YAML: {error}") from error
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected a mapping at the top level")
    for key in ("kit", "block", "ports", "sizes", "inputs", "wiring", "wire_estimate", "unit_gate", "cells", "instances"):
        if key not in data:
            raise DesignError(f"{path}: missing key {key!r}")
    wire_estimate(data["wire_estimate"], str(path))
    if data["kit"] != KIT:
        raise DesignError(f"{path}: kit {data['kit']!r} is not supported; only {KIT} is")
    sizes = {}
    for name, entry in data["sizes"].items():
        if isinstance(entry, dict) and "choices" in entry:
            listed = entry["choices"]
            if not isinstance(listed, list) or not listed or not all(
                    isinstance(v, (int, float)) and not isinstance(v, bool) for v in listed):
                raise DesignError(f"{path}: size {name} needs a list of numbers as its choices")
            size = Size(name, min(listed), max(listed), 0.0, tuple(listed))
        else:
            try:
                size = Size(name, float(entry["low"]), float(entry["high"]), float(entry["step"]))
            except (KeyError, TypeError, ValueError) as error:
                raise DesignError(f"{path}: size {name} needs numbers low, high and step, or choices: {error}") from error
            if size.step <= 0 or size.high < size.low:
                raise DesignError(f"{path}: size {name} runs from {size.low} to {size.high} in steps of {size.step}")
        if "start" in entry:
            start = entry["start"]
            if isinstance(start, bool) or not isinstance(start, (int, float)):
                raise DesignError(f"{path}: size {name} starts at {start!r}, which is not a number")
            size = Size(size.name, size.low, size.high, size.step, size.listed, size.check(start))
        sizes[name] = size
    return Topology(data, sizes)


def _resolve(value, values, where):
    if isinstance(value, dict):
        if "size" not in value or set(value) - {"size", "times"}:
            raise DesignError(f"{where}: a size reference is {{size: NAME}} with an optional times, got {value!r}")
        if value["size"] not in values:
            raise DesignError(f"{where}: no size named {value['size']!r}")
        result = values[value["size"]] * value.get("times", 1)
        return int(result) if float(result).is_integer() else result
    return value


def _gate_devices(name, gate, unit, values, where):
    kind = gate.get("type")
    if kind not in GATE_INPUTS:
        raise DesignError(f"{where}: unknown gate type {kind!r}; the types are {', '.join(GATE_INPUTS)}")
    inputs, output = gate.get("inputs"), gate.get("output")
    if not isinstance(inputs, list) or len(inputs) != GATE_INPUTS[kind] or not isinstance(output, str):
        raise DesignError(f"{where}: a {kind} takes {GATE_INPUTS[kind]} inputs and one output")
    n, p = unit["n"], unit["p"]
    if "p_length_um" in gate:
        length = gate["p_length_um"]
        if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
            raise DesignError(f"{where}: p_length_um is a length in um, got {length!r}")
        p = dict(p, length_um=length)
    if "n_fingers" in gate:
        fingers = gate["n_fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{where}: n_fingers is a whole number of NMOS fingers from 1, got {fingers!r}")
        n = dict(n, fingers=fingers)
    if "p_fingers" in gate:
        fingers = gate["p_fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{where}: p_fingers is a whole number of PMOS fingers from 1, got {fingers!r}")
        p = dict(p, fingers=fingers)
    drive = gate.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise DesignError(f"{where}: drive is a whole number of unit gates from 1, got {drive!r}")

    def device(kind_unit, drain, gate_net, source, body):
        return {"model": kind_unit["model"], "fingers": kind_unit["fingers"] * drive,
                "length_um": kind_unit["length_um"], "drain": drain, "gate": gate_net, "source": source, "body": body}

    devices = {}
    if kind == "inv":
        devices[f"{name}_n"] = device(n, output, inputs[0], "vss", "vss")
        devices[f"{name}_p"] = device(p, output, inputs[0], "vdd", "vdd")
    elif kind in ("nand2", "nand3"):
        nodes = [output] + [f"{name}_stack{index}" for index in range(1, len(inputs))] + ["vss"]
        for index, net in enumerate(inputs):
            devices[f"{name}_n{index}"] = device(n, nodes[index], net, nodes[index + 1], "vss")
            devices[f"{name}_p{index}"] = device(p, output, net, "vdd", "vdd")
    elif kind == "nor2":
        nodes = ["vdd", f"{name}_stack1", output]
        for index, net in enumerate(inputs):
            devices[f"{name}_p{index}"] = device(p, nodes[index + 1], net, nodes[index], "vdd")
            devices[f"{name}_n{index}"] = device(n, output, net, "vss", "vss")
    else:
        stages = _resolve(gate.get("stages"), values, where)
        if not isinstance(stages, int) or stages < 1:
            raise DesignError(f"{where}: a chain needs a whole number of stages, got {stages!r}")
        nets = [inputs[0]] + [f"{name}_stage{index}" for index in range(1, stages)] + [output]
        if gate.get("before_last"):
            if stages == 1:
                raise DesignError(f"{where}: a chain of one stage has no net before its last")
            nets[-2] = gate["before_last"]
        for index in range(stages):
            devices[f"{name}_stage{index + 1}_n"] = device(n, nets[index + 1], nets[index], "vss", "vss")
            devices[f"{name}_stage{index + 1}_p"] = device(p, nets[index + 1], nets[index], "vdd", "vdd")
    return devices


def design_point(topology, values, generator="kotsa size", grid=None):
    """The block's design point as a mapping, with every size taken from values."""
    data = topology.data
    missing = sorted(set(topology.sizes) - set(values))
    unknown = sorted(set(values) - set(topology.sizes))
    if missing or unknown:
        raise DesignError(f"sizes missing {missing}, unknown {unknown}")
    values = {name: topology.sizes[name].check(value) for name, value in values.items()}
    grid = grid or tables.load_grid()
    cells = {}
    for cell, entry in data["cells"].items():
        devices = {}
        for name, device in (entry.get("devices") or {}).items():
            where = f"cell {cell}, device {name}"
            resolved = {key: _resolve(value, values, f"{where}.{key}") for key, value in device.items()}
            devices[name] = resolved
        for name, gate in (entry.get("gates") or {}).items():
            for device_name, device in _gate_devices(name, gate, data["unit_gate"], values,
                                                     f"cell {cell}, gate {name}").items():
                if device_name in devices:
                    raise DesignError(f"cell {cell}: gate {name} makes a device {device_name} that exists")
                devices[device_name] = device
        cells[cell] = {"ports": list(entry["ports"]), "devices": devices}
    return {
        "generator": generator,
        "kit": data["kit"],
        "block": data["block"],
        "ports": list(data["ports"]),
        "finger_width_um": {name: family.width for name, family in grid.families.items()},
        "sizes": values,
        "inputs": dict(data["inputs"]),
        "wiring": dict(data["wiring"]),
        "wire_estimate": dict(data["wire_estimate"]),
        "cells": cells,
        "instances": copy.deepcopy(data["instances"]),
    }


def write(point, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = (f"# generated by {point['generator']} from design/topology.yaml and design/devices.yaml; "
              f"run make size and make design rather than editing this file\n")
    body = {key: value for key, value in point.items() if key != "generator"}
    path.write_text(header + yaml.safe_dump(body, sort_keys=False, width=120, default_flow_style=None))
    return path
