from pathlib import Path

import pytest

from birow.errors import BirowError
from birow.ngspice import DONE, MODELS, MOST_RUNS, Session, check_log, load_corner, read_columns

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/birow.limits.toml"

CORNER = '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'


def test_load_corner():
    corner = load_corner(LIMITS, "tt_025C_1v80")
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("tt_025C_1v80", "tt", 1.8, 25.0)
    assert corner.params == {"vddl": 0.6}
    assert corner.supply("VPWR") == 1.8
    assert corner.supply("VNB") == 0.0
    assert corner.supply("VDDL") == 0.6
    assert corner.supply("A") is None


def test_load_corner_missing_name():
    with pytest.raises(BirowError, match="0 times") as error:
        load_corner(LIMITS, "tt_025C_9v99")
    assert str(LIMITS) in str(error.value)


@pytest.mark.parametrize("text, words", [
    (CORNER + CORNER, "2 times"),
    (CORNER.replace('"tt"', '"nokit"'), "nokit"),
    (CORNER.replace("vdd = 1.8", "vdd = \"1.8\""), "vdd"),
    (CORNER.replace("vdd = 1.8", "vdd = 0"), "vdd"),
    (CORNER.replace("temp = 25", "temp = \"hot\""), "temp"),
    (CORNER + "params = {vddl = \"low\"}\n", "params"),
    ('name = "tt_025C_1v80"\n', "[[corner]]"),
])
def test_load_corner_bad(text, words, tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BirowError) as error:
        load_corner(path, "tt_025C_1v80")
    assert str(path) in str(error.value)
    assert words in str(error.value)


def columns(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = columns(tmp_path, " time v(a) v(y)\n 0 0 1.8\n 1e-10 0.9 1.7\n 2e-10 1.8 -2.5e-3\n")
    waves = read_columns(path, ["v(a)", "v(y)"], "time")
    assert waves.time == [0, 1e-10, 2e-10]
    assert waves["v(a)"] == [0, 0.9, 1.8]
    assert waves["v(y)"] == [1.8, 1.7, -2.5e-3]


def test_read_columns_operating_point(tmp_path):
    path = columns(tmp_path, "v-sweep i(vvpwr)\n 0 -1.5e-12\n")
    assert read_columns(path, ["i(vvpwr)"], None)["i(vvpwr)"] == [-1.5e-12]


@pytest.mark.parametrize("text, words", [
    ("time v(a) v(y)\n0 0 1.8\n1e-10 high 1.7\n", "line 3: not a number"),
    ("time v(a) v(y)\n0 0 1.8\n1e-10 0.9\n", "line 3"),
    ("time v(a) v(y)\n0 0 1.8 4\n", "line 2"),
    ("time v(a) v(y)\n0 0 nan\n", "line 2"),
    ("time v(a) v(z)\n0 0 1.8\n", "line 1"),
    ("time v(a)\n0 0\n", "line 1"),
    ("", "empty"),
    ("time v(a) v(y)\n", "no data"),
    ("time v(a) v(y)\n0 0 1.8\n1e-10 0.9 1.7\n1e-10 1.8 0\n", "does not increase"),
    ("time v(a) v(y)\n0 0 1.8\n1e-10 0.9 1.7\n0.5e-10 1.8 0\n", "does not increase"),
])
def test_read_columns_bad(text, words, tmp_path):
    path = columns(tmp_path, text)
    with pytest.raises(BirowError) as error:
        read_columns(path, ["v(a)", "v(y)"], "time")
    assert str(path) in str(error.value)
    assert words in str(error.value)


def test_read_columns_missing(tmp_path):
    with pytest.raises(BirowError, match="cannot read") as error:
        read_columns(tmp_path / "gone.txt", ["v(a)"], "time")
    assert str(tmp_path / "gone.txt") in str(error.value)


LOG = "Circuit: birow\nDoing analysis at TEMP = 25.000000\n"


@pytest.mark.parametrize("text, code, words", [
    (LOG + f"{DONE} 3\n", 1, "exited with 1"),
    (LOG + "Error: unknown subckt: xdut\n" + f"{DONE} 3\n", 0, "Error"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 2e-10\n" + f"{DONE} 3\n", 0, "Timestep too small"),
    (LOG + "run simulation(s) aborted\n" + f"{DONE} 3\n", 0, "aborted"),
    (LOG, 0, "did not finish"),
    (LOG + f"{DONE} 2\n", 0, "did not finish"),
])
def test_check_log_fails(text, code, words):
    with pytest.raises(BirowError) as error:
        check_log("run/session.log", text, code, 3)
    assert "run/session.log" in str(error.value)
    assert words in str(error.value)


def test_check_log_clean():
    check_log("run/session.log", LOG + f"{DONE} 3\n", 0, 3)


def session(tmp_path):
    return Session(tmp_path / "run", load_corner(LIMITS, "tt_025C_1v80"), [ROOT / "lib/spice/birow_r333__inv_1.spice"],
                   ["xdut a vgnd vnb vpb vpwr y birow_r333__inv_1"], "birow test")


def test_session_most_runs(tmp_path):
    runs = session(tmp_path)
    for k in range(MOST_RUNS):
        runs.op(f"leak{k}", [], ["i(vvpwr)"])
    with pytest.raises(BirowError, match=f"more than {MOST_RUNS}"):
        runs.op("one_more", [], ["i(vvpwr)"])


def test_session_same_name(tmp_path):
    runs = session(tmp_path)
    runs.tran("edge", [], 1e-12, 1e-9, 1e-11, ["v(y)"])
    with pytest.raises(BirowError, match="two runs named edge"):
        runs.op("edge", [], ["i(vvpwr)"])


def test_deck(tmp_path, monkeypatch):
    models = tmp_path / "pdk/sky130A" / MODELS
    models.parent.mkdir(parents=True)
    models.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    runs = session(tmp_path)
    runs.tran("edge", ["alter cload_y 1e-15"], 1e-12, 1e-9, 1e-11, ["time", "v(y)"])
    lines = runs.deck().splitlines()
    assert "set num_threads=1" in lines
    assert f'.lib "{models}" tt' in lines
    assert f'.include "{ROOT / "lib/spice/birow_r333__inv_1.spice"}"' in lines
    assert ".temp 25" in lines
    assert "wrdata edge.txt v(y)" in lines
    assert f"echo {DONE} 1" in lines


def test_deck_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BirowError, match="missing"):
        session(tmp_path).deck()
