import pytest
import yaml

from kotsa import design


def test_committed_point_reads(root):
    point = design.load(root / "design/quench_frontend.yaml", "anode_stage")
    assert point.cell == "anode_stage"
    assert point.device("cascode").fingers % 5 == 0
    assert point.device("quench").body == "vq"


def test_missing_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no such design point"):
        design.load(tmp_path / "absent.yaml")


def test_garbled_yaml_fails(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: sky130\ndevices: [unclosed\n")
    with pytest.raises(design.DesignError, match="not readable as YAML"):
        design.load(path)


def test_other_kit_fails(anode_data):
    anode_data["kit"] = "nokit"
    with pytest.raises(design.DesignError, match="kit 'nokit' is not supported"):
        design.parse(anode_data)


@pytest.mark.parametrize("key", ["kit", "cell", "ports", "finger_width_um", "devices"])
def test_missing_top_key_fails(anode_data, key):
    del anode_data[key]
    with pytest.raises(design.DesignError, match=f"missing key '{key}'"):
        design.parse(anode_data)


def test_missing_device_value_fails(anode_data):
    del anode_data["devices"]["reset"]["length_um"]
    with pytest.raises(design.DesignError, match="device reset: missing key 'length_um'"):
        design.parse(anode_data)


@pytest.mark.parametrize("value", ["four", None, 2.5, 0, -1, True])
def test_garbled_finger_count_fails(anode_data, value):
    anode_data["devices"]["quench"]["fingers"] = value
    with pytest.raises(design.DesignError, match="quench.fingers"):
        design.parse(anode_data)


@pytest.mark.parametrize("fingers", [4, 6, 9, 11])
def test_cascode_off_multiple_of_five_fails(anode_data, fingers):
    anode_data["devices"]["cascode"]["fingers"] = fingers
    with pytest.raises(design.DesignError, match="multiple of five"):
        design.parse(anode_data)


@pytest.mark.parametrize("fingers", [5, 10])
def test_cascode_multiple_of_five_passes(anode_data, fingers):
    anode_data["devices"]["cascode"]["fingers"] = fingers
    assert design.parse(anode_data).device("cascode").fingers == fingers


def test_length_just_under_model_minimum_fails(anode_data):
    anode_data["devices"]["reset"]["length_um"] = 0.49
    with pytest.raises(design.DesignError, match="below the least allowed value 0.5"):
        design.parse(anode_data)


def test_length_at_model_minimum_passes(anode_data):
    anode_data["devices"]["reset"]["length_um"] = 0.5
    assert design.parse(anode_data).device("reset").length_um == 0.5


def test_width_just_under_minimum_fails(anode_data):
    anode_data["finger_width_um"]["nfet_03v3_nvt"] = 0.41
    with pytest.raises(design.DesignError, match="finger_width_um.nfet_03v3_nvt"):
        design.parse(anode_data)


def test_garbled_length_fails(anode_data):
    anode_data["devices"]["keeper"]["length_um"] = "4 um"
    with pytest.raises(design.DesignError, match="expected a number"):
        design.parse(anode_data)


def test_unknown_model_fails(anode_data):
    anode_data["devices"]["keeper"]["model"] = "nfet_99v9"
    with pytest.raises(design.DesignError, match="unknown model"):
        design.parse(anode_data)


def test_model_without_finger_width_fails(anode_data):
    del anode_data["finger_width_um"]["pfet_g5v0d10v5"]
    with pytest.raises(design.DesignError, match="no finger width"):
        design.parse(anode_data)


def test_port_reaching_no_device_fails(anode_data):
    anode_data["ports"].append("spare")
    with pytest.raises(design.DesignError, match=r"ports \['spare'\] reach no device"):
        design.parse(anode_data)


def test_top_level_not_mapping_fails():
    with pytest.raises(design.DesignError, match="mapping"):
        design.parse(yaml.safe_load("- a\n- b\n"))
