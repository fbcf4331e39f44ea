from pathlib import Path

import pytest

from birow import magfile
from birow.errors import BirowError
from birow.invariants import device_problems, pin_problems, rail_problems

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
MAGIC_SAVED = ROOT / "tests/fixtures/birow_r333__inv_1_magic.mag"
COMMITTED = sorted((ROOT / "source/mag").glob("*.mag")) + sorted((ROOT / "lib/mag").glob("*.mag"))


def rects(mag):
    return {(layer, rect) for layer, found in mag.layers.items() for rect in found}


def labels(mag):
    return {(label.layer, label.rect, label.text, label.port.index if label.port else None)
            for label in mag.labels}


@pytest.mark.parametrize("path", COMMITTED + [MAGIC_SAVED], ids=lambda path: path.name)
def test_round_trip(path, tmp_path):
    first = magfile.read(path)
    magfile.write(first, tmp_path / path.name)
    second = magfile.read(tmp_path / path.name)
    assert rects(second) == rects(first)
    assert labels(second) == labels(first)
    assert second.properties == first.properties

    # the first read against the text itself
    lines = [line.split() for line in path.read_text().splitlines()]
    assert len(rects(first)) == sum(1 for words in lines if words[:1] == ["rect"])
    assert len(labels(first)) == sum(1 for words in lines if words[:1] in (["flabel"], ["rlabel"]))


def test_magic_saved_cell_passes(rows333):
    assert device_problems(MAGIC_SAVED, ROOT / "lib/spice/birow_r333__inv_1.spice", rows333) == []
    assert pin_problems(MAGIC_SAVED, rows333) == []
    assert rail_problems([MAGIC_SAVED], rows333) == []


def test_magic_cuts_rails_around_contacts():
    # Magic keeps viali on the metal1 plane, so the saved rail is in pieces and the rail check
    # has to count the contacts as metal1
    mag = magfile.read(MAGIC_SAVED)
    assert len(mag.layers["metal1"]) > 2


def test_drc_error_tiles_read():
    mag = magfile.read(CASES / "drc_error_tiles.mag")
    assert rects(mag) == rects(magfile.read(ROOT / "lib/mag/birow_r333__fill_1.mag"))


def test_latin1_label():
    path = CASES / "latin1_label.mag"
    with pytest.raises(BirowError) as error:
        magfile.read(path)
    assert error.value.path == str(path)
