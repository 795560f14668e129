"""OpenSTA reads the written libraries"""

import os
import re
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

    # CLK to Q and Q_N, and RESET_B to each under when CLK and when !CLK
    assert "usher cell usher_typ/sg13g2_dfrbp_1 arcs 6" in output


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
    assert "usher cell usher_worst/sg13g2_dfrbp_1 arcs 6" in output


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


def test_sta_takes_the_early_library_for_min_and_the_late_for_max(tmp_path):
    inverters = [str(sample(corner).parent / "sg13g2_inv_1.lib") for corner in SAMPLE_CORNERS]
    late, early = tmp_path / "usher_worst.lib", tmp_path / "usher_worst_early.lib"
    assert cli.main(["worst", *inverters, "--output", str(late)]) == 0
    assert cli.main(["worst", "--early", *inverters, "--output", str(early)]) == 0
    print("sta reads the late library with -max and the early one with -min", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "tests" / "sta" / "min_max_dcalc.tcl")],
                            capture_output=True, text=True, timeout=120,
                            env={**os.environ, "USHER_MAX_LIBERTY": str(late), "USHER_MIN_LIBERTY": str(early),
                                 "USHER_SLEW": "0.5", "USHER_LOAD": "0.05",
                                 "USHER_NETLIST": str(ROOT / "tests" / "cases" / "sta" / "one_inverter.v")})
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^usher analysis (\w+)\n(?:.*\n)*?Delay = (\S+)$", result.stdout, re.M))
    assert set(found) == {"min", "max"}, result.stdout

    # Fall delay of A to Y at 0.5 ns and 0.05 pF: fast's own for min, slow's own for max
    ours = {}
    for analysis, path in (("min", early), ("max", late), ("fast", inverters[2]), ("slow", inverters[1])):
        library = parse_file(path)
        table = resolve(library, "sg13g2_inv_1/Y/timing[related_pin=A]/cell_fall")[1]
        ours[analysis] = Table.from_group(table, templates_of(library)).lookup(0.5, 0.05)
    print(f"  OpenSTA min {found['min']} max {found['max']}, fast {ours['fast']:.6g}, slow {ours['slow']:.6g}")
    assert float(found["min"]) == pytest.approx(ours["min"], rel=1e-5) and ours["min"] == ours["fast"]
    assert float(found["max"]) == pytest.approx(ours["max"], rel=1e-5) and ours["max"] == ours["slow"]


# Interpolation against OpenSTA's own


def dcalc(library, slew, load):
    """OpenSTA's delay and slew of each output edge of the inverter at one point, in library units."""
    print(f"sta report_dcalc at {slew} ns, {load} pF", flush=True)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "tests" / "sta" / "dcalc.tcl")],
                            capture_output=True, text=True, timeout=120,
                            env={**os.environ, "USHER_LIBERTY": str(library), "USHER_SLEW": str(slew),
                                 "USHER_LOAD": str(load), "USHER_NETLIST": str(ROOT / "tests" / "cases" / "sta" / "one_inverter.v")})
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for block in result.stdout.split("A ")[1:]:
        edge = "fall" if block.startswith("^ -> Y v") else "rise" if block.startswith("v -> Y ^") else None
        delay = re.search(r"^Delay = (\S+)$", block, re.M)
        slew_found = re.search(r"^Slew = (\S+)$", block, re.M)
        assert edge and delay and slew_found, f"report_dcalc block not read:\n{block}"
        found[edge] = (float(delay.group(1)), float(slew_found.group(1)))
    assert set(found) == {"rise", "fall"}, result.stdout
    return found


# Off the grid in both axes, inside the grid and in its last interval of each axis
@pytest.mark.parametrize("slew, load", [(0.5, 0.05), (2.0, 0.25)])
def test_interpolation_agrees_with_opensta(slew, load):
    library = parse_file(sample("typ").parent / "sg13g2_inv_1.lib")
    templates = templates_of(library)
    found = dcalc(sample("typ").parent / "sg13g2_inv_1.lib", slew, load)
    for edge in ("rise", "fall"):
        ours = [Table.from_group(resolve(library, f"sg13g2_inv_1/Y/timing[related_pin=A]/{name}")[1], templates).lookup(slew, load)
                for name in (f"cell_{edge}", f"{edge}_transition")]
        assert ours[0] == pytest.approx(found[edge][0], rel=1e-5, abs=1e-6)
        assert ours[1] == pytest.approx(found[edge][1], rel=1e-5, abs=1e-6)
