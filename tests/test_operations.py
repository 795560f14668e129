"""Edit, subset, worst-case merge and scale"""

import math
from pathlib import Path

import numpy as np
import pytest

from usher_tables import cli, kit
from usher_tables.liberty import LibertyError, Table, parse, parse_file, templates_of, write
from usher_tables.liberty import operations
from usher_tables.liberty.operations import edit, resolve, scale, scaled_cells, subset, value_at, worst

CASES = Path(__file__).parent / "cases" / "liberty"
SAMPLES = Path(__file__).parent.parent / "liberty"
CLOCK_RISE = "cases_dff/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise"
CLOCK_POWER = "cases_dff/Q/internal_power[related_pin=CLK]/rise_power"
PASSIVE_POWER = "cases_dff/CLK/internal_power/fall_power"
RISE_TRANSITION = "cases_dff/Q/timing[related_pin=CLK]/rise_transition"
FALL_TRANSITION = "cases_dff/Q/timing[related_pin=CLK]/fall_transition"
SETUP_RISE = "cases_dff/D/timing[related_pin=CLK,timing_type=setup_rising]/rise_constraint"
NOTICE = ("/*****\n Copyright of the case authors\n\n Licensed for these tests only.\n*****/\n\n"
          "// second comment of the notice\n")
KIT_CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
KIT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_slgcp_1"]
KIT_CLOCK_RISE = "sg13g2_dfrbp_1/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise"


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
    with pytest.raises(LibertyError, match="cell_rise takes a number, not 'x'"):
        edit(corner, CLOCK_RISE + "[0,0]", "x")


# Typed values


@pytest.mark.parametrize("address, value, message", [
    ("cases_dff/area", "abc", "area takes a non-negative number, not 'abc'"),
    ("cases_dff/area", "-1e-9", "area takes a non-negative number, not '-1e-9'"),
    ("cases_dff/area", "nan", "area takes a non-negative number, not 'nan'"),
    ("cases_dff/area", "inf", "area takes a non-negative number, not 'inf'"),
    ("cases_dff/area", "1_0", "area takes a non-negative number, not '1_0'"),
    ("cases_dff/area", "40.5.1", "area takes a non-negative number, not '40.5.1'"),
    ("cases_dff/area", "", "area takes a non-negative number, not ''"),
    ("cases_dff/D/capacitance", "5fF", "capacitance takes a non-negative number, not '5fF'"),
    ("cases_dff/D/capacitance", "-1e-9", "capacitance takes a non-negative number, not '-1e-9'"),
    ("cases_dff/CLK/rise_capacitance", "-1e-9", "rise_capacitance takes a non-negative number"),
    ("cases_dff/CLK/fall_capacitance", "-1e-9", "fall_capacitance takes a non-negative number"),
    ("cases_dff/Q/max_capacitance", "-1e-9", "max_capacitance takes a non-negative number"),
    ("cases_dff/Q/max_transition", "-1e-9", "max_transition takes a non-negative number"),
    ("cases_dff/cell_leakage_power", "abc", "cell_leakage_power takes a number, not 'abc'"),
    ("cases_dff/cell_leakage_power", "-inf", "cell_leakage_power takes a number, not '-inf'"),
    ("cases_dff/cell_leakage_power", "\uff15", "cell_leakage_power takes a number"),
    (CLOCK_RISE + "[0,0]", "410ps", "cell_rise takes a number, not '410ps'"),
    (CLOCK_RISE + "[0,0]", "nan", "cell_rise takes a number, not 'nan'"),
    (RISE_TRANSITION + "[0,0]", "-1e-9", "rise_transition takes a non-negative number, not '-1e-9'"),
    (FALL_TRANSITION + "[2,1]", "-1e-9", "fall_transition takes a non-negative number, not '-1e-9'"),
    (RISE_TRANSITION, "0.1, 0.2; 0.3, -1e-9; 0.5, 0.6", "rise_transition takes a non-negative number, not '-1e-9'"),
    (RISE_TRANSITION, "-1e-9, 0.2; 0.3, 0.4; 0.5, 0.6", "rise_transition takes a non-negative number, not '-1e-9'"),
    (FALL_TRANSITION, "0.1, 0.2; 0.3, 0.4; -0.5, 0.6", "fall_transition takes a non-negative number, not '-0.5'"),
    (CLOCK_RISE, "0.1, 0.2; 0.3, nan; 0.5, 0.6", "is not rows of numbers"),
    ("cases_dff/CLK/rise_capacitance_range", "-1e-9, 0.002", "rise_capacitance_range takes a non-negative number"),
    ("cases_dff/CLK/rise_capacitance_range", "0.0015", "rise_capacitance_range takes 2 values, not 1"),
    ("cases_dff/Q/direction", "out put", "direction takes a word, not 'out put'"),
    ("cases_dff/Q/direction", "output;", "direction takes a word, not 'output;'"),
    ("cases_dff/Q/direction", "out{", "direction takes a word, not 'out{'"),
    ("cases_dff/Q/direction", "(output)", "direction takes a word, not '\\(output\\)'"),
    ("cases_dff/Q/function", 'I"Q', "function takes a quoted string"),
    (CLOCK_RISE + "/values", "1, 2", r"set a table through its group, cases_dff/Q/timing\[.*\]/cell_rise"),
])
def test_edit_refuses_a_value_of_another_kind(corner, address, value, message):
    print(f"edit {address} to {value!r}")
    with pytest.raises(LibertyError, match=message):
        edit(corner, address, value)


@pytest.mark.parametrize("address, value, written", [
    ("cases_dff/area", "0", "0"),
    ("cases_dff/area", "-0.0", "0.0"),
    ("cases_dff/D/capacitance", "1e-3", "1e-3"),
    ("cases_dff/cell_leakage_power", "-1e-9", "-1e-9"),
    (RISE_TRANSITION + "[0,0]", "-0.0", "0"),
    (RISE_TRANSITION + "[0,0]", "0", "0"),
    ("cases_dff/Q/function", '"IQN"', '"IQN"'),
    ("cases_dff/Q/function", "IQN", '"IQN"'),
    ("cases_dff/Q/direction", "input", "input"),
    ("cases_dff/CLK/rise_capacitance_range", "0, 0.002", "0, 0.002"),
    ("cases_dff/Q/timing[related_pin=CLK]/cell_rise/index_1", "0.01, 0.2, 1.5", '"0.01, 0.2, 1.5"'),
])
def test_edit_takes_a_value_of_the_attribute_kind(corner, address, value, written):
    print(f"edit {address} to {value!r}")
    assert value_at(edit(corner, address, value), address) == written


@pytest.mark.parametrize("index", ["0.01, 0.01, 1.5", "0.2, 0.01, 1.5"], ids=["equal", "falling"])
def test_edit_refuses_an_index_that_does_not_rise(corner, index):
    address = "cases_dff/Q/timing[related_pin=CLK]/cell_rise/index_1"
    print(f"edit {address} to {index!r}")
    with pytest.raises(LibertyError, match="index_1 does not rise strictly"):
        edit(corner, address, index)
    assert value_at(edit(corner, address, "0.01, 0.0101, 1.5"), address) == '"0.01, 0.0101, 1.5"'


@pytest.mark.parametrize("index, accepted", [("-1e-9, 0.2, 1.5", False), ("0, 0.2, 1.5", True)])
def test_edit_refuses_a_negative_index_value(corner, index, accepted):
    address = "cases_dff/Q/timing[related_pin=CLK]/cell_rise/index_1"
    if accepted:
        assert value_at(edit(corner, address, index), address) == f'"{index}"'
        return
    with pytest.raises(LibertyError, match="index_1 takes a non-negative number, not '-1e-9'"):
        edit(corner, address, index)


def test_edit_keeps_a_quoted_number_quoted_and_a_logic_constant_a_string():
    text = (CASES / "corner_a.lib").read_text()
    library = parse(text.replace("area : 40.5;", 'area : "40.5";').replace('function : "IQ"', 'function : "1"'))
    assert value_at(edit(library, "cases_dff/area", "41"), "cases_dff/area") == '"41"'
    with pytest.raises(LibertyError, match="area takes a non-negative number, not 'abc'"):
        edit(library, "cases_dff/area", "abc")
    assert value_at(edit(library, "cases_dff/Q/function", "IQ"), "cases_dff/Q/function") == '"IQ"'


@pytest.mark.parametrize("constant", ["0", "1"])
def test_edit_takes_logic_for_a_when_that_reads_as_a_number(constant):
    text = (CASES / "corner_a.lib").read_text().replace('when : "CLK&D&Q";', f'when : "{constant}";')
    address = f"cases_dff/leakage_power[when={constant}]/when"
    print(f"edit {address} to CLK&!D")
    assert value_at(edit(parse(text), address, "CLK&!D"), "cases_dff/leakage_power[when=CLK&!D]/when") == '"CLK&!D"'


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
    library = edit(library, RISE_TRANSITION + "[1,0]", "0.03")
    library = edit(library, RISE_TRANSITION + "[2,1]", "0.5")
    library = edit(library, "cases_dff/CLK/rise_capacitance", "0.0021")
    library = edit(library, SETUP_RISE + "[0,0]", "0.07")
    library = edit(library, SETUP_RISE + "[2,1]", "0.05")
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


@pytest.mark.parametrize("corners", [["typ", "slow", "slow"], ["slow", "typ", "slow"]])
def test_worst_refuses_a_corner_named_twice_at_any_place(corner, corners):
    print(f"merging three inputs named {', '.join(corners)}")
    with pytest.raises(LibertyError, match="corner slow is named twice"):
        worst([corner, other_corner(corner), corner], corners, "usher_worst")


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


@pytest.mark.parametrize("address, value, old, new", [
    ("cases_dff/Q/timing[related_pin=CLK,timing_type=rising_edge]/timing_type", "falling_edge", "rising_edge",
     "falling_edge"),
    ("cases_dff/Q/timing[related_pin=CLK]/related_pin", "D", '"CLK"', '"D"'),
    ("cases_dff/leakage_power[when=CLK&D&Q]/when", "CLK&!D&Q", '"CLK&D&Q"', '"CLK&!D&Q"'),
])
def test_edit_of_the_attribute_that_its_address_selects_by(tmp_path, capsys, address, value, old, new):
    output = tmp_path / "edited.lib"
    assert cli.main(["edit", str(CASES / "corner_a.lib"), address, value, "--output", str(output)]) == 0
    line = capsys.readouterr().out.strip()
    print(line)
    assert line == f"usher edit: {output}, {address} from {old} to {new}"
    assert value in output.read_text()


@pytest.mark.parametrize("value, written", [("-0.5", "-0.5"), ("-1e-3", "-0.001"), ("-.25E+1", "-2.5")])
@pytest.mark.parametrize("order", ["value first", "output first"])
def test_edit_takes_a_negative_value_as_it_stands(tmp_path, capsys, value, written, order):
    output = tmp_path / "edited.lib"
    address = CLOCK_RISE + "[2,1]"
    words = [address, value, "--output", str(output)] if order == "value first" else ["--output", str(output), address, value]
    assert cli.main(["edit", str(CASES / "corner_a.lib"), *words]) == 0
    assert capsys.readouterr().out.strip().endswith(f"{address} from 0.83 to {written}")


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


@pytest.mark.parametrize("output", ["plain.txt/edited.lib", "plain.txt/deeper/edited.lib"])
def test_edit_into_a_folder_that_is_a_file_is_refused(tmp_path, capsys, output):
    (tmp_path / "plain.txt").write_text("a file, not a folder\n")
    before = sorted(tmp_path.rglob("*"))
    address = CLOCK_RISE + "[0,1]"
    assert cli.main(["edit", str(CASES / "corner_a.lib"), address, "0.6", "--output", str(tmp_path / output)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{tmp_path / 'plain.txt'} is not a folder" in error
    assert sorted(tmp_path.rglob("*")) == before
    assert (tmp_path / "plain.txt").read_text() == "a file, not a folder\n"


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
    assert "2 libraries but 1 corner name\n" in capsys.readouterr().err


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


# Opening comment


def noticed_source(folder, name="noticed.lib", notice=NOTICE, library=None):
    """corner_a.lib, or a library given, behind a notice of two comments."""
    text = (CASES / "corner_a.lib").read_text() if library is None else write(library)
    path = folder / name
    path.write_text(notice + text)
    return path, (notice + text)[:(notice + text).index("library (")].strip()


@pytest.mark.parametrize("verb, words", [("edit", ["cases_dff/area", "41"]), ("subset", ["--cells", "cases_inv"]),
                                         ("scale", ["--factor", "1.5"])])
def test_a_derived_file_keeps_the_opening_comment_of_its_source(tmp_path, verb, words):
    source, opening = noticed_source(tmp_path)
    output = tmp_path / "derived.lib"
    assert cli.main([verb, str(source), *words, "--output", str(output)]) == 0
    text = output.read_text()
    print(text[:text.index("library (")])
    assert text.startswith(opening + f"\n/* Written by usher-tables (usher {verb}) from noticed.lib")
    assert text.count("Licensed for these tests only.") == 1
    parse(text)


def test_a_source_without_an_opening_comment_gives_the_line_alone(tmp_path):
    source = tmp_path / "bare.lib"
    source.write_text(write(parse_file(CASES / "corner_a.lib")))
    output = tmp_path / "subset.lib"
    assert cli.main(["subset", str(source), "--cells", "cases_inv", "--output", str(output)]) == 0
    assert output.read_text().startswith("/* Written by usher-tables (usher subset) from bare.lib")


def test_worst_keeps_each_opening_comment_once(tmp_path, corner):
    block, line = NOTICE[:NOTICE.index("*/") + 2], NOTICE[NOTICE.index("//"):]
    first, _ = noticed_source(tmp_path, "first.lib", library=corner)
    second, _ = noticed_source(tmp_path, "second.lib", library=other_corner(corner))
    third, _ = noticed_source(tmp_path, "third.lib", notice=f"{block}\n/* Another notice */\n",
                              library=other_corner(corner))
    output = tmp_path / "worst.lib"
    assert cli.main(["worst", str(first), str(second), str(third), "--corners", "typ", "slow", "fast",
                     "--output", str(output)]) == 0
    text = output.read_text()
    print(text[:text.index("library (")])
    assert text.startswith(f"{block}\n{line}/* Another notice */\n/* Written by usher-tables (usher worst) from "
                           f"first.lib, second.lib, third.lib")


@pytest.fixture(scope="module")
def kit_libraries():
    root = kit.Kit.from_env("ihp-sg13g2")
    print("reading the kit's typ, slow and fast libraries", flush=True)
    return {corner: root.liberty(name) for corner, name in KIT_CORNERS.items()}


@pytest.mark.slow
@pytest.mark.parametrize("verb, words", [("edit", ["sg13g2_dfrbp_1/area", "53"]),
                                         ("subset", ["--cells", "sg13g2_dfrbp_1"]),
                                         ("scale", ["--factor", "1.2"])])
def test_a_file_derived_from_the_kit_keeps_its_licence_notice(tmp_path, kit_libraries, verb, words):
    source = kit_libraries["typ"]
    text = source.read_text()
    notice = text[:text.index("library (")].strip()
    assert "Apache License" in notice
    output = tmp_path / "derived.lib"
    assert cli.main([verb, str(source), *words, "--output", str(output)]) == 0
    assert output.read_text().startswith(f"{notice}\n/* Written by usher-tables (usher {verb}) from {source.name}")


@pytest.fixture(scope="module")
def kit_typical(kit_libraries):
    return parse_file(kit_libraries["typ"])


@pytest.mark.slow
@pytest.mark.parametrize("address, value, message", [
    ("sg13g2_dfrbp_1/area", "abc", "area takes a non-negative number, not 'abc'"),
    ("sg13g2_dfrbp_1/D/capacitance", "5fF", "capacitance takes a non-negative number, not '5fF'"),
    (KIT_CLOCK_RISE + "[0,0]", "410ps", "cell_rise takes a number, not '410ps'"),
])
def test_edit_of_the_kit_refuses_a_value_of_another_kind(kit_typical, address, value, message):
    with pytest.raises(LibertyError, match=message):
        edit(kit_typical, address, value)


@pytest.mark.slow
def test_edit_of_the_kit_shows_an_attribute_that_its_address_selects_by(kit_typical):
    address = KIT_CLOCK_RISE.replace("/cell_rise", "/timing_type")
    edited, old, new = operations.edit_report(kit_typical, address, "falling_edge")
    assert (old, new) == ("rising_edge", "falling_edge")
    assert value_at(edited, address.replace("=rising_edge", "=falling_edge")) == "falling_edge"


# Early and late worst case


@pytest.mark.parametrize("order", [1, -1])
def test_worst_early_takes_the_least_delay_transition_and_capacitance_in_both_orders(corner, order):
    print(f"early merge of two corners, order {order}")
    merged = worst([corner, other_corner(corner)][::order], ["typ", "slow"][::order], "usher_early", early=True)
    rise = table_at(merged, CLOCK_RISE)
    assert rise.values[0, 0] == 0.11 and rise.values[2, 1] == 0.5 and rise.values[1, 1] == 0.58
    transition = table_at(merged, RISE_TRANSITION)
    assert transition.values[1, 0] == 0.03 and transition.values[2, 1] == 0.47
    clock = merged.find("cell", "cases_dff").find("pin", "CLK")
    assert clock.value("capacitance") == "0.0019" and clock.value("rise_capacitance") == "0.002"
    assert merged.find("cell", "cases_dff").find("pin", "D").value("capacitance") == "0.0016"


@pytest.mark.parametrize("early", [False, True])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_keeps_the_largest_constraint_power_and_leakage_in_both_modes(corner, early, order):
    print(f"{'early' if early else 'late'} merge of two corners, order {order}")
    merged = worst([corner, other_corner(corner)][::order], ["typ", "slow"][::order], "usher_worst", early=early)
    setup = table_at(merged, SETUP_RISE)
    assert setup.values[0, 0] == 0.07 and setup.values[2, 1] == 0.07 and setup.values[1, 0] == 0.04
    assert table_at(merged, CLOCK_POWER).values.tolist() == [[0.011, 0.019], [0.013, 0.014], [0.015, 0.016]]
    dff = merged.find("cell", "cases_dff")
    leakage = {group.value("when"): group.value("value") for group in dff.groups("leakage_power")}
    assert leakage == {"!CLK&!D&!Q": "400", "CLK&D&Q": "650"}
    assert dff.value("cell_leakage_power") == "500"
    assert dff.find("pin", "CLK").complex("rise_capacitance_range") == ["0.0015", "0.0021"]


def test_worst_comment_says_its_mode(corner):
    inputs = [corner, other_corner(corner)]
    late = worst(inputs, ["typ", "slow"], "usher_worst").value("comment")
    early = worst(inputs, ["typ", "slow"], "usher_early", early=True).value("comment")
    print(f"  {late}\n  {early}")
    assert late.startswith("usher-tables worst case of typ, slow for setup (read_liberty -max):")
    assert early.startswith("usher-tables worst case of typ, slow for hold (read_liberty -min):")
    assert "transition entry and every pin capacitance is the least" in early


def test_worst_command_takes_early(tmp_path, corner):
    second = tmp_path / "slow.lib"
    second.write_text(write(other_corner(corner)))
    output = tmp_path / "early.lib"
    assert cli.main(["worst", "--early", str(CASES / "corner_a.lib"), str(second), "--corners", "typ", "slow",
                     "--output", str(output)]) == 0
    merged = parse_file(output)
    assert merged.args == ["usher_worst_early"]
    assert table_at(merged, CLOCK_RISE).values[2, 1] == 0.5


def test_worst_of_the_samples_names_each_corner_by_its_library(tmp_path):
    output = tmp_path / "worst.lib"
    assert cli.main(["worst", *(str(SAMPLES / corner / "sg13g2_dfrbp_1.lib") for corner in ("typ", "slow", "fast")),
                     "--output", str(output)]) == 0
    comment = parse_file(output).value("comment")
    print(f"  {comment}")
    assert comment.startswith("usher-tables worst case of typ, slow, fast for setup")


def test_worst_names_a_corner_by_its_operating_conditions(tmp_path, corner):
    second = tmp_path / "slow.lib"
    second.write_text(write(other_corner(corner)).replace("cases_typ", "cases_slow"))
    output = tmp_path / "worst.lib"
    assert cli.main(["worst", str(CASES / "corner_a.lib"), str(second), "--output", str(output)]) == 0
    assert "worst case of cases_typ, cases_slow for setup" in parse_file(output).value("comment")


def test_worst_refuses_two_inputs_of_one_corner_name(tmp_path, capsys, corner):
    second = tmp_path / "slow.lib"
    second.write_text(write(other_corner(corner)))
    output = tmp_path / "worst.lib"
    assert cli.main(["worst", str(CASES / "corner_a.lib"), str(second), "--output", str(output)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "inputs 1 and 2 both have the corner name cases_typ" in message and "--corners" in message
    assert not output.exists()
    with pytest.raises(LibertyError, match="corner typ is named twice"):
        worst([corner, other_corner(corner)], ["typ", "typ"], "usher_worst")


@pytest.mark.parametrize("early", [[], ["--early"]])
def test_worst_stops_on_a_missing_or_garbled_input(tmp_path, capsys, early):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "corner_a.lib").read_text().replace("capacitance : 0.0016;", "capacitance : 1.6fF;"))
    output = tmp_path / "worst.lib"
    for second, message in ((tmp_path / "absent.lib", "absent.lib: no such Liberty file"),
                            (garbled, "cases_dff/pin (D)/capacitance: '1.6fF' is not a number")):
        assert cli.main(["worst", *early, str(CASES / "corner_a.lib"), str(second), "--corners", "typ", "slow",
                         "--output", str(output)]) == 1
        assert message in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.slow
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_kit_corners_in_both_modes(tmp_path, kit_libraries, order):
    corners = list(KIT_CORNERS)[::order]
    subsets = []
    for corner in corners:
        subsets.append(tmp_path / f"{corner}.lib")
        assert cli.main(["subset", str(kit_libraries[corner]), "--cells", *KIT_CELLS, "--output", str(subsets[-1])]) == 0
    tables = [table_at(parse_file(path), KIT_CLOCK_RISE).values for path in subsets]
    for mode, pick in (([], np.maximum), (["--early"], np.minimum)):
        output = tmp_path / f"worst{''.join(mode)}.lib"
        assert cli.main(["worst", *mode, *map(str, subsets), "--output", str(output)]) == 0
        merged = parse_file(output)
        print(f"  {merged.value('comment')}")
        assert merged.value("comment").startswith(
            f"usher-tables worst case of {', '.join(f'sg13g2_stdcell_{KIT_CORNERS[corner]}' for corner in corners)}")
        assert np.array_equal(table_at(merged, KIT_CLOCK_RISE).values, pick.reduce(tables))
