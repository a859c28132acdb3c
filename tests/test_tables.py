import copy

import numpy as np
import pytest
import yaml

from kotsa import devices, tables
from kotsa.tables import TableError

BOLTZMANN_OVER_CHARGE = 8.617333e-5
# the thick-oxide families' toxe and epsrox in the kit's continuous models
THICK_OXIDE_FARAD_PER_UM2 = 3.9 * 8.8541878e-12 / 1.16e-8 * 1e-12


@pytest.fixture
def grid_data(root):
    return yaml.safe_load((root / "design" / "devices.yaml").read_text())


@pytest.fixture(scope="module")
def table_set():
    return devices.Tables()


def test_committed_grid_reads(grid_data):
    grid = tables.parse_grid(grid_data)
    assert set(grid.families) == {"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5"}
    assert grid.families["nfet_03v3_nvt"].vgs[0] < 0


def test_finger_widths_match_the_anode_stage(root, grid_data):
    point = yaml.safe_load((root / "design" / "quench_frontend.yaml").read_text())
    for model, width in point["finger_width_um"].items():
        assert grid_data["families"][model]["finger_width_um"] == width, model


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(kit="nokit"), "kit 'nokit' is not supported"),
    (lambda d: d.pop("temperatures_c"), "missing key 'temperatures_c'"),
    (lambda d: d.update(corners=["tt", "nokit"]), "corners must be a list"),
    (lambda d: d["families"]["nfet_01v8_lvt"].update(rails=[1.25]), r"rails \[1.25\] are not among the vds values"),
    (lambda d: d["families"]["nfet_01v8_lvt"].update(vds=[0.1, 0.05]), "values must rise"),
    (lambda d: d["families"]["nfet_01v8_lvt"].update(vgs={"start": 0, "stop": 1.4, "step": 0.3}), "does not divide"),
    (lambda d: d["families"]["nfet_01v8_lvt"].update(vgs={"start": 0.1, "stop": 1.4, "step": 0.025}), "vgs must hold 0"),
    (lambda d: d["families"]["nfet_01v8_lvt"].update(vsb=[0.3]), "vsb must hold 0"),
    (lambda d: d["families"]["pfet_01v8_lvt"].update(vsb=[0.0, 0.3]), "body at the source only"),
    (lambda d: d["families"]["pfet_01v8_lvt"].update(type="q"), "type must be n or p"),
    (lambda d: d["families"]["pfet_01v8_lvt"].pop("lengths_um"), "missing key 'lengths_um'"),
])
def test_a_bad_grid_fails(grid_data, change, message):
    data = copy.deepcopy(grid_data)
    change(data)
    with pytest.raises(TableError, match=message):
        tables.parse_grid(data)


def test_missing_and_garbled_grid_files_fail(tmp_path):
    with pytest.raises(TableError, match="no such grid"):
        tables.load_grid(tmp_path / "absent.yaml")
    path = tmp_path / "grid.yaml"
    path.write_text("kit: sky130\nfamilies: [\n")
    with pytest.raises(TableError, match="not readable as YAML"):
        tables.load_grid(path)


def test_deck_sweeps_the_pmos_below_its_source():
    deck = tables.render(tables.load_grid(), "tt", "LIBRARY")
    assert "dc vgate_pfet_g5v0d10v5 -0.0 -3.3 -0.05" in deck
    assert "alter vdrain_pfet_g5v0d10v5 dc = -3.3" in deck
    assert "alter vbody_nfet_03v3_nvt dc = -1.8" in deck
    assert deck.count("wrdata ") == sum(
        3 * len(f.vsb) * len(f.vds) for f in tables.load_grid().families.values())


def test_a_short_sweep_file_fails(tmp_path):
    grid = tables.load_grid()
    family = grid.families["nfet_01v8_lvt"]
    (tmp_path / f"{family.name}.txt").write_text("0.0 0.05 0.0\n" * 10)
    with pytest.raises(TableError, match="numbers, expected"):
        tables._read(family, grid, tmp_path)


def test_a_missing_sweep_file_fails(tmp_path):
    grid = tables.load_grid()
    with pytest.raises(TableError, match="wrote no sweep"):
        tables._read(grid.families["nfet_01v8_lvt"], grid, tmp_path)


def test_weak_inversion_gm_over_id_against_thermal_voltage(table_set):
    # In weak inversion gm/ID = 1 / (n kT/q), with the slope factor n between 1 and 1.7.
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    peak = max(table_set.value("nfet_01v8_lvt", "gm_id", "tt", 1.0, vgs, 0.6, 27)
               for vgs in table_set.family("nfet_01v8_lvt").vgs[1:])
    assert 1 / (1.7 * thermal) < peak < 1 / thermal, f"peak gm/ID {peak:.1f} 1/V"


def test_long_thick_gate_capacitance_against_oxide(table_set):
    # A 4 um thick-oxide gate in strong inversion is almost all oxide capacitance, W L Cox; the
    # inversion layer and poly depletion take 10 to 20 % off, and the overlaps add a little.
    family = table_set.family("nfet_g5v0d10v5")
    width, length = family.width, 4.0
    cgg = table_set.value("nfet_g5v0d10v5", "cgg", "tt", length, 3.3, 0.05, 27) * width
    hand = THICK_OXIDE_FARAD_PER_UM2 * width * length
    assert 0.75 < cgg / hand < 1.05, f"cgg {cgg * 1e15:.2f} fF against {hand * 1e15:.2f} fF"


def test_off_current_rises_with_temperature_at_every_corner(table_set):
    for corner in table_set.corners:
        currents = [table_set.leakage("pfet_01v8_lvt", corner, 0.35, 1.2, t) for t in table_set.grid.temperatures]
        assert np.all(np.diff(currents) > 0), (corner, currents)


def test_every_quantity_is_finite(table_set):
    for corner in table_set.corners:
        for device in table_set.devices:
            for quantity in devices.STORED:
                array = table_set._array(device, quantity, corner)
                assert np.all(np.isfinite(array)), (corner, device, quantity)
