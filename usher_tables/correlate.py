"""Correlation at unseen points"""

import csv
import dataclasses
import io
import json
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, measure, ring
from .files import replace_text
from .liberty import LibertyError, Table, parse_file, templates_of
from .liberty.tree import unquote
from .write import condition_texts

THIRD = 1 / 3
QUANTITIES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
              "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
AXES = ("input_net_transition", "total_output_net_capacitance")
RUN_COLUMNS = ("cell", "related_pin", "pin", "timing_type", "when", "table", "input_transition", "load", "ngspice",
               "slowest_state")
ERROR_COLUMNS = ("corner", "cell", "related_pin", "pin", "timing_type", "when", "table", "edge", "quantity",
                 "input_transition", "load", "table_ps", "ngspice_ps", "slowest_state_ps", "error_pct", "error_ps",
                 "bound_ps", "result")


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
        return kit.library_units(library, source)["time_unit"]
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
    slowest: float | None = None  # a transition: that of the side state with the largest delay


def same_sides(first, second):
    return json.dumps(first, sort_keys=True) == json.dumps(second, sort_keys=True)


def direct_runs(job, kit_root, points, sides=None, windows=None):
    """Every edge at each point in the cell's own timing deck, one transient a point.

    The side states and windows are those that made the corner's tables where both are
    given, else the probe's own on this die, which must choose the given states again."""
    job.prepare(kit_root)
    if sides is not None and windows is not None:
        chosen = sides
    else:
        chosen, windows = measure.probe_alone(job)
    if sides is not None and not same_sides(chosen, sides):
        raise CorrelateError(f"{job.cell.name}: the probe chose side states {json.dumps(chosen, sort_keys=True)}, "
                             f"the tables were made with {json.dumps(sides, sort_keys=True)}")
    measured = measure.timing_points(job, points, chosen, windows, "unseen.sp")
    slowest = slowest_state_transitions(measured, job.conditions.time_unit)
    runs = []
    for (related, output, timing_type, when), rows in measure.arc_tables(job.cell, measured, job.conditions).items():
        arc = Arc(job.cell.name, related, output, timing_type, condition_texts(when)[0] if when else "")
        for (slew, load), row in sorted(rows.items()):
            runs.extend(Run(arc, name, slew, load, row[name], slowest.get((related, output, timing_type, when, name,
                                                                          slew, load)))
                        for name in QUANTITIES if name in row)
    return runs


def slowest_state_transitions(measured, time_unit):
    """The transition of the side state whose delay is the largest, by arc, table and point.

    The transition tables hold the largest transition over the states instead, and the
    report sets the two apart. Delays are compared in the library unit, and of states with
    equal delays the first is taken, as the delay table takes it."""
    found = {}
    for edge in measured:
        key = (edge["related"], edge["output"], edge["timing_type"], edge["when"], f"{edge['output_edge']}_transition",
               edge["slew"], edge["load"])
        delay = edge["delay"] / time_unit
        if key not in found or delay > found[key][0]:
            found[key] = (delay, edge["transition"] / time_unit)
    return {key: transition for key, (_, transition) in found.items()}


def csv_text(columns, rows):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return handle.getvalue()


def runs_text(runs):
    return csv_text(RUN_COLUMNS, ([run.arc.cell, run.arc.related, run.arc.pin, run.arc.timing_type, run.arc.when,
                                   run.table, *point_key(run.slew, run.load), f"{run.value:.6g}",
                                   "" if run.slowest is None else f"{run.slowest:.6g}"] for run in runs))


def csv_items(path, columns, parse, what="", empty="no lines"):
    """Each line after the header, as (line number, parse(row)); parse raises ValueError on a line that does not read."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CorrelateError(f"{path}: cannot read{what} ({error.strerror})") from None
    reader = csv.reader(io.StringIO(text))
    if next(reader, None) != list(columns):
        raise CorrelateError(f"{path}: the first line must be {','.join(columns)}")
    items = []
    for number, row in enumerate(reader, start=2):
        try:
            if len(row) != len(columns):
                raise ValueError
            items.append((number, parse(row)))
        except ValueError:
            raise CorrelateError(f"{path}:{number}: unreadable line {','.join(row)!r}") from None
    if not items:
        raise CorrelateError(f"{path}: {empty}")
    return items


def read_runs(path):
    """Direct runs by arc, table and point, each line checked: the run, and for a transition that of the slowest
    side state."""
    def parse(row):
        if row[5] not in QUANTITIES:
            raise ValueError
        value = float(row[8])
        transition = QUANTITIES[row[5]][1] == "transition"
        slowest = float(row[9]) if transition else None
        if row[9] and not transition:
            raise ValueError
        key = point_key(float(row[6]), float(row[7]))
        if not all(np.isfinite([value, *(float(item) for item in key), slowest or 0.0])):
            raise ValueError
        return (Arc(*row[:5]), row[5], *key), (value, slowest)

    runs = {}
    for number, (item, run) in csv_items(path, RUN_COLUMNS, parse, empty="no runs"):
        if item in runs:
            arc, table, slew, load = item
            raise CorrelateError(f"{path}:{number}: {table} of {arc.text()} at {slew}, {load} is given twice")
        runs[item] = run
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
    slowest_ps: float | None = None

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
            value, slowest = runs[key]
            reference = value * unit
            points.append(Point(corner, arc, name, slew, load, table.lookup(slew, load) * unit * 1e12,
                                reference * 1e12, bound.allowed(reference) * 1e12,
                                None if slowest is None else slowest * unit * 1e12))
    left = sorted(key for key in runs if key not in used)
    if left:
        arc, name, slew, load = left[0]
        raise CorrelateError(f"{source}: direct runs of {name} of {arc.text()} at {slew}, {load} have no table "
                             f"in the library ({len(left)} runs left over)")
    return points


def errors_text(points):
    return csv_text(ERROR_COLUMNS, ([point.corner, point.arc.cell, point.arc.related, point.arc.pin,
                                     point.arc.timing_type, point.arc.when, point.table, *QUANTITIES[point.table],
                                     *point_key(point.slew, point.load), f"{point.model_ps:.4f}",
                                     f"{point.ngspice_ps:.4f}",
                                     "" if point.slowest_ps is None else f"{point.slowest_ps:.4f}",
                                     f"{point.error_pct:.4f}", f"{point.error_ps:.4f}", f"{point.bound_ps:.4f}",
                                     "pass" if point.passed else "miss"] for point in points))


def write_errors(path, points):
    replace_text(path, errors_text(points))


def read_errors(path):
    """Points of an errors file; a line that does not read, or whose result disagrees with its figures, stops."""
    def parse(row):
        if row[6] not in QUANTITIES or QUANTITIES[row[6]] != tuple(row[7:9]):
            raise ValueError
        slew, load, model, ngspice = (float(item) for item in row[9:13])
        _, _, bound = (float(item) for item in row[14:17])
        transition = row[8] == "transition"
        slowest = float(row[13]) if transition else None
        if row[13] and not transition:
            raise ValueError
        point = Point(row[0], Arc(*row[1:6]), row[6], slew, load, model, ngspice, bound, slowest)
        if not all(np.isfinite([slew, load, model, ngspice, bound, slowest or 0.0])) or bound <= 0 or ngspice == 0:
            raise ValueError
        if row[17] != ("pass" if point.passed else "miss"):
            raise ValueError
        return point

    return [point for _, point in csv_items(path, ERROR_COLUMNS, parse, empty="no points")]


# Summaries


def arc_rows(points):
    """Per corner, in the order of the points, and arc: count, the point worst against its bound, and the median
    of |error| in %."""
    grouped, corners = {}, {}
    for point in points:
        corners.setdefault(point.corner, len(corners))
        grouped.setdefault((point.corner, point.arc), []).append(point)
    rows = []
    for (corner, arc), items in sorted(grouped.items(), key=lambda item: (corners[item[0][0]], item[0][1])):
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
    """Edges on multiples of width around every value, and the count in each bin from its lower edge up."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise CorrelateError("no values for a histogram")
    if width <= 0 or not np.all(np.isfinite(values)):
        raise CorrelateError(f"histogram of width {width} over values that are not all finite")
    # Each bin holds its lower edge, the last one too, so the top edge lies above every value
    low = np.floor(values.min() / width) * width
    high = (np.floor(values.max() / width) + 1) * width
    edges = np.linspace(low, high, int(round((high - low) / width)) + 1)
    counts, _ = np.histogram(values, edges)
    return edges, counts


# Report

KIT_PROCESS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
UNSEEN_BIN_PCT = 0.5
KIT_BIN_PCT = 2.0
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


def kit_compared(item):
    """Whether the kit ships tables of the corner's own process and conditions."""
    return not item.scaled and KIT_PROCESS.get(item.kit_corner.split("_")[0]) == item.process


def read_signoff(path):
    """Verdict and version of signoff's report."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        return str(report["verdict"]), str(report["version"]), str(report["name"])
    except OSError as error:
        raise CorrelateError(f"{path}: cannot read signoff's report ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CorrelateError(f"{path}: not a signoff report with a verdict ({error})") from None


def read_reference(path):
    """signoff's entries of the corner's tables against the kit's, each with its error in %."""
    def parse(row):
        own, kit_value = float(row[5]), float(row[6])
        if not (np.isfinite(own) and np.isfinite(kit_value)) or kit_value == 0:
            raise ValueError
        return (*row[:5], own, kit_value, 100 * (own - kit_value) / kit_value)

    return [row for _, row in csv_items(path, REFERENCE_COLUMNS, parse, " signoff's reference tables", "no entries")]


def library_tables(paths):
    """Delay and transition tables of every cell of the given files, and their time unit in seconds."""
    tables, units = {}, set()
    for path in paths:
        library = parse_file(path)
        for cell in library.groups("cell"):
            tables.update(cell_tables(library, unquote(cell.args[0]), path))
        units.add(time_unit(library, path))
    if len(units) != 1:
        raise CorrelateError(f"the libraries have {len(units)} time units")
    return tables, units.pop()


def other_values(points, tables, unit, factor=1.0, whole=False):
    """Another model's value in ps at each point whose table it holds, and the tables it lacks.

    With whole, an arc under a when that the other model does not split takes its table of the arc
    with no when, which serves every state."""
    pairs, lacking = [], set()
    for point in points:
        table = tables.get((point.arc, point.table))
        if table is None and whole and point.arc.when:
            table = tables.get((dataclasses.replace(point.arc, when=""), point.table))
        if table is None:
            lacking.add((point.arc, point.table))
            continue
        pairs.append((point, factor * table.lookup(point.slew, point.load) * unit * 1e12))
    return pairs, sorted(lacking)


def pair_errors(pairs):
    return [100 * (value - point.ngspice_ps) / point.ngspice_ps for point, value in pairs]


def spread_text(errors):
    worst_error = max(errors, key=lambda error: (abs(error), error))
    return f"median abs {statistics.median(abs(error) for error in errors):.2f} %, worst {worst_error:+.2f} %"


def figure(series, width, title, against="ngspice"):
    """PNG of the error histograms of one or more series on one pair of axes, and their counts as a table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges, _ = histogram([value for _, values in series for value in values], width)
    drawing, axes = plt.subplots(figsize=(6, 3.2), dpi=80)
    for label, values in series:
        axes.hist(values, bins=edges, histtype="step", linewidth=1.5, label=f"{label} ({len(values)})")
    axes.set_xlabel(f"error against {against} (%)")
    axes.set_ylabel("points")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    drawing.tight_layout()
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", metadata={"Software": None})
    plt.close(drawing)

    # Counts of the bins that hold a point
    counts = [np.histogram(values, edges)[0] for _, values in series]
    lines = ["| From (%) | To (%) | " + " | ".join(label for label, _ in series) + " |",
             "|---|---|" + "---|" * len(series)]
    for index in range(len(edges) - 1):
        if any(count[index] for count in counts):
            lines.append(f"| {edges[index]:+.1f} | {edges[index + 1]:+.1f} | "
                         + " | ".join(str(count[index]) for count in counts) + " |")
    return buffer.getvalue(), "\n".join(lines)


def report(build, corners, signoff_name, command, commit, kit_root=None):
    """report.md, errors.csv and the histograms, as a dict of file name to content."""
    build = Path(build)
    signoff = build / "signoff" / signoff_name
    verdict, version, name = read_signoff(signoff / "report.json")

    # Name files from the folder that holds the build, as the Makefile does
    def shown(path):
        return str(Path(path).relative_to(build.parent))
    outputs = {}
    lines = ["# Correlation report", "",
             "Written by usher correlate --report from the errors files of usher correlate and signoff's run.", "",
             "| Item | Value |", "|---|---|",
             f"| Commit | {commit} |", f"| Command | `{command}` |",
             f"| signoff run | `{shown(signoff / 'report.json')}`: {name}, signoff {version}, verdict {verdict} |"]
    for corner in corners:
        lines.append(f"| Errors at {corner} | `{shown(build / 'correlate' / corner / 'errors.csv')}` |")

    # Unseen points of every corner
    points_by_corner = {}
    for corner in corners:
        path = build / "correlate" / corner / "errors.csv"
        points = read_errors(path)
        strays = sorted({point.corner for point in points} - {corner})
        if strays:
            raise CorrelateError(f"{path}: holds points of {', '.join(strays)}, not of {corner} alone")
        points_by_corner[corner] = points
    every_point = [point for points in points_by_corner.values() for point in points]
    outputs["errors.csv"] = errors_text(every_point)
    lines += ["", "## Unseen points", "",
              "Each delay and transition table is judged at the point a third of the way, geometrically, from each "
              "index value to the next in both axes, against a direct ngspice run of the cell's own timing deck. "
              "A point passes within max(5 % of ngspice, 2 ps).", "",
              "| Corner | Points | Tables | Misses | Spread | Worst against its bound |", "|---|---|---|---|---|---|"]
    for corner, points in points_by_corner.items():
        misses = sum(not point.passed for point in points)
        tables = len({(point.arc, point.table) for point in points})
        lines.append(f"| {corner} | {len(points)} | {tables} | {misses} | "
                     f"{spread_text([point.error_pct for point in points])} | {worst(points).text()} |")
    lines += ["", arc_table_text(every_point)]
    for corner, points in points_by_corner.items():
        image, counts = figure([(corner, [point.error_pct for point in points])], UNSEEN_BIN_PCT,
                               f"Unseen points at {corner}")
        outputs[f"unseen_{corner}.png"] = image
        lines += ["", f"### Histogram at {corner}", "", f"![Unseen points at {corner}](unseen_{corner}.png)", "", counts]

    # Transition tables against the slowest state's own transition as well
    for corner, points in points_by_corner.items():
        transitions = [point for point in points if point.slowest_ps is not None]
        if not transitions:
            raise CorrelateError(f"{corner}: no transition of the slowest side state in the errors file")
        largest = [point.error_pct for point in transitions]
        own = [100 * (point.model_ps - point.slowest_ps) / point.slowest_ps for point in transitions]
        past = sum(abs(point.model_ps - point.slowest_ps) > point.bound_ps for point in transitions)
        differ = sum(point.slowest_ps != point.ngspice_ps for point in transitions)
        image, counts = figure([("largest over the states", largest), ("slowest state's own", own)], UNSEEN_BIN_PCT,
                               f"Transition tables at the unseen points of {corner}")
        outputs[f"transition_{corner}.png"] = image
        lines += ["", f"## Transition tables at {corner} against both definitions", "",
                  f"The transition tables hold the largest transition over the side states that the delay is taken "
                  f"over, and the gate compares them with that. At {differ} of the {len(transitions)} unseen points "
                  f"the slowest state's own transition differs from the largest. Against the largest the tables give "
                  f"{spread_text(largest)}, and against the slowest state's own {spread_text(own)}, with {past} "
                  f"points past the bound.", "",
                  f"![Transition tables at {corner}](transition_{corner}.png)", "", counts]

    # The kit's tables, from signoff's own comparison at the grid points
    for corner in corners:
        item = kit.corner(corner)
        if not kit_compared(item):
            continue
        path = signoff / "models" / f"reference.{corner}.csv"
        rows = read_reference(path)
        errors = [row[7] for row in rows]
        image, counts = figure([("project", errors)], KIT_BIN_PCT, f"Tables against the kit's at {corner}",
                               "the kit's tables")
        outputs[f"kit_reference_{corner}.png"] = image
        lines += ["", f"## Against the kit's tables at {corner}", "",
                  f"signoff compared {len(rows)} table entries of the written library with the kit's "
                  f"{item.kit_corner} tables (`{shown(path)}`): {spread_text(errors)}.", "",
                  f"![Tables against the kit's at {corner}](kit_reference_{corner}.png)", "", counts]

    # The kit's own tables at the unseen points
    for corner, points in points_by_corner.items():
        item = kit.corner(corner)
        if not kit_compared(item):
            continue
        root = kit_root or kit.Kit.from_env()
        source, library = kit.corner_library(root, corner)
        kit_cells = sorted({point.arc.cell for point in points})
        tables = {}
        for cell in kit_cells:
            tables.update(cell_tables(library, cell, source))
        pairs, lacking = other_values(points, tables, time_unit(library, source), whole=True)
        if not pairs:
            raise CorrelateError(f"{source} holds none of the tables judged at {corner}")
        kit_errors = pair_errors(pairs)
        own_errors = [point.error_pct for point, _ in pairs]
        image, counts = figure([("project", own_errors), ("kit", kit_errors)], UNSEEN_BIN_PCT * 2,
                               f"Project and kit's tables at the unseen points, {corner}")
        outputs[f"kit_unseen_{corner}.png"] = image
        lines += ["", f"## The kit's tables at the unseen points of {corner}", "",
                  f"The kit's {item.kit_corner} tables, interpolated bilinearly, against the same direct runs at "
                  f"{len(pairs)} points: {spread_text(kit_errors)}, where the project's own give "
                  f"{spread_text(own_errors)}."]
        whole = sum(1 for point, _ in pairs if point.arc.when and (point.arc, point.table) not in tables)
        if whole:
            lines += ["", f"At {whole} of the points the written table lies under a `when` that the kit does not "
                      f"split, and the kit's table of the arc with no `when` stands for it."]
        if lacking:
            lines += ["", f"The kit has no table of {len(lacking)} of them, which are left out of this comparison: "
                      + ", ".join(f"{arc.text()} {name}" for arc, name in lacking) + "."]
        lines += ["", f"![Project and kit at {corner}](kit_unseen_{corner}.png)", "", counts]

    # The plain scale on each die
    for corner, points in points_by_corner.items():
        item = kit.corner(corner)
        if not item.scaled:
            continue
        rings = {die: ring.read_ring(build / "ring" / f"{die}.txt") for die in ("mos_tt", item.process)}
        factor = rings[item.process].period / rings["mos_tt"].period
        reference = build / "lib" / item.reference / "cells"
        paths = sorted(reference.glob("*.lib"))
        if not paths:
            raise CorrelateError(f"no cell files of {item.reference} in {reference} for the plain scale")
        tables, unit = library_tables(paths)
        pairs, lacking = other_values(points, tables, unit, factor)
        if lacking:
            arc, name = lacking[0]
            raise CorrelateError(f"{reference} has no {name} of {arc.text()}, which {corner} holds")
        plain = pair_errors(pairs)
        sensitivity = [point.error_pct for point, _ in pairs]
        plain_misses = sum(abs(value - point.ngspice_ps) > point.bound_ps for point, value in pairs)
        image, counts = figure([("sensitivity scale", sensitivity), (f"plain scale k * D_{item.reference}", plain)],
                               UNSEEN_BIN_PCT * 2, f"Scales against direct runs on the die of {corner}")
        outputs[f"scale_{corner}.png"] = image
        lines += ["", f"## Plain and sensitivity scale at {corner}", "",
                  f"The die's ring period is {rings[item.process].period * 1e12:.2f} ps against "
                  f"{rings['mos_tt'].period * 1e12:.2f} ps at mos_tt, so k = {factor:.5f}. At the {len(pairs)} unseen "
                  f"points the sensitivity scale gives {spread_text(sensitivity)}, and the plain scale "
                  f"k * D_{item.reference} gives {spread_text(plain)} with {plain_misses} points past the bound.", "",
                  f"![Scales at {corner}](scale_{corner}.png)", "", counts]

    outputs["report.md"] = "\n".join(lines) + "\n"
    return outputs
