"""Kit facts tests"""

import json
import re
from pathlib import Path

import pytest

from usher_tables import kit as kitmod
from usher_tables.kit import (
    CORNERS,
    Kit,
    KitError,
    cell_logic,
    cell_netlist,
    conditions,
    corner,
    extract_subckt,
    header_facts,
    kit_facts,
    lef_areas,
    load_corners,
    parse_unit,
    read_kit_facts,
    read_liberty,
    write_kit_facts,
)
from usher_tables.liberty import parse

CASES = Path(__file__).parent / "cases" / "kit"
HEADER = CASES / "header.lib"
KIT_NAME = "ihp-sg13g2"
KIT_CORNER_OF = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C",
                 "cal_ss": "typ_1p20V_25C", "cal_ff": "typ_1p20V_25C"}


@pytest.fixture(scope="module")
def kit():
    return Kit.from_env(KIT_NAME)


@pytest.fixture(scope="module")
def typ_path(kit):
    return kit.liberty("typ_1p20V_25C")


@pytest.fixture(scope="module")
def typ_library(typ_path):
    print(f"reading {typ_path}")
    return read_liberty(typ_path)


def header_variant(old, new, count=1):
    text = HEADER.read_text()
    assert text.count(old) == count, f"case text '{old}' found {text.count(old)} times"
    return parse(text.replace(old, new), str(HEADER))


def kit_value(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    assert match, f"{name} not in kit text"
    return match.group(1).strip()


def cell_text(path, cell):
    text = Path(path).read_text()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end]


# Environment and paths

@pytest.mark.parametrize("value", [None, ""])
def test_missing_pdk_root(monkeypatch, value):
    monkeypatch.setenv("PDK", KIT_NAME)
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit.from_env()


def test_nokit_by_name():
    with pytest.raises(KitError) as error:
        Kit.from_env("nokit")
    assert "nokit" in str(error.value) and KIT_NAME in str(error.value)


def test_nokit_from_environment(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match=r"'nokit' \(from \$PDK\) is not supported.*ihp-sg13g2"):
        Kit.from_env()


def test_pdk_not_set(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(KitError, match="PDK is not set.*ihp-sg13g2"):
        Kit.from_env()


def test_kit_folder_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME))):
        Kit.from_env(KIT_NAME)


EMPTY_TREE_FILES = [
    (lambda kit: kit.liberty("typ_1p20V_25C"),
     "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
    (lambda kit: kit.spice, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
    (lambda kit: kit.lef, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
    (lambda kit: kit.spiceinit, "libs.tech/ngspice/.spiceinit"),
    (lambda kit: kit.psp103_osdi, "libs.tech/ngspice/osdi/psp103.osdi"),
    (lambda kit: kit.psp103_nqs_osdi, "libs.tech/ngspice/osdi/psp103_nqs.osdi"),
    (lambda kit: kit.osdi_files, "libs.tech/ngspice/osdi/psp103.osdi"),
    (lambda kit: kit.model_lib, "libs.tech/ngspice/models/cornerMOSlv.lib"),
]


@pytest.mark.parametrize("access, relative", EMPTY_TREE_FILES, ids=[item[1] for item in EMPTY_TREE_FILES])
def test_missing_kit_file(monkeypatch, tmp_path, access, relative):
    for folder in ("libs.ref/sg13g2_stdcell/lib", "libs.ref/sg13g2_stdcell/spice",
                   "libs.ref/sg13g2_stdcell/lef", "libs.tech/ngspice/osdi", "libs.tech/ngspice/models"):
        (tmp_path / KIT_NAME / folder).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    empty = Kit.from_env(KIT_NAME)
    with pytest.raises(KitError, match=re.escape(str(tmp_path / KIT_NAME / relative))):
        access(empty)


def test_kit_paths(kit):
    paths = [kit.liberty(name) for name in KIT_CORNER_OF.values()]
    paths += [kit.spice, kit.lef, kit.spiceinit, *kit.osdi_files, kit.model_lib]
    for path in paths:
        print(f"kit file {path}")
        assert path.is_file() and path.is_relative_to(kit.root)
    assert [path.name for path in kit.osdi_files] == ["psp103.osdi", "psp103_nqs.osdi"]


# Corners

def test_corner_table():
    assert list(CORNERS) == ["typ", "slow", "fast", "cal_ss", "cal_ff", "ro_ss", "ro_ff", "ro_mid_ss", "ro_mid_ff"]
    assert [(item.process, item.kit_corner, item.reference) for item in CORNERS.values()] == [
        ("mos_tt", "typ_1p20V_25C", None),
        ("mos_ss", "slow_1p08V_125C", None),
        ("mos_ff", "fast_1p32V_m40C", None),
        ("mos_ss", "typ_1p20V_25C", None),
        ("mos_ff", "typ_1p20V_25C", None),
        ("mos_ss", None, "typ"),
        ("mos_ff", None, "typ"),
        ("mid_ss", None, "typ"),
        ("mid_ff", None, "typ"),
    ]
    assert corner("ro_ff").scaled and not corner("fast").scaled


def test_unknown_corner():
    with pytest.raises(KitError, match="unknown corner 'nocorner'.*typ, slow, fast, cal_ss, cal_ff, ro_ss"):
        corner("nocorner")


@pytest.mark.parametrize("name, message", [
    ("corners_both.toml", "exactly one of kit_corner and reference"),
    ("corners_chain.toml", "ro_ro refers to ro_ss, which is not a directly characterised corner"),
    ("corners_no_process.toml", "corner typ has no process"),
])
def test_corner_table_faults(name, message):
    with pytest.raises(KitError, match=re.escape(message)):
        load_corners(CASES / name)


@pytest.mark.slow
@pytest.mark.parametrize("name", list(CORNERS))
def test_corner_conditions_from_header(kit, name):
    kit_corner = KIT_CORNER_OF[corner(name).reference or name]
    path = kit.liberty(kit_corner)
    text = path.read_text()
    header = header_facts(read_liberty(path), path)
    result = conditions(name, header)
    print(f"{name}: {result}")
    assert result["process"] == corner(name).process
    assert result["voltage"] == float(kit_value(text, "nom_voltage"))
    assert result["temperature"] == float(kit_value(text, "nom_temperature"))


# Units

@pytest.mark.parametrize("text, base, value", [
    ("1s", "s", 1.0), ("1ms", "s", 1e-3), ("1us", "s", 1e-6), ("1ns", "s", 1e-9),
    ("1ps", "s", 1e-12), ("1fs", "s", 1e-15), ("713ps", "s", 7.13e-10), ("0.713ns", "s", 7.13e-10),
    ("7.13e-10s", "s", 7.13e-10), ("1pf", "F", 1e-12), ("1ff", "F", 1e-15), ("1pF", "F", 1e-12),
    ("1W", "W", 1.0), ("1mW", "W", 1e-3), ("1uW", "W", 1e-6), ("1nW", "W", 1e-9), ("1pW", "W", 1e-12),
    ("1A", "A", 1.0), ("1mA", "A", 1e-3), ("1uA", "A", 1e-6), ("1V", "V", 1.0), ("1mV", "V", 1e-3),
    ("1ohm", "ohm", 1.0), ("1kohm", "ohm", 1e3), ("10 ps", "s", 1e-11),
])
def test_unit(text, base, value):
    assert parse_unit(text, base) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, base", [
    ("1hs", "s"), ("1Ms", "s"), ("1nH", "s"), ("1ns", "V"), ("1pW", "A"), ("1kf", "W"),
    ("713", "s"), ("ns", "s"), ("1n s", "s"), ("1.2.3ns", "s"),
])
def test_unknown_unit(text, base):
    with pytest.raises(KitError):
        parse_unit(text, base)


def test_header_unknown_unit():
    library = header_variant('time_unit : "1ps";', 'time_unit : "1hs";')
    with pytest.raises(KitError, match=r"header.lib: time_unit: unknown unit 'hs'"):
        header_facts(library, HEADER)


def test_header_unknown_capacitance_unit():
    library = header_variant("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,hf);")
    with pytest.raises(KitError, match="capacitive_load_unit: unknown unit 'hf'"):
        header_facts(library, HEADER)


# Header facts of the case library

def test_header_case():
    facts = header_facts(read_liberty(HEADER), HEADER)
    assert facts["library"] == "usher_case_lib"
    assert facts["delay_model"] == "table_lookup"
    assert facts["units"]["time_unit"] == "1ps"
    assert facts["units"]["capacitive_load_unit"] == ["1", "ff"]
    assert facts["si"] == pytest.approx({
        "time_unit": 1e-12, "voltage_unit": 1e-3, "current_unit": 1e-3,
        "leakage_power_unit": 1e-9, "pulling_resistance_unit": 1.0, "capacitive_load_unit": 1e-15,
    }, rel=1e-12)
    assert facts["thresholds"] == {
        "input_threshold_pct_rise": 55, "input_threshold_pct_fall": 45,
        "output_threshold_pct_rise": 60, "output_threshold_pct_fall": 40,
        "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 30,
        "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 70,
    }
    assert facts["slew_derate_from_library"] == 0.5
    assert (facts["nom_voltage"], facts["nom_temperature"], facts["nom_process"]) == (1320, -40, 1)
    assert facts["default_operating_conditions"] == "case_corner"
    assert facts["operating_conditions"] == {"name": "case_corner", "process": 1, "temperature": -40,
                                             "voltage": 1320}
    assert facts["delay_template"] == {
        "name": "DELAY_3x2", "variable_1": "input_net_transition",
        "variable_2": "total_output_net_capacitance", "index_1": [5, 50, 500], "index_2": [1, 30],
    }
    json.dumps(facts)


def test_header_picks_first_operating_conditions():
    text = HEADER.read_text()
    text = text.replace("default_operating_conditions : case_corner;",
                        "default_operating_conditions : other_corner;")
    text = text.replace("nom_temperature : -40;", "nom_temperature : 125;")
    text = text.replace("nom_voltage : 1320;", "nom_voltage : 1080;")
    facts = header_facts(parse(text, str(HEADER)), HEADER)
    assert facts["operating_conditions"] == {"name": "other_corner", "process": 1, "temperature": 125,
                                             "voltage": 1080}


def test_header_delay_template_after_swapped_one():
    text = HEADER.read_text()
    delay = re.search(r"  lu_table_template \(DELAY_3x2\) \{.*?\n  \}\n", text, re.S).group(0)
    swapped = re.search(r"  lu_table_template \(LOAD_FIRST_2x3\) \{.*?\n  \}\n", text, re.S).group(0)
    text = text.replace(delay, "@").replace(swapped, delay).replace("@", swapped)
    assert text.index("LOAD_FIRST_2x3") < text.index("DELAY_3x2")
    facts = header_facts(parse(text, str(HEADER)), HEADER)
    assert facts["delay_template"]["name"] == "DELAY_3x2"
    assert facts["delay_template"]["index_1"] == [5, 50, 500]


def test_garbled_header():
    with pytest.raises(KitError, match=r"garbled_header\.lib:14:"):
        read_liberty(CASES / "garbled_header.lib")


def test_missing_threshold():
    path = CASES / "missing_threshold.lib"
    with pytest.raises(KitError, match=r"missing_threshold\.lib: library has no slew_upper_threshold_pct_rise"):
        header_facts(read_liberty(path), path)


REQUIRED = ["delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
            "pulling_resistance_unit", "capacitive_load_unit", *kitmod.THRESHOLDS,
            "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
            "default_operating_conditions"]


@pytest.mark.parametrize("name", REQUIRED)
def test_header_missing_attribute(name):
    text = HEADER.read_text()
    cut = re.sub(rf"^  {name} ?[:(].*\n", "", text, flags=re.M)
    assert cut != text
    with pytest.raises(KitError, match=rf"header\.lib: library has no {name}"):
        header_facts(parse(cut, str(HEADER)), HEADER)


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100.5;", "outside 0 to 100"),
    ("input_threshold_pct_fall : 45;", "input_threshold_pct_fall : -0.5;", "outside 0 to 100"),
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 90;",
     "slew_lower_threshold_pct_rise (90.0) is not below"),
    ("slew_upper_threshold_pct_fall : 70;", "slew_upper_threshold_pct_fall : 30;",
     "slew_lower_threshold_pct_fall (30.0) is not below"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.01;", "outside"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;", "outside"),
    ("nom_voltage : 1320;", "nom_voltage : 0;", "nom_voltage is 0.0, not positive"),
    ("nom_voltage : 1320;", "nom_voltage : 1.3x;", "nom_voltage is '1.3x', not a number"),
    ("    voltage : 1320;", "    voltage : 1321;", "has voltage 1321.0, but nom_voltage is 1320.0"),
    ("    temperature : -40;", "    temperature : -39;", "has temperature -39.0"),
    ("default_operating_conditions : case_corner;", "default_operating_conditions : no_corner;",
     "no operating_conditions group of that name"),
    ("delay_model : table_lookup;", "delay_model : generic_cmos;", "only table_lookup"),
    ('index_1 ("5, 50, 500");', 'index_1 ("5, 50, 50");', "index_1 of lu_table_template"),
    ('index_2 ("1, 30");\n  }\n  lu_table_template (LOAD', 'index_2 ("1, x");\n  }\n  lu_table_template (LOAD',
     "not a list of numbers"),
    ("    variable_1 : input_net_transition;", "    variable_1 : input_transition_time;",
     "no lu_table_template with variable_1 input_net_transition"),
    ("    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
     "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "more than one delay template (DELAY_3x2, LOAD_FIRST_2x3)"),
])
def test_header_faults(old, new, message):
    with pytest.raises(KitError, match=re.escape(message)):
        header_facts(header_variant(old, new), HEADER)


@pytest.mark.parametrize("old, new", [
    ("input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100;"),
    ("input_threshold_pct_fall : 45;", "input_threshold_pct_fall : 0;"),
    ("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 89.9;"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 1;"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 0.01;"),
])
def test_header_just_inside_limits(old, new):
    header_facts(header_variant(old, new), HEADER)


# Header facts of the kit

@pytest.mark.slow
def test_header_typ(typ_library, typ_path):
    text = typ_path.read_text()
    facts = header_facts(typ_library, typ_path)
    print(f"typ header: {facts['thresholds']}")

    assert facts["library"] == "sg13g2_stdcell_typ_1p20V_25C"
    assert facts["source"] == str(typ_path)
    for name in kitmod.THRESHOLDS:
        assert facts["thresholds"][name] == float(kit_value(text, name)), name
    for name in ("slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"):
        assert facts[name] == float(kit_value(text, name)), name
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit", "delay_model", "default_operating_conditions"):
        given = facts[name] if name in facts else facts["units"][name]
        assert given == kit_value(text, name), name

    # capacitance unit and SI values, against a table of prefixes in the test
    number, unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text).groups()
    assert facts["units"]["capacitive_load_unit"] == [number, unit]
    scale = {"pf": 1e-12, "ff": 1e-15}[unit.lower()]
    assert facts["si"]["capacitive_load_unit"] == pytest.approx(float(number) * scale, rel=1e-12)
    time_number, time_prefix = re.fullmatch(r"([\d.]+)(\w)s", kit_value(text, "time_unit")).groups()
    prefix = {"n": 1e-9, "p": 1e-12}[time_prefix]
    assert facts["si"]["time_unit"] == pytest.approx(float(time_number) * prefix, rel=1e-12)

    # operating conditions group
    block = re.search(r"operating_conditions \((\w+)\) \{(.*?)\}", text, re.S)
    assert facts["operating_conditions"]["name"] == block.group(1)
    for name in ("process", "temperature", "voltage"):
        assert facts["operating_conditions"][name] == float(kit_value(block.group(2), name))

    # delay template
    template = None
    for match in re.finditer(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.S):
        body = match.group(2)
        if "variable_1 : input_net_transition" in body and "variable_2 : total_output_net_capacitance" in body:
            template = match
    indexes = {name: [float(item) for item in re.search(rf'{name} \("([^"]*)"\)', template.group(2))
                      .group(1).split(",")] for name in ("index_1", "index_2")}
    assert facts["delay_template"]["name"] == template.group(1)
    assert facts["delay_template"]["index_1"] == indexes["index_1"]
    assert facts["delay_template"]["index_2"] == indexes["index_2"]


# Cell logic of the case library

def test_cell_logic_case():
    library = read_liberty(HEADER)

    dff = cell_logic(library, "case_dff", HEADER)
    assert [pin["name"] for pin in dff["pins"]] == ["Q", "CLK", "D", "SET_B", "RESET_B"]
    assert [pin["clock"] for pin in dff["pins"]] == [False, True, False, False, False]
    assert dff["pins"][0]["function"] == "IQ"
    assert dff["ff"] == {"names": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
                         "clear": "!RESET_B", "preset": "!SET_B", "clear_preset_var1": "L",
                         "clear_preset_var2": "H"}
    assert dff["latch"] is None and dff["statetable"] is None

    latch = cell_logic(library, "case_latch", HEADER)
    assert latch["latch"]["enable"] == "GATE" and latch["latch"]["data_in"] == "D"
    assert latch["latch"]["clear"] is None and latch["ff"] is None

    gate = cell_logic(library, "case_gate", HEADER)
    assert gate["statetable"] == {
        "inputs": ["CLK", "EN"], "internal": ["int_EN"],
        "table": [{"inputs": ["L", "L"], "current": ["-"], "next": ["L"]},
                  {"inputs": ["L", "H"], "current": ["-"], "next": ["H"]},
                  {"inputs": ["H", "-"], "current": ["-"], "next": ["N"]}],
    }
    pins = {pin["name"]: pin for pin in gate["pins"]}
    assert pins["int_EN"]["direction"] == "internal" and pins["int_EN"]["internal_node"] == "int_EN"
    assert pins["GCLK"]["state_function"] == "CLK * int_EN" and pins["GCLK"]["clock_gate_out_pin"]
    assert pins["EN"]["clock_gate_enable_pin"] and "clock_gate_enable_pin" not in pins["CLK"]

    tbuf = cell_logic(library, "case_tbuf", HEADER)
    assert tbuf["pins"][0]["three_state"] == "EN_B" and tbuf["pins"][1]["three_state"] is None
    json.dumps([dff, latch, gate, tbuf])


def test_cell_missing():
    with pytest.raises(KitError, match=r"header\.lib: cell case_nothing is not in the library"):
        cell_logic(read_liberty(HEADER), "case_nothing", HEADER)


@pytest.mark.parametrize("old, new, message", [
    ("H - : - : N ", "H - : N ", "row 'H - : N' that does not match 2 inputs"),
    ("L H : - : H ,", "L H H : - : H ,", "row 'L H H : - : H' that does not match"),
    ("      clock : true;\n      clock_gate", "      clock : yes;\n      clock_gate", "clock 'yes'"),
    ("    pin (GCLK) {\n      clock_gate_out_pin : true;\n      direction : output;",
     "    pin (GCLK) {\n      clock_gate_out_pin : true;", "pin GCLK at line 106 has no direction"),
])
def test_cell_logic_faults(old, new, message):
    with pytest.raises(KitError, match=re.escape(message)):
        cell_logic(header_variant(old, new), "case_gate", HEADER)


def test_cell_two_ff_groups():
    ff = '    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n    }\n'
    library = header_variant("  cell (case_latch) {\n", "  cell (case_latch) {\n" + ff + ff)
    with pytest.raises(KitError, match="cell case_latch has 2 ff groups"):
        cell_logic(library, "case_latch", HEADER)


# Cell logic of the kit

@pytest.mark.slow
def test_cell_logic_dfrbp(typ_library, typ_path):
    logic = cell_logic(typ_library, "sg13g2_dfrbp_1", typ_path)
    order = re.findall(r"^    pin \((\w+)\)", cell_text(typ_path, "sg13g2_dfrbp_1"), re.M)
    print(f"sg13g2_dfrbp_1 pins {order}")
    assert [pin["name"] for pin in logic["pins"]] == order
    assert logic["ff"]["clocked_on"] == "CLK"
    assert logic["ff"]["clear"] == "!RESET_B"
    assert logic["ff"]["next_state"] == "D"
    assert logic["ff"]["preset"] is None
    assert logic["latch"] is None and logic["statetable"] is None
    pins = {pin["name"]: pin for pin in logic["pins"]}
    assert pins["CLK"]["clock"] and not pins["D"]["clock"]
    assert (pins["Q"]["function"], pins["Q_N"]["function"]) == tuple(logic["ff"]["names"])


@pytest.mark.slow
def test_cell_logic_dllr(typ_library, typ_path):
    logic = cell_logic(typ_library, "sg13g2_dllr_1", typ_path)
    block = cell_text(typ_path, "sg13g2_dllr_1")
    latch = re.search(r"latch \((\w+),(\w+)\) \{(.*?)\}", block, re.S)
    assert logic["latch"]["names"] == [latch.group(1), latch.group(2)]
    for name in ("enable", "data_in", "clear"):
        assert logic["latch"][name] == kit_value(latch.group(3), name), name
    assert logic["latch"]["enable"] == "!GATE_N"
    assert logic["ff"] is None
    assert [pin["name"] for pin in logic["pins"]] == re.findall(r"^    pin \((\w+)\)", block, re.M)


@pytest.mark.slow
def test_cell_logic_inv(typ_library, typ_path):
    logic = cell_logic(typ_library, "sg13g2_inv_1", typ_path)
    block = cell_text(typ_path, "sg13g2_inv_1")
    assert [(pin["name"], pin["direction"]) for pin in logic["pins"]] == \
        re.findall(r'^    pin \((\w+)\) \{\s*direction : "(\w+)"', block, re.M)
    assert logic["pins"][0]["function"] == kit_value(block, "function")
    assert logic["ff"] is None and logic["latch"] is None and logic["statetable"] is None


@pytest.mark.slow
def test_kit_cell_missing(typ_library, typ_path):
    with pytest.raises(KitError, match=rf"{re.escape(str(typ_path))}: cell sg13g2_nothing_1 is not"):
        cell_logic(typ_library, "sg13g2_nothing_1", typ_path)


# LEF areas

def test_lef_case():
    areas = lef_areas(CASES / "cells.lef")
    assert areas == {"case_a": 5.4432, "case_b": 10.8864}


@pytest.mark.parametrize("name, message", [
    ("no_size.lef", r"no_size\.lef:9: MACRO case_b has no SIZE"),
    ("garbled_size.lef", r"garbled_size\.lef:6: cannot read SIZE line of MACRO case_a"),
    ("no_such.lef", r"no_such\.lef: cannot read LEF file"),
])
def test_lef_faults(name, message):
    with pytest.raises(KitError, match=message):
        lef_areas(CASES / name)


def test_lef_area_dfrbp(kit):
    text = kit.lef.read_text()
    block = text[text.index("MACRO sg13g2_dfrbp_1\n"):]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block).groups()
    print(f"sg13g2_dfrbp_1 SIZE {width} BY {height}")
    assert lef_areas(kit.lef)["sg13g2_dfrbp_1"] == pytest.approx(float(width) * float(height), rel=1e-12)


# Netlist extraction

def test_extract_case():
    path = CASES / "cells.spice"
    inverter = extract_subckt(path, "case_inv")
    assert inverter.ports == ["Y", "A", "VDD", "VSS"]
    assert [item.name for item in inverter.instances] == ["XN0", "XP0"]
    assert inverter.instances[0].nodes == ["Y", "A", "VSS", "VSS"]
    assert inverter.instances[0].model == "sg13_lv_nmos"
    assert list(inverter.instances[0].params.items()) == [("w", "740.00n"), ("l", "130.00n"), ("ng", "1"),
                                                          ("m", "1")]
    assert inverter.instances[1].params == {"w": "1.12u", "l": "130.00n"}
    assert inverter.text() == (
        ".subckt case_inv Y A VDD VSS\n"
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n"
        "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
        ".ends\n"
    )

    param = extract_subckt(path, "CASE_PARAM")
    assert param.name == "case_param" and param.ports == ["A", "B"] and param.params == {"scale": "2"}
    assert param.instances[0].model == "{scale * 1k}"
    assert param.text().splitlines()[0] == ".subckt case_param A B scale=2"

    second = extract_subckt(path, "case_inv_2")
    assert second.instances[1].params["w"] == "2.24u"


def test_extract_text_round_trip(tmp_path):
    for cell in ("case_inv", "case_param", "case_inv_2"):
        subckt = extract_subckt(CASES / "cells.spice", cell)
        written = tmp_path / f"{cell}.spice"
        written.write_text(subckt.text())
        assert extract_subckt(written, cell) == subckt


@pytest.mark.parametrize("name, cell, message", [
    ("bad.spice", "case_braces", r"bad\.spice:4: unbalanced braces"),
    ("bad.spice", "case_late_node", r"bad\.spice:8: 'B' follows the parameters"),
    ("bad.spice", "case_card", r"bad\.spice:12: \.param inside subcircuit case_card"),
    ("bad.spice", "case_short", r"bad\.spice:17: instance line needs"),
    ("bad.spice", "case_twice", r"subcircuit case_twice is defined 2 times \(lines 20, 24\)"),
    ("bad.spice", "case_empty", r"bad\.spice:28: subcircuit case_empty has no devices"),
    ("bad.spice", "case_nothing", r"bad\.spice: subcircuit case_nothing not found"),
    ("no_ends.spice", "case_open", r"no_ends\.spice:3: subcircuit case_open has no \.ends"),
    ("nested.spice", "case_inner", r"nested\.spice:5: \.subckt inside subcircuit case_outer"),
    ("lone_continuation.spice", "case_inv", r"lone_continuation\.spice:2: continuation line"),
    ("no_such.spice", "case_inv", r"no_such\.spice: cannot read SPICE file"),
])
def test_extract_faults(name, cell, message):
    with pytest.raises(KitError, match=message):
        extract_subckt(CASES / name, cell)


def test_extract_dfrbp(kit):
    text = kit.spice.read_text()
    block = re.search(r"^\.subckt sg13g2_dfrbp_1 (.*?)\n(.*?)^\.ends", text, re.S | re.M)
    devices = [line.split() for line in block.group(2).splitlines() if line.strip() and line[0] in "XxMmNn"]
    print(f"sg13g2_dfrbp_1: {len(devices)} devices in {kit.spice}")

    subckt = extract_subckt(kit.spice, "sg13g2_dfrbp_1")
    assert subckt.ports == block.group(1).split()
    assert len(subckt.instances) == len(devices)
    assert [item.name for item in subckt.instances] == [words[0] for words in devices]
    master = {item.name: item for item in subckt.instances}["XN8"]
    words = next(words for words in devices if words[0] == "XN8")
    assert master.nodes == words[1:5] and master.model == words[5]
    assert master.params["l"] == dict(word.split("=") for word in words[6:])["l"]


def test_cell_netlist(kit):
    text = cell_netlist(kit, "sg13g2_inv_1")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt sg13g2_inv_1 ") and lines[-1] == ".ends"
    assert text == extract_subckt(kit.spice, "sg13g2_inv_1").text()


def test_cell_netlist_missing(kit):
    with pytest.raises(KitError, match=rf"{re.escape(str(kit.spice))}: subcircuit sg13g2_nothing_1 not found"):
        cell_netlist(kit, "sg13g2_nothing_1")


# Kit facts

SAMPLE = ["sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_inv_1"]


@pytest.mark.slow
def test_kit_facts_typ(kit, tmp_path):
    facts = kit_facts(kit, "typ", SAMPLE)
    path = tmp_path / "kit" / "typ.json"
    write_kit_facts(path, facts)
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    assert read_kit_facts(path) == json.loads(json.dumps(facts))
    assert not list(path.parent.glob("*.partial"))

    assert facts["kit"] == KIT_NAME
    assert facts["conditions"]["process"] == "mos_tt"
    assert facts["conditions"]["voltage"] == facts["header"]["nom_voltage"]
    assert facts["delay_template"] == facts["header"]["delay_template"]
    assert list(facts["cells"]) == SAMPLE
    areas = lef_areas(kit.lef)
    for cell in SAMPLE:
        assert facts["cells"][cell]["area"] == areas[cell]
        assert facts["cells"][cell]["ports"] == extract_subckt(kit.spice, cell).ports
    assert facts["cells"]["sg13g2_dfrbp_1"]["logic"]["ff"]["clocked_on"] == "CLK"


@pytest.mark.slow
def test_kit_facts_scaled_corner(kit):
    facts = kit_facts(kit, "ro_ss", ["sg13g2_inv_1"])
    typ_text = kit.liberty("typ_1p20V_25C").read_text()
    assert facts["conditions"]["process"] == "mos_ss"
    assert facts["conditions"]["reference"] == "typ"
    assert facts["conditions"]["voltage"] == float(kit_value(typ_text, "nom_voltage"))
    assert facts["conditions"]["temperature"] == float(kit_value(typ_text, "nom_temperature"))
    assert facts["header"]["library"] == "sg13g2_stdcell_typ_1p20V_25C"


@pytest.mark.slow
@pytest.mark.parametrize("cells, message", [
    (["sg13g2_nothing_1"], "no cell sg13g2_nothing_1( \\(nearest: [^)]*\\))?; the kit's 84 cells are sg13g2_a21o_1, "),
    (["sg13g2_inv_1", "sg13g2_inv_1"], "cell list names a cell twice"),
])
def test_kit_facts_faults(kit, cells, message):
    with pytest.raises(KitError, match=message):
        kit_facts(kit, "typ", cells)


def linked_kit(tmp_path, kit, monkeypatch, replace):
    """Kit tree of links to the real kit, with some files replaced."""
    for relative in ("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
                     "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                     "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"):
        target = tmp_path / KIT_NAME / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative in replace:
            replace[relative](target)
        else:
            target.symlink_to(kit.root / relative)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit.from_env(KIT_NAME)


@pytest.mark.slow
def test_kit_facts_swapped_library(kit, tmp_path, monkeypatch):
    relative = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    swapped = linked_kit(tmp_path, kit, monkeypatch,
                         {relative: lambda target: target.symlink_to(kit.liberty("slow_1p08V_125C"))})
    with pytest.raises(KitError, match="library is named sg13g2_stdcell_slow_1p08V_125C, "
                                       "expected sg13g2_stdcell_typ_1p20V_25C"):
        kit_facts(swapped, "typ", [])


@pytest.mark.slow
def test_kit_facts_port_missing(kit, tmp_path, monkeypatch):
    relative = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = kit.spice.read_text()
    line = re.search(r"^\.subckt sg13g2_dfrbp_1 .*$", text, re.M).group(0)
    assert " D " in line

    def write(target):
        target.write_text(text.replace(line, line.replace(" D ", " ")))

    damaged = linked_kit(tmp_path, kit, monkeypatch, {relative: write})
    with pytest.raises(KitError, match="subcircuit sg13g2_dfrbp_1 has no port for pins D of"):
        kit_facts(damaged, "typ", ["sg13g2_dfrbp_1"])


def test_write_kit_facts_rejects_nan(tmp_path):
    with pytest.raises(ValueError):
        write_kit_facts(tmp_path / "bad.json", {"value": float("nan")})
    assert not (tmp_path / "bad.json").exists()


def test_read_kit_facts_garbled(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text('{"kit": "ihp-sg13g2",\n "cells": }\n')
    with pytest.raises(KitError, match=r"typ\.json:2: kit facts are not valid JSON"):
        read_kit_facts(path)


def test_cell_index_follows_the_cells_own_tables(typ_path):
    # The double-drive flip-flop carries loads to 0.6 pF, the others the template's 0.3 pF
    library = read_liberty(typ_path)
    strong = kitmod.cell_index(library, "sg13g2_dfrbpq_2", typ_path)
    plain = kitmod.cell_index(library, "sg13g2_dfrbp_1", typ_path)
    assert strong["index_2"][-1] == 0.6 and plain["index_2"][-1] == 0.3
    assert strong["index_1"] == plain["index_1"] == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    with pytest.raises(KitError, match="nocell"):
        kitmod.cell_index(library, "nocell", typ_path)
