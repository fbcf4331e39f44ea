import os
import shutil
from pathlib import Path

import pytest

from birow.template import load_rules, load_template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rows272():
    return load_template(ROOT / "templates/rows272.toml")


@pytest.fixture(scope="session")
def rows333():
    return load_template(ROOT / "templates/rows333.toml")


@pytest.fixture(scope="session")
def rules():
    return load_rules(ROOT / "rules/sky130.toml")


@pytest.fixture(scope="session")
def pdk_root():
    """The kit's install, for the tests that run ngspice on our benches."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the benches have no sky130A models")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Path(root).resolve()
