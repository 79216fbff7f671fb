import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the tests' own design point: the committed designs/wakeclk.toml is tub size's and changes with it
PAPER = CASES / "design" / "paper.toml"


@pytest.fixture
def design_copy(tmp_path):
    """A writable copy of the tests' design point (the paper's ring inverter)."""
    path = tmp_path / "wakeclk.toml"
    shutil.copy(PAPER, path)
    return path
