"""Library join tests"""

import os
from pathlib import Path

import pytest

from usher_tables.liberty import (
    Group,
    LibertyError,
    cells_of,
    header_difference,
    header_of,
    join,
    parse,
    parse_file,
    write,
)

CASES = Path(__file__).parent / "cases" / "liberty"

HEADER = """
library (joined) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }
}
"""


def cell_library(cell: str, template: str = 'index_1 ("0.1, 1");', extra: str = "") -> Group:
    return parse(f"""
library ({cell}_lib) {{
  time_unit : "1ns";
  {extra}
  lu_table_template (mpw_2) {{
    {template}
  }}
  lu_table_template (delay_2x2) {{
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.1");
  }}
  cell ({cell}) {{
    area : 1;
  }}
}}
""")


def names(library: Group) -> list[str]:
    return [cell.args[0] for cell in cells_of(library)]


def test_join_two_cells():
    print("joining two cell libraries under one header")
    header = parse(HEADER)
    before = header.copy()
    first, second = cell_library("inv"), cell_library("dff")
    joined = join(header, [first, second])

    assert header == before
    assert joined.args == ["joined"]
    assert names(joined) == ["inv", "dff"]
    templates = [(group.name, group.args) for group in joined.groups() if group.name.endswith("_template")]
    assert templates == [("lu_table_template", ["delay_2x2"]), ("lu_table_template", ["mpw_2"])]
    assert joined.groups()[-1].name == "cell"
    assert parse(write(joined)) == joined


def test_join_keeps_the_given_order():
    header = parse(HEADER)
    first, second = cell_library("inv"), cell_library("dff")
    assert names(join(header, [first, second])) == ["inv", "dff"]
    assert names(join(header, [second, first])) == ["dff", "inv"]


def test_join_copies_cells():
    header = parse(HEADER)
    cell = cell_library("inv")
    joined = join(header, [cell])
    cells_of(joined)[0].set("area", "2")
    assert cells_of(cell)[0].attribute("area") == "1"


def test_template_conflict_names_template_in_both_orders():
    print("joining libraries whose template mpw_2 differs, in both orders")
    header = parse(HEADER)
    narrow = cell_library("inv", 'index_1 ("0.1, 1");')
    wide = cell_library("dff", 'index_1 ("0.1, 2");')
    for order in ([narrow, wide], [wide, narrow]):
        with pytest.raises(LibertyError, match=r"lu_table_template mpw_2 of library \w+_lib differs") as caught:
            join(header, order)
        print(f"  {caught.value}")
        assert order[1].args[0] in str(caught.value)


def test_template_conflict_with_header():
    header = parse(HEADER)
    other = parse(HEADER.replace('index_2 ("0.01, 0.1")', 'index_2 ("0.01, 0.2")').replace("joined", "inv_lib"))
    other.append(Group("cell", ["inv"], []))
    with pytest.raises(LibertyError, match="lu_table_template delay_2x2 of library inv_lib differs"):
        join(header, [other])


def test_duplicate_cell_names_the_cell_in_both_orders():
    print("joining two libraries that both hold cell inv, in both orders")
    header = parse(HEADER)
    first = cell_library("inv")
    second = cell_library("inv", extra='revision : "b";')
    second.args = ["other_lib"]
    assert first != second
    for order in ([first, second], [second, first]):
        with pytest.raises(LibertyError, match="cell inv is in library") as caught:
            join(header, order)
        print(f"  {caught.value}")


def test_header_with_cells_fails():
    header = parse(HEADER)
    header.append(Group("cell", ["stray"], []))
    with pytest.raises(LibertyError, match=r"holds cells \(stray\)"):
        join(header, [cell_library("inv")])


def test_inputs_must_be_libraries():
    with pytest.raises(LibertyError, match="is not a library group"):
        join(Group("cell", ["x"]), [])
    with pytest.raises(LibertyError, match="is not a library group"):
        join(parse(HEADER), [Group("cell", ["inv"])])


def test_unit_mismatch_fails_in_both_orders():
    print("joining a cell library written in other units")
    header = parse(HEADER)
    picoseconds = cell_library("inv")
    picoseconds.set("time_unit", '"1ps"')
    with pytest.raises(LibertyError, match="time_unit of library inv_lib"):
        join(header, [picoseconds])

    header.set("time_unit", '"1ps"')
    with pytest.raises(LibertyError, match="time_unit of library inv_lib"):
        join(header, [cell_library("inv")])

    header = parse(HEADER)
    femtofarads = cell_library("inv", extra="capacitive_load_unit (1,ff);")
    with pytest.raises(LibertyError, match="capacitive_load_unit of library inv_lib"):
        join(header, [femtofarads])


def test_header_of_and_cells_of():
    print("splitting sequential.lib into header and cells and joining it again")
    library = parse_file(CASES / "sequential.lib")
    header = header_of(library)
    cells = cells_of(library)
    assert [cell.args[0] for cell in cells] == ["cases_dff", "cases_latch", "cases_clock_gate"]
    assert cells_of(header) == []
    assert header.find("wire_load", "0_1k") is not None
    assert len(cells_of(library)) == 3

    # build one library per cell, each with the full header
    per_cell = []
    for cell in cells:
        single = header_of(library)
        single.append(cell)
        per_cell.append(single)
    assert join(header, per_cell) == library


def test_header_difference_leaves_out_templates_and_cells():
    library = parse_file(CASES / "sequential.lib")
    assert header_difference(library, header_of(library)) is None
    bare = header_of(library)
    bare.children = [child for child in bare.children if child.name != "lu_table_template"]
    assert header_difference(library, bare) is None


@pytest.mark.parametrize("before, after, name, ours, theirs", [
    ("nom_voltage : 1.2;", "nom_voltage : 1.2000001;", "nom_voltage", "1.2", "1.2000001"),
    ("temperature : 25;", "temperature : 125;", "operating_conditions (cases_nominal) temperature", "25", "125"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);", "capacitive_load_unit", "(1, ff)", "(1, pf)"),
    ("operating_conditions (cases_nominal)", "operating_conditions (cases_slow)",
     "operating_conditions", "(cases_nominal)", "(cases_slow)"),
    ("library (cases_sequential)", "library (cases_other)", "library", "cases_sequential", "cases_other"),
    ("operating_conditions (cases_nominal)", "operating_conditions (cases_nominal, cases_extra)",
     "operating_conditions", "(cases_nominal)", "(cases_nominal, cases_extra)"),
    ("voltage_map (VDD, 1.2);", "voltage_map (VDD, 1.2, 1.2);", "voltage_map", "(VDD, 1.2)", "(VDD, 1.2, 1.2)"),
])
def test_header_difference_names_the_first_in_both_orders(before, after, name, ours, theirs):
    print(f"comparing sequential.lib with {after!r} in its header, both ways")
    text = (CASES / "sequential.lib").read_text()
    assert text.count(before) == 1
    first, second = parse(text), parse(text.replace(before, after))
    assert header_difference(first, second) == f"{name} is {ours}, expected {theirs}"
    assert header_difference(second, first) == f"{name} is {theirs}, expected {ours}"


def test_header_difference_takes_numbers_by_value():
    text = (CASES / "sequential.lib").read_text()
    assert header_difference(parse(text.replace("nom_voltage : 1.2;", "nom_voltage : 1.20;")), parse(text)) is None


def test_header_difference_names_a_missing_or_added_attribute():
    text = (CASES / "sequential.lib").read_text()
    full, short = parse(text), parse(text.replace("  nom_voltage : 1.2;\n", ""))
    assert header_difference(short, full) == "operating_conditions stands where the expected header has nom_voltage"
    assert header_difference(full, short) == "nom_voltage stands where the expected header has operating_conditions"
    last = parse(text.replace('  default_wire_load : "0_1k";\n  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0.0);\n',
                              '  default_wire_load : "0_1k";\n'))
    assert header_difference(last, full) == "voltage_map is missing"
    assert header_difference(full, last) == "voltage_map is not in the expected header"


@pytest.mark.slow
def test_kit_split_and_join():
    pdk = os.environ.get("PDK")
    assert pdk == "ihp-sg13g2", f"PDK is {pdk!r}, this test reads the ihp-sg13g2 kit"
    path = Path(os.environ["PDK_ROOT"]) / pdk / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    library = parse_file(path)
    header = header_of(library)
    per_cell = []
    for cell in cells_of(library):
        single = header_of(library)
        single.append(cell)
        per_cell.append(single)
    joined = join(header, per_cell)
    print(f"{path.name}: split into {len(per_cell)} cell libraries and joined again")
    assert joined == library


def test_header_difference_takes_a_quoted_library_name_as_its_name():
    print("comparing sequential.lib with its library name quoted, both ways")
    text = (CASES / "sequential.lib").read_text()
    plain, quoted = parse(text), parse(text.replace("library (cases_sequential)", 'library ("cases_sequential")'))
    assert header_difference(quoted, plain) is None
    assert header_difference(plain, quoted) is None
    other = parse(text.replace("library (cases_sequential)", 'library ("cases_other")'))
    assert header_difference(other, plain) == 'library is "cases_other", expected cases_sequential'
