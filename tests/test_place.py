from pathlib import Path

import pytest

from birow.cli import main

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["inv_1", "tap_1", "fill_1"]


def body(path):
    """The file without its first line, which records the command that wrote it."""
    return Path(path).read_text().split("\n", 1)[1]


@pytest.mark.parametrize("cell", CELLS)
def test_retarget_gives_committed_cell(cell, tmp_path):
    out = tmp_path / f"birow_r333__{cell}.mag"
    code = main(["retarget", str(ROOT / f"source/mag/birow_r272__{cell}.mag"),
                 "--from", str(ROOT / "templates/rows272.toml"), "--to", str(ROOT / "templates/rows333.toml"),
                 "--rules", str(ROOT / "rules/sky130.toml"), "--out", str(out)])
    assert code == 0
    assert body(out) == body(ROOT / f"lib/mag/birow_r333__{cell}.mag")


@pytest.mark.parametrize("cell", CELLS)
def test_generate_gives_committed_source(cell, tmp_path):
    out = tmp_path / f"birow_r272__{cell}.mag"
    code = main(["generate", str(ROOT / "cells" / cell), "--template", str(ROOT / "templates/rows272.toml"),
                 "--rules", str(ROOT / "rules/sky130.toml"), "--out", str(out)])
    assert code == 0
    assert body(out) == body(ROOT / f"source/mag/birow_r272__{cell}.mag")
