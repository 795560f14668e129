"""OpenSTA reads the written libraries"""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from usher_tables import cli
from usher_tables.liberty import Table, parse_file, templates_of, write
from usher_tables.liberty.operations import edit, resolve

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "tests" / "sta" / "read_library.tcl"
SAMPLE_CORNERS = ("typ", "slow", "fast")
CLOCK_RISE = "sg13g2_dfrbp_1/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise"


def sample(corner):
    return ROOT / "liberty" / corner / "sg13g2_dfrbp_1.lib"


def read_with_sta(path):
    print(f"sta reads {path}", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "USHER_LIBERTY": str(path)}, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_sta_reads_the_typ_sample():
    status, output = read_with_sta(sample("typ"))
    assert status == 0, output
    assert "usher cell usher_typ/sg13g2_dfrbp_1 arcs 4" in output


def test_sta_script_fails_on_a_warning(tmp_path):
    # A related pin that the cell does not have draws a warning from the reader
    library = edit(parse_file(sample("typ")), "sg13g2_dfrbp_1/Q/timing[related_pin=CLK]/related_pin", "CLKX")
    (tmp_path / "warned.lib").write_text(write(library))
    status, output = read_with_sta(tmp_path / "warned.lib")
    assert status == 1 and "warnings or errors reading" in output


def test_sta_script_fails_on_a_missing_file(tmp_path):
    status, output = read_with_sta(tmp_path / "missing.lib")
    assert status == 1 and "read_liberty failed" in output


# Worst case of the committed samples


def test_worst_of_the_samples_reads_in_sta(tmp_path):
    merged = tmp_path / "usher_worst.lib"
    assert cli.main(["worst", *(str(sample(corner)) for corner in SAMPLE_CORNERS), "--corners", *SAMPLE_CORNERS,
                     "--output", str(merged)]) == 0
    status, output = read_with_sta(merged)
    assert status == 0, output
    assert "usher cell usher_worst/sg13g2_dfrbp_1 arcs 4" in output


def test_worst_entry_is_the_larger_of_typ_and_slow(tmp_path):
    merged = tmp_path / "usher_worst.lib"
    assert cli.main(["worst", str(sample("typ")), str(sample("slow")), "--corners", "typ", "slow",
                     "--output", str(merged)]) == 0
    tables = {}
    for name, path in (("typ", sample("typ")), ("slow", sample("slow")), ("worst", merged)):
        library = parse_file(path)
        tables[name] = Table.from_group(resolve(library, CLOCK_RISE)[1], templates_of(library))

    # Slow is the larger at every entry of CLK to Q, and the merge takes it
    assert np.all(tables["slow"].values > tables["typ"].values)
    assert tables["worst"].values[3, 4] == tables["slow"].values[3, 4]
    assert np.array_equal(tables["worst"].values, np.maximum(tables["typ"].values, tables["slow"].values))
