"""The usher command as a new user meets it"""

import argparse
import fcntl
import os
import re
import signal
import stat
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from usher_tables import cli, files, grids, kit, measure, ring

ROOT = Path(__file__).parent.parent
CELLS = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def subcommands():
    parser = cli.command_parsers()
    action = next(item for item in parser._actions if isinstance(item, argparse._SubParsersAction))
    return parser, action.choices


# Help


def test_every_command_is_listed_with_a_summary():
    parser, commands = subcommands()
    text = parser.format_help()
    for name in commands:
        assert re.search(rf"^\s+{name}\s+\S", text, re.M), f"usher --help has no summary of {name}"


@pytest.mark.parametrize("name", list(subcommands()[1]))
def test_every_option_has_help_and_every_command_an_example(name):
    command = subcommands()[1][name]
    print(f"usher {name} --help", flush=True)
    for action in command._actions:
        assert action.help and action.help.strip(), f"usher {name}: {action.dest} has no help"
    assert command.epilog.startswith("example"), f"usher {name} has no example"
    assert f"usher {name} " in command.epilog


@pytest.mark.parametrize("name", ["kit", "measure", "write", "merge", "grid"])
def test_corner_option_lists_the_corners(name):
    text = subcommands()[1][name].format_help()
    for corner in ("typ", "slow", "fast", "cal_ss", "cal_ff"):
        assert corner in text


def test_edit_says_that_entries_count_from_zero():
    text = " ".join(subcommands()[1]["edit"].format_help().split())
    assert "counted from 0 (row of index_1, column of index_2)" in text


def test_readme_says_that_entries_count_from_zero():
    row = next(line for line in (ROOT / "README.md").read_text().splitlines() if line.startswith("| Edit |"))
    assert "counted from 0" in row


def test_scale_says_which_dies_it_accepts():
    text = " ".join(subcommands()[1]["scale"].format_help().split())
    assert "1.1 of the way" in text and "mos_ss" in text and "mos_ff" in text and "cal_ff" in text
    for corner in ("ro_ss", "ro_ff", "ro_mid_ss", "ro_mid_ff"):
        assert corner in text


def test_ring_lists_its_dies():
    text = subcommands()[1]["ring"].format_help()
    for die in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "mid_ss", "mid_ff"):
        assert die in text


@pytest.mark.parametrize("name", ["edit", "subset", "worst"])
def test_commands_on_any_liberty_file_take_no_build_folder(name):
    assert "--build" not in subcommands()[1][name].format_help()


# Units of the physical options


@pytest.mark.parametrize("text, farads", [("2fF", 2e-15), ("0.002pF", 2e-15), ("2e-15F", 2e-15), (" 2 fF ", 2e-15),
                                          ("0fF", 0.0)])
def test_wire_units(text, farads):
    assert ring.parse_capacitance(text) == pytest.approx(farads, abs=1e-30)


@pytest.mark.parametrize("text", ["2e-15", "2", "2ff", "2fs", "2ps", "fF", "", "nanfF"])
def test_wire_without_a_capacitance_unit_is_refused_with_an_example(text):
    with pytest.raises(ring.RingError, match=r"must be a number with a unit: fF, pF, F \(for example 2fF\)"):
        ring.parse_capacitance(text)


@pytest.mark.parametrize("text", ["-2fF", "-1e-30F", "inffF", "\uff12fF"])
def test_negative_wire_is_refused(text):
    with pytest.raises(ring.RingError):
        ring.parse_capacitance(text)


@pytest.mark.parametrize("parse, text", [(ring.parse_capacitance, "2fF2"), (ring.parse_capacitance, "2fF of wire"),
                                         (ring.parse_time, "713ps5"), (ring.parse_time, "713ps ago")])
def test_text_after_the_unit_is_refused(parse, text):
    with pytest.raises(ring.RingError, match="must be a number with a unit"):
        parse(text)


def test_negative_zero_wire_is_written_as_zero():
    made = ring.Ring("mos_tt", "sg13g2_inv_1", 11, ring.parse_capacitance("-0fF"), 580e-12, 20e-12)
    assert "\nwire = 0\n" in made.text()


def test_period_takes_no_capacitance_and_wire_no_time():
    with pytest.raises(ring.RingError, match="for example 713ps"):
        ring.parse_time("2fF")
    with pytest.raises(ring.RingError, match="for example 2fF"):
        ring.parse_capacitance("713ps")


@pytest.mark.parametrize("words, message", [
    (["--wire", "2e-15"], "usher ring: wire '2e-15' must be a number with a unit: fF, pF, F (for example 2fF)\n"),
    (["--wire", "-2fF"], "usher ring: wire '-2fF' is not a finite capacitance of zero or more\n"),
    (["--wire=-2fF"], "usher ring: wire '-2fF' is not a finite capacitance of zero or more\n"),
])
def test_ring_refuses_a_wire_before_it_simulates(words, message, capsys, tmp_path):
    assert cli.main(["ring", "--die", "mos_tt", *words]) == 1
    assert capsys.readouterr().err == message
    assert not (tmp_path / "build").exists()


# A missing kit stops the tests at once


@pytest.mark.parametrize("value, message", [
    (None, "ERROR: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2 (for example PDK_ROOT=/opt/pdk)"),
    ("empty", "ERROR: PDK_ROOT={root} holds no ihp-sg13g2; set PDK_ROOT to the folder that holds it"),
])
def test_pytest_stops_at_once_without_the_kit(value, message, tmp_path):
    environment = {name: text for name, text in os.environ.items() if name != "PDK_ROOT"}
    if value:
        (tmp_path / "empty").mkdir()
        environment["PDK_ROOT"] = str(tmp_path / "empty")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_logic.py"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    assert lines == [message.format(root=tmp_path / "empty")]


# Build folder


def make_environment():
    """The environment less the outer make's variables, so that a make of the test stands alone."""
    return {name: text for name, text in os.environ.items() if not name.startswith("MAKE")}


def make_dry_run(*words):
    environment = make_environment()
    result = subprocess.run(["make", "-n", *words], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_every_step_of_make_takes_the_build_folder(tmp_path):
    folder = tmp_path / "elsewhere"
    result = make_dry_run(f"BUILD={folder}")
    assert result.returncode == 0
    steps = [line for line in result.stdout.splitlines() if "usher_tables.cli " in line]
    assert {line.split("usher_tables.cli ")[1].split()[0] for line in steps} >= {"kit", "measure", "write", "merge",
                                                                                 "ring", "scale"}
    for line in steps:
        assert f"--build {folder}" in line, line
    assert " build/" not in result.stdout


def test_measurement_waits_for_its_own_grid_alone(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}")
    assert f"-m usher_tables.grids sg13g2_dfrbp_1 typ {tmp_path}/grids/sg13g2_dfrbp_1.toml {tmp_path}" in result.stdout
    rule = subprocess.run(["make", "-p", "-n", f"BUILD={tmp_path}", "sample"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120).stdout
    prerequisites = re.search(rf"^{re.escape(str(tmp_path))}/tables/typ/%/sides\.json:(.*)$", rule, re.M).group(1)
    assert f"{tmp_path}/grids/%.toml" in prerequisites and "grids.toml" not in prerequisites


def test_every_rule_that_starts_a_make_waits_for_the_python_environment(tmp_path):
    # Two makes that both find .venv missing install it at once, and pip fails
    database = subprocess.run(["make", "-p", "-n", f"BUILD={tmp_path}", "sample"], cwd=ROOT, env=make_environment(),
                              capture_output=True, text=True, timeout=120).stdout
    starters = {}
    for block in database.split("\n\n"):
        lines = block.splitlines()
        rule = next((line for line in lines if re.match(r"^[^#\t][^=]*?:(?!=)", line)), None)
        if rule and any(line.startswith("\t") and "$(MAKE)" in line for line in lines):
            target, _, prerequisites = rule.partition(":")
            starters[target] = prerequisites.split()
    assert {"worst", "full", "remeasure", f"{tmp_path}/lib/cal_ss/usher_cal_ss.lib"} <= set(starters)
    for target, prerequisites in starters.items():
        assert ".venv/installed" in prerequisites, target


def test_ci_builds_on_a_fresh_clone_before_anything_installs_the_environment():
    script = (ROOT / ".ci" / "run").read_text().splitlines()
    commands = [line.strip() for line in script if line.strip() and not line.strip().startswith(("#", "echo"))]
    build = commands.index('make -j "$(nproc)"')
    removal = [line for line in commands[:build] if ".venv" in line]
    assert removal == ["rm -rf .venv build"] and commands.index("make check") > build


def test_signoff_refuses_another_build_folder():
    result = subprocess.run(["make", "signoff", "BUILD=elsewhere"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "make signoff and make full judge build/ alone, not BUILD=elsewhere" in result.stdout


def test_make_prints_the_cell_corner_it_is_on(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}")
    assert 'echo "== measure sg13g2_dfrbp_1 at typ: cell 2 of 4, corner 1 of 2"' in result.stdout
    assert 'echo "== measure sg13g2_slgcp_1 at cal_ss: cell 4 of 4, corner 2 of 2"' in result.stdout


def test_make_names_a_cell_outside_cells(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}",
                          f"{tmp_path}/tables/typ/sg13g2_dfrbp_2/sides.json")
    assert 'echo "== measure sg13g2_dfrbp_2 at typ: a cell outside CELLS, corner 1 of 1"' in result.stdout


def test_make_of_a_cell_without_a_grid_names_the_grid_command(tmp_path):
    environment = make_environment()
    target = tmp_path / "lib" / "typ" / "cells" / "sg13g2_dfrbp_2.lib"
    print("make a cell with no grid", flush=True)
    result = subprocess.run(["make", f"BUILD={tmp_path}", f"PYTHON={sys.executable}", "CELLS=sg13g2_dfrbp_2",
                             str(target)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert (f"usher grid: {grids.GRIDS_FILE}: no grid for sg13g2_dfrbp_2; make one with "
            f"usher grid --build {tmp_path} --corner typ --cell sg13g2_dfrbp_2 --jobs 4") in result.stderr
    assert not target.exists()


def test_make_adds_the_cells_outside_the_plan_to_the_facts_file(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}", "CELLS=sg13g2_inv_1 sg13g2_dfrbp_2")
    facts_steps = [line.split("--cells ")[1].split() for line in result.stdout.splitlines()
                   if f"usher_tables.cli kit --build {tmp_path} --corner typ " in line and "sg13g2_dfrbp_1" in line]
    assert facts_steps, "make writes no facts file of typ"
    for cells in facts_steps:
        assert cells.count("sg13g2_dfrbp_2") == 1 and cells.count("sg13g2_inv_1") == 1, cells


def test_make_adds_the_facts_of_a_cell_before_it_measures_it(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}", f"{tmp_path}/tables/typ/sg13g2_dfrbp_2/sides.json")
    lines = result.stdout.splitlines()
    added = [index for index, line in enumerate(lines)
             if line.endswith(f"usher_tables.cli kit --build {tmp_path} --corner typ --cells sg13g2_dfrbp_2")]
    measured = [index for index, line in enumerate(lines)
                if line.endswith(f"usher_tables.cli measure --build {tmp_path} --corner typ --cell sg13g2_dfrbp_2")]
    assert len(added) == 1 and len(measured) == 1 and added[0] < measured[0]


def test_make_measures_again_after_a_source_and_not_after_the_facts_file(tmp_path):
    tables = tmp_path / "tables" / "typ" / "sg13g2_inv_1" / "sides.json"
    facts = tmp_path / "kit" / "typ.json"
    for path in (tables, facts):
        path.parent.mkdir(parents=True)
        path.write_text("{}\n")

    # Facts newer than the tables, as after a cell is added to them
    now = time.time()
    os.utime(facts, (now + 60, now + 60))
    assert "usher_tables.cli measure" not in make_dry_run(f"BUILD={tmp_path}", str(tables)).stdout
    changed = make_dry_run("-W", "usher_tables/corners.toml", f"BUILD={tmp_path}", str(tables))
    assert f"usher_tables.cli measure --build {tmp_path} --corner typ --cell sg13g2_inv_1" in changed.stdout


def test_worst_prints_the_place_of_each_corner(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}", "worst")
    for place, corner in enumerate(("typ", "slow", "fast"), start=1):
        assert f'echo "== measure sg13g2_inv_1 at {corner}: cell 1 of 4, corner {place} of 3"' in result.stdout


def test_worst_writes_the_setup_and_the_hold_library_and_reads_both(tmp_path):
    lines = make_dry_run(f"BUILD={tmp_path}", "worst").stdout.splitlines()
    merges = [line for line in lines if "usher_tables.cli worst" in line]
    assert len(merges) == 2 and "--early" not in merges[0] and "--early --name worst_early" in merges[1]
    for library in ("usher_worst.lib", "usher_worst_early.lib"):
        assert f"USHER_LIBERTY={tmp_path}/lib/worst/{library} sta -no_init -no_splash -exit tests/sta/read_library.tcl" in lines


def test_full_refuses_another_build_folder_first():
    result = make_dry_run("full", "BUILD=elsewhere")
    assert result.stdout.splitlines()[0].startswith('test "elsewhere" = build || ')


def test_clean_removes_every_folder_that_a_step_writes(tmp_path):
    result = make_dry_run(f"BUILD={tmp_path}", "clean")
    removed = next(line for line in result.stdout.splitlines() if line.startswith("rm -rf ")).split()[2:]
    assert set(removed) >= {f"{tmp_path}/{name}" for name in ("kit", "tables", "runs", "lib", "ring", "grid")}


def test_make_is_done_with_facts_that_usher_kit_leaves_unchanged(tmp_path):
    facts = tmp_path / "kit" / "typ.json"
    words = ["make", "-o", ".venv/installed", f"PYTHON={sys.executable}", f"BUILD={tmp_path}", str(facts)]
    environment = make_environment()
    result = subprocess.run(words, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0

    # Facts older than kit.py, as after an edit of kit.py that leaves them as they are
    os.utime(facts, (0, 0))
    result = subprocess.run(words, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0 and "unchanged" in result.stdout
    assert subprocess.run(["make", "-q", *words[1:]], cwd=ROOT, env=environment, timeout=60).returncode == 0


def test_steps_find_the_checkout_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.LIMITS.is_absolute() and cli.LIMITS.is_file()
    assert grids.Bound.from_limits(cli.LIMITS).fraction == pytest.approx(0.05)
    assert grids.GRIDS_FILE.is_absolute() and "sg13g2_dfrbp_1" in grids.load_grids()


# Kit facts keep their cells


@pytest.fixture
def facts_file(tmp_path):
    return tmp_path / "build" / "kit" / "typ.json"


def run_kit(*cells, build=None):
    words = ["kit", "--corner", "typ", "--cells", *cells]
    return cli.main(words + (["--build", str(build)] if build else []))


def refused(words):
    """Exit status of a command, from main() or from argparse's own exit."""
    try:
        return cli.main(words)
    except SystemExit as stop:
        return stop.code


def test_kit_adds_a_cell_and_keeps_the_others(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert run_kit("sg13g2_dfrbp_1") == 0
    assert "2 cells (1 added)" in capsys.readouterr().out
    assert list(kit.read_kit_facts(facts_file)["cells"]) == ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


def test_kit_leaves_unchanged_facts_untouched(facts_file, capsys):
    assert run_kit(*CELLS) == 0
    before = facts_file.stat().st_mtime_ns
    text = facts_file.read_text()
    assert run_kit("sg13g2_dfrbp_1") == 0
    assert capsys.readouterr().out.rstrip().endswith("2 cells, unchanged")
    assert facts_file.stat().st_mtime_ns == before and facts_file.read_text() == text


def test_kit_writes_into_the_build_folder(tmp_path, capsys):
    assert run_kit("sg13g2_inv_1", build=tmp_path / "other") == 0
    assert (tmp_path / "other" / "kit" / "typ.json").is_file()
    assert not (tmp_path / "build").exists()


def test_kit_says_that_it_wrote_the_facts(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert capsys.readouterr().out == f"usher kit: {facts_file}, typ, 1 cells (1 added)\n"


def test_kit_refuses_a_garbled_facts_file_and_leaves_it(facts_file, capsys):
    facts_file.parent.mkdir(parents=True)
    facts_file.write_text("{ not json")
    assert run_kit("sg13g2_inv_1") == 1
    assert "kit facts are not valid JSON" in capsys.readouterr().err
    assert facts_file.read_text() == "{ not json"


def test_kit_refuses_a_scaled_and_an_unknown_corner(tmp_path, capsys):
    for corner in ("ro_ss", "nocorner"):
        assert refused(["kit", "--corner", corner, "--cells", "sg13g2_inv_1"]) == 2
        assert corner in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_kit_refuses_a_cell_twice_and_an_unknown_cell(facts_file, capsys):
    assert run_kit("sg13g2_inv_1", "sg13g2_inv_1") == 1
    assert "names a cell twice" in capsys.readouterr().err
    assert run_kit("sg13g2_inv_1") == 0
    assert run_kit("nocell_1") == 1
    assert list(kit.read_kit_facts(facts_file)["cells"]) == ["sg13g2_inv_1"]


# Names checked against the kit and corners.toml before anything is written

MEASURED_CORNERS = "typ, slow, fast, cal_ss, cal_ff"

CORNER_STEPS = {
    "kit": ["--cells", "sg13g2_dfrbp_1"],
    "measure": ["--cell", "sg13g2_dfrbp_1"],
    "write": ["--cell", "sg13g2_dfrbp_1"],
    "grid": ["--cell", "sg13g2_dfrbp_1"],
    "merge": ["--output", "merged.lib", "cell.lib"],
}


@pytest.mark.parametrize("command", sorted(CORNER_STEPS))
@pytest.mark.parametrize("corner, message", [
    ("tpy", f"unknown corner 'tpy'; the measured corners are {MEASURED_CORNERS}"),
    ("ro_ss", "corner ro_ss is scaled from typ and is not measured"),
])
def test_measured_steps_refuse_another_corner_before_they_write(command, corner, message, tmp_path, capsys):
    assert refused([command, "--corner", corner, *CORNER_STEPS[command]]) == 2
    assert f"usher {command}: error: argument --corner: {message}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("corner, message", [
    ("tpy", "unknown corner 'tpy'; the scaled corners are ro_ss, ro_ff, ro_mid_ss, ro_mid_ff"),
    ("typ", "corner typ is characterised directly, not scaled"),
])
@pytest.mark.parametrize("die", [[], ["--name", "die42", "--output", "die42.lib"]])
def test_scale_refuses_a_corner_that_is_not_scaled(corner, message, die, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert refused(["scale", "--corner", corner, "--period", "642.8ps", *die]) == 2
    assert f"usher scale: error: argument --corner: {message}" in capsys.readouterr().err
    assert sorted(tmp_path.iterdir()) == []


def test_kit_names_the_kits_cells_and_writes_nothing(tmp_path, capsys):
    assert run_kit("sg13g2_dfrbp_1", "sg13g2_nocell_1") == 1
    error = capsys.readouterr().err
    assert "no cell sg13g2_nocell_1 (nearest: " in error
    assert "the kit's 84 cells are sg13g2_a21o_1, " in error and "sg13g2_dfrbp_1" in error.split("cells are")[1]
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("cells", [["sg13g2_inv_1", "sg13g2_inv_1"], ["sg13g2_dllr_1", "sg13g2_inv_1", "sg13g2_dllr_1"]])
def test_kit_refuses_a_cell_twice_before_it_makes_the_folder(tmp_path, capsys, cells):
    assert run_kit(*cells) == 1
    assert f"cell list names a cell twice: {', '.join(cells)}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("command", ["measure", "write", "grid"])
def test_a_cell_outside_the_kit_is_named_with_the_kits_cells(command, facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    text = facts_file.read_text()
    capsys.readouterr()
    assert cli.main([command, "--corner", "typ", "--cell", "sg13g2_nocell_1"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"usher {command}: ") and "no cell sg13g2_nocell_1" in error
    reason = error.removeprefix(f"usher {command}: ")
    assert "the kit's 84 cells are" in reason and "usher kit" not in reason and "usher grid" not in reason
    assert facts_file.read_text() == text
    assert sorted(path.name for path in facts_file.parent.parent.iterdir()) == ["kit"]


def test_ring_refuses_a_stage_cell_outside_the_kit_before_it_writes(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert cli.main(["ring", "--die", "mos_tt", "--cell", "sg13g2_nocell_1"]) == 1
    assert "no cell sg13g2_nocell_1" in capsys.readouterr().err
    assert sorted(path.name for path in facts_file.parent.parent.iterdir()) == ["kit"]


def test_ring_refuses_a_stage_without_facts_before_it_writes(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert cli.main(["ring", "--die", "mos_tt", "--cell", "sg13g2_inv_2"]) == 1
    assert capsys.readouterr().err.endswith("add them with usher kit --corner typ --cells sg13g2_inv_2\n")
    assert sorted(path.name for path in facts_file.parent.parent.iterdir()) == ["kit"]


def test_ring_refuses_an_unknown_die_before_it_writes(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert refused(["ring", "--die", "mos_xx"]) == 2
    assert "invalid choice: 'mos_xx' (choose from 'mos_tt', " in capsys.readouterr().err
    assert sorted(path.name for path in facts_file.parent.parent.iterdir()) == ["kit"]


@pytest.mark.parametrize("text, message", [(None, "no such Liberty file"), ("library (other) { }\n", "has no sg13g2_inv_1")])
def test_ring_reads_its_check_library_before_it_simulates(text, message, facts_file, tmp_path, monkeypatch, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    check = tmp_path / "check.lib"
    if text is not None:
        check.write_text(text)
    monkeypatch.setattr(ring, "simulate", lambda *arguments: pytest.fail("the ring ran"))
    assert cli.main(["ring", "--die", "mos_tt", "--check", str(check)]) == 1
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in facts_file.parent.parent.iterdir()) == ["kit"]


def test_ring_stage_that_is_no_inverter_is_refused_before_it_writes(tmp_path):
    facts = {"header": {}, "cells": {"sg13g2_buf_1": {"ports": ["A", "VDD", "VSS", "X"]}}}
    with pytest.raises(ring.RingError, match="not an inverter's"):
        ring.simulate(kit.Kit.from_env(), "mos_tt", facts, tmp_path / "runs", "sg13g2_buf_1")
    assert not (tmp_path / "runs").exists()


# Files that make reads while another step writes


def test_a_reader_of_a_replaced_file_keeps_the_whole_old_text(tmp_path):
    path = tmp_path / "kit" / "typ.json"
    files.replace_text(path, "old\n")
    with open(path) as reader:
        files.replace_text(path, "new\n")
        assert reader.read() == "old\n"
    assert path.read_text() == "new\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["typ.json"]


def test_a_write_leaves_the_termination_handler_as_it_was_and_runs_in_a_thread(tmp_path):
    before = signal.getsignal(signal.SIGTERM)
    files.replace_text(tmp_path / "main.txt", "main\n")
    assert signal.getsignal(signal.SIGTERM) is before
    worker = threading.Thread(target=files.replace_text, args=(tmp_path / "thread.txt", "thread\n"))
    worker.start()
    worker.join()
    assert (tmp_path / "thread.txt").read_text() == "thread\n" and signal.getsignal(signal.SIGTERM) is before


def test_output_through_a_link_writes_the_linked_file(tmp_path):
    target = tmp_path / "libraries" / "inverter.lib"
    target.parent.mkdir()
    target.write_text("old\n")
    link = tmp_path / "inverter.lib"
    link.symlink_to(target)
    assert cli.main(["subset", str(ROOT / "liberty" / "typ" / "sg13g2_inv_1.lib"), "--cells", "sg13g2_inv_1",
                     "--output", str(link)]) == 0
    assert link.is_symlink() and target.read_text() != "old\n"


def test_output_that_is_no_regular_file_is_refused_and_left(tmp_path, capsys):
    fifo = tmp_path / "pipe.lib"
    os.mkfifo(fifo)
    assert cli.main(["subset", str(ROOT / "liberty" / "typ" / "sg13g2_inv_1.lib"), "--cells", "sg13g2_inv_1",
                     "--output", str(fifo)]) == 1
    assert capsys.readouterr().err == f"usher subset: {fifo} is not a regular file, so it is not written\n"
    assert stat.S_ISFIFO(fifo.stat().st_mode)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["pipe.lib"]


def test_a_held_lock_keeps_every_other_step_out(tmp_path):
    path = tmp_path / "kit" / "typ.json"
    lock = path.with_name("typ.json.lock")
    with files.locked(path), open(lock) as other:
        with pytest.raises(BlockingIOError):
            fcntl.flock(other, fcntl.LOCK_SH | fcntl.LOCK_NB)
    with open(lock) as other:
        fcntl.flock(other, fcntl.LOCK_SH | fcntl.LOCK_NB)


# Adding a cell: each refusal names the command to run


def test_a_cell_without_facts_names_the_kit_command(facts_file, capsys):
    assert run_kit("sg13g2_inv_1") == 0
    assert cli.main(["measure", "--corner", "typ", "--cell", "sg13g2_dfrbp_2"]) == 1
    assert capsys.readouterr().err == (f"usher measure: {facts_file} holds no facts of sg13g2_dfrbp_2; "
                                       "add them with usher kit --corner typ --cells sg13g2_dfrbp_2\n")


def test_no_facts_at_all_names_the_kit_command(facts_file, capsys):
    assert cli.main(["write", "--corner", "slow", "--cell", "sg13g2_dfrbp_2"]) == 1
    assert capsys.readouterr().err == (f"usher write: no kit facts of slow in {facts_file.with_name('slow.json')}; "
                                       "write them with usher kit --corner slow --cells sg13g2_dfrbp_2\n")


def test_a_cell_without_a_grid_names_the_grid_command(facts_file, capsys):
    assert run_kit("sg13g2_dfrbp_2") == 0
    assert cli.main(["measure", "--corner", "typ", "--cell", "sg13g2_dfrbp_2"]) == 1
    assert capsys.readouterr().err == (f"usher measure: {grids.GRIDS_FILE}: no grid for sg13g2_dfrbp_2; make one with "
                                       "usher grid --corner typ --cell sg13g2_dfrbp_2 --jobs 4\n")


@pytest.mark.parametrize("command", ["measure", "write"])
def test_a_cell_without_a_grid_names_its_own_corner(command, capsys):
    assert cli.main(["kit", "--corner", "slow", "--cells", "sg13g2_dfrbp_2"]) == 0
    assert cli.main([command, "--corner", "slow", "--cell", "sg13g2_dfrbp_2"]) == 1
    assert capsys.readouterr().err.endswith("make one with usher grid --corner slow --cell sg13g2_dfrbp_2 --jobs 4\n")


def test_a_cell_without_facts_in_another_build_folder_names_that_folder(tmp_path, capsys):
    other = tmp_path / "other"
    assert run_kit("sg13g2_inv_1", build=other) == 0
    assert cli.main(["measure", "--build", str(other), "--corner", "typ", "--cell", "sg13g2_dfrbp_2"]) == 1
    command = capsys.readouterr().err.split("add them with ")[1].split()
    assert "--build" in command and command[command.index("--build") + 1] == str(other)


# Steps in a build folder of their own


def test_measure_runs_and_writes_in_its_build_folder(tmp_path, monkeypatch):
    other = tmp_path / "other"
    assert run_kit("sg13g2_inv_1", build=other) == 0
    seen = {}
    monkeypatch.setattr(measure, "measure_cell", lambda job, root, tables: seen.update(runs=job.run_dir, tables=tables))
    assert cli.main(["measure", "--build", str(other), "--corner", "typ", "--cell", "sg13g2_inv_1"]) == 0
    assert seen == {"runs": other / "runs" / "typ" / "sg13g2_inv_1",
                    "tables": other / "tables" / "typ" / "sg13g2_inv_1"}
    assert not (tmp_path / "build").exists()


def test_ring_runs_and_writes_in_its_build_folder(tmp_path, monkeypatch):
    other = tmp_path / "other"
    assert run_kit("sg13g2_inv_1", build=other) == 0
    seen = []

    def simulate(root, die, facts, run_dir, cell, stages, wire):
        seen.append((run_dir, wire))
        return ring.Ring(die, cell, stages, wire, 713e-12, 20e-12)

    monkeypatch.setattr(ring, "simulate", simulate)
    assert cli.main(["ring", "--build", str(other), "--die", "mos_ss", "--wire", "2fF"]) == 0
    assert cli.main(["ring", "--build", str(other), "--die", "mos_ff"]) == 0
    assert seen == [(other / "runs" / "ring" / "mos_ss", pytest.approx(2e-15, abs=1e-30)),
                    (other / "runs" / "ring" / "mos_ff", 0.0)]
    assert ring.read_ring(other / "ring" / "mos_ss.txt").wire == pytest.approx(2e-15, abs=1e-30)
    assert not (tmp_path / "build").exists()


def test_grid_runs_in_its_build_folder(tmp_path, monkeypatch, capsys):
    other = tmp_path / "other"
    assert run_kit("sg13g2_inv_1", build=other) == 0

    def probe_alone(job):
        raise measure.MeasureError(f"probe stopped in {job.run_dir}")

    monkeypatch.setattr(measure, "probe_alone", probe_alone)
    assert cli.main(["grid", "--build", str(other), "--corner", "typ", "--cell", "sg13g2_inv_1"]) == 1
    probe = other / "grid" / "typ" / "sg13g2_inv_1" / "probe"
    assert capsys.readouterr().err == f"usher grid: probe stopped in {probe}\n"
    assert not (tmp_path / "build").exists()


# Progress


@pytest.mark.parametrize("done, total, seconds, text", [
    (10, 40, 20.0, "10 of 40 after 20 s, about 60 s left"),
    (39, 40, 78.0, "39 of 40 after 78 s, about 2 s left"),
    (0, 40, 3.0, "0 of 40 after 3 s"),
])
def test_progress_gives_the_time_left(done, total, seconds, text):
    assert measure.progress_text(done, total, seconds) == text


@pytest.mark.parametrize("factor, base, name", [(1e-9, "s", "ns"), (1e-12, "s", "ps"), (1e-12, "F", "pF"),
                                                (1e-15, "F", "fF"), (1.0, "s", "s"), (2e-9, "s", "x 2e-09 s")])
def test_unit_names(factor, base, name):
    assert measure.unit_name(factor, base) == name


def test_point_gives_the_library_units():
    conditions = argparse.Namespace(time_unit=1e-9, capacitance_unit=1e-12)
    assert measure.point_text(conditions, 0.0186, 0.0234) == "input transition 0.0186 ns, load 0.0234 pF"


def test_measure_prints_a_line_when_a_cell_starts_and_ends(monkeypatch, capsys, tmp_path):
    job = argparse.Namespace(slews=[1, 2, 3], loads=[1, 2])
    monkeypatch.setattr(cli, "job_for", lambda *words, **options: (None, job))
    monkeypatch.setattr(kit.Kit, "from_env", classmethod(lambda cls, name=None: kit.Kit("ihp-sg13g2", tmp_path)))
    monkeypatch.setattr(measure, "measure_cell", lambda *words: print("  timing.sp: 6 analyses in 1.0 s"))
    assert cli.main(["measure", "--corner", "typ", "--cell", "sg13g2_inv_1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "usher measure: sg13g2_inv_1 at typ starts, 3 by 2 points"
    assert re.fullmatch(r"usher measure: sg13g2_inv_1 at typ done in \d+ s, tables in .*/tables/typ/sg13g2_inv_1",
                        lines[-1])
    assert len(lines) == 3
