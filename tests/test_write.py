"""Liberty writer, sense guard and merge"""

import csv
import re
from pathlib import Path

import numpy as np
import pytest

from usher_tables import cli, grids, kit, measure, stimulus, write
from usher_tables.liberty import Attribute, ComplexAttribute, Table, parse, parse_file, unquote
from usher_tables.liberty import write as write_liberty

from test_sta import read_with_sta

SAMPLES = Path(__file__).parent.parent / "liberty"
CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_dfrbp_1"])


@pytest.fixture(scope="module")
def dff(facts):
    return stimulus.cell_kind("sg13g2_dfrbp_1", facts["cells"]["sg13g2_dfrbp_1"]["logic"])


# Senses


@pytest.mark.parametrize("edges, sense", [
    ({("rise", "rise")}, "positive_unate"),
    ({("fall", "fall")}, "positive_unate"),
    ({("fall", "rise")}, "negative_unate"),
    ({("rise", "rise"), ("rise", "fall")}, "non_unate"),
    ({("rise", "fall"), ("rise", "rise")}, "non_unate"),
])
def test_measured_sense(edges, sense):
    assert write.measured_sense(edges) == sense


def test_measured_sense_needs_edges():
    with pytest.raises(write.WriteError):
        write.measured_sense(set())


def test_guard_accepts_senses_of_the_logic(dff):
    assert write.guarded_sense(dff, "RESET_B", "Q", "clear", {("fall", "fall")}) == "positive_unate"
    assert write.guarded_sense(dff, "RESET_B", "Q_N", "preset", {("fall", "rise")}) == "negative_unate"
    assert write.guarded_sense(dff, "CLK", "Q", "rising_edge", {("rise", "rise"), ("rise", "fall")}) == "non_unate"


def test_guard_stops_a_flipped_sense(dff):
    with pytest.raises(write.WriteError, match="measures negative_unate, but the logic implies positive_unate"):
        write.guarded_sense(dff, "RESET_B", "Q", "clear", {("fall", "rise")})
    with pytest.raises(write.WriteError, match="measures positive_unate, but the logic implies negative_unate"):
        write.guarded_sense(dff, "RESET_B", "Q_N", "preset", {("fall", "fall")})


# A whole cell file from made-up tables


def fake_tables(directory, dff, slews, loads):
    """Tables whose values all differ, in the files that usher measure writes."""
    directory.mkdir(parents=True, exist_ok=True)
    for index, (related, output, timing_type, edges, when) in enumerate(dff.arcs()):
        columns = [name for name in measure.TABLE_COLUMNS if name.split("_")[-1] in edges or name.split("_")[0] in edges]
        with (directory / measure.table_file_name(related, output, timing_type, when)).open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["input_transition", "load", *columns, "edges", "side_state"])
            pairs = " ".join(f"{'rise' if related == 'CLK' else 'fall'}>{edge}" for edge in edges)
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    values = [0.1 + index + 0.01 * row + 0.001 * column + 0.0001 * number for number in range(len(columns))]
                    writer.writerow([slew, load, *values, pairs, ""])
    with (directory / "capacitance.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "edge", "state", "capacitance"])
        for pin in dff.inputs:
            writer.writerow([pin, "rise", "x", 0.002])
            writer.writerow([pin, "rise", "y", 0.003])
            writer.writerow([pin, "fall", "x", 0.0025])
    with (directory / "leakage.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["when", "power"])
        writer.writerow(["!CLK&!D&!RESET_B&!Q&Q_N", 400])
        writer.writerow(["CLK&D&RESET_B&Q&!Q_N", 600])


def test_cell_file_is_complete_and_small(tmp_path, facts, dff):
    slews = list(np.geomspace(0.0186, 2.5074, 13))
    loads = list(np.geomspace(0.001, 0.3, 11))
    fake_tables(tmp_path / "tables", dff, slews, loads)
    library = write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", slews, loads)
    size = write.write_cell_file(tmp_path / "cell.lib", library)

    # A 13 by 11 grid, larger than any grid in use, still fits the limit
    assert size < write.FILE_LIMIT_BYTES
    reread = parse_file(tmp_path / "cell.lib")
    cell = reread.find("cell", "sg13g2_dfrbp_1")
    assert cell.value("area") == f"{facts['cells']['sg13g2_dfrbp_1']['area']:.6g}"
    assert float(cell.value("cell_leakage_power")) == pytest.approx(500)
    clock = cell.find("pin", "CLK")
    assert clock.value("clock") == "true"
    assert float(clock.value("rise_capacitance")) == pytest.approx(0.003)
    assert float(clock.value("fall_capacitance")) == pytest.approx(0.0025)
    assert float(clock.value("capacitance")) == pytest.approx(0.003)
    assert clock.value("max_transition") == f"{slews[-1]:.6g}"
    q = cell.find("pin", "Q")
    assert q.value("max_capacitance") == f"{loads[-1]:.6g}"
    assert cell.find("pin", "Q_N").value("max_capacitance") == "0.3"
    timings = {(group.value("related_pin"), group.value("timing_type")): group for group in q.groups("timing")}
    assert set(timings) == {("CLK", "rising_edge"), ("RESET_B", "clear")}
    clear = timings[("RESET_B", "clear")]
    assert clear.value("timing_sense") == "positive_unate"
    assert clear.find("cell_rise") is None
    rise = Table.from_group(timings[("CLK", "rising_edge")].find("cell_rise"))
    assert rise.values[2, 3] == pytest.approx(0.1 + 0.02 + 0.003)

    # Each header fact in the written file is the kit's
    header = facts["header"]
    for name, value in header["thresholds"].items():
        assert float(reread.value(name)) == value
    assert reread.value("time_unit") == header["units"]["time_unit"]


def test_cell_file_over_the_limit_fails(tmp_path, facts, dff):
    slews = list(np.geomspace(0.0186, 2.5074, 40))
    loads = list(np.geomspace(0.001, 0.3, 40))
    fake_tables(tmp_path / "tables", dff, slews, loads)
    library = write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", slews, loads)
    with pytest.raises(write.WriteError, match="over the 50000 byte limit"):
        write.write_cell_file(tmp_path / "cell.lib", library)


def test_missing_or_short_table_fails(tmp_path, facts, dff):
    slews, loads = [0.0186, 0.1, 1.0], [0.001, 0.01, 0.1]
    fake_tables(tmp_path / "tables", dff, slews, loads)
    path = tmp_path / "tables" / measure.table_file_name("CLK", "Q", "rising_edge")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="missing grid point"):
        write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", slews, loads)
    path.unlink()
    with pytest.raises(measure.MeasureError, match="missing arc table"):
        write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", slews, loads)


def test_table_on_another_grid_fails(tmp_path, facts, dff):
    fake_tables(tmp_path / "tables", dff, [0.0186, 0.1, 1.0], [0.001, 0.01, 0.1])
    with pytest.raises(write.WriteError, match="grid differs"):
        write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", [0.0186, 0.2, 1.0], [0.001, 0.01, 0.1])


def test_garbled_leakage_fails(tmp_path, facts, dff):
    fake_tables(tmp_path / "tables", dff, [0.0186, 1.0], [0.001, 0.1])
    (tmp_path / "tables" / "leakage.csv").write_text("when,power\n!CLK,abc\n")
    with pytest.raises(write.WriteError, match="unreadable row"):
        write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", [0.0186, 1.0], [0.001, 0.1])


def test_merge_joins_cell_files(tmp_path, facts, dff, monkeypatch):
    monkeypatch.chdir(tmp_path)
    kit.write_kit_facts(cli.facts_path("typ"), facts)
    slews, loads = [0.0186, 1.0], [0.001, 0.1]
    fake_tables(tmp_path / "tables", dff, slews, loads)
    library = write.cell_library(facts, "typ", "sg13g2_dfrbp_1", tmp_path / "tables", slews, loads)
    write.write_cell_file(tmp_path / "a.lib", library)

    # A second cell of another name, as a second per-cell file
    text = (tmp_path / "a.lib").read_text().replace("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_1_copy)")
    (tmp_path / "b.lib").write_text(text)
    assert cli.main(["merge", "--corner", "typ", "--output", str(tmp_path / "merged.lib"),
                     str(tmp_path / "a.lib"), str(tmp_path / "b.lib")]) == 0
    merged = parse_file(tmp_path / "merged.lib")
    assert [group.args[0] for group in merged.groups("cell")] == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1_copy"]
    assert len(merged.groups("lu_table_template")) == 1
    assert merged.args == ["usher_typ"]

    # The same cell twice is refused
    assert cli.main(["merge", "--corner", "typ", "--output", str(tmp_path / "twice.lib"),
                     str(tmp_path / "a.lib"), str(tmp_path / "a.lib")]) == 1


@pytest.fixture
def typ_build(tmp_path, facts, monkeypatch):
    """A folder holding the kit facts of typ, as usher kit writes them, as the working folder."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", Path("build"))
    kit.write_kit_facts(cli.facts_path("typ"), facts)
    return tmp_path


def merge(*paths, corner="typ"):
    return cli.main(["merge", "--corner", corner, "--output", "merged.lib", *map(str, paths)])


def test_merge_of_the_typ_samples(typ_build, capsys):
    paths = sorted((SAMPLES / "typ").glob("*.lib"))
    print(f"merging {len(paths)} typ samples")
    assert merge(*paths) == 0
    assert capsys.readouterr().out.strip().endswith(f"usher merge: merged.lib, {len(paths)} cells")
    merged = parse_file(typ_build / "merged.lib")
    assert merged.args == ["usher_typ"]
    assert merged.value("nom_voltage") == "1.2"


@pytest.mark.parametrize("order", [1, -1])
def test_merge_refuses_a_cell_file_of_another_corner(typ_build, capsys, order):
    typical, slow = SAMPLES / "typ" / "sg13g2_inv_1.lib", SAMPLES / "slow" / "sg13g2_dfrbp_1.lib"
    assert merge(*[typical, slow][::order]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{slow} is not a cell file of corner typ, its library is usher_slow, expected usher_typ" in error
    assert not (typ_build / "merged.lib").exists()


@pytest.mark.parametrize("before, after, difference", [
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is 1.08, expected 1.2"),
    ("nom_temperature : 25;", "nom_temperature : 125;", "nom_temperature is 125, expected 25"),
    ("nom_process : 1;", "nom_process : 2;", "nom_process is 2, expected 1"),
    ("    voltage : 1.2;", "    voltage : 1.2000001;",
     "operating_conditions (sg13g2_stdcell_typ_1p20V_25C) voltage is 1.2000001, expected 1.2"),
    ("default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;",
     "default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;",
     "default_operating_conditions is sg13g2_stdcell_slow_1p08V_125C, expected sg13g2_stdcell_typ_1p20V_25C"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', 'time_unit is "1ps", expected "1ns"'),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit is (1, ff), expected (1, pf)"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;",
     "slew_lower_threshold_pct_rise is 10, expected 20"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library is 0.5, expected 1"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_merge_names_the_first_header_attribute_that_differs(typ_build, capsys, before, after, difference, order):
    typical = SAMPLES / "typ" / "sg13g2_inv_1.lib"
    text = (SAMPLES / "typ" / "sg13g2_dfrbp_1.lib").read_text()
    assert text.count(before) == 1
    changed = typ_build / "changed.lib"
    changed.write_text(text.replace(before, after))
    assert merge(*[typical, changed][::order]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{changed} is not a cell file of corner typ, its {difference}" in error


def test_merge_takes_a_number_by_its_value(typ_build):
    text = (SAMPLES / "typ" / "sg13g2_dfrbp_1.lib").read_text()
    (typ_build / "same.lib").write_text(text.replace("nom_voltage : 1.2;", "nom_voltage : 1.20;"))
    assert merge(SAMPLES / "typ" / "sg13g2_inv_1.lib", typ_build / "same.lib") == 0


def test_merge_refusals(typ_build, capsys):
    typical = SAMPLES / "typ" / "sg13g2_inv_1.lib"
    with pytest.raises(SystemExit, match="2"):
        merge(typical, corner="ro_ss")
    assert "corner ro_ss is scaled from typ and is not measured; usher scale --corner ro_ss" in capsys.readouterr().err
    assert merge(typical, corner="slow") == 1
    assert "no kit facts of slow in build/kit/slow.json" in capsys.readouterr().err
    with pytest.raises(SystemExit, match="2"):
        merge(typical, corner="nocorner")
    assert "unknown corner 'nocorner'; the measured corners are typ, slow, fast, cal_ss" in capsys.readouterr().err
    assert merge() == 1
    assert "no cell files given" in capsys.readouterr().err
    assert merge(typical, typ_build / "absent.lib") == 1
    assert "absent.lib: no such Liberty file" in capsys.readouterr().err
    assert merge(typical, CASES / "missing_colon.lib") == 1
    assert "missing_colon.lib:4:" in capsys.readouterr().err
    assert not (typ_build / "merged.lib").exists()


def test_write_and_merge_in_the_build_folder_they_are_given(tmp_path, facts, dff, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    other = tmp_path / "other"
    kit.write_kit_facts(cli.facts_path("typ", other), facts)
    fake_tables(other / "tables" / "typ" / "sg13g2_dfrbp_1", dff, *grids.grid_of("sg13g2_dfrbp_1"))
    assert cli.main(["write", "--build", str(other), "--corner", "typ", "--cell", "sg13g2_dfrbp_1"]) == 0
    cell_file = other / "lib" / "typ" / "cells" / "sg13g2_dfrbp_1.lib"
    assert cell_file.is_file()
    assert cli.main(["merge", "--build", str(other), "--corner", "typ", "--output", "merged.lib", str(cell_file)]) == 0
    assert capsys.readouterr().out.strip().endswith("usher merge: merged.lib, 1 cell")
    assert not (tmp_path / "build").exists()


def test_header_is_built_from_kit_facts(facts):
    header = write.header_group(facts, "typ")
    text = parse(write_liberty(header))
    assert text.value("slew_derate_from_library") == f"{facts['header']['slew_derate_from_library']:.6g}"
    assert text.complex("capacitive_load_unit") == facts["header"]["units"]["capacitive_load_unit"]


@pytest.mark.parametrize("rises", [[0.002, 0.003], [0.003, 0.002]])
def test_pin_capacitance_is_the_largest_state(rises):
    capacitance = {("A", "rise"): rises, ("A", "fall"): [0.0025, 0.001]}
    pin = write.input_pin("A", {"name": "A"}, capacitance, [0.0186, 2.5074])
    assert float(pin.value("rise_capacitance")) == pytest.approx(0.003)
    assert pin.complex("rise_capacitance_range") == ["0.002", "0.003"]
    assert float(pin.value("fall_capacitance")) == pytest.approx(0.0025)
    assert pin.complex("fall_capacitance_range") == ["0.001", "0.0025"]
    assert float(pin.value("capacitance")) == pytest.approx(0.003)


# The larger edge is the rise in one case and the fall in the other
@pytest.mark.parametrize("rises, falls, largest", [
    ([0.002, 0.003], [0.004, 0.001], 0.004),
    ([0.004, 0.001], [0.002, 0.003], 0.004),
])
def test_pin_capacitance_is_the_larger_edge(rises, falls, largest):
    pin = write.input_pin("A", {"name": "A"}, {("A", "rise"): rises, ("A", "fall"): falls}, [0.0186, 2.5074])
    assert float(pin.value("capacitance")) == pytest.approx(largest)
    assert pin.complex("rise_capacitance_range") == [f"{min(rises):g}", f"{max(rises):g}"]
    assert pin.complex("fall_capacitance_range") == [f"{min(falls):g}", f"{max(falls):g}"]


def test_pin_max_transition_is_the_largest_index():
    pin = write.input_pin("A", {"name": "A"}, {("A", "rise"): [0.002], ("A", "fall"): [0.002]}, [0.0186, 0.3294, 2.5074])
    assert pin.value("max_transition") == "2.5074"


def test_pin_without_both_edges_fails():
    with pytest.raises(write.WriteError, match="no measured rise and fall capacitance"):
        write.input_pin("A", {"name": "A"}, {("A", "rise"): [0.002]}, [0.0186, 2.5074])


def test_scaled_corner_is_refused(capsys):
    # The corner is refused by the argument parser, which exits with status 2
    with pytest.raises(SystemExit, match="2"):
        cli.main(["measure", "--corner", "ro_ss", "--cell", "sg13g2_dfrbp_1"])
    assert "corner ro_ss is scaled from typ and is not measured; usher scale --corner ro_ss" in capsys.readouterr().err
    with pytest.raises(SystemExit, match="2"):
        cli.main(["measure", "--corner", "nocorner", "--cell", "sg13g2_dfrbp_1"])
    assert "unknown corner 'nocorner'" in capsys.readouterr().err


# Latch


@pytest.fixture(scope="module")
def latch_facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_dllr_1"])


@pytest.fixture(scope="module")
def latch(latch_facts):
    return stimulus.cell_kind("sg13g2_dllr_1", latch_facts["cells"]["sg13g2_dllr_1"]["logic"])


def test_guard_on_latch_arcs(latch):
    assert write.guarded_sense(latch, "D", "Q", "combinational", {("rise", "rise"), ("fall", "fall")}) == "positive_unate"
    assert write.guarded_sense(latch, "D", "Q_N", "combinational", {("rise", "fall"), ("fall", "rise")}) == "negative_unate"
    assert write.guarded_sense(latch, "RESET_B", "Q", "clear", {("fall", "fall")}) == "positive_unate"
    assert write.guarded_sense(latch, "GATE_N", "Q", "falling_edge", {("fall", "rise"), ("fall", "fall")}) == "non_unate"
    with pytest.raises(write.WriteError, match="D to Q \\(combinational\\) measures negative_unate"):
        write.guarded_sense(latch, "D", "Q", "combinational", {("rise", "fall")})
    with pytest.raises(write.WriteError, match="RESET_B to Q \\(clear\\) measures negative_unate"):
        write.guarded_sense(latch, "RESET_B", "Q", "clear", {("fall", "rise")})


def set_edges(directory, name, edges):
    """Measured edges of one arc table, as usher measure writes them."""
    path = directory / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [",".join(line.split(",")[:-2] + [edges, ""]) for line in lines[1:]]) + "\n")


WRITTEN_SLEWS = [0.0186, 0.3, 2.5074]
WRITTEN_LOADS = [0.001, 0.05, 0.3]


def written(tmp_path, facts, name, edges):
    """The library of one cell written from made-up tables, with the given arcs' measured edges, read back."""
    slews, loads = WRITTEN_SLEWS, WRITTEN_LOADS
    fake_tables(tmp_path / "tables", stimulus.cell_kind(name, facts["cells"][name]["logic"]), slews, loads)
    for table, pairs in edges.items():
        set_edges(tmp_path / "tables", table, pairs)
    library = write.cell_library(facts, "typ", name, tmp_path / "tables", slews, loads)
    write.write_cell_file(tmp_path / f"{name}.lib", library)
    return parse_file(tmp_path / f"{name}.lib")


LATCH_EDGES = {
    "D-Q.combinational.csv": "rise>rise fall>fall", "D-Q_N.combinational.csv": "rise>fall fall>rise",
    "GATE_N-Q.falling_edge.csv": "fall>rise fall>fall", "GATE_N-Q_N.falling_edge.csv": "fall>rise fall>fall",
}


def test_latch_cell_file(tmp_path, latch_facts):
    cell = written(tmp_path, latch_facts, "sg13g2_dllr_1", LATCH_EDGES).find("cell", "sg13g2_dllr_1")
    group = cell.find("latch")
    assert group.args == ["IQ", "IQN"]
    assert (group.value("data_in"), group.value("enable"), group.value("clear")) == ("D", "!GATE_N", "!RESET_B")
    assert cell.find("ff") is None
    senses = {(pin.args[0], timing.value("related_pin"), timing.value("timing_type")): timing.value("timing_sense")
              for pin in cell.groups("pin") for timing in pin.groups("timing")}
    assert senses == {("Q", "D", "combinational"): "positive_unate", ("Q", "GATE_N", "falling_edge"): "non_unate",
                      ("Q", "RESET_B", "clear"): "positive_unate", ("Q_N", "D", "combinational"): "negative_unate",
                      ("Q_N", "GATE_N", "falling_edge"): "non_unate", ("Q_N", "RESET_B", "preset"): "negative_unate"}
    assert cell.find("pin", "GATE_N").value("clock") == "true"


def test_storage_group_rejects_a_garbled_function():
    with pytest.raises(Exception, match="cannot read|unexpected|ends early"):
        write.storage_group("latch", {"names": ["IQ", "IQN"], "data_in": "D &", "enable": "!GATE_N"})
    with pytest.raises(write.WriteError, match="clear_preset_var1 is 'Q'"):
        write.storage_group("ff", {"names": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear_preset_var1": "Q"})


# Clock gate and inverter


@pytest.fixture(scope="module")
def gate_facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_slgcp_1", "sg13g2_inv_1"])


def test_clock_gate_cell_file(tmp_path, gate_facts):
    reread = written(tmp_path, gate_facts, "sg13g2_slgcp_1", {"CLK-GCLK.combinational.csv": "rise>rise fall>fall"})
    cell = reread.find("cell", "sg13g2_slgcp_1")
    assert cell.value("clock_gating_integrated_cell") == "latch_posedge_precontrol"
    assert cell.find("pin", "CLK").value("clock_gate_clock_pin") == "true"
    assert cell.find("pin", "GATE").value("clock_gate_enable_pin") == "true"
    assert cell.find("pin", "SCE").value("clock_gate_test_pin") == "true"
    gclk = cell.find("pin", "GCLK")
    assert gclk.value("clock_gate_out_pin") == "true" and gclk.value("state_function") == "CLK * int_GATE"
    assert gclk.value("function") is None
    timing = gclk.find("timing")
    assert timing.value("timing_sense") == "positive_unate" and timing.value("timing_type") is None
    assert cell.find("pin", "int_GATE").value("direction") == "internal"
    table = cell.find("statetable")
    assert table.args == ['"CLK GATE SCE"', '"int_GATE"']

    # The statetable reads back into the same logic
    again = kit.cell_logic(reread, "sg13g2_slgcp_1")
    assert again["statetable"] == gate_facts["cells"]["sg13g2_slgcp_1"]["logic"]["statetable"]
    assert parse(write_liberty(reread)) == reread


def test_inverter_cell_file(tmp_path, gate_facts):
    cell = written(tmp_path, gate_facts, "sg13g2_inv_1", {"A-Y.combinational.csv": "rise>fall fall>rise"}).find(
        "cell", "sg13g2_inv_1")
    timing = cell.find("pin", "Y").find("timing")
    assert timing.value("timing_sense") == "negative_unate" and timing.value("timing_type") is None
    assert timing.value("when") is None and timing.value("sdf_cond") is None
    assert cell.find("pin", "Y").value("function") == gate_facts["cells"]["sg13g2_inv_1"]["logic"]["pins"][0]["function"]
    assert [group.name for group in cell.groups()] == ["leakage_power", "leakage_power", "pin", "pin"]

    # A measured sense against the function stops the cell
    with pytest.raises(write.WriteError, match="measures positive_unate, but the logic implies negative_unate"):
        written(tmp_path, gate_facts, "sg13g2_inv_1", {"A-Y.combinational.csv": "rise>rise fall>fall"})


# Scan flip-flop with clear and set


@pytest.fixture(scope="module")
def scan_facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_sdfbbp_1"])


RELEASE_EDGES = {"SET_B-Q.clear.RESET_B=0.csv": "rise>fall", "SET_B-Q_N.preset.RESET_B=0.csv": "rise>rise",
                 "CLK-Q.rising_edge.csv": "rise>rise rise>fall", "CLK-Q_N.rising_edge.csv": "rise>rise rise>fall"}


def test_scan_flip_flop_cell_file(tmp_path, scan_facts):
    cell = written(tmp_path, scan_facts, "sg13g2_sdfbbp_1", RELEASE_EDGES).find("cell", "sg13g2_sdfbbp_1")
    groups = {(pin.args[0], timing.value("related_pin"), timing.value("timing_type"), timing.value("when")): timing
              for pin in cell.groups("pin") for timing in pin.groups("timing")}
    assert len(groups) == 10

    # SET_B's assertion in each level of RESET_B, and its release with RESET_B held low, each under its
    # when and sdf_cond
    for level, when, condition in ((1, "RESET_B", "RESET_B == 1'b1"), (0, "!RESET_B", "RESET_B == 1'b0")):
        for output, timing_type, table in (("Q", "preset", "cell_rise"), ("Q_N", "clear", "cell_fall")):
            group = groups[(output, "SET_B", timing_type, when)]
            assert group.value("sdf_cond") == condition and group.find(table) is not None
    release = groups[("Q", "SET_B", "clear", "!RESET_B")]
    assert (release.value("timing_sense"), release.value("sdf_cond")) == ("negative_unate", "RESET_B == 1'b0")
    assert release.find("cell_fall") is not None and release.find("cell_rise") is None
    other = groups[("Q_N", "SET_B", "preset", "!RESET_B")]
    assert other.value("timing_sense") == "positive_unate"
    assert other.find("cell_rise") is not None and other.find("cell_fall") is None

    # Each group holds the tables of its own arc and level, whose made-up values start at 0.1 plus the arc's number
    arcs = stimulus.cell_kind("sg13g2_sdfbbp_1", scan_facts["cells"]["sg13g2_sdfbbp_1"]["logic"]).arcs()
    for index, (related, output, timing_type, _, when) in enumerate(arcs):
        text = "&".join(pin if level else f"!{pin}" for pin, level in when) or None
        table = Table.from_group(next(child for child in groups[(output, related, timing_type, text)].groups()
                                      if child.name.startswith("cell_")))
        assert table.values[0, 0] == pytest.approx(0.1 + index)

    # The clock and RESET_B arcs hold in every state that moves an output, so they have no when
    assert sorted(key[:3] for key in groups if key[3] is None) == [
        ("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("Q_N", "CLK", "rising_edge"), ("Q_N", "RESET_B", "preset")]
    group = cell.find("ff")
    assert (group.value("clear_preset_var1"), group.value("clear_preset_var2")) == ("H", "L")


def test_scan_flip_flop_release_against_its_sense(tmp_path, scan_facts):
    # A release measured rising on Q goes against the logic and stops the cell
    with pytest.raises(write.WriteError, match=r"SET_B to Q \(clear\) measures positive_unate, but the logic implies negative_unate"):
        written(tmp_path, scan_facts, "sg13g2_sdfbbp_1", {**RELEASE_EDGES, "SET_B-Q.clear.RESET_B=0.csv": "rise>rise"})


def test_sta_reads_the_release_arcs(tmp_path, scan_facts):
    written(tmp_path, scan_facts, "sg13g2_sdfbbp_1", RELEASE_EDGES)
    status, output = read_with_sta(tmp_path / "sg13g2_sdfbbp_1.lib")
    assert status == 0, output
    assert "usher cell usher_typ/sg13g2_sdfbbp_1 arcs 10" in output


def test_condition_texts_of_two_pins():
    assert write.condition_texts((("RESET_B", 0), ("R2", 1))) == ("!RESET_B&R2", "RESET_B == 1'b0 && R2 == 1'b1")
    assert write.condition_texts((("RESET_B", 1),)) == ("RESET_B", "RESET_B == 1'b1")


# Storage groups and templates of each written cell

CELL_EDGES = {
    "sg13g2_dfrbp_1": {},
    "sg13g2_dfrbpq_2": {},
    "sg13g2_dllr_1": LATCH_EDGES,
    "sg13g2_inv_1": {"A-Y.combinational.csv": "rise>fall fall>rise"},
    "sg13g2_sdfbbp_1": RELEASE_EDGES,
    "sg13g2_slgcp_1": {"CLK-GCLK.combinational.csv": "rise>rise fall>fall"},
}
STORAGE_GROUPS = ("ff", "latch", "statetable")
SAMPLES = Path(__file__).parent.parent / "liberty"


@pytest.fixture(scope="module")
def cell_facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", list(CELL_EDGES))


@pytest.fixture(scope="module")
def kit_library(cell_facts):
    return kit.read_liberty(cell_facts["liberty"])


def storage_content(cell):
    """Arguments and attributes of each ff, latch and statetable group of a cell, without quotes or line breaks."""
    found = {}
    for group in cell.groups():
        if group.name not in STORAGE_GROUPS:
            continue
        content = {"arguments": [unquote(argument) for argument in group.args]}
        for child in group.children:
            if isinstance(child, Attribute) and child.name == "table":
                rows = re.sub(r"\\[ \t]*\r?\n", " ", unquote(child.value)).split(",")
                content[child.name] = [" ".join(row.split()) for row in rows]
            elif isinstance(child, Attribute):
                content[child.name] = unquote(child.value)
            elif isinstance(child, ComplexAttribute):
                content[child.name] = [unquote(value) for value in child.values]
            else:
                content[child.name] = child.copy()
        assert group.name not in found, f"{cell.label()} has two {group.name} groups"
        found[group.name] = content
    return found


def check_storage(cell, kit_cell):
    """The cell's storage groups against the kit's, attribute by attribute."""
    ours, kits = storage_content(cell), storage_content(kit_cell)
    name = unquote(cell.args[0])
    print(f"{name}: {', '.join(f'{group} with {len(content) - 1} attributes' for group, content in kits.items()) or 'none'}")
    assert sorted(ours) == sorted(kits), f"{name} has groups {sorted(ours)}, the kit {sorted(kits)}"
    for group, content in kits.items():
        for attribute, value in content.items():
            assert ours[group].get(attribute) == value, \
                f"{name}: {group} {attribute} is {ours[group].get(attribute)!r}, the kit's {value!r}"
        assert sorted(ours[group]) == sorted(content), f"{name}: {group} holds attributes the kit's does not"


# The kit's group, clear_preset_var and preset included, is what STA and Yosys see of the storage
@pytest.mark.parametrize("name", list(CELL_EDGES))
def test_storage_group_keeps_the_kits(tmp_path, cell_facts, kit_library, name):
    check_storage(written(tmp_path, cell_facts, name, CELL_EDGES[name]).find("cell", name),
                  kit.find_cell(kit_library, name))


@pytest.mark.parametrize("name", list(CELL_EDGES))
def test_sample_storage_group_keeps_the_kits(kit_library, name):
    check_storage(parse_file(SAMPLES / "typ" / f"{name}.lib").find("cell", name), kit.find_cell(kit_library, name))


def written_indexes(group):
    return [float(value) for value in unquote(group.complex("index_1")[0]).split(",")], \
        [float(value) for value in unquote(group.complex("index_2")[0]).split(",")]


def check_templates(library, slews, loads):
    """Each template's index_1 and index_2 are the grid of the variable it names, and each table's are its template's."""
    axes = {"input_net_transition": slews, "total_output_net_capacitance": loads}
    templates = {unquote(group.args[0]): group for group in library.groups("lu_table_template")}
    assert templates
    for name, template in templates.items():
        variables = template.value("variable_1"), template.value("variable_2")
        print(f"template {name}: {variables[0]} and {variables[1]}")
        assert set(variables) <= set(axes), f"template {name} names {variables}"
        assert written_indexes(template) == (axes[variables[0]], axes[variables[1]])
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                for table in timing.groups():
                    assert written_indexes(table) == written_indexes(templates[unquote(table.args[0])])


@pytest.mark.parametrize("name", list(CELL_EDGES))
def test_template_indexes_are_the_grid(tmp_path, cell_facts, name):
    # The grid is in the kit's time and capacitance units, which the written header keeps
    library = written(tmp_path, cell_facts, name, CELL_EDGES[name])
    units = cell_facts["header"]["units"]
    assert library.value("time_unit") == units["time_unit"]
    assert library.complex("capacitive_load_unit") == units["capacitive_load_unit"]
    check_templates(library, WRITTEN_SLEWS, WRITTEN_LOADS)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("name", list(CELL_EDGES))
def test_sample_template_indexes_are_the_grid(corner, name):
    check_templates(parse_file(SAMPLES / corner / f"{name}.lib"), *grids.grid_of(name))
