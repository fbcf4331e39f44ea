from pathlib import Path

import pytest

from birow.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
ROWS272 = str(ROOT / "templates/rows272.toml")
ROWS333 = str(ROOT / "templates/rows333.toml")
RULES = str(ROOT / "rules/sky130.toml")


def retarget(mag, out, target=ROWS333):
    return main(["retarget", str(mag), "--from", ROWS272, "--to", str(target), "--rules", RULES, "--out", str(out)])


def one_error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def test_good_cell(tmp_path, capsys):
    assert retarget(ROOT / "source/mag/birow_r272__inv_1.mag", tmp_path / "out.mag") == 0
    assert capsys.readouterr().err == ""
    assert (tmp_path / "out.mag").is_file()


@pytest.mark.parametrize("name, words", [
    ("truncated.mag", ["<< end >>"]),
    ("nokitlayer.mag", ["nokitlayer"]),
    ("garbled.mag", ["ninety-six"]),
    ("missing.mag", ["cannot read"]),
])
def test_bad_cell(name, words, tmp_path, capsys):
    out = tmp_path / "out.mag"
    assert retarget(CASES / name, out) != 0
    line = one_error_line(capsys)
    assert str(CASES / name) in line
    for word in words:
        assert word in line
    assert not out.exists()


def test_template_without_nwell_edge(tmp_path, capsys):
    out = tmp_path / "out.mag"
    template = CASES / "rows333_no_nwell_edge.toml"
    assert retarget(ROOT / "source/mag/birow_r272__inv_1.mag", out, template) != 0
    line = one_error_line(capsys)
    assert str(template) in line
    assert "nwell_edge" in line
    assert not out.exists()


def test_generate_without_template_field(tmp_path, capsys):
    out = tmp_path / "out.mag"
    template = CASES / "rows333_no_nwell_edge.toml"
    code = main(["generate", str(ROOT / "cells/inv_1"), "--template", str(template), "--rules", RULES,
                 "--out", str(out)])
    assert code != 0
    assert "nwell_edge" in one_error_line(capsys)
    assert not out.exists()


def test_other_technology(tmp_path, capsys):
    out = tmp_path / "out.mag"
    assert retarget(CASES / "nokit_tech.mag", out) != 0
    line = one_error_line(capsys)
    assert str(CASES / "nokit_tech.mag") in line
    assert "nokit" in line
    assert not out.exists()


def test_other_magscale(tmp_path, capsys):
    out = tmp_path / "out.mag"
    assert retarget(CASES / "magscale_1_1.mag", out) != 0
    assert str(CASES / "magscale_1_1.mag") in one_error_line(capsys)
    assert not out.exists()


def test_cell_not_utf8(tmp_path, capsys):
    out = tmp_path / "out.mag"
    code = main(["retarget", str(CASES / "latin1_label.mag"), "--from", ROWS333, "--to", ROWS333, "--rules", RULES,
                 "--out", str(out)])
    assert code != 0
    assert str(CASES / "latin1_label.mag") in one_error_line(capsys)
    assert not out.exists()
