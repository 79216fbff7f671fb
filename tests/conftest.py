import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def design_copy(tmp_path):
    """A writable copy of the committed design point."""
    path = tmp_path / "wakeclk.toml"
    shutil.copy(ROOT / "designs" / "wakeclk.toml", path)
    return path
