import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """The drawn cells, built from this tree."""
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "sera", "build", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return out
