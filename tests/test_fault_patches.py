import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch")) + [ROOT / "bench" / "notch_filter" / "well_on_vdda.patch"]


# A patch that no longer applies would void its fault run instead of planting the fault.

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


def test_stale_patch_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/wimprew/capplan.py\n+++ b/wimprew/capplan.py\n@@ -1,2 +1,3 @@\n"
                     " no such line\n+added\n another missing line\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "--fuzz=0", "-i", str(stale)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
