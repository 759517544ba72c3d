import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies_exactly(patch):
    assert patch.read_text().splitlines()[0] == "This is a deliberate test bug."
    result = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
