"""Planted faults of the signoff configurations"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = sorted((ROOT / "signoff").glob("*.toml"))


def fault_patches():
    found = []
    for path in CONFIGURATIONS:
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            if fault["patch"] not in found:
                found.append(fault["patch"])
    return found


PATCHES = fault_patches()


def test_every_patch_in_the_folder_is_named_by_a_configuration():
    print(f"{len(PATCHES)} patches named in {len(CONFIGURATIONS)} configurations")
    assert sorted(PATCHES) == sorted(str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_says_it_is_a_deliberate_test_bug(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_to_the_checkout_without_fuzz(patch, tmp_path):
    # Apply to a copy of the product code, so the checkout is never changed
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "usher_tables", copy / "usher_tables", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "--batch", "-i", str(ROOT / patch)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "offset" not in result.stdout
