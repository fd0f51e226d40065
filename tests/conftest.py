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
