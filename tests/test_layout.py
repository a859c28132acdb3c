from pathlib import Path

import klayout.db as db
import pytest
import yaml

from kotsa import design
from kotsa.layout import cells
from tests.conftest import cell_data

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "design" / "quench_frontend.yaml"

LABEL_LAYERS = {(67, 5), (68, 5), (69, 5)}  # li1, met1, met2 labels
METAL_LAYERS = {(68, 5): (68, 20), (69, 5): (69, 20)}


def _variant(tmp_path, change):
    data = cell_data()
    change(data)
    path = tmp_path / "variant.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def _labels(layout, cell):
    """{text: (label layer, datatype), position} of the labels drawn in cell itself (not below it)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = ((info.layer, info.datatype), shape.text.trans.disp)
    return found


def _gates(layout, cell):
    """Number of transistor gates: poly over diffusion, merged, over the whole hierarchy."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    return (poly & diff).merged().count()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "anode_stage.gds"
    cells.write(BLOCK, path, "anode_stage")
    return path


def test_gds_is_readable_and_labels_every_port_on_metal(written):
    layout = _read(written)
    top = layout.top_cell()
    assert top.name == "anode_stage"
    labels = _labels(layout, top)
    point = design.load(BLOCK, "anode_stage")
    for port in point.ports:
        assert port in labels, f"port {port} has no label in the top cell"
        (layer, purpose), where = labels[port]
        assert (layer, purpose) in METAL_LAYERS, f"{port} is labelled on {layer}/{purpose}, not on met1 or met2"
        metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL_LAYERS[(layer, purpose)])))
        pins = db.Region(top.shapes(layout.layer(layer, 16)))
        spot = db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1))
        assert not (spot & metal).is_empty(), f"the label of {port} lies off its metal"
        assert not (spot & pins).is_empty(), f"the label of {port} has no pin shape"


def test_drawn_gates_match_the_design_point(written):
    layout = _read(written)
    point = design.load(BLOCK, "anode_stage")
    assert _gates(layout, layout.top_cell()) == sum(d.fingers for d in point.devices)


def test_a_changed_finger_count_changes_the_drawing(tmp_path, written):
    def cut(data):
        data["devices"]["quench"]["fingers"] = 2
        data["devices"]["cascode"]["fingers"] = 10

    output = tmp_path / "cut.gds"
    cells.write(_variant(tmp_path, cut), output)
    original = _read(written)
    before = _gates(original, original.top_cell())
    layout = _read(output)
    assert _gates(layout, layout.top_cell()) == before - 2 + 5


def test_kit_nokit_fails_clearly(tmp_path):
    path = _variant(tmp_path, lambda data: data.update(kit="nokit"))
    with pytest.raises(design.DesignError, match="kit 'nokit' is not supported"):
        cells.write(path, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_a_missing_design_point_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design point"):
        cells.write(tmp_path / "absent.yaml", tmp_path / "out.gds")


def test_a_garbled_design_point_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: sky130\ncell: anode_stage\nports: [anode\ndevices: {")
    with pytest.raises(design.DesignError, match="not readable as YAML"):
        cells.write(path, tmp_path / "out.gds")


def test_a_model_without_template_fails(tmp_path):
    def thin(data):
        data["finger_width_um"]["nfet_01v8_lvt"] = 0.42
        data["devices"]["reset"]["model"] = "nfet_01v8_lvt"

    with pytest.raises(design.DesignError, match="no layout template"):
        cells.write(_variant(tmp_path, thin), tmp_path / "out.gds")


def test_the_command_line_reports_a_bad_design_point(tmp_path, capsys):
    from kotsa.cli import main

    assert main(["layout", str(tmp_path / "absent.yaml"), str(tmp_path / "out.gds")]) == 1
    assert "no such design point" in capsys.readouterr().err


def test_a_ring_listed_in_two_places_fails(tmp_path):
    def interleave(data):
        devices = data["devices"]
        data["devices"] = {name: devices[name] for name in ("reset", "quench", "keeper", "cascode", "pullup")}

    with pytest.raises(design.DesignError, match="nMOS devices on body vss are not listed together"):
        cells.write(_variant(tmp_path, interleave), tmp_path / "out.gds")


def test_a_gate_on_a_ring_that_is_not_on_its_left_fails(tmp_path):
    def far(data):
        devices = data["devices"]
        devices["pullup"]["gate"] = "vq"
        data["ports"].remove("pullup_gate")

    with pytest.raises(design.DesignError, match="gate of pullup is on the ring net vq"):
        cells.write(_variant(tmp_path, far), tmp_path / "out.gds")


def test_the_sense_bus_joins_the_cascode_and_the_pullup(written):
    layout = _read(written)
    top = layout.top_cell()
    met1 = db.Region(top.begin_shapes_rec(layout.layer(68, 20))).merged()
    labels = _labels(layout, top)
    point = design.load(BLOCK, "anode_stage")
    drains = {d.name: d for d in point.devices}
    assert drains["pullup"].drain == drains["cascode"].source == "sense"
    position = labels["sense"][1]
    sense = [polygon for polygon in met1.each() if polygon.bbox().contains(db.Point(position.x, position.y))]
    assert len(sense) == 1, "the sense label sits on no single met1 shape"
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    last = max(polygon.bbox().left for polygon in diffusion.each())
    assert sense[0].bbox().right > last, "the sense bus ends short of the last row, the pull-up"
