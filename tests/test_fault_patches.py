#------------------------------------------------------------------------------
# test_fault_patches.py  Fault patches still fit the sources
#------------------------------------------------------------------------------

"""patch -p1 applies a patch whose context has drifted by fuzz, so a stale
fault could plant its bug in the wrong place. Each patch must apply exactly."""

import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_exist():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_exactly(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                            text=True, capture_output=True)
    assert result.returncode == 0, result.stderr


def test_drifted_patch_refused(tmp_path):
    drifted = tmp_path / "drifted.patch"
    lines = (ROOT / "tests" / "faults" / "pufsw_challenge_swap.patch").read_text().split("\n")
    hunk = next(index for index, line in enumerate(lines) if line.startswith("@@"))
    context = next(index for index in range(hunk + 1, len(lines))
                   if lines[index].startswith(" ") and lines[index].strip())
    lines[context] += " drifted"
    drifted.write_text("\n".join(lines))
    result = subprocess.run(["git", "apply", "--check", str(drifted)], cwd=ROOT,
                            text=True, capture_output=True)
    assert result.returncode != 0
