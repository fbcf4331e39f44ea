import os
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


def read_fails(path, *words):
    with pytest.raises(BirowError) as error:
        magfile.read(path)
    assert error.value.path == str(path)
    for word in words:
        assert word in error.value.message
    return error.value


def test_unknown_layer_section():
    read_fails(CASES / "nokitlayer.mag", "line 8:", "unknown layer 'nokitlayer'")


def test_unknown_layer_label():
    read_fails(CASES / "label_nokitlayer.mag", "line 110:", "'nokitlayer'")


@pytest.mark.parametrize("name, words", [
    ("empty.mag", ["no 'magic' line"]),
    ("truncated.mag", ["<< end >>"]),
    ("nokit_tech.mag", ["line 3:", "nokit"]),
    ("magscale_1_1.mag", ["line 4:", "magscale 1 1"]),
    ("garbled.mag", ["line 7:", "ninety-six"]),
    ("rect_three_numbers.mag", ["line 11:", "four coordinates"]),
    ("inv_1_allnwell.mag", ["line 31:", "unknown layer 'allnwell'"]),
    ("bbox_text.mag", ["line 123:", "'two'"]),
    ("label_size_text.mag", ["line 110:", "'two'"]),
])
def test_bad_cell(name, words):
    read_fails(CASES / name, *words)


def primary_names(path, tmp_path):
    """The aliases case written out again with every layer under its primary name."""
    text = path.read_text()
    for alias, primary in [("<< allwellplane >>", "<< nwell >>"), ("<< psub >>", "<< pwell >>"),
                           ("<< pdiffusion >>", "<< pdiff >>"), ("<< li >>", "<< locali >>"),
                           ("flabel li1 ", "flabel locali "), ("flabel pw ", "flabel pwell ")]:
        assert alias in text
        text = text.replace(alias, primary)
    twin = tmp_path / path.name
    twin.write_text(text)
    return twin


def test_aliases_read_as_primary_types(tmp_path):
    path = CASES / "inv_1_aliases.mag"
    mag = magfile.read(path)
    twin = magfile.read(primary_names(path, tmp_path))
    assert rects(mag) == rects(twin)
    assert labels(mag) == labels(twin)
    assert set(mag.layers) <= magfile.LAYERS


def tech_section(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT must name the folder that holds the sky130A kit")
    lines = (Path(root) / "sky130A/libs.tech/magic/sky130A.tech").read_text().splitlines()
    start = lines.index(name)
    end = lines.index("end", start)
    return [line.split() for line in lines[start + 1:end] if line.split() and not line.lstrip().startswith("#")]


def test_names_match_technology_file():
    types = [words[1].split(",") for words in tech_section("types")]
    names = {name: names[0] for names in types for name in names}
    single = {words[0]: names[words[1]] for words in tech_section("aliases") if words[1] in names}
    assert magfile.LAYERS == {names[0] for names in types}
    assert magfile.ALIASES == {name: primary for name, primary in names.items() if name != primary} | single
