from pathlib import Path

import pytest

from birow.errors import BirowError
from birow.magic import abstract

ROOT = Path(__file__).resolve().parent.parent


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
