import hashlib
import json
import math
import os
import zipfile
from pathlib import Path

import numpy as np
import pytest

from kotsa import tables as tables_module
from kotsa.devices import DeviceError, Tables, worst

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ["tt", "ss", "ff"]
SCALE = {"tt": 1.0, "ss": 0.5, "ff": 2.0}  # drive of each corner against tt
WIDTH = 0.42
GRID = {
    "kit": "sky130", "corners": CORNERS, "temperatures_c": [-20, 27, 85], "diffusion_length_um": 0.26,
    "families": {"n": {"type": "n", "finger_width_um": WIDTH, "lengths_um": [0.5, 1.0],
                       "vgs": {"start": 0.0, "stop": 1.0, "step": 0.25}, "vds": [0.1, 0.6, 1.2],
                       "vsb": [0.0], "rails": [1.2]}},
}
AXES = {"length": [0.5, 1.0], "vgs": [0.0, 0.25, 0.5, 0.75, 1.0], "vds": [0.1, 0.6, 1.2], "vsb": [0.0],
        "temperature": [-20, 27, 85]}
POINT = {"length": 0.5, "vgs": 0.5, "vds": 0.6, "temperature": 27}
# id, gm and gds are exponential in vgs and temperature, cgg is linear in vgs and length: the
# interpolation (log for the first three, linear otherwise) is exact between grid points along those axes.
EXACT = 1e-9


def hand(corner, length, vgs, vds, temperature):
    """{quantity: value} of the synthetic device; works on numbers and on numpy arrays alike."""
    drive = SCALE[corner] * np.exp(-0.005 * (temperature - 27)) / length
    current = drive * 1e-6 * np.exp(4 * vgs) * (1 + 0.1 * vds)
    return {"id": current, "gm": 4 * np.exp(-vgs) * current, "gds": drive * 1e-7 * np.exp(4 * vgs),
            "vth": 0.4 - 0.001 * (temperature - 27) + 0 * vgs, "cgg": 1e-15 * (1 + vgs) * length,
            "cgd": 0.3e-15 * length + 0 * vgs, "cdd": 0.5e-15 * (1 + 0 * vgs), "cjd": 0.2e-15 * (1 + 0 * vgs)}


def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_npz(folder, corner, change=None):
    mesh = np.meshgrid(*(np.array(AXES[a], dtype=float) for a in AXES), indexing="ij")
    values = hand(corner, mesh[0], mesh[1], mesh[2], mesh[4])
    arrays = {f"n.{q}": v for q, v in values.items()}
    if change:
        change(arrays)
    np.savez_compressed(folder / f"{corner}.npz", **arrays)


def edit_manifest(folder, change):
    path = folder / "manifest.json"
    manifest = json.loads(path.read_text())
    change(manifest)
    path.write_text(json.dumps(manifest))


def record_sha(folder, corner):
    def change(manifest):
        manifest["corners"][corner]["sha256"] = sha(folder / f"{corner}.npz")
    edit_manifest(folder, change)


@pytest.fixture
def folder(tmp_path):
    for corner in CORNERS:
        write_npz(tmp_path, corner)
    manifest = {"kit": "sky130", "ngspice": "45", "grid": GRID,
                "model": {"path": LIBRARY, "sha256": {"library": "0" * 64, "folder": "0" * 64}},
                "corners": {c: {"file": f"{c}.npz", "sha256": sha(tmp_path / f"{c}.npz")} for c in CORNERS}}
    (tmp_path / "manifest.json").write_text(json.dumps(manifest))
    return tmp_path


@pytest.fixture
def tables(folder):
    return Tables(folder, check_models=False)


def value(tables, quantity, corner="tt", device="n", **changes):
    point = {**POINT, **changes}
    return tables.value(device, quantity, corner, point["length"], point["vgs"], point["vds"],
                        point["temperature"], vsb=point.get("vsb", 0.0))


# stored values

@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "vth", "cgg", "cgd", "cdd", "cjd"])
def test_value_at_a_grid_point(tables, quantity):
    assert value(tables, quantity) == pytest.approx(hand("tt", **POINT)[quantity], rel=EXACT)


@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "cgg"])
def test_value_between_grid_points(tables, quantity):
    # vgs 0.6 lies between 0.5 and 0.75, 50 C between 27 and 85 C, length 0.7 between 0.5 and 1
    between = {"vgs": 0.6, "temperature": 50} if quantity != "cgg" else {"vgs": 0.6, "length": 0.7}
    expected = hand("ss", **{**POINT, **between})[quantity]
    assert value(tables, quantity, "ss", **between) == pytest.approx(expected, rel=EXACT)


# derived figures

def test_derived_figures(tables):
    between = {"vgs": 0.6, "temperature": 50}
    h = hand("ff", **{**POINT, **between})
    assert value(tables, "gm_id", "ff", **between) == pytest.approx(4 * math.exp(-0.6), rel=EXACT)
    assert value(tables, "gm_gds", "ff", **between) == pytest.approx(40 * math.exp(-0.6) * (1 + 0.1 * 0.6), rel=EXACT)
    assert value(tables, "ft", "ff", **between) == pytest.approx(h["gm"] / (2 * math.pi * h["cgg"]), rel=EXACT)


# the edges of the table

EDGES = [(axis, side) for axis in ("length", "vgs", "vds", "temperature") for side in (0, -1)]


@pytest.mark.parametrize("axis, side", EDGES, ids=[f"{a}-{'low' if s == 0 else 'high'}" for a, s in EDGES])
def test_query_past_an_edge_raises(tables, axis, side):
    low, high = float(AXES[axis][0]), float(AXES[axis][-1])
    beyond = (low - 1e-6) if side == 0 else (high + 1e-6)
    assert value(tables, "id", **{axis: (low, high)[side]}) > 0  # the edge itself is in the table
    with pytest.raises(DeviceError, match=f"{axis} .* range {low} to {high}"):
        value(tables, "id", **{axis: beyond})


def test_body_bias_off_a_single_valued_axis_raises(tables):
    with pytest.raises(DeviceError, match="vsb 0.1 is outside the table, which holds only 0.0"):
        value(tables, "id", vsb=0.1)


# current density and gm/ID

def test_current_density_at_a_fine_gate_step(tables):
    # gm/ID = 4 exp(-vgs) falls from 4 to 4/e; gm/ID 4 exp(-0.5) is reached at vgs 0.5, a step of the fine axis
    density = tables.current_density("n", "tt", 0.5, 4 * math.exp(-0.5), 0.6, 27)
    assert density == pytest.approx(hand("tt", **POINT)["id"], rel=EXACT)


def test_current_density_between_fine_gate_steps(tables):
    # between the fine steps (1/32 V) log id = const - 4 ln(gm/ID) is interpolated linearly in gm/ID:
    # the error is at most 4 (1/32)^2 / 8 = 4.9e-4 in log id (4.3e-4 at vgs 0.51), so rel 1e-3
    density = tables.current_density("n", "tt", 0.5, 4 * math.exp(-0.51), 0.6, 27)
    assert density == pytest.approx(hand("tt", **{**POINT, "vgs": 0.51})["id"], rel=1e-3)


def test_gm_id_at_a_density(tables):
    density = hand("tt", **{**POINT, "vgs": 0.6})["id"]
    assert tables.gm_id_at("n", "tt", 0.5, density, 0.6, 27) == pytest.approx(4 * math.exp(-0.6), rel=EXACT)


@pytest.mark.parametrize("gm_id", [4 * math.exp(-1) - 1e-6, 4 + 1e-6])
def test_current_density_outside_its_range_raises(tables, gm_id):
    with pytest.raises(DeviceError, match="gm/ID .* outside the table's range"):
        tables.current_density("n", "tt", 0.5, gm_id, 0.6, 27)


@pytest.mark.parametrize("vgs, factor", [(0.0, 1 - 1e-6), (1.0, 1 + 1e-6)])
def test_gm_id_at_outside_its_range_raises(tables, vgs, factor):
    density = hand("tt", **{**POINT, "vgs": vgs})["id"] * factor
    with pytest.raises(DeviceError, match="current density .* outside the table's range"):
        tables.gm_id_at("n", "tt", 0.5, density, 0.6, 27)


# leakage

def test_leakage_of_several_fingers(tables):
    per_um = hand("ss", 1.0, 0.0, 1.2, 85)["id"]
    assert tables.leakage("n", "ss", 1.0, 1.2, 85, fingers=3) == pytest.approx(per_um * WIDTH * 3, rel=EXACT)


def test_leakage_at_a_rail_not_in_the_grid_raises(tables):
    with pytest.raises(DeviceError, match=r"0.6 V is not one of its rails \[1.2\]"):
        tables.leakage("n", "tt", 1.0, 0.6, 27)


# worst

@pytest.mark.parametrize("values", [{"tt": 1.0, "ss": 3}, {"ss": 3, "tt": 1.0}], ids=["rising", "falling"])
def test_worst_picks_largest_or_least(values):
    assert worst(values) == ("ss", 3)
    assert worst(values, largest=False) == ("tt", 1.0)


@pytest.mark.parametrize("largest", [True, False])
def test_worst_tie_goes_to_the_first_corner(largest):
    assert worst({"ff": 2.0, "tt": 2.0, "ss": 1.0 if largest else 3.0}, largest) == ("ff", 2.0)
    assert worst({"tt": 2.0, "ff": 2.0}, largest) == ("tt", 2.0)


def test_worst_of_nothing_raises():
    with pytest.raises(DeviceError, match="no values"):
        worst({})


@pytest.mark.parametrize("bad", ["2", None, float("nan"), [1.0]])
def test_worst_of_a_non_number_raises(bad):
    with pytest.raises(DeviceError, match="ss: .* is not a number"):
        worst({"tt": 1.0, "ss": bad})


# worst corner

@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]], ids=["tt-ss-ff", "ff-ss-tt"])
def test_worst_corner(tables, order):
    def leakage(corner):
        return tables.leakage("n", corner, 0.5, 1.2, 85)
    assert tables.worst_corner(leakage, order) == ("ff", pytest.approx(leakage("ff"), rel=EXACT))
    assert tables.worst_corner(leakage, order, largest=False)[0] == "ss"
    assert leakage("ff") == pytest.approx(4 * leakage("ss"), rel=EXACT)


# damaged or mismatched tables

def garble_npz(folder):
    (folder / "tt.npz").write_bytes(b"these are not the tables you swept\x00\x01" * 8)
    record_sha(folder, "tt")


def damage_deflate(folder):
    """A well-formed zip whose first member's deflate stream starts with a reserved block type."""
    path = folder / "tt.npz"
    data = bytearray(path.read_bytes())
    member = zipfile.ZipFile(path).infolist()[0]
    start = member.header_offset + 30 + int.from_bytes(data[member.header_offset + 26:member.header_offset + 28], "little") \
        + int.from_bytes(data[member.header_offset + 28:member.header_offset + 30], "little")
    data[start] = 0xFF
    path.write_bytes(bytes(data))
    record_sha(folder, "tt")


def reshape_id(folder):
    write_npz(folder, "tt", lambda arrays: arrays.update({"n.id": arrays["n.id"].reshape(5, 2, 3, 1, 3)}))
    record_sha(folder, "tt")


DAMAGE = {
    "missing-npz": (lambda f: (f / "ss.npz").unlink(), {}, "no table for corner ss"),
    "garbled-npz": (garble_npz, {}, "not a readable table"),
    "changed-npz": (lambda f: write_npz(f, "tt", lambda a: a.update({"n.id": 2 * a["n.id"]})), {}, "checksum"),
    "missing-manifest": (lambda f: (f / "manifest.json").unlink(), {}, "no manifest"),
    "garbled-manifest": (lambda f: (f / "manifest.json").write_text('{"kit": "sky130", "corn'), {}, "readable manifest"),
    "manifest-without-grid": (lambda f: edit_manifest(f, lambda m: m.pop("grid")), {}, "readable manifest.*grid"),
    "unknown-device": (None, {"device": "pfet"}, "no tables for device 'pfet'; they hold n"),
    "unknown-corner": (None, {"corner": "fs"}, "no tables for corner 'fs'; they hold tt, ss, ff"),
    "unknown-quantity": (None, {"quantity": "vdsat"}, "no quantity 'vdsat'"),
    "wrong-shape": (reshape_id, {}, r"shape \(5, 2, 3, 1, 3\), but the grid is \(2, 5, 3, 1, 3\)"),
}
DAMAGE_CASES = [pytest.param(*case, id=name) for name, case in DAMAGE.items()] + [
    pytest.param(damage_deflate, {}, "not a readable table", id="damaged-deflate"),
    pytest.param(lambda f: edit_manifest(f, lambda m: m.update(corners=["tt.npz"])), {}, "readable manifest",
                 id="manifest-corners-a-list"),
    pytest.param(lambda f: edit_manifest(f, lambda m: m.update(corners={"tt": "tt.npz"})), {}, "readable manifest",
                 id="manifest-corner-a-string")]


@pytest.mark.parametrize("damage, query, match", DAMAGE_CASES)
def test_damaged_tables_raise(folder, damage, query, match):
    if damage:
        damage(folder)
    query = {"quantity": "id", "corner": "tt", "device": "n", **query}
    with pytest.raises(DeviceError, match=match):
        value(Tables(folder, check_models=False), **query)


def test_unknown_kit_raises(folder):
    with pytest.raises(DeviceError, match="kit 'nokit' is not supported"):
        Tables(folder, kit="nokit", check_models=False)


# model checksums

@pytest.fixture
def models(folder):
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBRARY).is_file():
        pytest.fail("no sky130 model library under PDK_ROOT")
    checksums = tables_module.model_checksums(Path(root) / LIBRARY, root)
    edit_manifest(folder, lambda m: m["model"].update(sha256=checksums))
    return checksums


def test_matching_models_load(folder, models):
    assert value(Tables(folder, check_models=True), "id") == pytest.approx(hand("tt", **POINT)["id"], rel=EXACT)


def test_changed_model_checksum_raises(folder, models):
    digit = models["library"][0]
    changed = ("1" if digit == "0" else "0") + models["library"][1:]
    edit_manifest(folder, lambda m: m["model"]["sha256"].update(library=changed))
    with pytest.raises(DeviceError, match="differ from those the tables were swept with"):
        Tables(folder, check_models=True)


def test_models_without_pdk_root_raise(folder, models, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DeviceError, match="not under PDK_ROOT"):
        Tables(folder, check_models=True)


def test_numpy_numbers_are_numbers():
    assert worst({"tt": np.float32(1.0), "ss": np.int64(2)}) == ("ss", 2)
    with pytest.raises(DeviceError, match="not a number"):
        worst({"tt": True})


def test_worst_corner_over_no_corners_raises(tables):
    with pytest.raises(DeviceError, match="no values"):
        tables.worst_corner(lambda corner: 1.0, corners=[])
