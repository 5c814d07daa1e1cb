import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SLICES = ("sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1")


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """The drawn cells, built from this tree."""
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "sera", "build", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """The slices' extracted netlists, built and extracted as make test does where they are missing."""
    paths = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in SLICES]
    if not all(path.is_file() for path in paths):
        logs = tmp_path_factory.mktemp("extract")
        subprocess.run([sys.executable, "-m", "sera", "build"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/sera.toml", *SLICES, "--out", str(logs)], cwd=ROOT, check=True)
    return "".join(path.read_text() for path in paths)
