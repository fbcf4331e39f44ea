import os
import shutil
from pathlib import Path

import pytest

from birow import kit, kitsim
from birow.errors import BirowError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DECK = ROOT / "benches/kit_mux2i_1.spice"
NETLIST = ROOT / "build/extracted/birow_r333__pmux2i_1.spice"      # written by signoff extract in `make`
NEVER = CASES / "kit_mux2i_1_never.out"
GARBLED = CASES / "kit_mux2i_1_garbled.out"
COMPARISONS = ROOT / "doc/reports/kit_comparison.toml"
MUX_BENCH = next(comparison.bench for comparison in kit.load_comparisons(COMPARISONS)
                 if comparison.cell == "birow_r333__pmux2i_1")
FIGURES = MUX_BENCH.figures
KEYS = {(side, figure.name) for side in kitsim.SIDES for figure in FIGURES}


def parse_error(log, text):
    with pytest.raises(BirowError) as error:
        kitsim.parse(log, text, FIGURES)
    assert error.value.path == str(log)
    return error.value.message


def test_parse_log_with_never():
    figures = kitsim.parse(NEVER, kitsim.read_log(NEVER), FIGURES)
    assert set(figures) == KEYS
    assert figures["ours", "delay_fall"] is None and figures["ours", "delay_rise"] is None
    assert figures["kit", "delay_fall"] == 1.969325e-07
    assert figures["kit", "energy"] == 1.430561e-15
    assert figures["ours", "leakage_110"] == 7.2295e-11


def test_parse_log_with_garbled_line():
    message = parse_error(GARBLED, kitsim.read_log(GARBLED))
    assert message == "line 60: ours_leakage_001 = '1.0750#0e-13' is not a number"


@pytest.mark.parametrize("change, words", [
    (("kit_energy = 1.430561e-15\n", ""), ["kit_energy is printed 0 times"]),
    (("kit_energy = 1.430561e-15\n", "kit_energy = 1.430561e-15\nkit_energy = 1.4e-15\n"),
     ["kit_energy is printed 2 times"]),
    (("kit_energy = 1.430561e-15", "kit_energy = never"), ["kit_energy = 'never' is not a number"]),
    (("kit_delay_rise = 3.082744e-08", "kit_delay_rise = "), ["kit_delay_rise = '' is not a number or never"]),
    (("kit_delay_rise = 3.082744e-08", "kit_delay_rise = nan"), ["kit_delay_rise = 'nan'"]),
])
def test_parse_fails(change, words):
    text = kitsim.read_log(NEVER)
    assert change[0] in text
    message = parse_error(NEVER, text.replace(change[0], change[1], 1))
    for word in words:
        assert word in message


def test_check_lets_only_failed_measures_through():
    text = kitsim.read_log(NEVER)
    kitsim.check(NEVER, text, 0)
    with pytest.raises(BirowError, match="exited with 1"):
        kitsim.check(NEVER, text, 1)
    with pytest.raises(BirowError, match="did not reach the end"):
        kitsim.check(NEVER, text.replace(kitsim.DONE, ""), 0)
    with pytest.raises(BirowError, match="(?i)timestep too small"):
        kitsim.check(NEVER, text.replace("No. of Data Rows : 2164", "doAnalyses: TRAN:  Timestep too small"), 0)


def test_fill(tmp_path):
    text = DECK.read_text()
    assert "/opt/" not in text and "/work/" not in text and "/home/" not in text
    filled = kitsim.fill(text, DECK, tmp_path / "pdk", "fs", tmp_path / "mux.spice")
    assert f'.lib "{tmp_path}/pdk/sky130A/libs.tech/combined/sky130.lib.spice" fs' in filled
    assert f'.include "{tmp_path}/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"' in filled
    assert f'.include "{tmp_path}/mux.spice"' in filled
    assert not any(placeholder in filled for placeholder in kitsim.PLACEHOLDERS)
    with pytest.raises(BirowError, match="holds no @NETLIST@"):
        kitsim.fill(text.replace("@NETLIST@", "mux.spice"), DECK, tmp_path, "fs", tmp_path)


def test_deck_must_instantiate_both_cells(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT must name the kit's install")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")
    deck = tmp_path / "kit_other.spice"
    deck.write_text(DECK.read_text().replace("sky130_fd_sc_hd__mux2i_1\n", "sky130_fd_sc_hd__mux2_1\n"))
    bench = kitsim.Bench(deck, NETLIST, "sky130_fd_sc_hd__mux2i_1", ("fs",), MUX_BENCH.drive, FIGURES)
    with pytest.raises(BirowError, match="instantiates no sky130_fd_sc_hd__mux2i_1") as error:
        kitsim.run(bench, "birow_r333__pmux2i_1", tmp_path / "run")
    assert error.value.path == str(deck)


def test_bench_at_one_corner(tmp_path):
    """One ngspice run of the deck at fs (about 10 s); both cells print every figure."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT must name the kit's install")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")
    bench = kitsim.Bench(DECK, NETLIST, "sky130_fd_sc_hd__mux2i_1", ("fs",), MUX_BENCH.drive, FIGURES)
    results = kitsim.run(bench, "birow_r333__pmux2i_1", tmp_path / "run")
    figures = results["fs"]
    assert set(figures) == KEYS
    assert (tmp_path / "run/fs/ngspice.log").is_file()

    # the kit's cell switches at fs, and every energy and leakage is a number
    assert figures["kit", "delay_fall"] is not None and figures["kit", "delay_rise"] is not None
    for side in kitsim.SIDES:
        for name in ("energy", "leakage_000", "leakage_001", "leakage_110"):
            assert figures[side, name] > 0


@pytest.mark.parametrize("change, words", [
    ({"figures": {}}, "field 'figures'"),
    ({"figures": {"slope_rise": "slope"}}, "'slope_rise' is no delay, energy or leakage"),
    ({"figures": {"delay_rise": ""}}, "'delay_rise' needs a label"),
    ({"drive": ""}, "field 'drive'"),
])
def test_load_bench_refuses(change, words):
    entry = {"deck": "benches/kit_mux2i_1.spice", "netlist": "x.spice", "kit_cell": "sky130_fd_sc_hd__mux2i_1",
             "processes": ["fs"], "drive": "A0 rises.", "figures": {"delay_rise": "delay"}, **change}
    with pytest.raises(BirowError, match=words) as error:
        kitsim.load_bench(COMPARISONS, entry, "comparison 2: field 'bench'")
    assert error.value.path == str(COMPARISONS)


def test_figures_take_their_unit_from_their_kind():
    entry = {"deck": "d", "netlist": "n", "kit_cell": "k", "processes": ["fs"], "drive": "A rises.",
             "figures": {"delay_rise": "a", "energy": "b", "leakage_10": "c"}}
    found = kitsim.load_bench(COMPARISONS, entry, "bench").figures
    assert [(f.name, f.unit, f.scale, f.may_be_never) for f in found] == [
        ("delay_rise", "ns", 1e9, True), ("energy", "fJ", 1e15, False), ("leakage_10", "pW", 1e12, False)]
