"""Shared test fixtures."""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """Fail when a tool is missing, because a missing tool must never pass or skip a test."""
    assert shutil.which(tool), f"{tool} is not on PATH; this test cannot run without it"


@pytest.fixture(scope="module")
def spec():
    from arimul import spec as specmod
    return specmod.load(ROOT / "specs" / "ldo.yaml")


@pytest.fixture(scope="module")
def tables():
    from arimul import circuit
    folder = ROOT / "build" / "lut"
    assert folder.is_dir(), f"{folder} is missing; make the tables with `arimul lut`"
    return circuit.Tables(folder)
