"""inv_1 at tt_025C_1v80 against a standalone ngspice deck that shares no code with the characteriser."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from birow import liberty
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/inv_1_crosscheck.spice"
NETLIST = ROOT / "build/extracted/birow_r333__inv_1.spice"      # written by signoff extract in `make`
LIBERTY = ROOT / "lib/liberty/birow_r333__tt_025C_1v80.lib"
CELL = "birow_r333__inv_1"
PLACEHOLDERS = ("@PDK_ROOT@", "@NETLIST@")

VDD = 1.8                   # V
SLEW = 0.08782              # ns, 20% to 80%: the deck's ramp
LOAD = 0.01854e-12          # F: the deck's cload
POINT = (2, 2)              # (slew index, load index) of SLEW and LOAD in the Liberty tables

# every figure the deck prints, in SI units
NAMES = ("delay_fall", "delay_rise", "slew_rise", "slew_fall", "charge_a_rise", "charge_a_standing",
         "energy_fall", "energy_rise", "standing_fall", "standing_rise", "leakage_a0", "vy_a0", "leakage_a1", "vy_a1")
ERRORS = re.compile(r"(?im)^.*\b(error|failed|no such vector|not available)\b.*$")

# Tolerances: shares of our Liberty's value. Each lets through the gap between two careful simulations of the same
# definition (different step control and integration method) and none lets through a factor of 2 or swapped rise and
# fall: at this point cell_rise / cell_fall = 1.48, rise / fall transition = 1.9, the leakage states differ 2400 times,
# rise_power / fall_power = -7.5, and a doubled figure is 100% off.
TIMING = 0.03               # delays and transitions
CAPACITANCE = 0.05
# Energies are small figures (rise_power is 11% of the supply energy of its edge, fall_power a difference of
# opposing charges), so 10% was proposed; the numbers allow 5%: at this point rise_power + fall_power agrees to 1.2%,
# rise_power to 1.1% (the characteriser's 56 ps step ceiling; a 2 ps ceiling moves it to the deck's figure) and
# fall_power to 0.4%.
ENERGY = 0.05
LEAKAGE = 0.05


def compare(name, ours, deck, tolerance):
    """Share by which the deck's figure differs from our Liberty's; AssertionError when it is beyond tolerance."""
    if not (math.isfinite(ours) and math.isfinite(deck)) or ours == 0:
        raise AssertionError(f"{name}: cannot compare Liberty {ours!r} with deck {deck!r}")
    share = (deck - ours) / abs(ours)
    if not abs(share) <= tolerance:
        raise AssertionError(f"{name}: Liberty {ours:.6g}, deck {deck:.6g}: {share:+.2%}, beyond {tolerance:.0%}")
    return share


def fill(text, pdk_root, netlist):
    """The deck with its kit root and netlist path filled in; each placeholder must be there once."""
    for placeholder in PLACEHOLDERS:
        if text.count(placeholder) != 1:
            raise AssertionError(f"the deck holds {placeholder} {text.count(placeholder)} times, not once")
    return text.replace("@PDK_ROOT@", str(pdk_root)).replace("@NETLIST@", str(netlist))


def parse(text, names):
    return printed(text, names, "the deck")


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """The deck's figures, in SI units, from one ngspice run in a fresh folder (about 10 s)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the deck has no sky130A models")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")
    folder = tmp_path_factory.mktemp("crosscheck")
    (folder / "crosscheck.spice").write_text(fill(DECK.read_text(), Path(pdk_root).resolve(), NETLIST.resolve()))
    result = subprocess.run(["ngspice", "-b", "crosscheck.spice"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout
    (folder / "crosscheck.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}; log in {folder}"
    error = ERRORS.search(log)
    assert error is None, f"ngspice said: {error.group(0).strip()}; log in {folder}"
    assert "crosscheck finished" in log, f"the deck did not run to its end; log in {folder}"
    figures = parse(log, NAMES)
    # the two operating points solved the states they are named for
    assert figures["vy_a0"] > 0.99 * VDD and abs(figures["vy_a1"]) < 0.01 * VDD
    return figures


@pytest.fixture(scope="module")
def ours():
    """Our Liberty's figures at the deck's point, in Liberty units (ns, pF, pJ, nW)."""
    library = liberty.read(LIBERTY)
    assert library.attributes["time_unit"] == "1ns" and library.attributes["leakage_power_unit"] == "1nW"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    assert library.attributes["voltage_unit"] == "1V" and library.attributes["current_unit"] == "1mA"  # energy in pJ
    cell = liberty.cell_group(library, CELL, LIBERTY)
    figures = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = liberty.timing_table(library, CELL, "Y", "A", kind, LIBERTY)
        assert table.index_1[POINT[0]] == pytest.approx(SLEW) and table.index_2[POINT[1]] == pytest.approx(LOAD * 1e12)
        figures[kind] = table.at(*POINT)
    power = cell.one("pin", "Y").one("internal_power")
    assert power.attributes["related_pin"] == "A"
    for kind in ("rise_power", "fall_power"):
        table = liberty.table(power.one(kind), LIBERTY)
        assert table.index_1[POINT[0]] == pytest.approx(SLEW) and table.index_2[POINT[1]] == pytest.approx(LOAD * 1e12)
        figures[kind] = table.at(*POINT)
    figures["rise_capacitance"] = float(cell.one("pin", "A").attributes["rise_capacitance"])
    for group in cell.all("leakage_power"):
        figures[f"leakage {group.attributes['when']}"] = float(group.attributes["value"])
    return figures


# The deck's figures in Liberty units, each by the characteriser's definition
def rise_internal(d):
    """pJ: supply energy over the rising-Y window, less standing power, less the C*V^2 that charged the load."""
    return (d["energy_rise"] - d["standing_rise"] - LOAD * VDD ** 2) * 1e12


def fall_internal(d):
    return (d["energy_fall"] - d["standing_fall"]) * 1e12


DECK_FIGURES = {
    "cell_fall": lambda d: d["delay_fall"] * 1e9,
    "cell_rise": lambda d: d["delay_rise"] * 1e9,
    "rise_transition": lambda d: d["slew_rise"] * 1e9,
    "fall_transition": lambda d: d["slew_fall"] * 1e9,
    # Our Liberty measures it at table point (0,0), the deck at (2,2): the charge over a whole edge window depends only on
    # where A and Y start and end, not on the slew or load between (a run of the deck at (0,0) gave 2.5588 fF, at
    # (2,2) 2.5601 fF).
    "rise_capacitance": lambda d: (d["charge_a_rise"] - d["charge_a_standing"]) / VDD * 1e12,
    "rise_power + fall_power": lambda d: rise_internal(d) + fall_internal(d),
    "rise_power": rise_internal,
    "fall_power": fall_internal,
    "leakage A": lambda d: d["leakage_a1"] * 1e9,
    "leakage !A": lambda d: d["leakage_a0"] * 1e9,
}

CHECKS = [
    pytest.param("cell_fall", TIMING, id="cell_fall"),
    pytest.param("cell_rise", TIMING, id="cell_rise"),
    pytest.param("rise_transition", TIMING, id="rise_transition"),
    pytest.param("fall_transition", TIMING, id="fall_transition"),
    pytest.param("rise_capacitance", CAPACITANCE, id="rise_capacitance"),
    pytest.param("rise_power + fall_power", ENERGY, id="rise_power+fall_power"),
    # the sum cannot see rise and fall swapped, nor a fault in one edge's window; each on its own can (swapped, rise_power
    # would be -0.00096 against 0.0071 pJ)
    pytest.param("rise_power", ENERGY, id="rise_power"),
    pytest.param("fall_power", ENERGY, id="fall_power"),
    pytest.param("leakage A", LEAKAGE, id="leakage_A"),
    pytest.param("leakage !A", LEAKAGE, id="leakage_notA"),
]


def liberty_figure(ours, name):
    if name == "rise_power + fall_power":
        return ours["rise_power"] + ours["fall_power"]
    return ours[name]


@pytest.mark.parametrize("name, tolerance", CHECKS)
def test_deck_agrees_with_liberty(deck, ours, name, tolerance):
    compare(name, liberty_figure(ours, name), DECK_FIGURES[name](deck), tolerance)


def test_rise_energy_by_hand(deck, ours):
    # Hand figure: a supply at V that charges an ideal capacitor C from 0 to V gives C*V^2, whatever the pull-up
    # (C*V^2/2 ends up stored in C, C*V^2/2 is burnt in the pull-up). In it: the 0.01854 pF load on Y only. Not in
    # it: the cell's own capacitance on Y (drain junctions, the extracted wiring), the current through both
    # transistors while A passes mid-rail, the charge the falling A couples into VPWR and VPB, and leakage. Each of
    # those takes more from the supplies, never less, so the deck's supply energy must be at least C*V^2; the rest
    # is what the Liberty calls rise_power.
    load_energy = LOAD * VDD ** 2                                           # 6.007e-14 J
    supplied = deck["energy_rise"] - deck["standing_rise"]                   # J, from VPWR and VPB
    assert supplied >= load_energy
    # Our Liberty's rise_power plus the C*V^2 it subtracted must give back the deck's supply energy within 1% of it.
    # rise_power is about 11% of the supply energy, so 1% of the whole is about 9% of rise_power; subtracting C*V^2/2
    # instead of C*V^2 would miss by 45%, subtracting it twice by 89%. (This run: 6.7207e-14 J against 6.7285e-14 J.)
    ours_supplied = ours["rise_power"] * 1e-12 + load_energy
    assert abs(ours_supplied - supplied) <= 0.01 * supplied, (ours_supplied, supplied)


# The checks themselves, without ngspice: the figures of a run of the deck against our Liberty's

LIBERTY_AT_22 = {"cell_fall": 0.10169, "cell_rise": 0.149982, "rise_transition": 0.163331, "fall_transition": 0.0860122,
                 "rise_capacitance": 0.00255806, "rise_power": 0.0071376, "fall_power": -0.00095456,
                 "leakage A": 0.504412, "leakage !A": 0.000208096}
DECK_AT_22 = {"cell_fall": 0.1015879, "cell_rise": 0.1494784, "rise_transition": 0.1624911, "fall_transition": 0.08512948,
              "rise_capacitance": 0.002560156, "rise_power": 0.0072158, "fall_power": -0.00095814,
              "leakage A": 0.5044123, "leakage !A": 0.000208096}
TOLERANCES = {"cell_fall": TIMING, "cell_rise": TIMING, "rise_transition": TIMING, "fall_transition": TIMING,
              "rise_capacitance": CAPACITANCE, "rise_power": ENERGY, "fall_power": ENERGY, "leakage A": LEAKAGE,
              "leakage !A": LEAKAGE}


def test_compare_passes_a_match():
    for name in LIBERTY_AT_22:
        compare(name, LIBERTY_AT_22[name], DECK_AT_22[name], TOLERANCES[name])
    compare("sum", LIBERTY_AT_22["rise_power"] + LIBERTY_AT_22["fall_power"],
            DECK_AT_22["rise_power"] + DECK_AT_22["fall_power"], ENERGY)


@pytest.mark.parametrize("ours, theirs", [("cell_fall", "cell_rise"), ("cell_rise", "cell_fall"),
                                          ("rise_transition", "fall_transition"), ("fall_transition", "rise_transition"),
                                          ("rise_power", "fall_power"), ("leakage A", "leakage !A"),
                                          ("leakage !A", "leakage A")])
def test_compare_fails_swapped_rise_and_fall(ours, theirs):
    with pytest.raises(AssertionError):
        compare(ours, LIBERTY_AT_22[ours], DECK_AT_22[theirs], TOLERANCES[ours])


@pytest.mark.parametrize("name", sorted(LIBERTY_AT_22))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compare_fails_a_factor_of_two(name, factor):
    with pytest.raises(AssertionError):
        compare(name, LIBERTY_AT_22[name], factor * DECK_AT_22[name], TOLERANCES[name])
    with pytest.raises(AssertionError):
        compare(name, LIBERTY_AT_22[name] * factor, DECK_AT_22[name], TOLERANCES[name])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_compare_fails_an_energy_sum_off_by_two(factor):
    with pytest.raises(AssertionError):
        compare("sum", LIBERTY_AT_22["rise_power"] + LIBERTY_AT_22["fall_power"],
                factor * (DECK_AT_22["rise_power"] + DECK_AT_22["fall_power"]), ENERGY)


def test_parse_fails_a_missing_or_unparsable_line():
    assert parse("a = 1.5e-10\nb  =  -2e-15\nm_x = 1 targ= 2\n", ("a", "b")) == {"a": 1.5e-10, "b": -2e-15}
    with pytest.raises(AssertionError, match="printed b 0 times"):
        parse("a = 1.5e-10\n", ("a", "b"))
    with pytest.raises(AssertionError, match="not a number"):
        parse("a = 1.5e-10\nb = oops\n", ("a", "b"))
    with pytest.raises(AssertionError, match="printed a 2 times"):
        parse("a = 1\na = 2\nb = 3\n", ("a", "b"))
    with pytest.raises(AssertionError, match="nan"):
        parse("a = nan\nb = 3\n", ("a", "b"))


def test_fill_names_no_machine_path(tmp_path):
    text = DECK.read_text()
    assert "/opt/" not in text and "/work/" not in text and "/home/" not in text
    filled = fill(text, tmp_path / "pdk", tmp_path / "inv_1.spice")
    assert f'.lib "{tmp_path}/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt' in filled
    assert f'.include "{tmp_path}/inv_1.spice"' in filled
    assert not any(placeholder in filled for placeholder in PLACEHOLDERS)
    with pytest.raises(AssertionError, match="@NETLIST@ 0 times"):
        fill(text.replace("@NETLIST@", "x"), tmp_path, tmp_path)
