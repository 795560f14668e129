"""Edit, subset, worst-case merge and scale"""

import math
from pathlib import Path

import numpy as np
import pytest

from usher_tables import cli
from usher_tables.liberty import LibertyError, Table, parse, parse_file, templates_of, write
from usher_tables.liberty.operations import edit, resolve, scale, scaled_cells, subset, worst

CASES = Path(__file__).parent / "cases" / "liberty"
SAMPLES = Path(__file__).parent.parent / "liberty"
CLOCK_RISE = "cases_dff/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise"
CLOCK_POWER = "cases_dff/Q/internal_power[related_pin=CLK]/rise_power"
PASSIVE_POWER = "cases_dff/CLK/internal_power/fall_power"


@pytest.fixture
def corner():
    return parse_file(CASES / "corner_a.lib")


def table_at(library, address):
    return Table.from_group(resolve(library, address)[1], templates_of(library))


def round_trip(library):
    return parse(write(library))


def test_corner_case_round_trip(corner):
    # timing_sense, timing_type, when, capacitance ranges and explicit index grids survive
    assert round_trip(corner) == corner


# Addresses and edit


def test_edit_one_entry_changes_only_that_entry(corner):
    edited = round_trip(edit(corner, CLOCK_RISE + "[2,1]", "0.97"))
    before, after = table_at(corner, CLOCK_RISE), table_at(edited, CLOCK_RISE)
    changed = np.argwhere(before.values != after.values)
    assert changed.tolist() == [[2, 1]]
    assert after.values[2, 1] == 0.97
    assert after.index_1 == before.index_1 and after.index_2 == before.index_2

    # Everything else in the file is as it was
    assert edit(edited, CLOCK_RISE + "[2,1]", "0.83") == corner


def test_edit_a_whole_table_and_an_attribute(corner):
    edited = edit(corner, "cases_inv/Y/timing[related_pin=A]/cell_fall", "1, 2; 3, 4; 5, 6")
    assert table_at(edited, "cases_inv/Y/timing/cell_fall").values.tolist() == [[1, 2], [3, 4], [5, 6]]
    edited = edit(edited, "cases_dff/Q/function", "IQN")
    assert edited.find("cell", "cases_dff").find("pin", "Q").attribute("function") == '"IQN"'
    assert corner.find("cell", "cases_dff").find("pin", "Q").attribute("function") == '"IQ"'


@pytest.mark.parametrize("address, message", [
    ("cases_dff/Q/timing[related_pin=D]/cell_rise", r"cases_dff/Q/timing\[related_pin=D\] matches 0"),
    ("cases_dff/leakage_power/value", "cases_dff/leakage_power matches 2"),
    ("cases_nothing/Q/function", "0 cells named cases_nothing"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[3,0]", r"entry \[3,0\] is out of range of a 3 by 2 table"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[0,2]", r"entry \[0,2\] is out of range of a 3 by 2 table"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[-1,0]", r"entry \[-1,0\] is out of range of a 3 by 2 table"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[0,-1]", r"entry \[0,-1\] is out of range of a 3 by 2 table"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[2]", r"an entry of a 3 by 2 table is \[ROW,COLUMN\]"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[0,1,1]", r"entry \[0,1,1\] is not \[ROW,COLUMN\] or \[INDEX\]"),
    (PASSIVE_POWER + "[3]", r"entry \[3\] is out of range of a 3 by 1 table"),
    (PASSIVE_POWER + "[-1]", r"entry \[-1\] is out of range of a 3 by 1 table"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise[0,0]/values", r"must be the last step"),
    ("cases_dff//function", "is not CELL/PIN"),
    ("cases_dff/Q/timing[related_pin]/cell_rise", "is not KEY=VALUE"),
])
def test_edit_address_errors(corner, address, message):
    with pytest.raises(LibertyError, match=message):
        edit(corner, address, "1")


def test_edit_last_entries_of_both_kinds_of_table(corner):
    edited = edit(corner, CLOCK_RISE + "[2,1]", "0.9")
    assert table_at(edited, CLOCK_RISE).values[2, 1] == 0.9
    edited = edit(corner, PASSIVE_POWER + "[2]", "0.0055")
    assert table_at(edited, PASSIVE_POWER).values[:, 0].tolist() == [0.003, 0.004, 0.0055]


def test_edit_table_of_wrong_shape_fails(corner):
    with pytest.raises(LibertyError, match="shape"):
        edit(corner, CLOCK_RISE, "1, 2; 3, 4")
    with pytest.raises(LibertyError, match="not rows of numbers"):
        edit(corner, CLOCK_RISE, "1, x; 3, 4; 5, 6")
    with pytest.raises(LibertyError, match="'x' is not a number"):
        edit(corner, CLOCK_RISE + "[0,0]", "x")


# Subset


def test_subset_keeps_header_and_listed_cells(corner):
    kept = subset(corner, ["cases_inv"])
    assert [cell.args[0] for cell in kept.groups("cell")] == ["cases_inv"]
    assert kept.find("lu_table_template", "delay_3x2") is not None
    assert kept.value("time_unit") == "1ns"
    with pytest.raises(LibertyError, match="has no cell cases_nor2"):
        subset(corner, ["cases_inv", "cases_nor2"])


# Worst-case merge


def other_corner(corner):
    """A second corner, larger at some entries and smaller at others."""
    library = edit(corner, CLOCK_RISE + "[0,0]", "0.2")
    library = edit(library, CLOCK_RISE + "[2,1]", "0.5")
    library = edit(library, "cases_dff/CLK/capacitance", "0.0019")
    library = edit(library, "cases_dff/D/capacitance", "0.0017")
    library = edit(library, "cases_dff/leakage_power[when=CLK&D&Q]/value", "650")
    library = edit(library, "cases_dff/leakage_power[when=!CLK&!D&!Q]/value", "350")
    library = edit(library, "cases_dff/CLK/rise_capacitance_range", "0.0017, 0.0021")
    library = edit(library, "cases_dff/cell_leakage_power", "450")
    library = edit(library, "cases_inv/cell_leakage_power", "35")
    library = edit(library, CLOCK_POWER + "[0,1]", "0.019")
    library = edit(library, CLOCK_POWER + "[2,0]", "0.009")
    library = edit(library, PASSIVE_POWER + "[0]", "0.0035")
    library = edit(library, PASSIVE_POWER + "[2]", "0.0045")
    return library


def worst_refusal(first, second, order):
    """The message of a worst case refused in the given order, and the corners in that order."""
    inputs, corners = [first, second][::order], ["typ", "slow"][::order]
    with pytest.raises(LibertyError) as caught:
        worst(inputs, corners, "usher_worst")
    print(f"  {caught.value}")
    return str(caught.value), corners


def with_table(text):
    """A cell of corner_a.lib with a table that is not a worst-case table."""
    return text.replace("    ff (IQ, IQN) {",
                        '    cases_table (delay_3x2) {\n      values ("1, 2", "3, 4", "5, 6");\n    }\n    ff (IQ, IQN) {')


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_value_in_both_orders(corner, order):
    inputs = [corner, other_corner(corner)][::order]
    merged = worst(inputs, ["typ", "slow"][::order], "usher_worst")
    rise = table_at(merged, CLOCK_RISE)
    assert rise.values[0, 0] == 0.2 and rise.values[2, 1] == 0.83 and rise.values[1, 1] == 0.58
    dff = merged.find("cell", "cases_dff")
    assert dff.find("pin", "CLK").value("capacitance") == "0.002"
    assert dff.find("pin", "D").value("capacitance") == "0.0017"
    assert dff.find("pin", "CLK").complex("rise_capacitance_range") == ["0.0015", "0.0021"]
    leakage = {group.value("when"): group.value("value") for group in dff.groups("leakage_power")}
    assert leakage == {"!CLK&!D&!Q": "400", "CLK&D&Q": "650"}
    assert dff.value("cell_leakage_power") == "500"
    assert merged.find("cell", "cases_inv").value("cell_leakage_power") == "35"
    assert merged.args == ["usher_worst"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_internal_power_in_both_orders(corner, order):
    print(f"merging internal power of two corners, order {order}")
    inputs = [corner, other_corner(corner)][::order]
    merged = worst(inputs, ["typ", "slow"][::order], "usher_worst")
    clock = table_at(merged, CLOCK_POWER)
    assert clock.values.tolist() == [[0.011, 0.019], [0.013, 0.014], [0.015, 0.016]]
    assert clock.index_2 == [0.001, 0.1]
    passive = table_at(merged, PASSIVE_POWER)
    assert passive.values[:, 0].tolist() == [0.0035, 0.004, 0.005]
    assert passive.index_2 == []
    fall = "cases_dff/Q/internal_power/fall_power"
    assert table_at(merged, fall) == table_at(corner, fall)


def test_worst_is_the_same_in_both_orders(corner):
    second = other_corner(corner)
    one = worst([corner, second], ["typ", "slow"], "usher_worst")
    other = worst([second, corner], ["typ", "slow"], "usher_worst")
    assert one.find("cell", "cases_dff") == other.find("cell", "cases_dff")


def test_worst_header_names_its_corners(corner):
    merged = worst([corner, other_corner(corner)], ["typ", "slow"], "usher_worst")
    assert "worst case of typ, slow" in merged.value("comment")
    assert "operating conditions are those of typ" in merged.value("comment")
    assert round_trip(merged) == merged


def test_worst_rejects_an_index_just_past_equal(corner):
    shifted = parse((CASES / "corner_a.lib").read_text().replace(
        'index_1 ("0.02, 0.2, 1.5");\n          index_2 ("0.001, 0.1");\n          values ("0.13',
        'index_1 ("0.02, 0.2000001, 1.5");\n          index_2 ("0.001, 0.1");\n          values ("0.13'))
    with pytest.raises(LibertyError, match=r"cases_dff/pin \(Q\)/timing\[.*\]/cell_fall.*index values differ"):
        worst([corner, shifted], ["typ", "slow"], "usher_worst")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_names_the_first_differing_power_index(corner, order):
    print(f"merging internal power whose index_1 differs, order {order}")
    shifted = parse((CASES / "corner_a.lib").read_text().replace(
        'power_lut_template (power_3x2) {\n    variable_1 : input_transition_time;\n'
        '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.02, 0.2, 1.5");',
        'power_lut_template (power_3x2) {\n    variable_1 : input_transition_time;\n'
        '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.02, 0.21, 1.5");'))
    message, corners = worst_refusal(corner, shifted, order)
    values = {"typ": "0.2", "slow": "0.21"}
    assert message.startswith("cases_dff/pin (Q)/internal_power[related_pin=CLK]/rise_power (power_3x2): ")
    assert message.endswith(f"index_1 entry [1] is {values[corners[0]]} in {corners[0]} "
                            f"and {values[corners[1]]} in {corners[1]}")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_names_one_entry_of_a_differing_table(corner, order):
    print(f"merging a table that is not a worst-case table, order {order}")
    text = with_table((CASES / "corner_a.lib").read_text())
    message, corners = worst_refusal(parse(text), parse(text.replace('"3, 4"', '"3, 4.5"')), order)
    values = {"typ": "4", "slow": "4.5"}
    assert message == (f"cases_dff/cases_table (delay_3x2)/values: differs between the inputs, entry [1,1] is "
                       f"{values[corners[0]]} in {corners[0]} and {values[corners[1]]} in {corners[1]}")


def test_worst_names_a_table_or_index_of_more_entries(corner):
    text = (CASES / "corner_a.lib").read_text()
    longer = parse(text.replace('values ("0.11, 0.52", "0.14, 0.58", "0.31, 0.83")',
                                'values ("0.11, 0.52", "0.14, 0.58", "0.31, 0.83", "0.5, 0.9")')
                   .replace('cell_rise (delay_3x2) {\n          index_1 ("0.02, 0.2, 1.5");',
                            'cell_rise (delay_3x2) {\n          index_1 ("0.02, 0.2, 1.5, 2");'))
    with pytest.raises(LibertyError, match=r"cell_rise \(delay_3x2\): index values differ between the inputs, "
                                           r"index_1 with 3 entries in typ and 4 in slow$"):
        worst([corner, longer], ["typ", "slow"], "usher_worst")
    with pytest.raises(LibertyError, match=r"index_1 with 4 entries in slow and 3 in typ$"):
        worst([longer, corner], ["slow", "typ"], "usher_worst")
    table = '    cases_table (delay_3x2) {\n      values ("1, 2", "3, 4", "5, 6");\n    }\n    ff (IQ, IQN) {'
    first = parse(text.replace("    ff (IQ, IQN) {", table))
    second = parse(text.replace("    ff (IQ, IQN) {", table.replace('"5, 6"', '"5, 6", "7, 8"')))
    with pytest.raises(LibertyError, match=r"cases_table \(delay_3x2\)/values: differs between the inputs, "
                                           r"with 6 entries in typ and 8 in slow$"):
        worst([first, second], ["typ", "slow"], "usher_worst")


def test_worst_rejects_a_cell_or_arc_in_one_input(corner):
    with pytest.raises(LibertyError, match="cell cases_inv: present in typ only"):
        worst([corner, subset(corner, ["cases_dff"])], ["typ", "slow"], "usher_worst")
    with pytest.raises(LibertyError, match="cell cases_inv: present in slow only"):
        worst([subset(corner, ["cases_dff"]), corner], ["typ", "slow"], "usher_worst")
    text = (CASES / "corner_a.lib").read_text()
    start = text.index("        fall_transition (delay_3x2)")
    end = text.index("}", text.index("values", start)) + 2
    without = parse(text[:start] + text[end:])
    with pytest.raises(LibertyError, match=r"cases_dff/pin \(Q\)/timing\[.*\]/fall_transition.*: present in some inputs only"):
        worst([corner, without], ["typ", "slow"], "usher_worst")


def test_worst_rejects_unequal_units(corner):
    other = parse((CASES / "corner_a.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(LibertyError, match="time_unit of slow is"):
        worst([corner, other], ["typ", "slow"], "usher_worst")


def test_worst_rejects_other_differences(corner):
    other = edit(corner, "cases_dff/area", "41")
    with pytest.raises(LibertyError, match="^cases_dff/area: differs between the inputs, 40.5 in typ and 41 in slow$"):
        worst([corner, other], ["typ", "slow"], "usher_worst")
    with pytest.raises(LibertyError, match="^cases_dff/area: differs between the inputs, 41 in slow and 40.5 in typ$"):
        worst([other, corner], ["slow", "typ"], "usher_worst")
    with pytest.raises(LibertyError, match="two or more libraries"):
        worst([corner], ["typ"], "usher_worst")


# Scale


def test_scale_multiplies_sequential_time_tables(corner):
    scaled = scale(corner, 1.25)
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        address = f"cases_dff/Q/timing[related_pin=CLK]/{name}"
        before, after = table_at(corner, address), table_at(scaled, address)
        assert after.index_1 == before.index_1 and after.index_2 == before.index_2
        assert np.allclose(after.values, before.values * 1.25)

    # One entry against a hand calculation: 0.58 ns at 0.2 ns and 0.1 pF becomes 0.725 ns
    assert table_at(scaled, CLOCK_RISE).values[1, 1] == pytest.approx(0.725)

    # The inverter is not sequential and stays as it was
    assert scaled.find("cell", "cases_inv") == corner.find("cell", "cases_inv")
    assert scaled.find("cell", "cases_dff").find("pin", "CLK") == corner.find("cell", "cases_dff").find("pin", "CLK")


def test_scale_multiplies_the_clock_gate_and_the_latch():
    print("scaling clock_gate.lib, whose clock gate holds a statetable")
    library = parse_file(CASES / "clock_gate.lib")
    scaled = scale(library, 1.5)
    assert scaled_cells(library) == ["cases_clock_gate", "cases_latch"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        address = f"cases_clock_gate/GCLK/timing[related_pin=CLK]/{name}"
        assert np.allclose(table_at(scaled, address).values, table_at(library, address).values * 1.5)
    for name in ("cell_rise", "cell_fall"):
        address = f"cases_latch/Q/timing[related_pin=D]/{name}"
        assert np.allclose(table_at(scaled, address).values, table_at(library, address).values * 1.5)

    # One entry of the clock gate: 0.46 ns becomes 0.69 ns
    assert table_at(scaled, "cases_clock_gate/GCLK/timing/cell_rise").values[1, 1] == pytest.approx(0.69)
    assert scaled.find("cell", "cases_buf") == library.find("cell", "cases_buf")


def test_scale_stops_on_a_garbled_table():
    text = (CASES / "clock_gate.lib").read_text().replace('"0.12, 0.46"', '"0.12, x"')
    with pytest.raises(LibertyError, match="cell_rise.*'x' is not a number"):
        scale(parse(text), 1.5)


@pytest.mark.parametrize("name, count", [("clock_gate.lib", "2 of 3"), ("corner_a.lib", "1 of 2")])
def test_scale_command_counts_the_cells_it_scaled(tmp_path, capsys, name, count):
    output = tmp_path / "scaled.lib"
    assert cli.main(["scale", str(CASES / name), "--factor", "1.5", "--output", str(output)]) == 0
    line = capsys.readouterr().out.strip()
    print(line)
    assert line == f"usher scale: {output}, {count} cells scaled by 1.5"


def test_scale_command_needs_its_library(tmp_path, capsys):
    missing = tmp_path / "absent.lib"
    assert cli.main(["scale", str(missing), "--factor", "1.5", "--output", str(tmp_path / "out.lib")]) == 1
    assert f"{missing}: no such Liberty file" in capsys.readouterr().err
    assert cli.main(["scale", "--factor", "1.5", "--output", str(tmp_path / "out.lib")]) == 1
    assert "--factor needs a library and --output" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("factor", [0.0, -1.2, math.nan, math.inf])
def test_scale_rejects_unusable_factors(corner, factor):
    with pytest.raises(LibertyError, match="not a finite positive number"):
        scale(corner, factor)


# Commands


@pytest.mark.parametrize("address, old, new", [
    (CLOCK_RISE + "[2,1]", "0.83", "0.97"),
    (PASSIVE_POWER + "[1]", "0.004", "0.97"),
    ("cases_dff/Q/max_capacitance", "0.1", "0.97"),
    ("cases_dff/Q/function", '"IQ"', '"0.97"'),
])
def test_edit_prints_the_old_and_the_new_value(tmp_path, capsys, address, old, new):
    output = tmp_path / "edited.lib"
    assert cli.main(["edit", str(CASES / "corner_a.lib"), address, "0.97", "--output", str(output)]) == 0
    line = capsys.readouterr().out.strip()
    print(line)
    assert line == f"usher edit: {output}, {address} from {old} to {new}"


def test_edit_prints_a_whole_table(tmp_path, capsys):
    output = tmp_path / "edited.lib"
    address = "cases_inv/Y/timing/cell_fall"
    assert cli.main(["edit", str(CASES / "corner_a.lib"), address, "1, 2; 3, 4; 5, 6", "--output", str(output)]) == 0
    line = capsys.readouterr().out.strip()
    print(line)
    assert line.endswith(f"{address} from 0.017, 0.22; 0.04, 0.25; 0.18, 0.48 to 1, 2; 3, 4; 5, 6")


def test_edit_refusal_writes_nothing(tmp_path, capsys):
    output = tmp_path / "edited.lib"
    assert cli.main(["edit", str(CASES / "corner_a.lib"), CLOCK_RISE + "[2]", "0.97", "--output", str(output)]) == 1
    assert "an entry of a 3 by 2 table is [ROW,COLUMN]" in capsys.readouterr().err
    assert not output.exists()


def test_commands_write_their_files(tmp_path, capsys):
    source = str(CASES / "corner_a.lib")
    assert cli.main(["edit", source, CLOCK_RISE + "[0,1]", "0.6", "--output", str(tmp_path / "edited.lib")]) == 0
    assert cli.main(["subset", source, "--cells", "cases_dff", "--output", str(tmp_path / "subset.lib")]) == 0
    assert cli.main(["scale", source, "--factor", "2", "--output", str(tmp_path / "scaled.lib")]) == 0
    assert cli.main(["worst", source, str(tmp_path / "edited.lib"), "--corners", "typ", "slow",
                     "--output", str(tmp_path / "worst.lib")]) == 0
    assert table_at(parse_file(tmp_path / "worst.lib"), CLOCK_RISE).values[0, 1] == 0.6
    assert table_at(parse_file(tmp_path / "scaled.lib"), CLOCK_RISE).values[0, 1] == pytest.approx(1.04)
    assert cli.main(["subset", source, "--cells", "nocell", "--output", str(tmp_path / "none.lib")]) == 1
    assert "has no cell nocell" in capsys.readouterr().err
    assert cli.main(["worst", source, "--output", str(tmp_path / "one.lib")]) == 1
    assert cli.main(["worst", source, source, "--corners", "typ", "--output", str(tmp_path / "two.lib")]) == 1
    assert "2 libraries but 1 corner names" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("before, after, entry", [('"5, 6"', '"5, 6.5"', "[2,1]"), ('"3, 4"', '"3.5, 4"', "[1,0]")])
def test_worst_names_an_entry_by_its_row_then_its_column(corner, order, before, after, entry):
    print(f"merging a table that differs at {entry}, order {order}")
    text = with_table((CASES / "corner_a.lib").read_text())
    message, _ = worst_refusal(parse(text), parse(text.replace(before, after)), order)
    assert f"differs between the inputs, entry {entry} is " in message


@pytest.mark.parametrize("order", [1, -1])
def test_worst_names_the_entry_where_one_input_has_more(corner, order):
    print(f"merging a list of one entry with one of two, order {order}")
    text = (CASES / "corner_a.lib").read_text()
    first = parse(text.replace("    ff (IQ, IQN) {", '    cases_list ("1");\n    ff (IQ, IQN) {'))
    second = parse(text.replace("    ff (IQ, IQN) {", '    cases_list ("2, 3");\n    ff (IQ, IQN) {'))
    message, corners = worst_refusal(first, second, order)
    values = {"typ": "1", "slow": "2"}
    assert message == (f"cases_dff/cases_list: differs between the inputs, entry [0] is "
                       f"{values[corners[0]]} in {corners[0]} and {values[corners[1]]} in {corners[1]}")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rejects_an_index_2_just_past_equal(corner, order):
    print(f"merging a cell_fall whose index_2 differs in its last entry, order {order}")
    shifted = parse((CASES / "corner_a.lib").read_text().replace(
        'index_2 ("0.001, 0.1");\n          values ("0.13',
        'index_2 ("0.001, 0.1000001");\n          values ("0.13'))
    inputs, corners = [corner, shifted][::order], ["typ", "slow"][::order]
    values = {"typ": "0.1", "slow": "0.1000001"}
    with pytest.raises(LibertyError, match=rf"cell_fall \(delay_3x2\): index values differ between the inputs, "
                                           rf"index_2 entry \[1\] is {values[corners[0]]} in {corners[0]} "
                                           rf"and {values[corners[1]]} in {corners[1]}$"):
        worst(inputs, corners, "usher_worst")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_power_table_in_both_orders(corner, order):
    print(f"merging the one power table of a pin, order {order}")
    text = (CASES / "corner_a.lib").read_text()
    start = text.index("        rise_power (passive_3)")
    end = text.index("      }\n    }\n    pin (D)")
    single = text[:start] + '        power (passive_3) {\n          values ("0.004, 0.005, 0.006");\n        }\n' + text[end:]
    first, second = parse(single), parse(single.replace('"0.004, 0.005, 0.006"', '"0.0045, 0.004, 0.006"'))
    merged = worst([first, second][::order], ["typ", "slow"][::order], "usher_worst")
    power = table_at(merged, "cases_dff/CLK/internal_power/power")
    assert power.values[:, 0].tolist() == [0.0045, 0.005, 0.006]


def test_scale_command_leaves_a_sequential_cell_without_time_tables_out_of_its_count(tmp_path, capsys):
    print("scaling corner_a.lib with a flip-flop that has no timing")
    text = (CASES / "corner_a.lib").read_text()
    bare = '  cell (cases_bare_ff) {\n    area : 20;\n    ff (IQ, IQN) {\n      clocked_on : "CLK";\n    }\n  }\n'
    source = tmp_path / "bare.lib"
    source.write_text(text.replace("  cell (cases_inv) {", bare + "  cell (cases_inv) {"))
    assert scaled_cells(parse_file(source)) == ["cases_dff"]
    output = tmp_path / "scaled.lib"
    assert cli.main(["scale", str(source), "--factor", "1.5", "--output", str(output)]) == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    print(line)
    assert line == f"usher scale: {output}, 1 of 3 cells scaled by 1.5"
