import re
import struct
from pathlib import Path

import pytest

from kotsa import devices, table_plots

ROOT = Path(__file__).resolve().parent.parent
MANIFEST = ROOT / "build" / "tables" / "manifest.json"
PNG = b"\x89PNG\r\n\x1a\n"
LINK = re.compile(r"!\[[^\]]*\]\(([^)]+)\)")


@pytest.fixture(scope="module")
def tables():
    if not MANIFEST.is_file():
        pytest.fail(f"{MANIFEST} is missing; run make tables before these tests")
    return devices.Tables()


@pytest.fixture(scope="module")
def written(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("table_plots")
    return folder, table_plots.write(folder, tables)


@pytest.fixture(scope="module")
def document(written):
    folder, _ = written
    return (folder / table_plots.DOCUMENT).read_text()


def _table(document, heading):
    section = document.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in row.strip("|").split("|")))) for row in rows[2:]]


def test_every_plot_and_the_document_are_written(tables, written):
    folder, paths = written
    expected = [folder / table_plots.PLOTS / f"{device}_{kind}.png" for device in tables.devices for kind in ("gm_id", "off_current")]
    assert sorted(paths) == sorted(expected + [folder / table_plots.DOCUMENT])
    for path in expected:
        data = path.read_bytes()
        assert data[:8] == PNG, path
        assert struct.unpack(">II", data[16:24]) == (500, 350), path


def test_document_names_its_generator_on_the_first_line(document):
    first = document.splitlines()[0]
    assert first.startswith("<!--") and first.endswith("-->")
    assert "kotsa.table_plots" in first and "make doc-tables" in first


def test_every_image_link_points_to_a_written_file(tables, written, document):
    folder, _ = written
    links = LINK.findall(document)
    assert len(links) == 2 * len(tables.devices)
    for link in links:
        assert not Path(link).is_absolute(), link
        assert (folder / link).is_file(), link


def test_off_current_table_names_a_corner_for_each_family(tables, document):
    rows = _table(document, "Off current")
    assert [row["family"] for row in rows] == list(tables.devices)
    for row in rows:
        assert row["worst corner"] in tables.corners, row


def test_wrong_kit_raises_before_anything_is_written(tmp_path):
    folder = tmp_path / "plots"
    with pytest.raises(devices.DeviceError, match="nokit"):
        table_plots.write(folder, devices.Tables(kit="nokit"))
    assert not folder.exists()
