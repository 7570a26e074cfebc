"""The planted faults stay plantable"""

import subprocess
from pathlib import Path

import pytest

PATCHES = sorted(Path("tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_this_tree_and_says_it_is_a_deliberate_bug(patch):
    head = "\n".join(patch.read_text().splitlines()[:10])
    assert "deliberate test bug" in head.lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stdout + done.stderr


def test_three_faults_are_planted():
    assert [path.stem for path in PATCHES] == ["exchanged_recovery_removal", "inverted_reset_sense", "lengthened_master_pulldown"]
