# ==============================================================================
#  conftest.py          import path and planted-fault copies
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture
def patched_copy(tmp_path):
    """Apply a planted fault to a copy of one circuit; returns the patched file."""
    def apply(patch_name, circuit):
        patch_file = ROOT / "tests/faults" / patch_name
        assert patch_file.read_text().lower().startswith("deliberate test bug")
        (tmp_path / "circuits").mkdir(exist_ok=True)
        shutil.copy(ROOT / "circuits" / circuit, tmp_path / "circuits" / circuit)
        result = subprocess.run(["patch", "-p1", "-i", str(patch_file)], cwd=tmp_path,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path / "circuits" / circuit
    return apply
