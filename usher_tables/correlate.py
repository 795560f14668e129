"""Correlation at unseen points"""

import csv
import io
import json
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, measure
from .files import replace_text
from .liberty import LibertyError, Table, parse_file, templates_of
from .liberty.tree import unquote
from .write import condition_texts

THIRD = 1 / 3
QUANTITIES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
              "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
AXES = ("input_net_transition", "total_output_net_capacitance")
RUN_COLUMNS = ("cell", "related_pin", "pin", "timing_type", "when", "table", "input_transition", "load", "ngspice")
ERROR_COLUMNS = ("corner", "cell", "related_pin", "pin", "timing_type", "when", "table", "edge", "quantity",
                 "input_transition", "load", "table_ps", "ngspice_ps", "error_pct", "error_ps", "bound_ps", "result")


class CorrelateError(RuntimeError):
    pass


# Unseen set


def unseen_axis(axis):
    """The point a third of the way from each index value to the next, taken geometrically."""
    axis = [float(value) for value in axis]
    if len(axis) < 2 or axis[0] <= 0 or any(high <= low for low, high in zip(axis, axis[1:])):
        raise CorrelateError(f"index {axis} must hold two or more rising positive values")
    return [low * (high / low) ** THIRD for low, high in zip(axis, axis[1:])]


def unseen_points(slews, loads):
    return [(slew, load) for slew in unseen_axis(slews) for load in unseen_axis(loads)]


def point_key(slew, load):
    return f"{slew:.6g}", f"{load:.6g}"


# Tables of a written cell


@dataclass(frozen=True, order=True)
class Arc:
    cell: str
    related: str
    pin: str
    timing_type: str
    when: str = ""

    def text(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related} to {self.pin} ({self.timing_type}{condition})"


def oriented(table, template, what):
    """The table with input transition on index_1 and load on index_2."""
    variables = tuple((template.attribute(f"variable_{number}") or "").strip() for number in (1, 2))
    if variables == AXES:
        return table
    if variables == AXES[::-1]:
        return Table(table.index_2, table.index_1, table.values.T)
    raise CorrelateError(f"{what}: template variables {variables} are not {AXES[0]} and {AXES[1]}")


def cell_tables(library, cell_name, source=""):
    """Delay and transition tables of one cell by arc and table name."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise CorrelateError(f"{source}: no cell {cell_name}")
    templates = templates_of(library)
    tables = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            arc = Arc(cell_name, timing.value("related_pin") or "", unquote(pin.args[0]),
                      timing.value("timing_type") or "combinational", timing.value("when") or "")
            for group in timing.groups():
                if group.name not in QUANTITIES:
                    continue
                what = f"{source}: {arc.text()} {group.name}"
                if (arc, group.name) in tables:
                    raise CorrelateError(f"{what} is given twice")
                template = templates.get(unquote(group.args[0])) if group.args else None
                if template is None:
                    raise CorrelateError(f"{what} has no known template")
                try:
                    table = Table.from_group(group, templates)
                except LibertyError as error:
                    raise CorrelateError(str(error)) from None
                if table.dimensions != 2:
                    raise CorrelateError(f"{what} has {table.dimensions} indices, two are compared")
                tables[(arc, group.name)] = oriented(table, template, what)
    return tables


def time_unit(library, source):
    try:
        return kit.header_facts(library, source)["si"]["time_unit"]
    except kit.KitError as error:
        raise CorrelateError(str(error)) from None


# Direct runs


@dataclass(frozen=True)
class Run:
    arc: Arc
    table: str
    slew: float
    load: float
    value: float  # library time unit


def same_sides(first, second):
    return json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def direct_runs(job, kit_root, points, sides=None):
    """Every edge at each point in the cell's own timing deck, one transient a point.

    The side states are the probe's own on this die, or where given the ones that
    made the corner's tables, which the probe must then choose again."""
    job.prepare(kit_root)
    chosen, windows = measure.probe_alone(job)
    if sides is not None and not same_sides(chosen, sides):
        raise CorrelateError(f"{job.cell.name}: the probe chose side states {json.dumps(chosen, sort_keys=True)}, "
                             f"the tables were made with {json.dumps(sides, sort_keys=True)}")
    measured = measure.timing_points(job, points, chosen, windows, "unseen.sp")
    runs = []
    for (related, output, timing_type, when), rows in measure.arc_tables(job.cell, measured, job.conditions).items():
        arc = Arc(job.cell.name, related, output, timing_type, condition_texts(when)[0] if when else "")
        for (slew, load), row in sorted(rows.items()):
            runs.extend(Run(arc, name, slew, load, row[name]) for name in QUANTITIES if name in row)
    return runs


def runs_text(runs):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(RUN_COLUMNS)
    for run in runs:
        arc = run.arc
        writer.writerow([arc.cell, arc.related, arc.pin, arc.timing_type, arc.when, run.table,
                         *point_key(run.slew, run.load), f"{run.value:.6g}"])
    return handle.getvalue()


def read_runs(path):
    """Direct runs by arc, table and point, each line checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CorrelateError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != list(RUN_COLUMNS):
        raise CorrelateError(f"{path}: the first line must be {','.join(RUN_COLUMNS)}")
    runs = {}
    for number, row in enumerate(reader, start=2):
        try:
            if len(row) != len(RUN_COLUMNS) or row[5] not in QUANTITIES:
                raise ValueError
            value = float(row[8])
            key = point_key(float(row[6]), float(row[7]))
            if not np.isfinite(value) or not all(np.isfinite(float(item)) for item in key):
                raise ValueError
        except ValueError:
            raise CorrelateError(f"{path}:{number}: unreadable line {','.join(row)!r}") from None
        item = (Arc(*row[:5]), row[5], *key)
        if item in runs:
            raise CorrelateError(f"{path}:{number}: {row[5]} of {item[0].text()} at {key[0]}, {key[1]} is given twice")
        runs[item] = value
    if not runs:
        raise CorrelateError(f"{path}: no runs")
    return runs


# Errors against the bound


@dataclass(frozen=True)
class Point:
    corner: str
    arc: Arc
    table: str
    slew: float
    load: float
    model_ps: float
    ngspice_ps: float
    bound_ps: float

    @property
    def error_ps(self):
        return self.model_ps - self.ngspice_ps

    @property
    def error_pct(self):
        return 100 * self.error_ps / self.ngspice_ps

    @property
    def ratio(self):
        return abs(self.error_ps) / self.bound_ps

    @property
    def passed(self):
        return abs(self.error_ps) <= self.bound_ps

    def order(self):
        return self.ratio, self.corner, self.arc, self.table, self.slew, self.load

    def text(self):
        return (f"{self.corner} {self.arc.text()} {self.table} at {self.slew:.6g}, {self.load:.6g}: "
                f"table {self.model_ps:.2f} ps, ngspice {self.ngspice_ps:.2f} ps, {self.error_pct:+.2f} % "
                f"({self.error_ps:+.2f} ps, bound {self.bound_ps:.2f} ps)")


def worst(points):
    """The point farthest past its bound, the same whatever the order of the points."""
    if not points:
        raise CorrelateError("no points to judge")
    return max(points, key=Point.order)


def judge_cell(corner, library, cell_name, runs, bound, source):
    """Every unseen point of every delay and transition table of one written cell."""
    tables = cell_tables(library, cell_name, source)
    if not tables:
        raise CorrelateError(f"{source}: {cell_name} has no delay or transition table")
    unit = time_unit(library, source)
    points = []
    used = set()
    for (arc, name), table in sorted(tables.items()):
        for slew, load in unseen_points(table.index_1, table.index_2):
            key = (arc, name, *point_key(slew, load))
            if key not in runs:
                raise CorrelateError(f"no direct run of {name} of {arc.text()} at {key[2]}, {key[3]} at {corner}")
            used.add(key)
            reference = runs[key] * unit
            points.append(Point(corner, arc, name, slew, load, table.lookup(slew, load) * unit * 1e12,
                                reference * 1e12, bound.allowed(reference) * 1e12))
    left = sorted(key for key in runs if key not in used)
    if left:
        arc, name, slew, load = left[0]
        raise CorrelateError(f"{source}: direct runs of {name} of {arc.text()} at {slew}, {load} have no table "
                             f"in the library ({len(left)} runs left over)")
    return points


def errors_text(points):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(ERROR_COLUMNS)
    for point in points:
        arc = point.arc
        edge, quantity = QUANTITIES[point.table]
        writer.writerow([point.corner, arc.cell, arc.related, arc.pin, arc.timing_type, arc.when, point.table, edge,
                         quantity, *point_key(point.slew, point.load), f"{point.model_ps:.4f}",
                         f"{point.ngspice_ps:.4f}", f"{point.error_pct:.4f}", f"{point.error_ps:.4f}",
                         f"{point.bound_ps:.4f}", "pass" if point.passed else "miss"])
    return handle.getvalue()


def write_errors(path, points):
    replace_text(path, errors_text(points))


def read_errors(path):
    """Points of an errors file; a line that does not read, or whose result disagrees with its figures, stops."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CorrelateError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != list(ERROR_COLUMNS):
        raise CorrelateError(f"{path}: the first line must be {','.join(ERROR_COLUMNS)}")
    points = []
    for number, row in enumerate(reader, start=2):
        try:
            if len(row) != len(ERROR_COLUMNS) or row[6] not in QUANTITIES or QUANTITIES[row[6]] != tuple(row[7:9]):
                raise ValueError
            slew, load, model, ngspice, _, _, bound = (float(item) for item in row[9:16])
            point = Point(row[0], Arc(*row[1:6]), row[6], slew, load, model, ngspice, bound)
            if not all(np.isfinite([slew, load, model, ngspice, bound])) or bound <= 0 or ngspice == 0:
                raise ValueError
            if row[16] != ("pass" if point.passed else "miss"):
                raise ValueError
        except ValueError:
            raise CorrelateError(f"{path}:{number}: unreadable line {','.join(row)!r}") from None
        points.append(point)
    if not points:
        raise CorrelateError(f"{path}: no points")
    return points


# Summaries


def arc_rows(points):
    """Per corner and arc: count, the point worst against its bound, and the median of |error| in %."""
    grouped = {}
    for point in points:
        grouped.setdefault((point.corner, point.arc), []).append(point)
    rows = []
    for (corner, arc), items in sorted(grouped.items()):
        rows.append((corner, arc, len(items), worst(items), statistics.median(abs(item.error_pct) for item in items)))
    return rows


def arc_table_text(points):
    lines = ["| Corner | Arc | Points | Worst (table, point) | Worst error | Median abs error |",
             "|---|---|---|---|---|---|"]
    for corner, arc, count, item, median in arc_rows(points):
        lines.append(f"| {corner} | {arc.text()} | {count} | {item.table} at {item.slew:.4g}, {item.load:.4g} | "
                     f"{item.error_pct:+.2f} % ({item.error_ps:+.2f} ps, {item.ratio:.2f} of bound) | "
                     f"{median:.2f} % |")
    return "\n".join(lines)


def histogram(values, width):
    """Edges on multiples of width that hold every value, and the count in each bin."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise CorrelateError("no values for a histogram")
    if width <= 0 or not np.all(np.isfinite(values)):
        raise CorrelateError(f"histogram of width {width} over values that are not all finite")
    low = np.floor(values.min() / width) * width
    high = max(np.ceil(values.max() / width) * width, low + width)
    edges = np.linspace(low, high, int(round((high - low) / width)) + 1)
    counts, _ = np.histogram(values, edges)
    return edges, counts
