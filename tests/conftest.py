from pathlib import Path

import pytest
import yaml

from kotsa import noise

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


DESIGN = ROOT / "design" / "quench_frontend.yaml"


def cell_data(cell="anode_stage"):
    """One cell of the block's design point as a design point of its own."""
    block = yaml.safe_load(DESIGN.read_text())
    return {"kit": block["kit"], "cell": cell, "ports": block["cells"][cell]["ports"],
            "finger_width_um": block["finger_width_um"], "devices": block["cells"][cell]["devices"]}


@pytest.fixture
def anode_data():
    return cell_data()


@pytest.fixture(scope="session")
def noise_run_at_tt(tmp_path_factory):
    """The noise check's run at tt, [(figures, comparison)]. Its .noise figures come before the transient,
    so the jitter bench's tests read them from this run as well."""
    return noise.run(corners=("tt",), runs=tmp_path_factory.mktemp("noise_check"))
