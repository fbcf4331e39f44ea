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
