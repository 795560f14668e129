"""Liberty of one characterised cell"""

import csv
from pathlib import Path

import numpy as np

from .files import replace_text
from .liberty import Attribute, ComplexAttribute, Group, Table, write
from .logic import Expression, when_text
from .measure import TABLE_COLUMNS, read_table, table_file_name
from .stimulus import MeasureError, cell_kind

FILE_LIMIT_BYTES = 50_000
LIBRARY_PREFIX = "usher"
WRITTEN = "/* Written by usher-tables (usher write) from its own ngspice tables. */"


class WriteError(RuntimeError):
    pass


def quoted(text):
    return f'"{text}"'


def number(value):
    return f"{value:.6g}"


# Senses


def measured_sense(edges):
    """timing_sense from the (input edge, output edge) pairs seen in ngspice."""
    if not edges:
        raise WriteError("no measured edge to derive a sense from")
    same = {input_edge == output_edge for input_edge, output_edge in edges}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def logic_sense(cell, related, output, timing_type):
    """timing_sense that the cell's logic implies for one arc."""
    try:
        return cell.implied_sense(related, output, timing_type)
    except MeasureError as error:
        raise WriteError(str(error)) from None


def guarded_sense(cell, related, output, timing_type, edges):
    measured = measured_sense(edges)
    implied = logic_sense(cell, related, output, timing_type)
    if measured != implied:
        raise WriteError(
            f"{cell.name}: {related} to {output} ({timing_type}) measures {measured}, "
            f"but the logic implies {implied}")
    return measured


# Header


def header_group(facts, corner):
    header = facts["header"]
    units = header["units"]
    thresholds = header["thresholds"]
    operating = header["operating_conditions"]
    library = Group("library", [f"{LIBRARY_PREFIX}_{corner}"], [])
    library.append(Attribute("comment", quoted(
        f"usher-tables {corner}: tables from ngspice runs on the kit netlists; "
        f"header facts from {header['library']}")))
    library.append(Attribute("delay_model", header["delay_model"]))
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        library.append(Attribute(name, quoted(units[name])))
    library.append(ComplexAttribute("capacitive_load_unit", list(units["capacitive_load_unit"])))
    for name in sorted(thresholds):
        library.append(Attribute(name, number(thresholds[name])))
    library.append(Attribute("slew_derate_from_library", number(header["slew_derate_from_library"])))
    for name in ("nom_process", "nom_temperature", "nom_voltage"):
        library.append(Attribute(name, number(header[name])))
    conditions = Group("operating_conditions", [operating["name"]], [
        Attribute("process", number(operating["process"])),
        Attribute("temperature", number(operating["temperature"])),
        Attribute("voltage", number(operating["voltage"])),
    ])
    library.append(conditions)
    library.append(Attribute("default_operating_conditions", operating["name"]))
    return library


def template_name(cell_name, slews, loads):
    return f"delay_{cell_name}_{len(slews)}x{len(loads)}"


def template_group(name, slews, loads):
    return Group("lu_table_template", [name], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        ComplexAttribute("index_1", [quoted(", ".join(number(value) for value in slews))]),
        ComplexAttribute("index_2", [quoted(", ".join(number(value) for value in loads))]),
    ])


# Cell


def read_capacitance(path):
    path = Path(path)
    if not path.exists():
        raise WriteError(f"missing {path}")
    found = {}
    with path.open() as handle:
        for line, row in enumerate(csv.DictReader(handle), start=2):
            try:
                found.setdefault((row["pin"], row["edge"]), []).append(float(row["capacitance"]))
            except (KeyError, TypeError, ValueError):
                raise WriteError(f"{path}:{line}: unreadable row") from None
    if not found:
        raise WriteError(f"{path}: no rows")
    return found


def read_leakage(path):
    path = Path(path)
    if not path.exists():
        raise WriteError(f"missing {path}")
    rows = []
    with path.open() as handle:
        for line, row in enumerate(csv.DictReader(handle), start=2):
            try:
                rows.append((row["when"], float(row["power"])))
            except (KeyError, TypeError, ValueError):
                raise WriteError(f"{path}:{line}: unreadable row") from None
    if not rows:
        raise WriteError(f"{path}: no rows")
    return rows


def input_pin(pin, logic_pin, capacitance, slews):
    group = Group("pin", [pin], [Attribute("direction", "input")])
    for flag in ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin"):
        if logic_pin.get(flag):
            group.append(Attribute(flag, "true"))
    rises = capacitance.get((pin, "rise"))
    falls = capacitance.get((pin, "fall"))
    if not rises or not falls:
        raise WriteError(f"pin {pin} has no measured rise and fall capacitance")
    group.append(Attribute("capacitance", number(max(max(rises), max(falls)))))
    group.append(Attribute("rise_capacitance", number(max(rises))))
    group.append(ComplexAttribute("rise_capacitance_range", [number(min(rises)), number(max(rises))]))
    group.append(Attribute("fall_capacitance", number(max(falls))))
    group.append(ComplexAttribute("fall_capacitance_range", [number(min(falls)), number(max(falls))]))
    group.append(Attribute("max_transition", number(slews[-1])))
    return group


def condition_texts(when):
    """when and sdf_cond of an arc that holds the pins at the given levels."""
    return (when_text(dict(when), [pin for pin, _ in when]),
            " && ".join(f"{pin} == 1'b{level}" for pin, level in when))


def timing_group(cell, arc, tables_dir, template, slews, loads):
    related, output, timing_type, _, when = arc
    path = Path(tables_dir) / table_file_name(related, output, timing_type, when)
    table_slews, table_loads, rows, columns, edges = read_table(path)
    if not np.allclose(table_slews, slews, rtol=1e-6) or not np.allclose(table_loads, loads, rtol=1e-6):
        raise WriteError(f"{path}: grid differs from the cell's grid in grids.toml")
    sense = guarded_sense(cell, related, output, timing_type, edges)
    group = Group("timing", [], [Attribute("related_pin", quoted(related))])
    group.append(Attribute("timing_sense", sense))
    if timing_type != "combinational" or cell.writes_combinational:
        group.append(Attribute("timing_type", timing_type))
    if when:
        condition, sdf_condition = condition_texts(when)
        group.append(Attribute("when", quoted(condition)))
        group.append(Attribute("sdf_cond", quoted(sdf_condition)))
    for column in TABLE_COLUMNS:
        if column not in columns:
            continue
        values = np.array([[rows[(slew, load)][column] for load in table_loads] for slew in table_slews])
        group.append(Table(list(slews), list(loads), values).to_group(column, template))
    return group


def cell_group(facts, cell_name, tables_dir, slews, loads):
    entry = facts["cells"][cell_name]
    logic = entry["logic"]
    cell = cell_kind(cell_name, logic)
    tables_dir = Path(tables_dir)
    template = template_name(cell_name, slews, loads)
    capacitance = read_capacitance(tables_dir / "capacitance.csv")
    leakage = read_leakage(tables_dir / "leakage.csv")

    group = Group("cell", [cell_name], [Attribute("area", number(entry["area"]))])
    if logic.get("clock_gating_integrated_cell"):
        group.append(Attribute("clock_gating_integrated_cell", quoted(logic["clock_gating_integrated_cell"])))
    group.append(Attribute("cell_leakage_power", number(sum(power for _, power in leakage) / len(leakage))))
    for when, power in leakage:
        group.append(Group("leakage_power", [], [Attribute("value", number(power)), Attribute("when", quoted(when))]))

    arcs = cell.arcs()
    for logic_pin in logic["pins"]:
        pin = logic_pin["name"]
        if logic_pin["direction"] == "output":
            pin_group = Group("pin", [pin], [Attribute("direction", "output")])
            if logic_pin.get("clock_gate_out_pin"):
                pin_group.append(Attribute("clock_gate_out_pin", "true"))
            for name in ("function", "state_function"):
                if logic_pin.get(name):
                    pin_group.append(Attribute(name, quoted(logic_pin[name])))
            pin_group.append(Attribute("max_capacitance", number(loads[-1])))
            for arc in arcs:
                if arc[1] == pin:
                    pin_group.append(timing_group(cell, arc, tables_dir, template, slews, loads))
            group.append(pin_group)
        elif logic_pin["direction"] == "input":
            group.append(input_pin(pin, logic_pin, capacitance, slews))
        elif logic_pin["direction"] == "internal" and logic_pin.get("internal_node"):
            group.append(Group("pin", [pin], [Attribute("direction", "internal"),
                                              Attribute("internal_node", quoted(logic_pin["internal_node"]))]))
        else:
            raise WriteError(f"{cell_name}: pin {pin} has direction {logic_pin['direction']}, which is not written yet")

    if cell.group == "statetable":
        group.append(statetable_group(logic["statetable"]))
    elif cell.group:
        group.append(storage_group(cell.group, logic[cell.group]))
    return group, template_group(template, slews, loads)


def statetable_group(table):
    """The statetable as the kit gives it, one row a line."""
    rows = [" ".join(row["inputs"]) + " : " + " ".join(row["current"]) + " : " + " ".join(row["next"])
            for row in table["table"]]
    text = '"' + ",\\\n".join(rows) + '"'
    return Group("statetable", [quoted(" ".join(table["inputs"])), quoted(" ".join(table["internal"]))],
                 [Attribute("table", text)])


STORAGE_ATTRIBUTES = {
    "ff": ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset"),
    "latch": ("clear", "clear_preset_var1", "clear_preset_var2", "data_in", "enable", "preset"),
}
STATE_VALUES = ("L", "H", "N", "T", "X")


def storage_group(kind, logic):
    state = Group(kind, list(logic["names"]), [])
    for name in STORAGE_ATTRIBUTES[kind]:
        text = logic.get(name)
        if text is None:
            continue

        # Parse each function, so a garbled one stops the cell here
        if name.startswith("clear_preset_var"):
            if text not in STATE_VALUES:
                raise WriteError(f"{kind} group: {name} is {text!r}, not one of {', '.join(STATE_VALUES)}")
            state.append(Attribute(name, text))
            continue
        Expression(text)
        state.append(Attribute(name, quoted(text)))
    return state


def cell_library(facts, corner, cell_name, tables_dir, slews, loads):
    """A library holding the header and one cell, as written to cells/CELL.lib."""
    library = header_group(facts, corner)
    cell, template = cell_group(facts, cell_name, tables_dir, slews, loads)
    library.append(template)
    library.append(cell)
    return library


def cell_file_text(path, library, first_line=WRITTEN):
    """The text of a cell file, refused at the size limit of a cell file."""
    text = f"{first_line}\n" + write(library)
    size = len(text.encode())
    if size >= FILE_LIMIT_BYTES:
        raise WriteError(f"{path}: {size} bytes, over the {FILE_LIMIT_BYTES} byte limit of a cell file")
    return text


def write_cell_file(path, library):
    text = cell_file_text(path, library)
    replace_text(path, text)
    return len(text.encode())
