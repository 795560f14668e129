"""Test session set-up"""

import os
from pathlib import Path

import pytest

KIT = "ihp-sg13g2"


def pytest_configure(config):
    """Stop at once without the kit, because most tests read its files."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise pytest.UsageError(f"PDK_ROOT is not set; set it to the folder that holds {KIT} (for example PDK_ROOT=/opt/pdk)")
    if not (Path(root) / KIT).is_dir():
        raise pytest.UsageError(f"PDK_ROOT={root} holds no {KIT}; set PDK_ROOT to the folder that holds it")


@pytest.fixture(autouse=True)
def scratch_build(tmp_path, monkeypatch):
    """Point the default build folder at the test's own, so that no test writes into the checkout's build/."""
    from usher_tables import cli
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    return tmp_path / "build"
