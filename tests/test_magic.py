from pathlib import Path

import pytest

from birow.errors import BirowError
from birow.magic import abstract, complaints

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# stderr of Magic 8.3.629 for lib/mag/birow_r333__inv_1.mag, and for a port use that it does not know
GOOD_STDERR = """\
Mask-hint property number of values is not divisible by four.  Truncated.
Mask-hint property number of values is not divisible by four.  Truncated.
"birow_r333__inv_1" has a zero timestamp; it should be written out
    to establish a correct timestamp.
"""
PORT_USE_STDERR = 'Ignoring unknown "port" use: nokit' + GOOD_STDERR


def test_lef_and_gds_in_run_folder(tmp_path):
    lef = tmp_path / "out" / "inv_1.lef"
    gds = tmp_path / "out" / "inv_1.gds"
    run = tmp_path / "run"
    abstract(ROOT / "lib/mag/birow_r333__inv_1.mag", lef, gds, run, "# made here")
    text = lef.read_text()
    assert text.startswith("# made here\n")
    assert "MACRO birow_r333__inv_1" in text
    assert "SITE birow_r333_site ;" in text
    assert gds.stat().st_size > 0
    assert (run / "abstract.tcl").is_file() and (run / "magic.log").is_file()


def test_missing_cell(tmp_path):
    with pytest.raises(BirowError, match="nothing.mag"):
        abstract(tmp_path / "nothing.mag", tmp_path / "a.lef", tmp_path / "a.gds", tmp_path / "run", "#")
    assert not (tmp_path / "a.lef").exists()


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BirowError, match="nokit"):
        abstract(ROOT / "lib/mag/birow_r333__inv_1.mag", tmp_path / "a.lef", tmp_path / "a.gds",
                 tmp_path / "run", "#")
    assert not (tmp_path / "a.lef").exists()


def test_good_stderr_has_no_complaint():
    assert complaints(GOOD_STDERR) == []


def test_complaint_run_into_a_notice():
    assert complaints(PORT_USE_STDERR) == ['Ignoring unknown "port" use: nokit']


def test_complaint_over_two_lines():
    stderr = 'sky130A.tech: line 6102: section (none):\n\tUnrecognized layer (type) name "nokitlayer"\n'
    assert complaints(stderr + GOOD_STDERR) == [
        'sky130A.tech: line 6102: section (none): Unrecognized layer (type) name "nokitlayer"']


@pytest.mark.parametrize("name, words", [
    ("empty.mag", ["no 'magic' line"]),
    ("truncated.mag", ["<< end >>"]),
    ("nokit_tech.mag", ["line 3:", "nokit"]),
    ("nokitlayer.mag", ["line 8:", "nokitlayer"]),
    ("rect_three_numbers.mag", ["line 11:", "four coordinates"]),
    ("magscale_1_1.mag", ["line 4:", "magscale 1 1"]),
    ("gds_file_nokit.mag", ["GDS_FILE", "nokit.gds"]),
])
def test_refused_before_magic(name, words, tmp_path):
    path = CASES / name
    with pytest.raises(BirowError) as error:
        abstract(path, tmp_path / "a.lef", tmp_path / "a.gds", tmp_path / "run", "#")
    assert error.value.path == str(path)
    for word in words:
        assert word in error.value.message
    assert not (tmp_path / "run").exists()
    assert not (tmp_path / "a.lef").exists() and not (tmp_path / "a.gds").exists()


def test_magic_complaint(tmp_path):
    path = CASES / "port_use_nokit.mag"
    run = tmp_path / "run"
    with pytest.raises(BirowError) as error:
        abstract(path, tmp_path / "a.lef", tmp_path / "a.gds", run, "#")
    assert error.value.path == str(path)
    assert 'Ignoring unknown "port" use: nokit' in error.value.message
    assert (run / "magic.log").is_file()
    assert not (tmp_path / "a.lef").exists() and not (tmp_path / "a.gds").exists()


def test_aliases_give_the_same_lef(tmp_path):
    path = CASES / "inv_1_aliases.mag"
    text = path.read_text()
    for alias, primary in [("<< allwellplane >>", "<< nwell >>"), ("<< psub >>", "<< pwell >>"),
                           ("<< pdiffusion >>", "<< pdiff >>"), ("<< li >>", "<< locali >>"),
                           ("flabel li1 ", "flabel locali "), ("flabel pw ", "flabel pwell ")]:
        text = text.replace(alias, primary)
    (tmp_path / "twin").mkdir()
    twin = tmp_path / "twin" / path.name
    twin.write_text(text)

    abstract(path, tmp_path / "alias.lef", tmp_path / "alias.gds", tmp_path / "run_alias", "#")
    abstract(twin, tmp_path / "twin.lef", tmp_path / "twin.gds", tmp_path / "run_twin", "#")
    assert (tmp_path / "alias.lef").read_text() == (tmp_path / "twin.lef").read_text()
    assert "PIN A" in (tmp_path / "alias.lef").read_text()
