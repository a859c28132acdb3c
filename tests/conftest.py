from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def anode_data():
    return yaml.safe_load((ROOT / "design/anode_stage.yaml").read_text())
