# Planted faults apply cleanly

import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_faults_exist():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("path", PATCHES, ids=[os.path.basename(path) for path in PATCHES])
def test_fault_applies_without_fuzz(path):
    with open(path) as handle:
        head = handle.read(200)
    assert head.startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-i", path], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
