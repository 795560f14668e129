"""Edit, subset, worst-case merge and scale"""

from __future__ import annotations

import math
import re

import numpy as np

from .join import cells_of, header_of
from .parser import comments_of
from .table import Table, _format, templates_of
from .tree import Attribute, ComplexAttribute, Group, LibertyError, unquote

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power", "power")
WORST_TABLES = TIME_TABLES + CONSTRAINT_TABLES + POWER_TABLES
WORST_SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value")
WORST_RANGES = ("rise_capacitance_range", "fall_capacitance_range")
EARLY_TABLES = TIME_TABLES
EARLY_SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance")
STORAGE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# Attributes that tell apart groups of one name inside a cell
KEYS = {
    "timing": ("related_pin", "timing_type", "timing_sense", "when"),
    "internal_power": ("related_pin", "when"),
    "leakage_power": ("when",),
}

# Values that edit refuses below zero, and attributes that hold logic even where they read as a number
NON_NEGATIVE = ("area", "capacitance", "rise_capacitance", "fall_capacitance", "min_capacitance", "max_capacitance",
                "min_transition", "max_transition", "rise_capacitance_range", "fall_capacitance_range",
                "rise_transition", "fall_transition", "index_1", "index_2", "index_3")
EXPRESSIONS = ("function", "three_state", "x_function", "when", "sdf_cond", "clocked_on", "next_state",
               "clear", "preset", "enable", "data_in", "related_pin")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", re.ASCII)
WORD = re.compile(r'[^\s"(),;{}\\]+')
QUOTED = re.compile(r'(?:[^"\\]|\\[\s\S])*')
STEP = re.compile(r"^(?P<name>[A-Za-z_][\w.]*)(?:\[(?P<filters>[^\]]*)\])?$")


# Addresses


def _split_address(address: str) -> list[str]:
    # Slashes inside brackets belong to a filter value, not to the path
    steps, depth, current = [], 0, ""
    for character in address:
        if character == "[":
            depth += 1
        elif character == "]":
            depth -= 1
        if character == "/" and depth == 0:
            steps.append(current)
            current = ""
        else:
            current += character
    steps.append(current)
    if depth != 0 or any(not step for step in steps):
        raise LibertyError(f"address {address!r} is not CELL/PIN/GROUP[KEY=VALUE,...]/NAME")
    return steps


def _parse_step(step: str, address: str) -> tuple[str, dict, tuple | None]:
    match = STEP.match(step)
    if not match:
        raise LibertyError(f"address {address!r}: step {step!r} is not NAME or NAME[KEY=VALUE,...]")
    filters, entry = {}, None
    text = match.group("filters")
    if text is not None:
        items = [item.strip() for item in text.split(",")]
        if all(re.fullmatch(r"-?\d+", item) for item in items):
            if len(items) > 2:
                raise LibertyError(f"address {address!r}: entry [{text}] is not [ROW,COLUMN] or [INDEX]")
            entry = tuple(int(item) for item in items)
        else:
            for item in items:
                key, equals, value = item.partition("=")
                if not equals or not key.strip():
                    raise LibertyError(f"address {address!r}: filter {item!r} is not KEY=VALUE")
                filters[key.strip()] = unquote(value.strip())
    return match.group("name"), filters, entry


def _matches(group: Group, name: str, filters: dict) -> bool:
    if group.name != name:
        return False
    return all(group.value(key) == value for key, value in filters.items())


def _children(group: Group, name: str, filters: dict, last: bool) -> list:
    found = [child for child in group.groups() if _matches(child, name, filters)]
    if not filters:
        found += [child for child in group.groups("pin") if child.args and unquote(child.args[0]) == name]
        if last:
            found += [child for child in group.children
                      if isinstance(child, (Attribute, ComplexAttribute)) and child.name == name]
    return found


def resolve(library: Group, address: str) -> tuple[Group, object, tuple | None]:
    """The node at an address and its parent; the address must match exactly one node."""
    steps = _split_address(address)
    cell_name = steps[0]
    cells = [cell for cell in cells_of(library) if cell.args and unquote(cell.args[0]) == cell_name]
    if len(cells) != 1:
        raise LibertyError(f"address {address!r}: {len(cells)} cells named {cell_name}")
    parent, node, entry = None, cells[0], None
    for number, step in enumerate(steps[1:], start=2):
        if entry is not None:
            raise LibertyError(f"address {address!r}: an entry [ROW,COLUMN] must be the last step")
        if not isinstance(node, Group):
            raise LibertyError(f"address {address!r}: {node.name} is an attribute and holds nothing")
        name, filters, entry = _parse_step(step, address)
        found = _children(node, name, filters, number == len(steps))
        if len(found) != 1:
            where = "/".join(steps[:number])
            raise LibertyError(f"address {address!r}: {where} matches {len(found)} groups or attributes, not one")
        parent, node = node, found[0]
    return parent, node, entry


# Edit


def _read_number(text: str) -> float | None:
    if not NUMBER.fullmatch(text):
        return None
    number = float(text)
    return number if math.isfinite(number) else None


def _kind(name: str, written: str) -> str:
    if name not in EXPRESSIONS and _read_number(unquote(written)) is not None:
        return "a non-negative number" if name in NON_NEGATIVE else "a number"
    return "a quoted string" if written.startswith('"') else "a word"


def _typed(name: str, written: str, value: str, address: str) -> str:
    """The value as the file will hold it, in the kind of the value written there now."""
    kind = _kind(name, written)
    quoted = written.startswith('"')
    refused = LibertyError(f"address {address!r}: {name} takes {kind}, not {value!r}")
    if kind == "a quoted string":
        inner = value[1:-1] if len(value) >= 2 and value[0] == value[-1] == '"' else value
        if not QUOTED.fullmatch(inner):
            raise refused
        return f'"{inner}"'
    if kind == "a word":
        if not WORD.fullmatch(value):
            raise refused
        return value

    # A number may be given with the quotes that the file has around it
    text = value.strip()
    if quoted and len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1].strip()
    number = _read_number(text)
    if number is None or (number < 0 and name in NON_NEGATIVE):
        raise refused
    if number == 0:
        text = text.lstrip("+-")
    return f'"{text}"' if quoted else text


def _typed_list(node: ComplexAttribute, value: str, address: str) -> list[str]:
    # A list held in one quoted string, as index_1 ("0.02, 0.2, 1.5") is, keeps its one string
    if len(node.values) == 1 and node.values[0].startswith('"') and "," in node.values[0]:
        written = [item.strip() for item in unquote(node.values[0]).split(",")]
        given = [item.strip() for item in unquote(value.strip()).split(",")]
        if len(given) != len(written):
            raise LibertyError(f"address {address!r}: {node.name} takes {len(written)} values, not {len(given)}")
        return ['"' + ", ".join(_typed(node.name, old, new, address) for old, new in zip(written, given)) + '"']
    given = [item.strip() for item in value.split(",")]
    if len(given) != len(node.values):
        raise LibertyError(f"address {address!r}: {node.name} takes {len(node.values)} values, not {len(given)}")
    return [_typed(node.name, old, new, address) for old, new in zip(node.values, given)]


def _table_number(name: str, text: str, address: str) -> float:
    number = _read_number(text.strip())
    if number is None:
        raise LibertyError(f"address {address!r}: {name} takes a number, not {text!r}")
    if number < 0 and name in NON_NEGATIVE:
        raise LibertyError(f"address {address!r}: {name} takes a non-negative number, not {text!r}")
    return number + 0.0


def _matrix(name: str, text: str, address: str) -> list[list[float]]:
    rows = [row.replace(",", " ").split() for row in text.split(";")]
    if any(_read_number(item) is None for row in rows for item in row):
        raise LibertyError(f"address {address!r}: table value {text!r} is not rows of numbers")
    return [[_table_number(name, item, address) for item in row] for row in rows]


def edit(library: Group, address: str, value: str) -> Group:
    """A copy of the library with the attribute, table or table entry at the address set to value."""
    return edit_report(library, address, value)[0]


def edit_report(library: Group, address: str, value: str) -> tuple[Group, str, str]:
    """The edited copy, and the old and the new value as the library writes them.

    The new value is read from the edited node itself, because an address that selects
    by the edited attribute no longer matches once the value has changed."""
    result = library.copy()
    parent, node, entry = resolve(result, address)
    templates = templates_of(result)
    if entry is not None and not isinstance(node, Group):
        raise LibertyError(f"address {address!r}: {node.name} is not a table")
    old = _shown(node, entry, templates, address)

    # simple and complex attributes
    if isinstance(node, Attribute):
        node.value = _typed(node.name, node.value, value, address)
        return result, old, _shown(node, None, templates, address)
    if isinstance(node, ComplexAttribute):
        if node.name == "values" and parent.complex("values") is not None:
            table = address.rsplit("/", 1)[0]
            raise LibertyError(f"address {address!r}: set a table through its group, {table} "
                               f"or {table}[ROW,COLUMN]")
        node.values = _typed_list(node, value, address)
        if node.name in ("index_1", "index_2") and parent.complex("values") is not None:
            try:
                Table.from_group(parent, templates)
            except LibertyError as error:
                raise LibertyError(f"address {address!r}: {error}") from None
        return result, old, _shown(node, None, templates, address)

    # tables: the whole values, or one entry
    if node.complex("values") is None:
        raise LibertyError(f"address {address!r}: group {node.name} is neither an attribute nor a table")
    table = Table.from_group(node, templates)
    if entry is None:
        rows = _matrix(node.name, value, address)
        if len({len(row) for row in rows}) != 1:
            raise LibertyError(f"address {address!r}: table rows of unequal length")
        values = np.array(rows, dtype=float)
        if not table.index_2:
            values = values.reshape(-1, 1)
        try:
            Table(table.index_1, table.index_2, values)
        except LibertyError as error:
            raise LibertyError(f"address {address!r}: {error}") from None
        _set_values(node, values, bool(table.index_2))
        return result, old, _shown(node, None, templates, address)

    # Replace the one number in its row and keep every other entry as written
    row, column = _entry(table, entry, address)
    number = _table_number(node.name, value, address)
    rows, line, token = _entry_token(node, table, row, column)
    rows[line] = rows[line][:token.start()] + f"{number:.6g}" + rows[line][token.end():]
    node.set("values", rows)
    return result, old, _shown(node, entry, templates, address)


def _entry(table: Table, entry: tuple, address: str) -> tuple[int, int]:
    rows, columns = table.values.shape
    if table.index_2 and len(entry) != 2:
        raise LibertyError(f"address {address!r}: an entry of a {rows} by {columns} table is [ROW,COLUMN]")
    row, column = entry if len(entry) == 2 else (entry[0], 0)
    if not (0 <= row < rows and 0 <= column < columns):
        shown = ",".join(str(item) for item in entry)
        raise LibertyError(f"address {address!r}: entry [{shown}] is out of range of a {rows} by {columns} table")
    return row, column


def _entry_token(node: Group, table: Table, row: int, column: int) -> tuple[list[str], int, re.Match]:
    rows = list(node.complex("values"))
    line, position = (row, column) if table.index_2 else (0, row)
    return rows, line, list(NUMBER.finditer(rows[line]))[position]


def value_at(library: Group, address: str) -> str:
    """The attribute, table or table entry at an address, as the library writes it."""
    _, node, entry = resolve(library, address)
    return _shown(node, entry, templates_of(library), address)


def _shown(node, entry: tuple | None, templates: dict, address: str) -> str:
    if isinstance(node, Attribute):
        return node.value
    if isinstance(node, ComplexAttribute):
        return ", ".join(node.values)
    rows = node.complex("values")
    if rows is None:
        raise LibertyError(f"address {address!r}: group {node.name} is neither an attribute nor a table")
    if entry is None:
        return "; ".join(unquote(row.strip()) for row in rows)
    table = Table.from_group(node, templates)
    _, line, token = _entry_token(node, table, *_entry(table, entry, address))
    return token.group()


def _set_values(group: Group, values: np.ndarray, two_indices: bool) -> None:
    rows = [_format(row) for row in values] if two_indices else [_format(values[:, 0])]
    group.set("values", rows)


# Subset


def subset(library: Group, names: list[str]) -> Group:
    """The header and the listed cells, in library order."""
    present = {unquote(cell.args[0]) for cell in cells_of(library) if cell.args}
    unknown = [name for name in names if name not in present]
    if unknown:
        raise LibertyError(f"library {_library_name(library)} has no cell {', '.join(unknown)}")
    result = header_of(library)
    for cell in cells_of(library):
        if unquote(cell.args[0]) in names:
            result.append(cell.copy())
    return result


def _library_name(library: Group) -> str:
    return unquote(library.args[0]) if library.args else "?"


def cell_names(library: Group) -> list[str]:
    return [unquote(cell.args[0]) for cell in cells_of(library) if cell.args]


def opening_comments(sources: list[Group]) -> list[str]:
    """The opening comment of one source as written, or each distinct comment of several in their order."""
    if len(sources) == 1:
        return [sources[0].opening] if sources[0].opening else []
    return list(dict.fromkeys(comment for source in sources for comment in comments_of(source.opening)))


# Worst-case merge


def _child_key(child, counts: dict) -> tuple:
    if isinstance(child, Group):
        fields = tuple(child.value(name) for name in KEYS.get(child.name, ()))
        base = ("group", child.name, tuple(unquote(arg) for arg in child.args), fields)
    else:
        base = ("attribute", child.name)
    counts[base] = counts.get(base, 0) + 1
    return base + (counts[base],)


def _keyed(group: Group) -> dict:
    counts: dict = {}
    return {_child_key(child, counts): child for child in group.children}


def _describe(key: tuple) -> str:
    if key[0] == "attribute":
        return key[1]
    args = f" ({', '.join(key[2])})" if key[2] else ""
    fields = ",".join(f"{name}={value}" for name, value in zip(KEYS.get(key[1], ()), key[3]) if value is not None)
    return f"{key[1]}{args}" + (f"[{fields}]" if fields else "")


def _entries(texts: list[str]) -> list[tuple[str, str]]:
    # Split each row at its commas so that a message can name one entry, not the whole table
    rows = [[item.strip() for item in unquote(text.strip()).replace("\\\n", "").split(",")] for text in texts]
    if len(rows) == 1:
        return [(f"[{column}]", item) for column, item in enumerate(rows[0])]
    return [(f"[{row},{column}]", item) for row, items in enumerate(rows) for column, item in enumerate(items)]


def _first_difference(first: list[str], other: list[str], corners: tuple[str, str]) -> str:
    ours, theirs = _entries(first), _entries(other)
    for (position, one), (_, two) in zip(ours, theirs):
        if one != two:
            entry = f"entry {position} is " if len(ours) > 1 or len(theirs) > 1 else ""
            return f"{entry}{one} in {corners[0]} and {two} in {corners[1]}"
    return f"with {len(ours)} entries in {corners[0]} and {len(theirs)} in {corners[1]}"


def _merge_tables(tables: list[Group], templates: list[dict], corners: list[str], where: str,
                  least: bool) -> Group:
    read = []
    for group, known in zip(tables, templates):
        try:
            read.append(Table.from_group(group, known))
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
    first = read[0]
    for other, corner in zip(read[1:], corners[1:]):
        for name in ("index_1", "index_2"):
            ours, theirs = getattr(first, name), getattr(other, name)
            if ours != theirs:
                texts = [", ".join(str(x) for x in index) for index in (ours, theirs)]
                difference = _first_difference([texts[0]], [texts[1]], (corners[0], corner))
                raise LibertyError(f"{where}: index values differ between the inputs, {name} {difference}")
    values = (np.minimum if least else np.maximum).reduce([table.values for table in read])
    result = tables[0].copy()
    _set_values(result, values, bool(first.index_2))
    return result


def _number(text: str, where: str) -> float:
    number = _read_number(unquote(text).strip())
    if number is None:
        raise LibertyError(f"{where}: {text!r} is not a number")
    return number


def _merge_group(groups: list[Group], templates: list[dict], corners: list[str], where: str,
                 early: bool) -> Group:
    keyed = [_keyed(group) for group in groups]
    for other in keyed[1:]:
        for key in set(other) ^ set(keyed[0]):
            raise LibertyError(f"{where}/{_describe(key)}: present in some inputs only")
    result = Group(groups[0].name, list(groups[0].args), [], groups[0].line)
    for key, child in keyed[0].items():
        here = f"{where}/{_describe(key)}"
        others = [item[key] for item in keyed]
        if isinstance(child, Group):
            if child.name in WORST_TABLES:
                least = early and child.name in EARLY_TABLES
                result.append(_merge_tables(others, templates, corners, here, least))
            else:
                result.append(_merge_group(others, templates, corners, here, early))
        elif isinstance(child, Attribute) and child.name in WORST_SCALARS:
            pick = min if early and child.name in EARLY_SCALARS else max
            result.append(pick(others, key=lambda item: _number(item.value, here)).copy())
        elif isinstance(child, ComplexAttribute) and child.name in WORST_RANGES:
            pairs = [[_number(value, here) for value in item.values] for item in others]
            if any(len(pair) != 2 for pair in pairs):
                raise LibertyError(f"{here}: a range needs two values")
            low = min(pair[0] for pair in pairs)
            high = max(pair[1] for pair in pairs)
            result.append(ComplexAttribute(child.name, [f"{low:.6g}", f"{high:.6g}"]))
        else:
            texts = [[item.value] if isinstance(item, Attribute) else item.values for item in others]
            for other, corner in zip(texts[1:], corners[1:]):
                if other != texts[0]:
                    difference = _first_difference(texts[0], other, (corners[0], corner))
                    raise LibertyError(f"{here}: differs between the inputs, {difference}")
            result.append(child.copy())
    return result


def _units(library: Group) -> dict:
    units = {}
    for child in library.children:
        if isinstance(child, (Attribute, ComplexAttribute)) and child.name.endswith("_unit"):
            units[child.name] = child.value if isinstance(child, Attribute) else tuple(child.values)
    return units


def corner_name(library: Group, prefix: str) -> str:
    """The library name after the prefix, else the default operating conditions, else the library name."""
    name = _library_name(library)
    if name.startswith(prefix) and len(name) > len(prefix):
        return name[len(prefix):]
    return library.value("default_operating_conditions") or name


def worst(libraries: list[Group], corners: list[str], name: str, early: bool = False) -> Group:
    """Entry by entry the worst value of each cell over the corners.

    The default keeps the largest of every table and scalar, the worst case for setup. Early
    keeps the least delay, transition and pin capacitance, the worst case for hold, and the
    largest constraint, internal power and leakage as the default does."""
    if len(libraries) < 2 or len(libraries) != len(corners):
        raise LibertyError("a worst-case merge needs two or more libraries, each with its corner name")
    for corner in corners:
        if corners.count(corner) > 1:
            raise LibertyError(f"corner {corner} is named twice; each input needs a corner name of its own")
    first_units = _units(libraries[0])
    for library, corner in zip(libraries[1:], corners[1:]):
        units = _units(library)
        for unit in sorted(set(units) | set(first_units)):
            if units.get(unit) != first_units.get(unit):
                raise LibertyError(f"{unit} of {corner} is {units.get(unit)}, of {corners[0]} {first_units.get(unit)}")

    # the same cells in every input
    names = [[unquote(cell.args[0]) for cell in cells_of(library)] for library in libraries]
    for corner, cells in zip(corners[1:], names[1:]):
        for cell in sorted(set(cells) ^ set(names[0])):
            raise LibertyError(f"cell {cell}: present in {corners[0] if cell in names[0] else corner} only")

    # header of the first corner, whose operating conditions are kept
    header = header_of(libraries[0])
    header.args = [name]
    if early:
        rule = ("for hold (read_liberty -min): every delay and transition entry and every pin capacitance is "
                "the least over these corners, and every constraint and internal power entry and every leakage "
                "is the largest")
    else:
        rule = ("for setup (read_liberty -max): every delay, transition, constraint and internal power entry and "
                "every capacitance and leakage is the largest over these corners")
    header.set("comment", f'"usher-tables worst case of {", ".join(corners)} {rule}. '
                          f'The operating conditions are those of {corners[0]}, the first input, because the '
                          f'merged tables belong to no single corner."')
    templates = [templates_of(library) for library in libraries]
    for cell in names[0]:
        groups = [library.find("cell", cell) for library in libraries]
        header.append(_merge_group(groups, templates, corners, cell, early))
    return header


# Scale


def is_sequential(cell: Group) -> bool:
    return any(cell.groups(name) for name in STORAGE_GROUPS)


def scaled_cells(library: Group) -> list[str]:
    """Names of the cells whose time tables scale() multiplies."""
    return [unquote(cell.args[0]) for cell in cells_of(library) if is_sequential(cell) and _tables_below(cell)]


def scale(library: Group, factor: float) -> Group:
    """Time tables of the sequential cells multiplied by the factor; indices and other cells untouched."""
    if not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
        raise LibertyError(f"scale factor {factor!r} is not a finite positive number")
    result = library.copy()
    templates = templates_of(result)
    chosen = scaled_cells(result)
    for cell in cells_of(result):
        if unquote(cell.args[0]) not in chosen:
            continue
        for table in _tables_below(cell):
            read = Table.from_group(table, templates)
            _set_values(table, read.values * factor, bool(read.index_2))
    return result


def _tables_below(group: Group) -> list[Group]:
    found = []
    for child in group.groups():
        if child.name in TIME_TABLES:
            found.append(child)
        else:
            found += _tables_below(child)
    return found


# Scale by a position along the ring axis

LEAKAGE_VALUES = ("cell_leakage_power", "value")


class LeftOut(Exception):
    pass


def _interpolate_group(typical, calibration, position, templates, where):
    keyed = _keyed(calibration)
    result = Group(typical.name, list(typical.args), [], typical.line)
    for key, child in _keyed(typical).items():
        here = f"{where}/{_describe(key)}"
        other = keyed.get(key)
        if other is None:
            raise LeftOut(f"{here} is missing from the calibration library")
        if isinstance(child, Group) and child.name in TIME_TABLES:
            first, second = Table.from_group(child, templates[0]), Table.from_group(other, templates[1])
            if first.index_1 != second.index_1 or first.index_2 != second.index_2:
                raise LibertyError(f"{here}: index values differ between the typical and the calibration library")
            table = child.copy()
            _set_values(table, first.values + position * (second.values - first.values), bool(first.index_2))
            result.append(table)
        elif isinstance(child, Group):
            result.append(_interpolate_group(child, other, position, templates, here))
        elif isinstance(child, Attribute) and child.name in LEAKAGE_VALUES and typical.name in ("cell", "leakage_power"):
            low, high = _number(child.value, here), _number(other.value, here)
            if low <= 0 or high <= 0:
                raise LeftOut(f"{here}: leakage {low} and {high} cannot be interpolated geometrically")
            result.append(Attribute(child.name, f"{low * (high / low) ** position:.6g}"))
        else:
            result.append(child.copy())
    return result


def interpolate(typical, calibration, position, name, comment):
    """Each time entry D_typ + a (D_cal - D_typ), leakage L_typ (L_cal / L_typ) ** a, the rest as in typical.

    A cell that the calibration library lacks, or whose arcs differ, is left out with its
    reason; only unequal index values stop the scale."""
    if not math.isfinite(position) or position < 0:
        raise LibertyError(f"position {position} along the ring axis is not usable")
    result = header_of(typical)
    result.args = [name]
    result.set("comment", f'"{comment}"')
    templates = (templates_of(typical), templates_of(calibration))
    calibrated = {unquote(cell.args[0]): cell for cell in cells_of(calibration)}
    typical_cells = {unquote(cell.args[0]): cell for cell in cells_of(typical)}
    left_out = {}
    for cell_name, cell in typical_cells.items():
        if cell_name not in calibrated:
            left_out[cell_name] = "missing from the calibration library"
            continue
        try:
            result.append(_interpolate_group(cell, calibrated[cell_name], position, templates, cell_name))
        except LeftOut as reason:
            left_out[cell_name] = str(reason)
    for cell_name in calibrated:
        if cell_name not in typical_cells:
            left_out[cell_name] = "missing from the typical library"
    return result, left_out
