# ----------------------------------------------------------------
# conftest.py  shared paths for the tests
# ----------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


def require(tool):
    """The path of a tool that a test runs; a missing tool fails the test, never skips it."""
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed; the tests need it")
    return path
