import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "quench_frontend.toml"
CELLS = ("anode_stage", "discriminator", "level_shifter", "holdoff_timer", "bias", "control", "quench_frontend")


def planted():
    faults = tomllib.loads(CONFIGURATION.read_text()).get("fault", [])
    return [fault for fault in faults if "patch" in fault]


def patched_copy(fault, folder):
    for part in ("kotsa", "templates", "design", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(ROOT / fault["patch"])],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{fault['name']}: {result.stdout}{result.stderr}"
    return folder


@pytest.mark.parametrize("fault", planted(), ids=lambda fault: fault["name"])
def test_a_fault_patch_says_it_is_a_deliberate_bug(fault):
    lines = (ROOT / fault["patch"]).read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()


@pytest.mark.parametrize("fault", planted(), ids=lambda fault: fault["name"])
def test_a_patched_copy_renders_the_netlists_that_it_holds(fault, tmp_path):
    """Sign-off simulates the committed netlists of the patched copy, so they must be what the
    patched design point and templates render."""
    folder = patched_copy(fault, tmp_path / "copy")
    script = ("import sys\nfrom kotsa import netlist\n"
              "for cell in sys.argv[2:]:\n"
              "    netlist.write('design/quench_frontend.yaml', f'{sys.argv[1]}/{cell}.spice', cell)\n")
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path), *CELLS], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        rendered = (tmp_path / f"{cell}.spice").read_text()
        assert rendered == (folder / "cells" / f"{cell}.spice").read_text(), f"{fault['name']}: {cell}"


@pytest.mark.parametrize("fault", planted(), ids=lambda fault: fault["name"])
def test_a_patch_changes_the_design(fault, tmp_path):
    folder = patched_copy(fault, tmp_path / "copy")
    changed = [cell for cell in CELLS
               if (folder / "cells" / f"{cell}.spice").read_text() != (ROOT / "cells" / f"{cell}.spice").read_text()]
    assert changed, f"{fault['name']} leaves every netlist as it is"


def test_a_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text((ROOT / "tests" / "faults" / "cascode_fifth.patch").read_text().replace(
        "Xcascode anode vcas sense vss", "Xcascode anode vcas nowhere vss"))
    with pytest.raises(AssertionError):
        patched_copy({"name": "broken", "patch": str(broken)}, tmp_path / "copy")
