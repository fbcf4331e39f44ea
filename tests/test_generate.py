import shutil
from pathlib import Path

import pytest

from birow.errors import BirowError
from birow.generate import generate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def sticks(tmp_path, case):
    folder = tmp_path / "cell"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "sticks.toml")
    return folder / "sticks.toml"


def test_device_on_wrong_side(tmp_path, rows272, rules):
    path = sticks(tmp_path, "sticks_p_model_on_n.toml")
    with pytest.raises(BirowError, match=r"sticks.toml: field 'strip\[1\].model'"):
        generate(path, rows272, rules)


def test_pin_without_direction(tmp_path, rows272, rules):
    path = sticks(tmp_path, "sticks_no_direction.toml")
    with pytest.raises(BirowError, match="pin Y needs a direction"):
        generate(path, rows272, rules)


def test_missing_description(tmp_path, rows272, rules):
    with pytest.raises(BirowError, match="cannot read"):
        generate(tmp_path / "sticks.toml", rows272, rules)


def test_inverter_devices(rows272, rules):
    mag = generate(ROOT / "cells/inv_1/sticks.toml", rows272, rules)
    assert [(r.width, r.height) for r in mag.layers["nmos"]] == [(30, 130)]
    assert [(r.width, r.height) for r in mag.layers["pmos"]] == [(30, 200)]
