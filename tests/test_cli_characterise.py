from pathlib import Path

import pytest

from birow.cli import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CASE = str(CASES / "char_inv_1.tt_025C_1v80.json")
GARBLED = str(CASES / "char_garbled.json")
LIMITS = str(ROOT / "signoff/birow.limits.toml")
LEF = str(ROOT / "lib/lef/birow_r333__inv_1.lef")
TT_LIB = str(ROOT / "lib/liberty/birow_r333__tt_025C_1v80.lib")
GRID = str(ROOT / "templates/grid.toml")
LOGIC = str(ROOT / "cells/inv_1/logic.toml")
INV = "birow_r333__inv_1"
INV_SPICE = str(ROOT / f"lib/spice/{INV}.spice")


def one_error_line(capsys):
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    return lines[0]


def old_file(tmp_path, name):
    out = tmp_path / name
    out.write_text("left from an earlier run\n")
    return out


def liberty(out, tables=(CASE,), corner="tt_025C_1v80", lef=LEF):
    return main(["liberty", *tables, "--lef", lef, "--corners", LIMITS, "--corner", corner, "--out", str(out)])


def verilog(out, logic=LOGIC, library=TT_LIB, schematic=INV_SPICE, grid=GRID):
    return main(["verilog", "--cell", INV, "--schematic", schematic, "--logic", logic, "--liberty", library,
                 "--grid", grid, "--out", str(out)])


def test_liberty_good(tmp_path, capsys):
    out = old_file(tmp_path, "out.lib")
    assert liberty(out) == 0
    assert capsys.readouterr().err == ""
    assert 'cell ("birow_r333__inv_1")' in out.read_text()


@pytest.mark.parametrize("tables, corner, lef, bad", [
    ([str(CASES / "char_missing.json")], "tt_025C_1v80", LEF, str(CASES / "char_missing.json")),
    ([GARBLED], "tt_025C_1v80", LEF, GARBLED),
    ([CASE, GARBLED], "tt_025C_1v80", LEF, GARBLED),
    ([CASE], "tt_025C_9v99", LEF, LIMITS),
    ([CASE], "ss_100C_1v60", LEF, CASE),
    ([CASE], "tt_025C_1v80", str(CASES / f"char_missing/{INV}.lef"), str(CASES / f"char_missing/{INV}.lef")),
])
def test_liberty_bad(tables, corner, lef, bad, tmp_path, capsys):
    out = old_file(tmp_path, "out.lib")
    assert liberty(out, tables, corner, lef) != 0
    assert bad in one_error_line(capsys)
    assert not out.exists()
    assert not list(tmp_path.glob("*.partial"))


def test_verilog_good(tmp_path, capsys):
    out = old_file(tmp_path, "out.v")
    assert verilog(out) == 0
    assert capsys.readouterr().err == ""
    assert "(A => Y) = (0.150, 0.102);" in out.read_text()


@pytest.mark.parametrize("field, bad", [
    ("logic", str(CASES / "char_missing.toml")),
    ("library", str(CASES / "char_missing.lib")),
    ("library", GARBLED),
    ("schematic", str(CASES / "char_missing.spice")),
    ("grid", str(CASES / "char_missing_grid.toml")),
])
def test_verilog_bad(field, bad, tmp_path, capsys):
    out = old_file(tmp_path, "out.v")
    assert verilog(out, **{field: bad}) != 0
    assert bad in one_error_line(capsys)
    assert not out.exists()


def test_verilog_logic_without_liberty(tmp_path, capsys):
    out = old_file(tmp_path, "out.v")
    code = main(["verilog", "--cell", INV, "--schematic", INV_SPICE, "--logic", LOGIC, "--grid", GRID, "--out", str(out)])
    assert code != 0
    assert LOGIC in one_error_line(capsys)
    assert not out.exists()


def test_verilog_index_past_the_tables(tmp_path, capsys):
    # a Liberty of two slews and two loads cannot give the grid's specify index (2, 2)
    small = tmp_path / "small.lib"
    assert liberty(small) == 0
    out = old_file(tmp_path, "out.v")
    assert verilog(out, library=str(small)) != 0
    line = one_error_line(capsys)
    assert str(small) in line and "outside the tables" in line
    assert not out.exists()


def test_characterise_missing_netlist(tmp_path, capsys):
    out = old_file(tmp_path, "out.json")
    netlist = str(CASES / "char_missing.spice")
    code = main(["characterise", netlist, "--cell", INV, "--logic", LOGIC, "--grid", GRID, "--corners", LIMITS,
                 "--corner", "tt_025C_1v80", "--run", str(tmp_path / "run"), "--out", str(out)])
    assert code != 0
    assert netlist in one_error_line(capsys)
    assert not out.exists()
    assert not (tmp_path / "run").exists()
