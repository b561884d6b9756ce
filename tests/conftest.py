# ============================================================================
# conftest.py
# Shared fixtures of the Grats tests
# ============================================================================

import shutil

import pytest

from grats import build as builder
from grats import kits


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130A")


@pytest.fixture(scope="session")
def built_sky130(tmp_path_factory):
    out = tmp_path_factory.mktemp("build") / "sky130A"
    builder.build("sky130A", "4x4", out)
    return out


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.fixture(scope="session")
def needs_signoff():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
