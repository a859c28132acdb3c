import bisect
import hashlib
import json
import math
import numbers
import os
import zipfile
import zlib
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from kotsa import tables as tables_module

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "tables"
KIT = "sky130"
AXES = ("length", "vgs", "vds", "vsb", "temperature")
STORED = ("id", "gm", "gds", "vth", "cgg", "cgd", "cdd", "cjd")
# currents and conductances span decades, so they are interpolated in their logarithm
LOGARITHMIC = {"id", "gm", "gds"}
DERIVED = ("gm_id", "gm_gds", "ft")
FLOOR = 1e-30


class DeviceError(RuntimeError):
    pass


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and not math.isnan(value)


def worst(values, largest=True):
    """(corner, value) of the largest value, or the least; the first corner wins a tie."""
    if not values:
        raise DeviceError("no values to pick the worst corner from")
    pick = None
    for corner, value in values.items():
        if not _is_number(value):
            raise DeviceError(f"{corner}: {value!r} is not a number")
        if pick is None or (value > pick[1] if largest else value < pick[1]):
            pick = (corner, value)
    return pick


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Tables:
    """The device tables that make tables wrote, checked against their manifest and the installed models."""

    def __init__(self, folder=FOLDER, kit=KIT, check_models=True):
        if kit != KIT:
            raise DeviceError(f"kit {kit!r} is not supported; the device tables cover {KIT}")
        self.folder = Path(folder)
        manifest = self.folder / "manifest.json"
        if not manifest.is_file():
            raise DeviceError(f"no manifest at {manifest}; run make tables")
        try:
            self.manifest = json.loads(manifest.read_text())
            corners = self.manifest["corners"]
            grid = tables_module.parse_grid(self.manifest["grid"], str(manifest))
            if not isinstance(corners, dict) or not all(isinstance(entry, dict) and isinstance(entry.get("file"), str)
                                                        for entry in corners.values()):
                raise ValueError("corners must map each corner to its file and checksum")
        except (ValueError, KeyError, TypeError, tables_module.TableError) as error:
            raise DeviceError(f"{manifest}: not a readable manifest: {error}") from error
        if self.manifest.get("kit") != KIT:
            raise DeviceError(f"{manifest}: the tables are for kit {self.manifest.get('kit')!r}, not {KIT}")
        self.grid = grid
        if check_models:
            self._check_models(manifest)
        for corner in grid.corners:
            entry = corners.get(corner)
            if not entry:
                raise DeviceError(f"{manifest}: no entry for corner {corner}")
            if not (self.folder / entry["file"]).is_file():
                raise DeviceError(f"no table for corner {corner} at {self.folder / entry['file']}; run make tables")
        self._arrays = {}
        self._interpolators = {}
        self._slices = {}
        self._lists = {}
        self._axes = {}

    def _check_models(self, manifest):
        try:
            recorded = self.manifest["model"]
            library = Path(os.environ.get("PDK_ROOT", "")) / recorded["path"]
        except (KeyError, TypeError) as error:
            raise DeviceError(f"{manifest}: no model entry: {error}") from error
        if not os.environ.get("PDK_ROOT") or not library.is_file():
            raise DeviceError(f"the model library {recorded['path']} is not under PDK_ROOT")
        if tables_module.model_checksums(library, os.environ["PDK_ROOT"]) != recorded.get("sha256"):
            raise DeviceError(f"{manifest}: the models under PDK_ROOT differ from those the tables were swept with "
                              f"(checksum of {recorded['path']}); run make tables")

    @property
    def corners(self):
        return self.grid.corners

    @property
    def devices(self):
        return tuple(self.grid.families)

    def family(self, device):
        if device not in self.grid.families:
            raise DeviceError(f"no tables for device {device!r}; they hold {', '.join(self.grid.families)}")
        return self.grid.families[device]

    def _corner(self, corner):
        if corner not in self.grid.corners:
            raise DeviceError(f"no tables for corner {corner!r}; they hold {', '.join(self.grid.corners)}")
        if corner not in self._arrays:
            entry = self.manifest["corners"][corner]
            path = self.folder / entry["file"]
            if _digest(path) != entry.get("sha256"):
                raise DeviceError(f"{path} has changed since make tables wrote it (checksum)")
            try:
                with np.load(path) as data:
                    self._arrays[corner] = {key: data[key] for key in data.files}
            except (OSError, ValueError, zipfile.BadZipFile, EOFError, zlib.error) as error:
                raise DeviceError(f"{path}: not a readable table: {error}") from error
        return self._arrays[corner]

    def axes(self, device):
        if device not in self._axes:
            family = self.family(device)
            self._axes[device] = {"length": family.lengths, "vgs": family.vgs, "vds": family.vds, "vsb": family.vsb,
                                  "temperature": self.grid.temperatures}
        return self._axes[device]

    def _array(self, device, quantity, corner):
        arrays = self._corner(corner)
        key = f"{device}.{quantity}"
        if key not in arrays:
            raise DeviceError(f"{self.folder / self.manifest['corners'][corner]['file']}: no array {key}")
        array = arrays[key]
        shape = tuple(len(axis) for axis in self.axes(device).values())
        if array.shape != shape:
            raise DeviceError(f"{key} at {corner} has the shape {array.shape}, but the grid is {shape}")
        return array

    def _interpolator(self, device, quantity, corner):
        key = (device, quantity, corner)
        if key not in self._interpolators:
            array = self._array(device, quantity, corner)
            if quantity in LOGARITHMIC:
                array = np.log(np.maximum(array, FLOOR))
            axes = self.axes(device)
            kept = [name for name in AXES if len(axes[name]) > 1]
            squeezed = array.reshape([len(axes[name]) for name in kept])
            self._interpolators[key] = (kept, RegularGridInterpolator([np.array(axes[n]) for n in kept], squeezed))
        return self._interpolators[key]

    def _point(self, device, **values):
        axes = self.axes(device)
        for name in AXES:
            value = values[name]
            axis = axes[name]
            if value.__class__ is not float and not _is_number(value):
                raise DeviceError(f"{device}: {name} {value!r} is not a number")
            if value != value:
                raise DeviceError(f"{device}: {name} {value!r} is not a number")
            if len(axis) == 1:
                if value != axis[0]:
                    raise DeviceError(f"{device}: {name} {value} is outside the table, which holds only {axis[0]}")
            elif not axis[0] <= value <= axis[-1]:
                raise DeviceError(f"{device}: {name} {value} is outside the table's range {axis[0]} to {axis[-1]}")
        return values

    def value(self, device, quantity, corner, length, vgs, vds, temperature, vsb=0.0):
        """One figure at one bias, per um of width where the table is; PMOS voltages as magnitudes."""
        point = self._point(device, length=length, vgs=vgs, vds=vds, vsb=vsb, temperature=temperature)
        if quantity == "gm_id":
            return self.value(device, "gm", corner, length, vgs, vds, temperature, vsb) / \
                self.value(device, "id", corner, length, vgs, vds, temperature, vsb)
        if quantity == "gm_gds":
            return self.value(device, "gm", corner, length, vgs, vds, temperature, vsb) / \
                self.value(device, "gds", corner, length, vgs, vds, temperature, vsb)
        if quantity == "ft":
            return self.value(device, "gm", corner, length, vgs, vds, temperature, vsb) / \
                (2 * math.pi * self.value(device, "cgg", corner, length, vgs, vds, temperature, vsb))
        if quantity not in STORED:
            raise DeviceError(f"no quantity {quantity!r}; the tables give {', '.join(STORED + DERIVED)}")
        result = self._on_grid(device, quantity, corner, point)
        if result is None:
            kept, interpolator = self._interpolator(device, quantity, corner)
            result = float(interpolator([[point[name] for name in kept]])[0])
        return math.exp(result) if quantity in LOGARITHMIC else result

    def _on_grid(self, device, quantity, corner, point):
        """Interpolation in the gate, drain and body voltages alone, when the length and temperature
        are grid values; the sizer asks thousands of such questions, and this path is quicker."""
        axes = self.axes(device)
        try:
            length = axes["length"].index(point["length"])
            temperature = axes["temperature"].index(point["temperature"])
        except ValueError:
            return None
        key = (device, quantity, corner, length, temperature)
        if key not in self._lists:
            if key not in self._slices:
                array = self._array(device, quantity, corner)[length, :, :, :, temperature]
                if quantity in LOGARITHMIC:
                    array = np.log(np.maximum(array, FLOOR))
                self._slices[key] = array
            # nested lists index far quicker than numpy arrays one element at a time
            self._lists[key] = self._slices[key].tolist()
        array = self._lists[key]
        weights = []
        for name in ("vgs", "vds", "vsb"):
            axis = axes[name]
            if len(axis) == 1:
                weights.append(((0, 1.0),))
                continue
            index = min(max(bisect.bisect_right(axis, point[name]) - 1, 0), len(axis) - 2)
            fraction = (point[name] - axis[index]) / (axis[index + 1] - axis[index])
            weights.append(((index, 1.0 - fraction), (index + 1, fraction)))
        total = 0.0
        for i, wi in weights[0]:
            for j, wj in weights[1]:
                for k, wk in weights[2]:
                    total += wi * wj * wk * array[i][j][k]
        return float(total)

    def values(self, device, quantity, corner, length, vgs, vds, temperature, vsb=0.0):
        """A stored quantity at many biases at once: vgs, vds and vsb may be arrays that broadcast."""
        if quantity not in STORED:
            raise DeviceError(f"no quantity {quantity!r}; values() gives {', '.join(STORED)}")
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        axes = self.axes(device)
        for name, array in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            axis = axes[name]
            low, high = float(np.min(array)), float(np.max(array))
            if not (axis[0] <= low and high <= axis[-1]) or np.isnan(array).any():
                raise DeviceError(f"{device}: {name} from {low} to {high} is outside the table's range {axis[0]} to {axis[-1]}")
        self._point(device, length=length, vgs=float(vgs.flat[0]), vds=float(vds.flat[0]), vsb=float(vsb.flat[0]),
                    temperature=temperature)
        fast = self._gate_sweep(device, quantity, corner, length, vgs, vds, vsb, temperature)
        if fast is not None:
            return fast
        kept, interpolator = self._interpolator(device, quantity, corner)
        columns = {"length": np.full(vgs.shape, float(length)), "vgs": vgs, "vds": vds, "vsb": vsb,
                   "temperature": np.full(vgs.shape, float(temperature))}
        result = interpolator(np.stack([columns[name] for name in kept], axis=-1))
        return np.exp(result) if quantity in LOGARITHMIC else result

    def _gate_sweep(self, device, quantity, corner, length, vgs, vds, vsb, temperature):
        """values() along the gate voltage alone, with one drain and body voltage and the length and
        temperature on the grid: linear interpolation in the slices either side of the drain voltage."""
        if vds.size and (vds.min() != vds.max() or vsb.min() != vsb.max()):
            return None
        axes = self.axes(device)
        try:
            length_index = axes["length"].index(length)
            temperature_index = axes["temperature"].index(temperature)
        except ValueError:
            return None
        key = (device, quantity, corner, length_index, temperature_index)
        if key not in self._slices:
            array = self._array(device, quantity, corner)[length_index, :, :, :, temperature_index]
            if quantity in LOGARITHMIC:
                array = np.log(np.maximum(array, FLOOR))
            self._slices[key] = array
        array = self._slices[key]
        result = np.zeros(vgs.shape)
        gate_axis = np.asarray(axes["vgs"])
        for index, weight in self._weights(axes["vds"], float(vds.flat[0])):
            for body, body_weight in self._weights(axes["vsb"], float(vsb.flat[0])):
                result += weight * body_weight * np.interp(vgs, gate_axis, array[:, index, body])
        return np.exp(result) if quantity in LOGARITHMIC else result

    @staticmethod
    def _weights(axis, value):
        if len(axis) == 1:
            return ((0, 1.0),)
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return ((index, 1.0 - fraction), (index + 1, fraction))

    def _curve(self, device, quantity, corner, length, vds, temperature, vsb):
        """quantity over a fine gate-voltage axis at one length, drain voltage, body bias and temperature."""
        vgs = np.array(self.family(device).vgs)
        fine = np.linspace(vgs[0], vgs[-1], 8 * (len(vgs) - 1) + 1)
        self._point(device, length=length, vgs=vgs[0], vds=vds, vsb=vsb, temperature=temperature)
        kept, interpolator = self._interpolator(device, quantity, corner)
        point = {"length": length, "vds": vds, "vsb": vsb, "temperature": temperature}
        rows = [[point[name] if name != "vgs" else v for name in kept] for v in fine]
        values = interpolator(rows)
        return fine, (np.exp(values) if quantity in LOGARITHMIC else values)

    def current_density(self, device, corner, length, gm_id, vds, temperature, vsb=0.0):
        """Drain current per um at the gate voltage where gm/ID falls to gm_id, on the strong-inversion side."""
        vgs, current = self._curve(device, "id", corner, length, vds, temperature, vsb)
        _, gm = self._curve(device, "gm", corner, length, vds, temperature, vsb)
        ratio = gm / current
        peak = int(np.argmax(ratio))
        branch, branch_current = ratio[peak:], current[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise DeviceError(f"{device}: gm/ID {gm_id} is outside the table's range {branch[-1]:.4g} to "
                              f"{branch[0]:.4g} at {corner}, L {length}, VDS {vds}, {temperature} C")
        # gm/ID falls along the branch, so both are reversed for np.interp
        return float(np.exp(np.interp(gm_id, branch[::-1], np.log(branch_current[::-1]))))

    def gm_id_at(self, device, corner, length, density, vds, temperature, vsb=0.0):
        """gm/ID at the gate voltage where the drain current per um equals density."""
        vgs, current = self._curve(device, "id", corner, length, vds, temperature, vsb)
        if not current[0] <= density <= current[-1]:
            raise DeviceError(f"{device}: current density {density} A/um is outside the table's range "
                              f"{current[0]:.4g} to {current[-1]:.4g} at {corner}, L {length}, VDS {vds}, {temperature} C")
        gate = float(np.interp(np.log(density), np.log(current), vgs))
        return self.value(device, "gm_id", corner, length, gate, vds, temperature, vsb)

    def drive_current(self, device, corner, length, vgs, vds, temperature, fingers=1, vsb=0.0):
        """Drain current in A of a device of fingers at the family's finger width."""
        return self.value(device, "id", corner, length, vgs, vds, temperature, vsb) * self._width(device, fingers)

    def leakage(self, device, corner, length, rail, temperature, fingers=1):
        """Drain current in A at VGS = 0 with the drain at rail, which must be one the grid names. The
        native device conducts there, so its figure is a channel current rather than leakage."""
        family = self.family(device)
        if rail not in family.rails:
            raise DeviceError(f"{device}: {rail} V is not one of its rails {list(family.rails)}")
        return self.drive_current(device, corner, length, 0.0, rail, temperature, fingers)

    def _width(self, device, fingers):
        if not isinstance(fingers, numbers.Integral) or isinstance(fingers, bool) or fingers < 1:
            raise DeviceError(f"{device}: expected a whole number of fingers, got {fingers!r}")
        return self.family(device).width * fingers

    def worst_corner(self, figure, corners=None, largest=True):
        """(corner, value) of figure(corner) over corners, the largest or the least."""
        return worst({corner: figure(corner) for corner in (self.corners if corners is None else corners)}, largest)
