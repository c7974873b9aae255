# ============================================================================
# conftest.py  Shared setup of the program tests
# ============================================================================
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# Project root as working folder
# The programs read the project's files by paths from its root, as make
# runs them.
@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
