# ==============================================================================
# conftest.py : shared fixtures
# ==============================================================================

from pathlib import Path

import pytest

from copcolumnsizer import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def rules():
    return kit.rules()
