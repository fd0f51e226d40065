import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


def need(tool):
    """A test that needs a tool fails when the tool is missing: a missing tool is never a pass or a skip."""
    assert shutil.which(tool), f"{tool} is not on PATH; this test cannot run without it"
