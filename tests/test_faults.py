import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_what_it_is_and_applies(patch):
    assert "deliberate test bug" in "".join(patch.read_text().split("\n")[:3]).lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_quarter_patch_follows_the_record():
    done = subprocess.run(["python3", "tests/faults/make_patches.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
