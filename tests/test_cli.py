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


SOURCE_MAG = str(ROOT / "source/mag/birow_r272__inv_1.mag")
TARGET_MAG = str(ROOT / "lib/mag/birow_r333__inv_1.mag")
LIMITS = str(ROOT / "signoff/birow.limits.toml")
GRID = str(ROOT / "templates/grid.toml")
INV = "birow_r333__inv_1"
OUTPUTS = {"{out}": "out.view", "{lef}": "cell.lef", "{gds}": "cell.gds"}

GOOD = {
    "generate": ["generate", str(ROOT / "cells/inv_1"), "--template", ROWS272, "--rules", RULES, "--out", "{out}"],
    "retarget": ["retarget", SOURCE_MAG, "--from", ROWS272, "--to", ROWS333, "--rules", RULES, "--out", "{out}"],
    "abstract": ["abstract", TARGET_MAG, "--lef", "{lef}", "--gds", "{gds}", "--run", "{run}"],
    "schematic": ["schematic", str(ROOT / "cells/inv_1/schematic.spice"), "--cell", INV, "--out", "{out}"],
    "site": ["site", ROWS333, "--out", "{out}"],
}


def command(words, tmp_path, old=True):
    """words with the output and run paths filled in, and the outputs, each holding an old file if old."""
    outputs = []
    argv = []
    for word in words:
        if word in OUTPUTS:
            path = tmp_path / "views" / OUTPUTS[word]
            if old:
                path.parent.mkdir(exist_ok=True)
                path.write_text("left from an earlier run\n")
            outputs.append(path)
            word = str(path)
        elif word == "{run}":
            word = str(tmp_path / "run")
        argv.append(word)
    return argv, outputs


def nothing_left(outputs, tmp_path):
    assert [path for path in outputs if path.exists()] == []
    assert list(tmp_path.rglob("*.partial")) == []


def bad_run(step, bad, **changes):
    """The good run of step with one argument swapped for a bad input."""
    words = list(GOOD[step])
    for flag, value in changes.items():
        index = 1 if flag == "first" else words.index("--" + flag) + 1
        words[index] = str(value)
    return pytest.param(words, str(bad), id=f"{step}-{Path(bad).name}")


BAD_RUNS = [
    bad_run("generate", CASES / "rows333_site_one_unit_wide.toml",
            template=CASES / "rows333_site_one_unit_wide.toml"),
    bad_run("retarget", CASES / "rows333_site_050.toml", to=CASES / "rows333_site_050.toml"),
    bad_run("retarget", CASES / "nokitlayer.mag", first=CASES / "nokitlayer.mag"),
    *(bad_run("abstract", CASES / name, first=CASES / name)
      for name in ("empty.mag", "truncated.mag", "nokit_tech.mag", "nokitlayer.mag", "rect_three_numbers.mag",
                   "magscale_1_1.mag", "gds_file_nokit.mag", "port_use_nokit.mag")),
    bad_run("schematic", CASES / "inv_1_nokit_model.spice", first=CASES / "inv_1_nokit_model.spice"),
    bad_run("schematic", CASES / "inv_1_g5v0d10v5_nfet.spice", first=CASES / "inv_1_g5v0d10v5_nfet.spice"),
    *(bad_run("site", CASES / name, first=CASES / name)
      for name in ("rows333_site_050.toml", "rows333_site_one_unit_wide.toml", "rows333_x_offset_one_unit.toml")),
    pytest.param(["characterise", str(CASES / "char_missing.spice"), "--cell", INV, "--logic",
                  str(ROOT / "cells/inv_1/logic.toml"), "--grid", GRID, "--corners", LIMITS,
                  "--corner", "tt_025C_1v80", "--run", "{run}", "--out", "{out}"],
                 str(CASES / "char_missing.spice"), id="characterise"),
    pytest.param(["liberty", str(CASES / "char_garbled.json"), "--lef", str(ROOT / "lib/lef/birow_r333__inv_1.lef"),
                  "--corners", LIMITS, "--corner", "tt_025C_1v80", "--out", "{out}"],
                 str(CASES / "char_garbled.json"), id="liberty"),
    pytest.param(["verilog", "--cell", INV, "--schematic", str(CASES / "char_missing.spice"), "--grid", GRID,
                  "--out", "{out}"],
                 str(CASES / "char_missing.spice"), id="verilog"),
    pytest.param(["kit", str(ROOT / "doc/reports/kit_comparison.toml"), "--ours", str(CASES / "kit_missing.lib"),
                  "--kit", str(CASES / "kit_nokit.lib"), "--run", "{run}", "--out", "{out}"],
                 str(CASES / "kit_missing.lib"), id="kit"),
]


@pytest.mark.parametrize("words, bad", BAD_RUNS)
def test_failing_run_leaves_no_output(words, bad, tmp_path, capsys):
    argv, outputs = command(words, tmp_path)
    assert main(argv) == 1
    assert one_error_line(capsys).startswith(f"birow: {bad}: ")
    nothing_left(outputs, tmp_path)


@pytest.mark.parametrize("step, name, words", [
    ("abstract", "nokit_tech.mag", ["line 3:", "technology 'nokit'"]),
    ("abstract", "port_use_nokit.mag", ["Magic:", 'Ignoring unknown "port" use: nokit']),
    ("schematic", "inv_1_nokit_model.spice", ["device 'Xn'", "sky130_fd_pr__nfet_nokit"]),
    ("site", "rows333_site_050.toml", ["field 'pin_tracks_x.pitch'", "0.48 um", "(0.5 um)"]),
])
def test_error_names_line_or_field(step, name, words, tmp_path, capsys):
    argv, outputs = command(GOOD[step], tmp_path)
    argv[1] = str(CASES / name)
    assert main(argv) == 1
    line = one_error_line(capsys)
    for word in words:
        assert word in line
    nothing_left(outputs, tmp_path)


@pytest.mark.parametrize("step", GOOD)
def test_good_run_replaces_old_output(step, tmp_path, capsys):
    argv, outputs = command(GOOD[step], tmp_path)
    assert main(argv) == 0
    assert capsys.readouterr().err == ""
    for path in outputs:
        assert path.is_file() and "left from an earlier run" not in path.read_bytes().decode(errors="replace")
    assert list(tmp_path.rglob("*.partial")) == []


def test_good_schematic_with_lvt_nfet(tmp_path):
    argv, outputs = command(GOOD["schematic"], tmp_path)
    argv[1] = str(CASES / "inv_1_lvt_nfet.spice")
    assert main(argv) == 0
    assert "sky130_fd_pr__nfet_01v8_lvt" in outputs[0].read_text()


def test_output_that_is_an_input(tmp_path, capsys):
    cell = tmp_path / "birow_r272__inv_1.mag"
    cell.write_text(Path(SOURCE_MAG).read_text())
    assert retarget(cell, cell) == 1
    assert one_error_line(capsys).startswith(f"birow: {cell}: ")
    assert cell.read_text() == Path(SOURCE_MAG).read_text()


def test_output_folder_is_a_file(tmp_path, capsys):
    (tmp_path / "views").write_text("a file where a folder should be\n")
    out = tmp_path / "views" / "out.mag"
    assert retarget(SOURCE_MAG, out) == 1
    assert str(out.parent) in one_error_line(capsys)
    assert list(tmp_path.rglob("*.partial")) == []


def test_alias_cell_retargets_as_its_primary_twin(tmp_path):
    path = CASES / "inv_1_aliases.mag"
    text = path.read_text()
    for alias, primary in [("<< allwellplane >>", "<< nwell >>"), ("<< psub >>", "<< pwell >>"),
                           ("<< pdiffusion >>", "<< pdiff >>"), ("<< li >>", "<< locali >>"),
                           ("flabel li1 ", "flabel locali "), ("flabel pw ", "flabel pwell ")]:
        text = text.replace(alias, primary)
    twin = tmp_path / "twin.mag"
    twin.write_text(text)
    assert retarget(path, tmp_path / "alias_out.mag") == 0
    assert retarget(twin, tmp_path / "twin_out.mag") == 0
    body = [(tmp_path / name).read_text().split("\n", 1)[1] for name in ("alias_out.mag", "twin_out.mag")]
    assert body[0] == body[1]
