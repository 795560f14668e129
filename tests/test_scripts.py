"""Command lines of the scripts"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["both_asserted_points", "grid_scan", "method_figures", "scale_figures", "scale_study", "session_cost",
           "transition_gaps"]


def run_script(name, arguments, folder):
    # Keep only the Python folder on the path, so a script that ignores its arguments fails before any ngspice run
    environment = {**os.environ, "PDK": "ihp-sg13g2", "PYTHONPATH": str(ROOT), "PATH": str(Path(sys.executable).parent)}
    print(f"run {name} {' '.join(arguments)}", flush=True)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / f"{name}.py"), *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=120)


# Every script


def test_every_script_is_listed():
    assert sorted(path.stem for path in (ROOT / "scripts").glob("*.py")) == SCRIPTS


@pytest.mark.parametrize("name", SCRIPTS)
def test_help_makes_nothing(name, tmp_path):
    result = run_script(name, ["--help"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage:")
    assert re.search(r"^  output +\S", result.stdout, re.M), result.stdout
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", SCRIPTS)
def test_no_arguments_is_a_usage_error(name, tmp_path):
    result = run_script(name, [], tmp_path)
    assert result.returncode == 2, result.stderr
    assert "usage" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


# Method figures


def test_study_without_a_folder_is_a_usage_error(tmp_path):
    result = run_script("method_figures", ["qn-load"], tmp_path)
    assert result.returncode == 2, result.stderr
    assert "required: output" in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


# Transition gaps


def test_transition_gaps_of_an_unknown_corner_fail(tmp_path):
    result = run_script("transition_gaps", ["sg13g2_dfrbp_1", "nocorner", str(tmp_path / "runs")], tmp_path)
    assert result.returncode == 1, result.stderr
    assert "unknown corner" in result.stderr and "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []
