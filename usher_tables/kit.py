"""Kit facts"""

from __future__ import annotations

import difflib
import json
import math
import os
import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from usher_tables.files import read_toml, update_text
from usher_tables.liberty import Group, LibertyError, Table, parse_file, templates_of, unquote

SUPPORTED_KITS = ("ihp-sg13g2",)
STDCELL = "sg13g2_stdcell"

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

# unit attribute and its SI base unit
UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "F",
}

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

PIN_FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
             "clock_gate_out_pin")
PIN_TEXTS = ("state_function", "internal_node", "nextstate_type")
FF_FIELDS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
LATCH_FIELDS = ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(Exception):
    pass


# Kit paths

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @classmethod
    def from_env(cls, name: str | None = None) -> Kit:
        supported = ", ".join(SUPPORTED_KITS)
        if name is None:
            name = os.environ.get("PDK")
            if not name:
                raise KitError(f"PDK is not set; set PDK to the supported kit ({supported})")
            origin = " (from $PDK)"
        else:
            origin = ""
        if name not in SUPPORTED_KITS:
            raise KitError(f"kit '{name}'{origin} is not supported; the supported kit is {supported}")

        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; set it to the folder that holds " + name)
        root = Path(pdk_root).expanduser() / name
        if not root.is_dir():
            raise KitError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
        return cls(name, root)

    def _checked(self, relative: str) -> Path:
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit file {path} does not exist")
        return path

    def liberty(self, kit_corner: str) -> Path:
        return self._checked(f"libs.ref/{STDCELL}/lib/{STDCELL}_{kit_corner}.lib")

    @property
    def spice(self) -> Path:
        return self._checked(f"libs.ref/{STDCELL}/spice/{STDCELL}.spice")

    @property
    def lef(self) -> Path:
        return self._checked(f"libs.ref/{STDCELL}/lef/{STDCELL}.lef")

    @property
    def spiceinit(self) -> Path:
        return self._checked("libs.tech/ngspice/.spiceinit")

    @property
    def psp103_osdi(self) -> Path:
        return self._checked("libs.tech/ngspice/osdi/psp103.osdi")

    @property
    def psp103_nqs_osdi(self) -> Path:
        return self._checked("libs.tech/ngspice/osdi/psp103_nqs.osdi")

    @property
    def osdi_files(self) -> list[Path]:
        return [self.psp103_osdi, self.psp103_nqs_osdi]

    @property
    def model_lib(self) -> Path:
        return self._checked("libs.tech/ngspice/models/cornerMOSlv.lib")


# Process sections and halfway dies

SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
HALFWAY = {"mid_ss": "mos_ss", "mid_ff": "mos_ff"}
_SECTION = r"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\b"
_PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.M | re.I)


def section_params(text: str, name: str, where: str = "cornerMOSlv.lib") -> dict[str, float]:
    """The .param values of one .LIB section of the kit's corner file."""
    found = re.search(_SECTION.format(name=re.escape(name)), text, re.S | re.M | re.I)
    if not found:
        raise KitError(f"{where}: no section {name}")
    params = {}
    for parameter, value in _PARAM.findall(found.group(1)):
        try:
            params[parameter] = float(value)
        except ValueError:
            raise KitError(f"{where}: section {name}: .param {parameter} = {value} is not a number") from None
    if not params:
        raise KitError(f"{where}: section {name} has no .param line")
    return params


def halfway_params(kit: Kit, target: str) -> dict[str, float]:
    """Every parameter that differs between mos_tt and the target section, set to the mean of the two."""
    path = kit.model_lib
    text = path.read_text()
    typical, corner = section_params(text, "mos_tt", str(path)), section_params(text, target, str(path))
    if set(typical) != set(corner):
        raise KitError(f"{path}: sections mos_tt and {target} set different parameters")
    return {name: typical[name] + 0.5 * (corner[name] - typical[name])
            for name in typical if corner[name] != typical[name]}


def die(kit: Kit, name: str) -> tuple[str, dict[str, float]]:
    """The corner-file section and the .param overrides of a process section or a halfway die."""
    if name in SECTIONS:
        return name, {}
    if name in HALFWAY:
        return "mos_tt", halfway_params(kit, HALFWAY[name])
    raise KitError(f"unknown die '{name}'; dies are {', '.join([*SECTIONS, *HALFWAY])}")


def param_lines(params: dict[str, float]) -> str:
    """Text that follows the .lib line of a deck: nothing, or one .param line a parameter."""
    return "".join(f"\n.param {name} = {value:.6g}" for name, value in params.items())


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    kit_corner: str | None = None
    reference: str | None = None

    @property
    def scaled(self) -> bool:
        return self.reference is not None


def load_corners(path: str | Path | None = None) -> dict[str, Corner]:
    path = Path(path) if path else Path(__file__).with_name("corners.toml")
    table = read_toml(path, KitError)

    corners = {}
    for name, entry in table.items():
        unknown = set(entry) - {"process", "kit_corner", "reference"}
        if unknown:
            raise KitError(f"{path}: corner {name} has unknown keys {sorted(unknown)}")
        if "process" not in entry:
            raise KitError(f"{path}: corner {name} has no process")
        if ("kit_corner" in entry) == ("reference" in entry):
            raise KitError(f"{path}: corner {name} must name exactly one of kit_corner and reference")
        corners[name] = Corner(name, entry["process"], entry.get("kit_corner"), entry.get("reference"))

    # check that scaled corners rest on direct ones
    for corner in corners.values():
        if corner.scaled:
            base = corners.get(corner.reference)
            if base is None or base.scaled:
                raise KitError(f"{path}: corner {corner.name} refers to {corner.reference}, "
                               "which is not a directly characterised corner")
    return corners


CORNERS = load_corners()


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}'; corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def header_corner(item: Corner | str) -> str:
    """Kit corner whose Liberty header holds the conditions of a corner."""
    item = corner(item) if isinstance(item, str) else item
    if item.scaled:
        return corner(item.reference).kit_corner
    return item.kit_corner


def conditions(item: Corner | str, header: dict) -> dict:
    item = corner(item) if isinstance(item, str) else item
    return {
        "corner": item.name,
        "process": item.process,
        "kit_corner": item.kit_corner,
        "reference": item.reference,
        "voltage": header["nom_voltage"],
        "temperature": header["nom_temperature"],
    }


# Units

def parse_unit(text: str, base: str) -> float:
    """SI value of a Liberty unit or quantity such as 1ns, 1kohm or 713ps."""
    match = re.fullmatch(rf"\s*({NUMBER})\s*([A-Za-z]+)\s*", text)
    if not match:
        raise KitError(f"cannot read '{text}' as a number with a unit of {base}")
    number, unit = float(match.group(1)), match.group(2)

    # The farad symbol is written in either case (pf, pF)
    symbol = unit[-len(base):] if len(unit) >= len(base) else ""
    same = symbol.lower() == base.lower() if base in ("F", "ohm") else symbol == base
    prefix = unit[:len(unit) - len(base)]
    if not same or prefix not in PREFIXES:
        raise KitError(f"unknown unit '{unit}' in '{text}', expected a unit of {base}")
    return number * PREFIXES[prefix]


# Liberty header

def read_liberty(path: str | Path) -> Group:
    try:
        return parse_file(path)
    except LibertyError as error:
        raise KitError(str(error)) from None


def _source(library: Group, source) -> str:
    return str(source) if source else f"library {library.args[0] if library.args else '?'}"


def _required(group: Group, name: str, where: str) -> str:
    text = group.value(name)
    if text is None:
        raise KitError(f"{where}: {group.name} has no {name}")
    return text


def _number(group: Group, name: str, where: str) -> float:
    text = _required(group, name, where)
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{where}: {name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise KitError(f"{where}: {name} is '{text}', not a finite number")
    return value


def _index(template: Group, name: str, where: str) -> list[float]:
    values = template.complex(name)
    if not values:
        raise KitError(f"{where}: lu_table_template {template.args} has no {name}")
    text = ",".join(unquote(value) for value in values)
    try:
        index = [float(item) for item in text.split(",")]
    except ValueError:
        raise KitError(f"{where}: {name} of lu_table_template {template.args} is not a list "
                       f"of numbers ({text})") from None
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise KitError(f"{where}: {name} of lu_table_template {template.args} does not rise")
    return index


def _delay_template(library: Group, where: str) -> dict:
    found = []
    for template in library.groups("lu_table_template"):
        variables = (template.value("variable_1"), template.value("variable_2"))
        if variables == DELAY_VARIABLES:
            found.append(template)
    if not found:
        raise KitError(f"{where}: no lu_table_template with variable_1 {DELAY_VARIABLES[0]} "
                       f"and variable_2 {DELAY_VARIABLES[1]}")
    if len(found) > 1:
        names = ", ".join(unquote(template.args[0]) for template in found)
        raise KitError(f"{where}: more than one delay template ({names})")

    template = found[0]
    return {
        "name": unquote(template.args[0]) if template.args else "",
        "variable_1": DELAY_VARIABLES[0],
        "variable_2": DELAY_VARIABLES[1],
        "index_1": _index(template, "index_1", where),
        "index_2": _index(template, "index_2", where),
    }


def library_units(library: Group, source: str | Path | None = None) -> dict:
    """Units of a library in SI: time, capacitance, leakage and the others of UNITS."""
    return _units(library, _source(library, source))[1]


def _units(library: Group, where: str) -> tuple[dict, dict]:
    given, si = {}, {}
    for name, base in UNITS.items():
        if name == "capacitive_load_unit":
            values = library.complex(name)
            if values is None:
                raise KitError(f"{where}: library has no {name}")
            if len(values) != 2:
                raise KitError(f"{where}: {name} ({','.join(values)}) must have a number and a unit")
            given[name] = [unquote(value) for value in values]
            text = "".join(given[name])
        else:
            text = _required(library, name, where)
            given[name] = text
        try:
            si[name] = parse_unit(text, base)
        except KitError as error:
            raise KitError(f"{where}: {name}: {error}") from None
    return given, si


def header_facts(library: Group, source: str | Path | None = None) -> dict:
    where = _source(library, source)

    delay_model = _required(library, "delay_model", where)
    if delay_model != "table_lookup":
        raise KitError(f"{where}: delay_model is {delay_model}, only table_lookup is read")
    units, si = _units(library, where)

    # check thresholds and derate
    thresholds = {name: _number(library, name, where) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0 <= value <= 100:
            raise KitError(f"{where}: {name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise KitError(f"{where}: slew_lower_threshold_pct_{edge} ({lower}) is not below "
                           f"slew_upper_threshold_pct_{edge} ({upper})")
    derate = _number(library, "slew_derate_from_library", where)
    if not 0 < derate <= 1:
        raise KitError(f"{where}: slew_derate_from_library is {derate}, outside (0, 1]")

    # check nominal and operating conditions
    nominal = {name: _number(library, name, where)
               for name in ("nom_voltage", "nom_temperature", "nom_process")}
    if nominal["nom_voltage"] <= 0:
        raise KitError(f"{where}: nom_voltage is {nominal['nom_voltage']}, not positive")
    default = _required(library, "default_operating_conditions", where)
    group = library.find("operating_conditions", default)
    if group is None:
        raise KitError(f"{where}: default_operating_conditions names {default}, "
                       "but no operating_conditions group of that name exists")
    operating = {"name": default}
    for name in ("process", "temperature", "voltage"):
        operating[name] = _number(group, name, f"{where}: operating_conditions {default}")
        if operating[name] != nominal[f"nom_{name}"]:
            raise KitError(f"{where}: operating_conditions {default} has {name} {operating[name]}, "
                           f"but nom_{name} is {nominal[f'nom_{name}']}")

    return {
        "library": unquote(library.args[0]) if library.args else "",
        "source": where,
        "delay_model": delay_model,
        "units": units,
        "si": si,
        "thresholds": thresholds,
        "slew_derate_from_library": derate,
        **nominal,
        "operating_conditions": operating,
        "default_operating_conditions": default,
        "delay_template": _delay_template(library, where),
    }


# Cell logic

def find_cell(library: Group, cell: str, source: str | Path | None = None) -> Group:
    found = [group for group in library.groups("cell") if group.args and unquote(group.args[0]) == cell]
    if not found:
        raise KitError(f"{_source(library, source)}: cell {cell} is not in the library")
    if len(found) > 1:
        raise KitError(f"{_source(library, source)}: cell {cell} is defined {len(found)} times")
    return found[0]


def _fields(group: Group, names: tuple[str, ...]) -> dict:
    entry = {"names": [unquote(arg) for arg in group.args]}
    for name in names:
        entry[name] = group.value(name)
    return entry


def _only(cell: Group, name: str, where: str) -> Group | None:
    groups = cell.groups(name)
    if len(groups) > 1:
        raise KitError(f"{where}: cell {unquote(cell.args[0])} has {len(groups)} {name} groups")
    return groups[0] if groups else None


def _statetable(group: Group, where: str) -> dict:
    if len(group.args) != 2:
        raise KitError(f"{where}: statetable at line {group.line} needs input and internal node names")
    inputs = unquote(group.args[0]).split()
    internal = unquote(group.args[1]).split()
    text = _required(group, "table", f"{where}: statetable at line {group.line}")
    text = re.sub(r"\\[ \t]*\r?\n", " ", text)

    rows = []
    for row in text.split(","):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(internal), len(internal)]:
            raise KitError(f"{where}: statetable at line {group.line} has a row '{row.strip()}' "
                           f"that does not match {len(inputs)} inputs and {len(internal)} internal nodes")
        rows.append({"inputs": parts[0], "current": parts[1], "next": parts[2]})
    return {"inputs": inputs, "internal": internal, "table": rows}


def _pin(pin: Group, where: str) -> dict:
    name = unquote(pin.args[0])
    direction = pin.value("direction")
    if direction is None:
        raise KitError(f"{where}: pin {name} at line {pin.line} has no direction")
    entry = {
        "name": name,
        "direction": direction,
        "function": pin.value("function"),
        "clock": False,
        "three_state": pin.value("three_state"),
    }

    # keep the other logic attributes only where given
    for flag in PIN_FLAGS:
        text = pin.value(flag)
        if text not in (None, "true", "false"):
            raise KitError(f"{where}: pin {name} has {flag} '{text}', not true or false")
        if flag == "clock" or text is not None:
            entry[flag] = text == "true"
    for attribute in PIN_TEXTS:
        text = pin.value(attribute)
        if text is not None:
            entry[attribute] = text
    return entry


def cell_logic(library: Group, cell: str, source: str | Path | None = None) -> dict:
    where = _source(library, source)
    group = find_cell(library, cell, source)

    # Buses and bundles hide pins from the plain pin list, so refuse them
    for name in ("bus", "bundle"):
        if group.groups(name):
            raise KitError(f"{where}: cell {cell} has a {name} group, which is not read")

    pins = []
    for pin in group.groups("pin"):
        if len(pin.args) != 1:
            raise KitError(f"{where}: cell {cell} has pin group {pin.args} at line {pin.line}, "
                           "expected one pin name")
        pins.append(_pin(pin, where))

    ff = _only(group, "ff", where)
    latch = _only(group, "latch", where)
    statetable = _only(group, "statetable", where)
    return {
        "cell": cell,
        "pins": pins,
        "clock_gating_integrated_cell": group.value("clock_gating_integrated_cell"),
        "ff": _fields(ff, FF_FIELDS) if ff else None,
        "latch": _fields(latch, LATCH_FIELDS) if latch else None,
        "statetable": _statetable(statetable, where) if statetable else None,
    }


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def cell_index(library: Group, cell: str, source: str | Path | None = None) -> dict:
    """Every input transition and load of the cell's delay and transition tables in the kit.

    A cell whose tables carry their own index values (a stronger drive with a
    larger load range, for example) keeps them; the others give the template's."""
    where = _source(library, source)
    templates = templates_of(library)
    slews, loads = set(), set()
    for pin in find_cell(library, cell, source).groups("pin"):
        for timing in pin.groups("timing"):
            for group in timing.groups():
                if group.name not in DELAY_TABLES:
                    continue
                try:
                    table = Table.from_group(group, templates)
                except LibertyError as error:
                    raise KitError(f"{where}: cell {cell}: {error}") from None
                slews.update(table.index_1)
                loads.update(table.index_2)
    return {"index_1": sorted(slews), "index_2": sorted(loads)}


# LEF areas

def lef_areas(path: str | Path) -> dict[str, float]:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{path}: cannot read LEF file ({error.strerror})") from None

    areas = {}
    macro, start = None, 0
    in_properties = False
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue

        # skip property definitions
        if words[0] == "PROPERTYDEFINITIONS":
            in_properties = True
        elif in_properties:
            in_properties = words != ["END", "PROPERTYDEFINITIONS"]
        elif words[0] == "MACRO":
            if macro is not None:
                raise KitError(f"{path}:{number}: MACRO inside MACRO {macro}")
            if len(words) != 2:
                raise KitError(f"{path}:{number}: cannot read MACRO line")
            macro, start = words[1], number
            if macro in areas:
                raise KitError(f"{path}:{number}: MACRO {macro} is defined twice")
            areas[macro] = None
        elif words[0] == "SIZE" and macro is not None:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise KitError(f"{path}:{number}: cannot read SIZE line of MACRO {macro}")
            try:
                width, height = Decimal(words[1]), Decimal(words[3])
            except InvalidOperation:
                raise KitError(f"{path}:{number}: cannot read SIZE line of MACRO {macro}") from None
            if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
                raise KitError(f"{path}:{number}: MACRO {macro} has SIZE {width} BY {height}")

            # Multiply in decimal so 13.92 BY 3.78 gives 52.6176 exactly
            areas[macro] = float(width * height)
        elif words[0] == "END" and macro is not None and words[1:] == [macro]:
            if areas[macro] is None:
                raise KitError(f"{path}:{start}: MACRO {macro} has no SIZE")
            macro = None

    if in_properties:
        raise KitError(f"{path}: PROPERTYDEFINITIONS has no END")
    if macro is not None:
        raise KitError(f"{path}:{start}: MACRO {macro} has no END")
    if not areas:
        raise KitError(f"{path}: no MACRO found")
    return areas


# SPICE netlists

TOKEN = re.compile(r"""(?:\{[^{}]*\}|'[^']*'|"[^"]*"|[^\s{}'"])+""")


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)

    def text(self) -> str:
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance]
    params: dict[str, str] = field(default_factory=dict)

    def text(self) -> str:
        head = [".subckt", self.name, *self.ports]
        head += [f"{key}={value}" for key, value in self.params.items()]
        lines = [" ".join(head), *(instance.text() for instance in self.instances), ".ends"]
        return "\n".join(lines) + "\n"


def _strip_comment(line: str) -> str:
    # ngspice ends a line at ';', and at '$' or '//' after white space
    match = re.search(r";|\s\$|\s//", line)
    return line[:match.start()] if match else line


def _logical_lines(text: str, path: Path) -> list[tuple[int, str]]:
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise KitError(f"{path}:{number}: continuation line with nothing to continue")
            first, body = lines[-1]
            lines[-1] = (first, f"{body} {stripped[1:].strip()}")
        elif stripped:
            lines.append((number, stripped))
    return lines


def _tokens(line: str, path: Path, number: int) -> list[str]:
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = TOKEN.findall(line)
    if re.sub(r"\s+", "", "".join(tokens)) != re.sub(r"\s+", "", line):
        raise KitError(f"{path}:{number}: unbalanced braces or quotes")
    return tokens


def _split_params(words: list[str], path: Path, number: int) -> tuple[list[str], dict[str, str]]:
    positional, params = [], {}
    for word in words:
        if word.lower() == "params:":
            continue
        key, equals, value = word.partition("=")
        if equals and not word.startswith(("{", "'", '"')):
            if not key or not value:
                raise KitError(f"{path}:{number}: cannot read parameter '{word}'")
            if key in params:
                raise KitError(f"{path}:{number}: parameter {key} is given twice")
            params[key] = value
        elif params:
            raise KitError(f"{path}:{number}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, params


def _instance(line: str, path: Path, number: int) -> Instance:
    positional, params = _split_params(_tokens(line, path, number), path, number)
    if len(positional) < 3:
        raise KitError(f"{path}:{number}: instance line needs a name, nodes and a model: {line}")
    return Instance(positional[0], positional[1:-1], positional[-1], params)


def extract_subckt(spice_path: str | Path, cell: str) -> Subckt:
    path = Path(spice_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read SPICE file ({error.strerror})") from None

    found = []
    result = current = None
    opened, opened_at = None, 0
    for number, line in _logical_lines(text, path):
        card = line.split()[0].lower()
        if card == ".subckt":
            if opened is not None:
                raise KitError(f"{path}:{number}: .subckt inside subcircuit {opened}")
            positional, params = _split_params(_tokens(line, path, number)[1:], path, number)
            if not positional:
                raise KitError(f"{path}:{number}: .subckt without a name")
            opened, opened_at = positional[0], number
            if opened.lower() == cell.lower():
                current = Subckt(opened, positional[1:], [], params)
                found.append(number)
        elif card == ".ends":
            if opened is None:
                raise KitError(f"{path}:{number}: .ends without .subckt")
            if current is not None:
                result = current
            current = opened = None
        elif current is not None:
            if card.startswith("."):
                raise KitError(f"{path}:{number}: {card} inside subcircuit {opened} is not read")
            current.instances.append(_instance(line, path, number))

    if opened is not None:
        raise KitError(f"{path}:{opened_at}: subcircuit {opened} has no .ends")
    if not found:
        raise KitError(f"{path}: subcircuit {cell} not found")
    if len(found) > 1:
        raise KitError(f"{path}: subcircuit {cell} is defined {len(found)} times "
                       f"(lines {', '.join(map(str, found))})")
    if not result.instances:
        raise KitError(f"{path}:{found[0]}: subcircuit {cell} has no devices")
    return result


def cell_netlist(kit: Kit, cell: str) -> str:
    """SPICE text of one kit cell, as written into every run folder."""
    return extract_subckt(kit.spice, cell).text()


# Kit facts for `usher kit`

def corner_library(kit: Kit, corner_name: str) -> tuple[Path, Group]:
    """The kit's Liberty file of a corner, and its library group."""
    path = kit.liberty(header_corner(corner(corner_name)))
    return path, read_liberty(path)


def check_cells(library: Group, cells: list[str], source: str | Path) -> None:
    """Refuse a cell list that names a cell twice or a cell that the kit's library lacks."""
    if len(set(cells)) != len(cells):
        raise KitError(f"cell list names a cell twice: {', '.join(cells)}")
    refusal = unknown_cells(library, cells, source)
    if refusal:
        raise KitError(refusal)


def unknown_cells(library: Group, cells: list[str], source: str | Path) -> str | None:
    """A refusal that names the cells the kit lacks and the ones it has, or None."""
    names = sorted(unquote(group.args[0]) for group in library.groups("cell") if group.args)
    unknown = [cell for cell in cells if cell not in names]
    if not unknown:
        return None
    nearest = sorted({match for cell in unknown for match in difflib.get_close_matches(cell, names, n=2)})
    hint = f" (nearest: {', '.join(nearest)})" if nearest else ""
    return (f"{source}: no cell {', '.join(unknown)}{hint}; the kit's {len(names)} cells are "
            f"{', '.join(names)}")


def kit_facts(kit: Kit, corner_name: str, cells: list[str], library: Group | None = None) -> dict:
    item = corner(corner_name)
    kit_corner = header_corner(item)
    path = kit.liberty(kit_corner)
    library = library or read_liberty(path)
    header = header_facts(library, path)

    # Check the library name to catch a renamed or swapped kit file.
    expected = f"{STDCELL}_{kit_corner}"
    if header["library"] != expected:
        raise KitError(f"{path}: library is named {header['library']}, expected {expected}")

    check_cells(library, cells, path)
    areas = lef_areas(kit.lef)
    facts = {}
    for cell in cells:
        logic = cell_logic(library, cell, path)
        if cell not in areas:
            raise KitError(f"{kit.lef}: MACRO {cell} not found")
        subckt = extract_subckt(kit.spice, cell)

        # check that every signal pin is a netlist port
        missing = [pin["name"] for pin in logic["pins"]
                   if pin["direction"] != "internal" and pin["name"] not in subckt.ports]
        if missing:
            raise KitError(f"{kit.spice}: subcircuit {cell} has no port for pins {', '.join(missing)} "
                           f"of {path}")
        facts[cell] = {"logic": logic, "area": areas[cell], "ports": subckt.ports,
                       "index": cell_index(library, cell, path)}

    return {
        "kit": kit.name,
        "conditions": conditions(item, header),
        "liberty": str(path),
        "header": header,
        "delay_template": header["delay_template"],
        "cells": facts,
    }


def write_kit_facts(path: str | Path, facts: dict) -> bool:
    """Write the facts unless the file holds them already; True when written."""
    return update_text(path, json.dumps(facts, indent=2, allow_nan=False) + "\n")


def read_kit_facts(path: str | Path) -> dict:
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot read kit facts ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise KitError(f"{path}:{error.lineno}: kit facts are not valid JSON ({error.msg})") from None
