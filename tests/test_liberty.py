"""Liberty parser and writer tests"""

import os
import re
import time
from pathlib import Path

import pytest

from usher_tables.liberty import (
    Attribute,
    ComplexAttribute,
    Group,
    LibertyError,
    parse,
    parse_file,
    unquote,
    write,
)

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_CORNERS = [
    "typ_1p20V_25C",
    "typ_1p50V_25C",
    "slow_1p08V_125C",
    "slow_1p35V_125C",
    "fast_1p32V_m40C",
    "fast_1p65V_m40C",
]


def kit_library(corner: str) -> Path:
    pdk = os.environ.get("PDK")
    root = os.environ.get("PDK_ROOT")
    assert pdk == "ihp-sg13g2", f"PDK is {pdk!r}, these tests read the ihp-sg13g2 kit"
    assert root, "PDK_ROOT is not set"
    path = Path(root) / pdk / "libs.ref/sg13g2_stdcell/lib" / f"sg13g2_stdcell_{corner}.lib"
    assert path.is_file(), f"kit library {path} is missing"
    return path


@pytest.fixture(scope="module")
def sequential():
    return parse_file(CASES / "sequential.lib")


# Case file contents

def test_case_file_keeps_exact_values(sequential):
    print("checking exact value text in sequential.lib")
    library = sequential
    assert library.name == "library"
    assert library.args == ["cases_sequential"]
    assert library.complex("capacitive_load_unit") == ["1", "ff"]
    assert library.attribute("time_unit") == '"1ns"'
    assert library.value("time_unit") == "1ns"
    assert library.attribute("default_wire_load") == '"0_1k"'

    wire_load = library.find("wire_load", "0_1k")
    assert wire_load is not None
    assert wire_load.args == ['"0_1k"']
    assert wire_load.complex("fanout_length") == ["1", "6.5"]

    selection = library.find("wire_load_selection")
    rows = [child.values for child in selection.children]
    assert rows == [["0", "635", "0_1k"], ["635", "1.27008e+06", '"0_1k"']]


def test_case_file_constructs(sequential):
    print("checking define, operating_conditions, pg_pin, ff, latch, statetable and when")
    library = sequential
    defines = [child.values for child in library.children
               if isinstance(child, ComplexAttribute) and child.name == "define"]
    assert defines == [["drive_class", "cell", "string"], ["usage_note", "pin", "string"]]

    conditions = library.find("operating_conditions", "cases_nominal")
    assert conditions.attribute("temperature") == "25"
    assert conditions.attribute("tree_type") == "balanced_tree"

    dff = library.find("cell", "cases_dff")
    assert [pin.args for pin in dff.groups("pg_pin")] == [["VDD"], ["VSS"]]
    assert dff.find("pg_pin", "VSS").attribute("pg_type") == "primary_ground"
    assert dff.find("ff").args == ["IQ", "IQN"]
    assert dff.find("ff").value("clear") == "!RESET_B"
    assert dff.find("leakage_power").args == []
    assert dff.find("leakage_power").attribute("when") == '"!CLK&D"'

    latch = library.find("cell", "cases_latch")
    assert latch.find("latch").value("enable") == "!GATE_N"
    timing = latch.find("pin", "Q").find("timing")
    assert timing.value("when") == "!GATE_N"
    assert timing.value("sdf_cond") == "GATE_N == 1'b0"
    assert latch.find("pin", "Q").attribute("function") == "IQ"

    statetable = library.find("cell", "cases_clock_gate").find("statetable")
    assert statetable.args == ['"CLK GATE"', '"int_GATE"']
    table = statetable.attribute("table")
    assert table.startswith('"L L : - : L ,\\\n')
    assert table.endswith('H - : - : N "')

    values = dff.find("pin", "Q").find("timing").find("cell_rise").complex("values")
    assert values == ['"0.11, 0.52"', '"0.14, 0.58"', '"0.31, 0.83"']


def test_case_file_round_trip(sequential):
    print("writing sequential.lib and parsing it again")
    text = write(sequential)
    assert parse(text) == sequential
    assert 'wire_load ("0_1k")' in text
    assert "wire_load_from_area (0, 635, 0_1k);" in text
    assert "1.27008e+06" in text
    assert "define (usage_note, pin, string);" in text


def test_writer_layout():
    print("checking writer indentation and table rows")
    library = Group("library", ["demo"], [
        Attribute("time_unit", '"1ns"'),
        Group("cell", ["inv"], [
            ComplexAttribute("values", ['"1, 2"', '"3, 4"']),
            ComplexAttribute("index_1", ['"0.1, 0.2"']),
        ]),
    ])
    expected = (
        "library (demo) {\n"
        '  time_unit : "1ns";\n'
        "  cell (inv) {\n"
        "    values ( \\\n"
        '      "1, 2", \\\n'
        '      "3, 4" \\\n'
        "    );\n"
        '    index_1 ("0.1, 0.2");\n'
        "  }\n"
        "}\n"
    )
    assert write(library) == expected


@pytest.mark.parametrize("child, reason", [
    (Attribute("area", ""), "value '' cannot be written"),
    (Attribute("area", "1; b : 2"), "cannot be written"),
    (Attribute("area", "1 "), "cannot be written"),
    (Attribute("area", '"open'), "cannot be written"),
    (ComplexAttribute("capacitive_load_unit", ["1 pf"]), "cannot be written"),
    (ComplexAttribute("fanout_length", ["1,2"]), "cannot be written"),
    (Group("cell", ["a b"], []), "cannot be written"),
    (Attribute("bad name", "1"), "is not a Liberty name"),
    (Group("cell{", ["a"], []), "is not a Liberty name"),
])
def test_writer_refuses_text_that_would_not_parse(child, reason):
    library = Group("library", ["demo"], [child])
    with pytest.raises(LibertyError, match=re.escape(reason)):
        write(library)


def test_writer_refuses_foreign_children():
    with pytest.raises(LibertyError, match="holds a str"):
        write(Group("library", ["demo"], ["area : 1;"]))


# Tree equality and helpers

def test_equality_sees_values_and_order(sequential):
    print("checking that tree equality sees a changed value and a changed order")
    copy = sequential.copy()
    assert copy == sequential

    copy.find("wire_load", "0_1k").set("slope", "7.50")
    assert copy != sequential

    copy = sequential.copy()
    dff = copy.find("cell", "cases_dff")
    dff.children[0], dff.children[1] = dff.children[1], dff.children[0]
    assert copy != sequential

    copy = sequential.copy()
    copy.find("cell", "cases_latch").find("latch").args = ["IQ", "IQ_N"]
    assert copy != sequential


def test_equality_ignores_line_numbers():
    first = parse("library (a) {\n  area : 1;\n}\n")
    second = parse("\n\n\nlibrary (a) { area : 1; }")
    assert first.line != second.line
    assert first == second


def test_tree_helpers():
    print("checking group helpers")
    library = parse('library (demo) { a : "x"; b (1, 2); cell (c1) { area : 3; } cell ("c2") { } pin (p) { } }')
    assert [cell.args for cell in library.groups("cell")] == [["c1"], ['"c2"']]
    assert len(library.groups()) == 3
    assert library.find("cell", "c2").args == ['"c2"']
    assert library.find("cell", '"c1"').attribute("area") == "3"
    assert library.find("cell") is library.groups("cell")[0]
    assert library.find("cell", "c3") is None
    assert library.attribute("missing") is None
    assert library.value("missing") is None
    assert library.complex("missing") is None
    assert library.complex("b") == ["1", "2"]

    # replace in place or add ahead of the subgroups
    library.set("a", '"y"')
    assert library.children[0] == Attribute("a", '"y"')
    library.set("c", "4")
    assert library.children[2] == Attribute("c", "4")
    library.set("b", ["5", "6"])
    assert library.children[1] == ComplexAttribute("b", ["5", "6"])
    library.append(Group("cell", ["c3"], []))
    assert library.children[-1].args == ["c3"]
    with pytest.raises(TypeError):
        library.append("area : 1;")

    empty = Group("cell", ["e"])
    empty.set("area", "1")
    assert empty.children == [Attribute("area", "1")]


def test_unquote():
    assert unquote('"0_1k"') == "0_1k"
    assert unquote("0_1k") == "0_1k"
    assert unquote('"') == '"'
    assert unquote('""') == ""
    assert unquote('"a" "b"') == 'a" "b'


# Lexical details

def test_comments_and_continuations():
    print("checking comments, continuations and missing complex semicolons")
    text = (
        "// line comment before the library\n"
        "library (demo) { /* block\n comment */\n"
        "  time_unit : \"1ns\"; // trailing\n"
        "  index_1 (\"1, 2\") \n"
        "  values ( \\\n"
        "    \"1, 2\", \\\n"
        "    \"3, 4\" \\\n"
        "  );\n"
        "  note : a/b;\n"
        "  slope : 7.387 /* after value */ ;\n"
        "}\n"
    )
    library = parse(text)
    assert library.complex("index_1") == ['"1, 2"']
    assert library.complex("values") == ['"1, 2"', '"3, 4"']
    assert library.attribute("note") == "a/b"
    assert library.attribute("slope") == "7.387"
    assert library.attribute("time_unit") == '"1ns"'


@pytest.mark.parametrize("text, opening", [
    ("/* notice\n\n  more */\n\n// second\nlibrary (demo) { /* inside */ }\n", "/* notice\n\n  more */\n\n// second"),
    ("\n  // only a line\r\nlibrary (demo) { }", "// only a line"),
    ("library (demo) { } /* after */", ""),
])
def test_parser_keeps_the_opening_comment(text, opening):
    library = parse(text)
    assert library.opening == opening
    assert library.copy().opening == opening


def test_attribute_ended_by_its_line():
    print("parsing line_ended.lib, whose simple attributes end without a semicolon")
    library = parse_file(CASES / "line_ended.lib")
    corner = library.find("cell", "cases_corner")
    assert corner.children == [Attribute("area", "320.5"), Attribute("is_filler_cell", "true")]
    timing = library.find("cell", "cases_macro").find("pin", "Q").find("timing")
    assert [(child.name, child.value) for child in timing.children] == [
        ("related_pin", '"CLK"'),
        ("when", '"(WEN | REN) & MEN"'),
        ("sdf_cond", '"ACCESS"'),
        ("timing_type", "rising_edge"),
    ]

    # Each attribute is written back with its semicolon
    text = write(library)
    assert "area : 320.5;\n" in text
    assert 'sdf_cond : "ACCESS";\n' in text
    assert parse(text) == library


def test_attribute_ended_by_a_windows_line_end():
    print("parsing line_ended.lib with its lines ended by a carriage return and a line feed")
    text = (CASES / "line_ended.lib").read_text()
    assert "\r" not in text
    assert parse(text.replace("\n", "\r\n")) == parse(text)


def test_unquoted_expression_kept_as_written():
    library = parse("library (demo) { function : (A1 * A2) + !B1 ; }")
    assert library.attribute("function") == "(A1 * A2) + !B1"


# Failures

@pytest.mark.parametrize("name, line, reason", [
    ("unclosed_group.lib", 8, "not closed"),
    ("missing_colon.lib", 4, "unexpected '1', expected '(' or ':'"),
    ("stray_character.lib", 5, "unexpected '@'"),
])
def test_garbled_file_names_its_line(name, line, reason):
    print(f"parsing garbled {name}")
    path = CASES / name
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    message = str(caught.value)
    print(f"  {message}")
    assert message.startswith(f"{path}:{line}:")
    assert reason in message


def test_unclosed_group_names_the_group():
    with pytest.raises(LibertyError, match=r"^x\.lib:3:\d+: .*group pin opened at line 2 is not closed"):
        parse("library (a) {\n  pin (A) {\n    direction : input;", "x.lib")


def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        parse_file(path)


@pytest.mark.parametrize("text, reason", [
    ("", "no library group"),
    ("/* only a comment */\n", "no library group"),
    ("cell (a) { area : 1; }", "top group is 'cell'"),
    ("library (a) { }\ncell (b) { }\n", "unexpected 'cell'"),
    ("library (a) { area : 1 }", "unexpected '}'"),
    ("library (a) { area : ; }", "unexpected ';'"),
    ("library (a) { area : \"1; }", "unexpected"),
    ("library (a) {\n  area 1\n}", "unexpected '1', expected '(' or ':'"),
    ("library (a) {\n  area : \"1\" b : 2\n}", "unexpected 'b', expected ';' or a line end"),
    ("library (a) {\n  area : 1\n  ;;\n}", "unexpected ';'"),
])
def test_bad_text_fails(text, reason):
    with pytest.raises(LibertyError, match=re.escape(reason)) as caught:
        parse(text, "bad.lib")
    assert str(caught.value).startswith("bad.lib:")


# Kit libraries

@pytest.mark.slow
@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_kit_round_trip(corner):
    path = kit_library(corner)
    text = path.read_text()

    start = time.perf_counter()
    library = parse_file(path)
    seconds = time.perf_counter() - start
    print(f"{path.name}: parsed {len(text)} characters in {seconds:.2f} s")

    # count cells and tables against the text
    cells = len(re.findall(r"^\s*cell\s*\(", text, re.MULTILINE))
    tables = len(re.findall(r"^\s*values\s*\(", text, re.MULTILINE))
    found = sum(1 for _ in _complex_named(library, "values"))
    assert len(library.groups("cell")) == cells > 0
    assert found == tables > 0

    written = write(library)
    again = parse(written, f"written {path.name}")
    print(f"{path.name}: wrote {len(written)} characters, parsed again")
    assert again == library
    assert 'wire_load ("0_1k")' in written
    assert "0_1k);" in written
    assert library.find("wire_load", "0_1k") is not None


@pytest.mark.slow
def test_kit_parse_time():
    path = kit_library("typ_1p20V_25C")
    start = time.perf_counter()
    parse_file(path)
    seconds = time.perf_counter() - start
    print(f"{path.name}: {path.stat().st_size} bytes parsed in {seconds:.2f} s")
    assert seconds < 60


@pytest.mark.slow
def test_every_kit_library_round_trip():
    pdk = os.environ.get("PDK")
    root = os.environ.get("PDK_ROOT")
    assert pdk == "ihp-sg13g2", f"PDK is {pdk!r}, this test reads the ihp-sg13g2 kit"
    assert root, "PDK_ROOT is not set"
    base = Path(root) / pdk / "libs.ref"
    paths = sorted(base.rglob("*.lib"))
    assert paths, f"no Liberty file under {base}"
    families = sorted({path.relative_to(base).parts[0] for path in paths})
    print(f"{len(paths)} Liberty files of {', '.join(families)}")
    assert {"sg13g2_stdcell", "sg13g2_io", "sg13g2_sram"} <= set(families)

    # Parse, write and parse again, and count the files that fail
    start = time.perf_counter()
    failures = []
    for path in paths:
        try:
            library = parse_file(path)
            same = parse(write(library), f"written {path.name}") == library
        except LibertyError as error:
            failures.append(str(error))
            continue
        if not same:
            failures.append(f"{path.name}: written text parses to another tree")
    print(f"{len(paths)} files parsed, written and parsed again in {time.perf_counter() - start:.1f} s")
    assert not failures, f"{len(failures)} of {len(paths)} files fail, first: {failures[0]}"


def test_kit_needs_the_right_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(AssertionError, match="nokit"):
        kit_library("typ_1p20V_25C")


def _complex_named(group, name):
    for child in group.children:
        if isinstance(child, Group):
            yield from _complex_named(child, name)
        elif isinstance(child, ComplexAttribute) and child.name == name:
            yield child
