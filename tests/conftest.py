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
def sg13g2():
    return kits.load("ihp-sg13g2")


def built(tmp_path_factory, kit_name):
    out = tmp_path_factory.mktemp("build") / kit_name
    builder.build(kit_name, "4x4", out)
    return out


@pytest.fixture(scope="session")
def built_sky130(tmp_path_factory):
    return built(tmp_path_factory, "sky130A")


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    return built(tmp_path_factory, "ihp-sg13g2")


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


@pytest.fixture(scope="session")
def needs_signoff():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
