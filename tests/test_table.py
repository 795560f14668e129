"""NLDM table tests"""

import os
from pathlib import Path

import numpy as np
import pytest

from usher_tables.liberty import Group, LibertyError, Table, parse, parse_file, templates_of

# Every corner differs and the surface is not a plane, so a wrong corner or a
# missing cross term shows up in the result.
INDEX_1 = [0.1, 0.3, 0.7]
INDEX_2 = [1.0, 2.0, 5.0]
VALUES = [
    [1.0, 2.0, 4.0],
    [3.0, 5.0, 8.0],
    [6.0, 9.0, 15.0],
]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, np.array(VALUES))


# Interpolation

def test_inside_first_cell(table):
    print("lookup inside the first cell")
    # tx = (0.2 - 0.1) / 0.2 = 0.5, ty = (1.5 - 1) / 1 = 0.5
    expected = 0.25 * 1.0 + 0.25 * 3.0 + 0.25 * 2.0 + 0.25 * 5.0
    assert expected == pytest.approx(2.75)
    assert table.lookup(0.2, 1.5) == pytest.approx(expected)


def test_last_interval_of_both_axes(table):
    print("lookup in the last interval of each axis")
    # tx = (0.6 - 0.3) / 0.4 = 0.75, ty = (4 - 2) / 3 = 2/3, corners 5, 9, 8, 15
    expected = 0.25 * (1 / 3) * 5.0 + 0.75 * (1 / 3) * 9.0 + 0.25 * (2 / 3) * 8.0 + 0.75 * (2 / 3) * 15.0
    assert expected == pytest.approx(11.5)
    assert table.lookup(0.6, 4.0) == pytest.approx(expected)


def test_last_interval_of_one_axis(table):
    # tx = (0.5 - 0.3) / 0.4 = 0.5 in the last row interval, ty = 0.5 in the first column interval
    expected = 0.25 * 3.0 + 0.25 * 6.0 + 0.25 * 5.0 + 0.25 * 9.0
    assert table.lookup(0.5, 1.5) == pytest.approx(expected)
    # tx = 0.5 in the first row interval, ty = (3.5 - 2) / 3 = 0.5 in the last column interval
    expected = 0.25 * 2.0 + 0.25 * 5.0 + 0.25 * 4.0 + 0.25 * 8.0
    assert table.lookup(0.2, 3.5) == pytest.approx(expected)


def test_above_the_grid_in_both_axes(table):
    print("lookup above the grid in both axes")
    # tx = (0.9 - 0.3) / 0.4 = 1.5, ty = (6.5 - 2) / 3 = 1.5, corners 5, 9, 8, 15
    expected = (-0.5) * (-0.5) * 5.0 + 1.5 * (-0.5) * 9.0 + (-0.5) * 1.5 * 8.0 + 1.5 * 1.5 * 15.0
    assert expected == pytest.approx(22.25)
    assert table.lookup(0.9, 6.5) == pytest.approx(expected)


def test_below_the_grid_in_both_axes(table):
    print("lookup below the grid in both axes")
    # tx = (0.0 - 0.1) / 0.2 = -0.5, ty = (0.5 - 1) / 1 = -0.5, corners 1, 3, 2, 5
    expected = 1.5 * 1.5 * 1.0 + (-0.5) * 1.5 * 3.0 + 1.5 * (-0.5) * 2.0 + (-0.5) * (-0.5) * 5.0
    assert expected == pytest.approx(-0.25)
    assert table.lookup(0.0, 0.5) == pytest.approx(expected)


def test_below_one_axis_above_the_other(table):
    # tx = -0.5 in the first row interval, ty = (6.5 - 2) / 3 = 1.5 in the last column interval
    expected = 1.5 * (-0.5) * 2.0 + (-0.5) * (-0.5) * 5.0 + 1.5 * 1.5 * 4.0 + (-0.5) * 1.5 * 8.0
    assert expected == pytest.approx(2.75)
    assert table.lookup(0.0, 6.5) == pytest.approx(expected)
    # and the mirror case, above in index_1 and below in index_2
    # tx = 1.5 in the last row interval, ty = -0.5 in the first column interval, corners 3, 6, 5, 9
    expected = (-0.5) * 1.5 * 3.0 + 1.5 * 1.5 * 6.0 + (-0.5) * (-0.5) * 5.0 + 1.5 * (-0.5) * 9.0
    assert table.lookup(0.9, 0.5) == pytest.approx(expected)


def test_four_different_corners():
    print("lookup on a 2 by 2 table with four different corners")
    table = Table([0.0, 1.0], [0.0, 2.0], np.array([[1.0, 2.0], [3.0, 7.0]]))
    # tx = 0.25, ty = 1.5 / 2 = 0.75
    expected = 0.75 * 0.25 * 1.0 + 0.25 * 0.25 * 3.0 + 0.75 * 0.75 * 2.0 + 0.25 * 0.75 * 7.0
    assert expected == pytest.approx(2.8125)
    assert table.lookup(0.25, 1.5) == pytest.approx(expected)

    # the transposed values give another result, so the orientation of values is checked
    transposed = Table([0.0, 1.0], [0.0, 2.0], np.array([[1.0, 3.0], [2.0, 7.0]]))
    expected = 0.75 * 0.25 * 1.0 + 0.25 * 0.25 * 2.0 + 0.75 * 0.75 * 3.0 + 0.25 * 0.75 * 7.0
    assert expected == pytest.approx(3.3125)
    assert transposed.lookup(0.25, 1.5) == pytest.approx(expected)


def test_on_grid_points(table):
    print("lookup exactly on grid points")
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert table.lookup(x, y) == VALUES[i][j]


def test_one_index():
    print("lookup on a table with one index")
    table = Table([0.1, 0.5, 1.0], [], [2.0, 4.0, 10.0])
    assert table.dimensions == 1
    # inside: 4 + (0.75 - 0.5) / 0.5 * 6
    assert table.lookup(0.75) == pytest.approx(4.0 + 0.5 * 6.0)
    # above: 4 + (1.5 - 0.5) / 0.5 * 6
    assert table.lookup(1.5) == pytest.approx(16.0)
    # below: 2 + (0.0 - 0.1) / 0.4 * 2
    assert table.lookup(0.0) == pytest.approx(1.5)
    assert table.lookup(0.5) == 4.0
    with pytest.raises(LibertyError, match="one coordinate"):
        table.lookup(0.5, 0.1)


def test_single_point_axis():
    # one index_2 point: values are constant along index_2
    table = Table([0.0, 1.0], [0.5], np.array([[2.0], [4.0]]))
    assert table.lookup(0.5, 9.0) == pytest.approx(3.0)
    assert Table([], [], 0.7).lookup() == 0.7


def test_two_indices_need_two_coordinates(table):
    with pytest.raises(LibertyError, match="needs 2 coordinates"):
        table.lookup(0.2)


# Reading and writing groups

TEXT = """
library (tables) {
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 1");
  }
  cell (demo) {
    own_index (delay_3x2) {
      index_1 ("0.05, 0.5, 2");
      index_2 ("0.002, 0.2");
      values ( "0.11, 0.52", "0.14, 0.58", "0.31, 0.83" );
    }
    from_template (delay_3x2) {
      values ( "0.11, 0.52", "0.14, 0.58", "0.31, 0.83" );
    }
    one_index (mpw_2) {
      values ( "0.25, 0.75" );
    }
    constant (scalar) {
      values ( "0.4" );
    }
  }
}
"""


@pytest.fixture
def library():
    return parse(TEXT)


def test_from_group_own_index(library):
    print("reading a table with its own index")
    table = Table.from_group(library.find("cell").find("own_index"))
    assert table.index_1 == [0.05, 0.5, 2.0]
    assert table.index_2 == [0.002, 0.2]
    assert table.values.tolist() == [[0.11, 0.52], [0.14, 0.58], [0.31, 0.83]]


def test_from_group_template_index(library):
    print("reading tables that take their index from the template")
    templates = templates_of(library)
    assert sorted(templates) == ["delay_3x2", "mpw_2"]
    cell = library.find("cell")
    table = Table.from_group(cell.find("from_template"), templates)
    assert table.index_1 == [0.02, 0.2, 1.5]
    assert table.index_2 == [0.001, 0.1]
    one = Table.from_group(cell.find("one_index"), templates)
    assert one.index_1 == [0.1, 1.0] and one.index_2 == []
    assert one.lookup(0.55) == pytest.approx(0.5)
    assert Table.from_group(cell.find("constant"), templates).lookup() == 0.4


def test_from_group_unknown_template(library):
    group = library.find("cell").find("from_template")
    with pytest.raises(LibertyError, match="template delay_3x2 is not known"):
        Table.from_group(group)


def test_to_group_round_trip(library):
    print("writing tables back to groups")
    templates = templates_of(library)
    for group in library.find("cell").groups():
        table = Table.from_group(group, templates)
        written = table.to_group(group.name, group.args[0])
        assert Table.from_group(written, templates) == table

    table = Table.from_group(library.find("cell").find("own_index"))
    group = table.to_group("cell_rise", "delay_3x2")
    assert group.args == ["delay_3x2"]
    assert group.complex("index_1") == ['"0.05, 0.5, 2"']
    assert group.complex("values") == ['"0.11, 0.52"', '"0.14, 0.58"', '"0.31, 0.83"']


def test_number_format_keeps_half_a_picosecond():
    # 2.5 ns and 2.5005 ns differ by 0.5 ps and must stay apart in ns units
    table = Table([0.1, 0.2], [], [2.5, 2.5005])
    values = Table.from_group(table.to_group("cell_rise", "t"), {"t": Group("lu_table_template", ["t"])})
    assert values.values[:, 0].tolist() == [2.5, 2.5005]
    assert table.to_group("cell_rise", "t").complex("values") == ['"2.5, 2.5005"']


# Garbled tables

GARBLED = {
    "too few rows": ('index_1 ("1, 2, 3"); index_2 ("1, 2"); values ("1, 2", "3, 4");',
                     "values has 2 rows, index_1 has 3 points"),
    "too many rows": ('index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4", "5, 6");',
                      "values has 3 rows, index_1 has 2 points"),
    "short row": ('index_1 ("1, 2"); index_2 ("1, 2, 3"); values ("1, 2, 3", "4, 5");',
                  "values row 2 has 2 entries, index_2 has 3 points"),
    "long row": ('index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2, 3", "4, 5");',
                 "values row 1 has 3 entries, index_2 has 2 points"),
    "one index, long row": ('index_1 ("1, 2"); values ("1, 2, 3");',
                            "values must be one row of 2 entries"),
    "one index, two rows": ('index_1 ("1, 2"); values ("1, 2", "3, 4");',
                            "values must be one row of 2 entries"),
    "not a number": ('index_1 ("1, 2"); index_2 ("1, 2"); values ("1, x", "3, 4");',
                     "'x' is not a number"),
    "index falls": ('index_1 ("2, 1"); index_2 ("1, 2"); values ("1, 2", "3, 4");',
                    "index_1 does not rise strictly"),
    "repeated index": ('index_1 ("1, 2"); index_2 ("1, 1"); values ("1, 2", "3, 4");',
                       "index_2 does not rise strictly"),
    "no values": ('index_1 ("1, 2"); index_2 ("1, 2");', "no values"),
    "index_3": ('index_1 ("1"); index_2 ("1"); index_3 ("1"); values ("1");', "index_3"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table_fails(case):
    body, reason = GARBLED[case]
    library = parse(f"library (x) {{\n  cell_rise (t) {{ {body} }}\n}}\n")
    with pytest.raises(LibertyError, match=reason) as caught:
        Table.from_group(library.find("cell_rise"))
    print(f"{case}: {caught.value}")
    assert "cell_rise (t) at line 2" in str(caught.value)


def test_garbled_constructor():
    with pytest.raises(LibertyError, match=r"shape \(2, 2\), the indices need \(3, 2\)"):
        Table([1, 2, 3], [1, 2], np.ones((2, 2)))
    with pytest.raises(LibertyError, match="not finite"):
        Table([1, 2], [], [1.0, float("nan")])
    with pytest.raises(LibertyError, match="index_2 but no index_1"):
        Table([], [1, 2], [1.0, 2.0])


def test_duplicate_template_with_other_content():
    library = parse('library (x) { lu_table_template (t) { index_1 ("1, 2"); }'
                    ' power_lut_template (t) { index_1 ("1, 3"); } }')
    with pytest.raises(LibertyError, match="template t is defined twice"):
        templates_of(library)


# Kit tables

@pytest.mark.slow
def test_kit_tables_read_and_write_back():
    pdk = os.environ.get("PDK")
    assert pdk == "ihp-sg13g2", f"PDK is {pdk!r}, this test reads the ihp-sg13g2 kit"
    path = Path(os.environ["PDK_ROOT"]) / pdk / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    library = parse_file(path)
    templates = templates_of(library)

    count = 0
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for holder in pin.groups("timing") + pin.groups("internal_power"):
                for group in holder.groups():
                    table = Table.from_group(group, templates)
                    assert table.to_group(group.name, group.args[0]) == group, group.label()
                    count += 1
    print(f"{path.name}: {count} tables read and written back to the same text")
    assert count > 0
