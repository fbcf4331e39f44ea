"""The restore bench at fs_025C_0v60 with plain ngspice, on a mux whose keeper hides a weak pass device and on the pass cells."""

import re
from pathlib import Path

import pytest

import benchrun
from printed import printed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/restore.spice"
WEAK_KEEPER = ROOT / "tests/cases/pmux2i_1_weak_keeper.spice"

# fs_025C_0v60 of signoff/birow.limits.toml
PROCESS = "fs"
VDD = 0.6
TEMP = 25

FIGURES = ("vm_v", "pass_high_v", "margin_frac", "settle_ns", "margin_mux", "margin_y", "margin_x")
# the bench's may_fail: a pass node that never reaches the switching point fails its crossing measure
MAY_FAIL = ("rise_data0", "rise_data1", "rise_select1", "rise_select0",
            "fall_data0", "fall_data1", "fall_select1", "fall_select0",
            "rise_n1_a", "rise_n2_a", "rise_n1_b", "rise_n2_b", "fall_n1_a", "fall_n2_a", "fall_n1_b", "fall_n2_b")
FORCING = re.compile(r"(?i)^vforce\w*\s")


def schematic(folder, cell):
    """A cell's source schematic under its library name, as a netlist the bench can include."""
    source = ROOT / f"cells/{cell}/schematic.spice"
    text, count = re.subn(rf"(?im)^\.subckt\s+{cell}\b", f".subckt birow_r333__{cell}", source.read_text())
    assert count == 1, f"{source} should define {cell} once"
    netlist = folder / f"birow_r333__{cell}.spice"
    netlist.write_text(text)
    return netlist


def fill(bench, netlists, pdk_root):
    """The bench as signoff would run it: the corner's models, temperature and supply, and the cells' netlists."""
    title, *body = bench.splitlines()
    head = [title,
            f'.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {PROCESS}',
            f".temp {TEMP}",
            f".param vdd={VDD}",
            *(f'.include "{netlist}"' for netlist in netlists)]
    return "\n".join(head + body) + "\n"


def without_forcing(deck):
    """The deck with the sources that hold Y at VPWR taken out, so that a keeper is free to turn on."""
    lines = deck.splitlines()
    kept = [line for line in lines if not FORCING.match(line)]
    assert len(lines) - len(kept) == 2, "the bench should hold Y with exactly two vforce sources"
    return "\n".join(kept) + "\n"


def parse(text, names):
    return printed(text, names, "the bench")


def simulate(folder, name, deck):
    """The bench's figures from one ngspice run in folder (about 10 s, most of it loading the models)."""
    return benchrun.simulate(folder, name, deck, MAY_FAIL, FIGURES, "the bench")


@pytest.fixture(scope="module")
def weak_keeper(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("weak_keeper")
    return simulate(folder, "forced", fill(BENCH.read_text(), [WEAK_KEEPER, schematic(folder, "cplxor2_1")], pdk_root))


@pytest.fixture(scope="module")
def weak_keeper_free(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("weak_keeper_free")
    netlists = [WEAK_KEEPER, schematic(folder, "cplxor2_1")]
    return simulate(folder, "free", without_forcing(fill(BENCH.read_text(), netlists, pdk_root)))


@pytest.fixture(scope="module")
def pmux2i_1(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("pmux2i_1")
    netlists = [schematic(folder, "pmux2i_1"), schematic(folder, "cplxor2_1")]
    return simulate(folder, "schematic", fill(BENCH.read_text(), netlists, pdk_root))


def test_weak_keeper_fails_the_margin(weak_keeper):
    # A1's standard-Vt device leaves the pass node at about 0.42 V against a 0.37 V switching point.
    assert weak_keeper["margin_frac"] < 0.1


def test_weak_keeper_passes_once_the_keeper_is_on(weak_keeper_free):
    # With Y free the keeper pulls the pass node to VPWR, which is the margin the forcing sources exist to hide.
    assert weak_keeper_free["margin_frac"] > 0.1


def test_pmux2i_1_meets_the_margin(pmux2i_1):
    assert pmux2i_1["margin_frac"] >= 0.1


def test_pmux2i_1_settles_at_fs(pmux2i_1):
    assert pmux2i_1["settle_ns"] <= 1000


@pytest.mark.parametrize("case", ["weak_keeper", "weak_keeper_free", "pmux2i_1"])
def test_margin_is_the_least_of_the_inverters(case, request):
    figures = request.getfixturevalue(case)
    margins = [figures["margin_mux"], figures["margin_y"], figures["margin_x"]]
    assert len(set(margins)) > 1
    assert figures["margin_frac"] == pytest.approx(min(margins), rel=0, abs=1e-6)


@pytest.mark.parametrize("case", ["weak_keeper", "weak_keeper_free", "pmux2i_1"])
def test_margin_by_hand(case, request):
    figures = request.getfixturevalue(case)
    by_hand = (figures["pass_high_v"] - figures["vm_v"]) / VDD
    assert figures["margin_frac"] == pytest.approx(by_hand, rel=0, abs=1e-6)


def test_parse_fails_a_missing_or_unparsable_line():
    text = "vm_v = 3.712040e-01\npass_high_v = 4.73e-01\nswitch_point = 0.37 targ= 1\n"
    assert parse(text, ("vm_v", "pass_high_v")) == {"vm_v": 0.371204, "pass_high_v": 0.473}
    with pytest.raises(AssertionError, match="printed settle_ns 0 times"):
        parse(text, ("vm_v", "settle_ns"))
    with pytest.raises(AssertionError, match="not a number"):
        parse("settle_ns = failed\n", ("settle_ns",))
    with pytest.raises(AssertionError, match="printed vm_v 2 times"):
        parse("vm_v = 1\nvm_v = 2\n", ("vm_v",))
    with pytest.raises(AssertionError, match="nan"):
        parse("margin_frac = nan\n", ("margin_frac",))


def test_only_the_crossing_measures_may_fail():
    log = ("Error: measure  rise_data0  trig(TARG) : out of interval\n"
           " meas tran rise_data0 trig v(a0_up) val=0.3 rise=1 targ v(xrise_data0.p) val=0.37 rise=1 failed!\n")
    assert benchrun.unexpected_errors(log, MAY_FAIL) == []
    assert benchrun.unexpected_errors("Error: measure  switch_point  when(WHEN) : out of interval\n", MAY_FAIL)
    assert benchrun.unexpected_errors("Error: no such vector margin_frac\n", MAY_FAIL)


def test_without_forcing_needs_both_sources():
    deck = fill(BENCH.read_text(), [WEAK_KEEPER], Path("/pdk"))
    assert not any(FORCING.match(line) for line in without_forcing(deck).splitlines())
    with pytest.raises(AssertionError, match="exactly two"):
        without_forcing(without_forcing(deck))
