"""The usher command"""

import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import correlate, files, grids, kit, measure, ring, scale, write
from .decks.preflight import PreflightError
from .decks.rundir import RenderError, SimulationError
from .liberty import LibertyError, Table, cells_of, header_difference, header_of, join, parse_file
from .liberty import operations
from .liberty.tree import unquote
from .liberty import write as write_liberty

# The checkout's own folders, so that every step finds them from any folder
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
LIMITS = grids.LIMITS_FILE
REPORT_CORNERS = ("typ", "ro_mid_ss")


GRID_COMMENT = ("Characterisation grids (input transition in the library time unit, load in its capacitance unit).\n"
                "Written by usher grid (usher grid --corner CORNER --cell CELL): the index values of the cell's own\n"
                "tables in the kit and its points from earlier corners, with an interval split at its geometric\n"
                "middle where a table passes the target of usher_tables/grid_check.toml, a share of the arc limits\n"
                "of signoff/usher.limits.toml, at the arithmetic or the geometric middle of an interval.\n"
                "One grid serves every corner.")


class UsherError(RuntimeError):
    pass


def facts_path(corner, build=None):
    return Path(build or BUILD) / "kit" / f"{corner}.json"


def other_build(build):
    """A build folder other than the default, to be named in a command that a message gives."""
    return build if build and Path(build).resolve() != Path(BUILD).resolve() else None


def read_facts(corner, cell=None, build=None):
    """Kit facts of a corner that hold the cell if one is named, or the command that adds it."""
    path = facts_path(corner, build)
    folder = f" --build {other_build(build)}" if other_build(build) else ""
    if not path.exists():
        raise UsherError(f"no kit facts of {corner} in {path}; write them with "
                         f"usher kit{folder} --corner {corner} --cells {cell or 'CELL ...'}")
    facts = kit.read_kit_facts(path)
    if cell and cell not in facts["cells"]:
        # Name the kit's cells rather than a usher kit command that would be refused
        source, library = kit.corner_library(kit.Kit.from_env(), corner)
        refusal = kit.unknown_cells(library, [cell], source)
        if refusal:
            raise UsherError(refusal)
        raise UsherError(f"{path} holds no facts of {cell}; add them with "
                         f"usher kit{folder} --corner {corner} --cells {cell}")
    return facts


def corner_refusal(name, scaled):
    """Why a corner is not one of the kind a step takes, measured or scaled (or either, for None), or None."""
    item = kit.CORNERS.get(name)
    if item is None and scaled is None:
        return f"unknown corner '{name}'; the corners are {', '.join(kit.CORNERS)}"
    if item is None:
        return f"unknown corner '{name}'; the {'scaled' if scaled else 'measured'} corners are {corner_names(scaled)}"
    if scaled is None:
        return None
    if item.scaled and not scaled:
        return (f"corner {name} is scaled from {item.reference} and is not measured; "
                f"usher scale --corner {name} --period P writes it")
    if scaled and not item.scaled:
        return f"corner {name} is characterised directly, not scaled; the scaled corners are {corner_names(True)}"
    return None


def direct_corner(name):
    refusal = corner_refusal(name, False)
    if refusal:
        raise UsherError(refusal)
    return kit.corner(name)


def job_for(corner, cell, slews=None, loads=None, run_dir=None, build=None):
    return die_job(direct_corner(corner), cell, slews, loads, run_dir, build)


def die_job(item, cell, slews=None, loads=None, run_dir=None, build=None):
    """A job on the corner's own die, with the facts and conditions of the corner, or of its reference if scaled."""
    facts = read_facts(item.reference or item.name, cell, build)
    if slews is None:
        slews, loads = grids.grid_of(cell, corner=item.name, build=other_build(build))
    root = kit.Kit.from_env()
    netlist = kit.cell_netlist(root, cell)
    section, params = kit.die(root, item.process)
    run_dir = run_dir or Path(build or BUILD) / "runs" / item.name / cell
    return facts, measure.make_job(facts, cell, section, slews, loads, run_dir, netlist, params)


# Commands


def command_kit(arguments):
    direct_corner(arguments.corner)
    path = Path(arguments.output) if arguments.output else facts_path(arguments.corner, arguments.build)

    # Refuse a cell named twice or one that the kit lacks before the lock or the folder is made
    root = kit.Kit.from_env()
    source, library = kit.corner_library(root, arguments.corner)
    kit.check_cells(library, arguments.cells, source)

    # Keep the cells that the file holds, so that adding one invalidates no other
    with files.locked(path):
        kept = list(kit.read_kit_facts(path)["cells"]) if path.exists() else []
        added = [cell for cell in arguments.cells if cell not in kept]
        facts = kit.kit_facts(root, arguments.corner, kept + added, library)
        written = kit.write_kit_facts(path, facts)
    print(f"usher kit: {path}, {arguments.corner}, {len(facts['cells'])} cells"
          f"{f' ({len(added)} added)' if added else ''}{'' if written else ', unchanged'}")


def command_measure(arguments):
    _, job = job_for(arguments.corner, arguments.cell, build=arguments.build)
    tables_dir = arguments.build / "tables" / arguments.corner / arguments.cell
    start = time.monotonic()
    print(f"usher measure: {arguments.cell} at {arguments.corner} starts, "
          f"{len(job.slews)} by {len(job.loads)} points", flush=True)
    measure.measure_cell(job, kit.Kit.from_env().root, tables_dir)
    print(f"usher measure: {arguments.cell} at {arguments.corner} done in {time.monotonic() - start:.0f} s, "
          f"tables in {tables_dir}", flush=True)


def command_write(arguments):
    facts = read_facts(arguments.corner, arguments.cell, arguments.build)
    slews, loads = grids.grid_of(arguments.cell, corner=arguments.corner, build=other_build(arguments.build))
    tables_dir = arguments.build / "tables" / arguments.corner / arguments.cell
    library = write.cell_library(facts, arguments.corner, arguments.cell, tables_dir, slews, loads)
    path = arguments.build / "lib" / arguments.corner / "cells" / f"{arguments.cell}.lib"
    size = write.write_cell_file(path, library)
    print(f"usher write: {path} ({size} bytes)")


def command_merge(arguments):
    if not arguments.cells:
        raise UsherError("no cell files given")
    item = direct_corner(arguments.corner)

    # Hold each cell file's header against the one usher write gives the corner
    header = write.header_group(read_facts(item.name, build=arguments.build), item.name)
    libraries = []
    for path in arguments.cells:
        library = parse_file(path)
        difference = header_difference(library, header)
        if difference:
            raise UsherError(f"{path} is not a cell file of corner {item.name}, its {difference}")
        libraries.append(library)
    merged = join(header, libraries)
    cells = cells_of(merged)
    output = Path(arguments.output)
    files.replace_text(output, "/* Written by usher-tables (usher merge) from the per-cell files. */\n" + write_liberty(merged))
    print(f"usher merge: {output}, {count(len(cells), 'cell')}")


def count(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def write_library(path, library, verb, sources, summary=None, note=None):
    """Write a library derived from its sources, behind their opening comments and a line of the operation."""
    comments = operations.opening_comments([source for _, source in sources])
    names = ", ".join(Path(source_path).name for source_path, _ in sources)
    line = f"Written by usher-tables (usher {verb}) from {names}" + (f": {note}" if note else "")

    # Keep a file name or an address of the user's from ending the comment early
    line = " ".join(line.split()).replace("*/", "* /")
    opening = "".join(f"{comment}\n" for comment in comments) + f"/* {line}. */\n"
    files.replace_text(Path(path), opening + write_liberty(library))
    print(f"usher {verb}: {path}, {summary or count(len(cells_of(library)), 'cell')}")


def command_edit(arguments):
    source = parse_file(arguments.library)
    library, old, new = operations.edit_report(source, arguments.address, arguments.value)
    write_library(arguments.output, library, "edit", [(arguments.library, source)],
                  f"{arguments.address} from {old} to {new}", f"{arguments.address} set to {new}")


def command_subset(arguments):
    source = parse_file(arguments.library)
    library = operations.subset(source, arguments.cells)
    write_library(arguments.output, library, "subset", sources=[(arguments.library, source)],
                  note=f"cells {', '.join(operations.cell_names(library))}")


def command_worst(arguments):
    libraries = [parse_file(path) for path in arguments.libraries]
    corners = arguments.corners
    if corners is None:
        corners = [operations.corner_name(library, f"{write.LIBRARY_PREFIX}_") for library in libraries]
        for second, corner in enumerate(corners):
            if corner in corners[:second]:
                raise UsherError(f"inputs {corners.index(corner) + 1} and {second + 1} both have the corner name "
                                 f"{corner} (from the library name or its default_operating_conditions); "
                                 f"give each input its corner with --corners")
    if len(corners) != len(libraries):
        raise UsherError(f"{count(len(libraries), 'library', 'libraries')} but {count(len(corners), 'corner name')}")
    name = arguments.name or ("worst_early" if arguments.early else "worst")
    library = operations.worst(libraries, corners, f"{write.LIBRARY_PREFIX}_{name}", early=arguments.early)
    mode = "for hold (read_liberty -min)" if arguments.early else "for setup (read_liberty -max)"
    write_library(arguments.output, library, "worst", sources=list(zip(arguments.libraries, libraries)),
                  note=f"worst case of {', '.join(corners)} {mode}")


def command_scale(arguments):
    if (arguments.factor is None) == (arguments.period is None):
        raise UsherError("give --factor with a library and --output, or --period with --corner or with --name and --output")
    if arguments.factor is not None:
        given = [option for option, value in (("--corner", arguments.corner), ("--name", arguments.name),
                                              ("--rings", arguments.rings)) if value is not None]
        if given:
            raise UsherError(f"{' and '.join(given)} {'belongs' if len(given) == 1 else 'belong'} to --period, "
                             "and --factor scales the library that it is given alone")
        if not arguments.library or not arguments.output:
            raise UsherError("--factor needs a library and --output")
        source = parse_file(arguments.library)
        library = operations.scale(source, arguments.factor)
        scaled = operations.scaled_cells(library)
        write_library(arguments.output, library, "scale", [(arguments.library, source)],
                      f"{len(scaled)} of {len(cells_of(library))} cells scaled by {arguments.factor:g}",
                      f"time tables of {count(len(scaled), 'sequential cell')} scaled by {arguments.factor:g}")
        return
    if arguments.library:
        raise UsherError(f"--period reads the build's corners in {arguments.build / 'lib'} and no library file, so "
                         f"{arguments.library} is not scaled; scale it with --factor, or drop it and give --period "
                         "with --corner or with --name and --output")

    # A die's period: each table between typ and the calibration corner on its side
    name, reference, output, cells = scale_target(arguments)

    # Remove the die's files of an earlier scale on a refusal, so that they are not taken for this period's
    try:
        library, where = scale_to_period(arguments, name, reference)
        texts = scaled_texts(library, name, output, cells)
    except Exception:
        left = earlier_scale(name, output, cells)
        for path in left:
            path.unlink()
        if left:
            print(f"usher scale: {name} is refused, so its library from an earlier scale is removed: "
                  f"{', '.join(str(path) for path in left)}", file=sys.stderr)
        raise

    # Write every file, then remove the cell files of an earlier scale that this one leaves out
    files.replace_texts(texts)
    if cells is not None:
        for path in sorted(cells.glob("*.lib")):
            if path in texts:
                continue
            if written_by_scale(path, name):
                path.unlink()
            else:
                print(f"usher scale: {path} is left as it is, because usher scale did not write it for {name}",
                      file=sys.stderr)
    print(f"usher scale: {output}, {count(len(cells_of(library)), 'cell')}")
    print(f"usher scale: {name} at {where.text()}")


def scale_target(arguments):
    """Name, reference corner, library file and cell folder of a scale to a period.

    A scaled corner of the build is written to build/lib; a die of your own is written
    to its --output file alone, and its cell folder is None."""
    item = kit.corner(arguments.corner) if arguments.corner else None
    if item and not item.scaled:
        raise UsherError(f"corner {arguments.corner} is characterised directly, not scaled")
    if arguments.name is None:
        if item is None:
            raise UsherError("--period needs --corner, the corner that the library is written for, "
                             "or --name and --output for a die of your own")
        folder = arguments.build / "lib" / arguments.corner
        if arguments.output:
            raise UsherError(f"--output needs --name, the die's name; --corner {arguments.corner} alone "
                             f"writes {folder}")
        return arguments.corner, item.reference, folder / f"usher_{arguments.corner}.lib", folder / "cells"
    if not arguments.output:
        raise UsherError(f"--name {arguments.name} needs --output, the file of the die's library")
    if not re.fullmatch(r"\w+", arguments.name, re.ASCII):
        raise UsherError(f"die name {arguments.name!r} may hold letters, digits and underscores only")

    # Keep a die of your own out of the build's lib folder
    output = Path(arguments.output)
    folder = arguments.build / "lib"
    if output.resolve().is_relative_to(folder.resolve()):
        raise UsherError(f"--output {output} lies in {folder}, which holds the build's corners; write the die's "
                         f"library outside {folder}, or scale a corner of the build with --corner alone")

    # Keep it off the rings that the scale reads, which a library written there would replace
    rings = rings_folder(arguments)
    if output.resolve().is_relative_to(rings.resolve()):
        raise UsherError(f"--output {output} lies in {rings}, which holds the rings that the scale reads; write the "
                         f"die's library outside {rings}")
    return arguments.name, item.reference if item else "typ", output, None


def rings_folder(arguments):
    return Path(arguments.rings) if arguments.rings else arguments.build / "ring"


def scale_to_period(arguments, name, reference):
    """The scaled library of a die and its place on the ring axis."""
    folder = rings_folder(arguments)
    rings = {die: ring.read_ring(folder / f"{die}.txt")
             for die in ("mos_tt", "mos_ss", "mos_ff") if (folder / f"{die}.txt").exists()}

    # Give the accepted range with a period that cannot be read, as with one out of range
    try:
        period = ring.parse_time(arguments.period)
    except ring.RingError as error:
        if "mos_tt" not in rings:
            raise
        raise ring.RingError(f"{error}; {scale.printed_range(rings)}") from None
    where = scale.position(period, rings)
    typical = read_cells(reference, arguments.build)
    calibration = read_cells(where.calibration, arguments.build)
    comment = (f"usher-tables {name}: {reference} tables scaled to a ring period of "
               f"{period * 1e12:.6g} ps (k = {where.factor:.6g}, a = {where.position:.6g}) through the "
               f"{where.calibration} tables, each entry {reference} + a ({where.calibration} - {reference}); "
               f"leakage geometric along a, pin capacitance of {reference}")
    library, left_out = operations.interpolate(typical, calibration, where.position,
                                               f"{write.LIBRARY_PREFIX}_{name}", comment)
    for cell, reason in left_out.items():
        print(f"usher scale: {cell} left out of {name}: {reason}", file=sys.stderr)
    if not cells_of(library):
        raise UsherError(f"no cell of {reference} could be scaled to {name}")
    return library, where


def scale_mark(name):
    return f"/* Written by usher-tables (usher scale) for {name}. */"


def scaled_texts(library, name, output, cells):
    """Text of every file of a scale, one file a cell for a corner of the build and then the library."""
    texts = {}
    if cells is not None:
        for cell in cells_of(library):
            one = header_of(library)
            one.append(cell)
            path = cells / f"{cell.args[0]}.lib"
            texts[path] = write.cell_file_text(path, one, scale_mark(name))
    texts[output] = f"{scale_mark(name)}\n{write_liberty(library)}"
    return texts


def written_by_scale(path, name):
    """True where the file begins as usher scale writes the die's library or cell files."""
    if path.is_symlink() or not path.is_file():
        return False
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = [handle.readline(200) for _ in range(2)]
    except OSError:
        return False
    return lines == [f"{scale_mark(name)}\n", f"library ({write.LIBRARY_PREFIX}_{name}) {{\n"]


def earlier_scale(name, output, cells):
    """The library and cell files that usher scale wrote for the die, through a link given as --output."""
    found = [output.resolve() if output.is_symlink() else output]
    if cells is not None:
        found.extend(sorted(cells.glob("*.lib")))
    return [path for path in found if written_by_scale(path, name)]


def read_cells(corner, build):
    """One library of every per-cell file of a built corner."""
    directory = Path(build) / "lib" / corner / "cells"
    paths = sorted(directory.glob("*.lib"))
    if not paths:
        raise UsherError(f"no cell files in {directory}; build {corner} first with make CORNER={corner} all")
    libraries = [parse_file(path) for path in paths]
    return join(header_of(libraries[0]), libraries)


def command_ring(arguments):
    wire = ring.parse_capacitance(arguments.wire)
    root = kit.Kit.from_env()
    facts = read_facts("typ", arguments.cell, arguments.build)
    output = Path(arguments.output or arguments.build / "ring" / f"{arguments.die}.txt")

    # Read the check library before the ring runs, so that a missing one costs no simulation
    check = parse_file(arguments.check) if arguments.check else None
    if check is not None and check.find("cell", arguments.cell) is None:
        raise UsherError(f"{arguments.check} has no {arguments.cell} to check the ring against")
    result = ring.simulate(root, arguments.die, facts, arguments.build / "runs" / "ring" / arguments.die,
                           arguments.cell, arguments.stages, wire)
    print(f"usher ring: {arguments.die}, {result.stages} stages of {result.cell}: period {result.period * 1e12:.2f} ps, "
          f"transition {result.transition * 1e12:.2f} ps")

    # Hold the period against the inverter's own table, because every other ring figure is a ratio
    if check is not None:
        error = ring.check_against_library(result, check)
        print(f"usher ring: period {error * 100:+.1f} % from {result.stages} stages times the rise and fall delay "
              f"of {arguments.check}")
    files.replace_text(output, result.text())


def command_grid(arguments):
    """Grid points are added where a table can miss the bound between points."""
    bound = grids.Bound.from_limits(arguments.limits)
    check = grids.Check.from_file(arguments.check)
    facts = read_facts(arguments.corner, arguments.cell, arguments.build)
    start_time = time.monotonic()

    # The cell's own index values in the kit, else the delay template's, with every interval wider
    # than the scans covered split first
    template = facts["delay_template"]
    index = facts["cells"][arguments.cell].get("index") or {}
    start = (index.get("index_1") or template["index_1"], index.get("index_2") or template["index_2"])
    slews, loads = check.split(*grids.starting_grid(arguments.cell, start))
    workers = max(1, arguments.jobs)
    base = arguments.build / "grid" / arguments.corner / arguments.cell
    print(f"usher grid: {arguments.cell} at {arguments.corner} starts from {len(slews)} by {len(loads)} points, "
          f"{workers} ngspice runs at a time, target {check.target:.2f} of the bound", flush=True)
    _, job = job_for(arguments.corner, arguments.cell, slews, loads, base / "probe", arguments.build)
    job.prepare(kit.Kit.from_env().root)
    chosen, windows = measure.probe_alone(job)

    cache = {}
    for round_number in range(1, arguments.rounds + 1):
        on_grid = [point for point in ((slew, load) for slew in slews for load in loads) if point not in cache]
        between = [point for point in grids.checked_points(slews, loads) if point not in cache]
        print(f"usher grid: round {round_number} of at most {arguments.rounds}, {len(slews)} by {len(loads)}, "
              f"{len(on_grid)} grid points and {len(between)} between them to run", flush=True)
        run_points(job, arguments, on_grid + between, chosen, windows, base, slews, loads, cache)

        failures, (ratio, key, point) = grid_misses(job, cache, slews, loads, bound, check.target)
        print(f"usher grid: worst checked point {ratio:.2f} of the bound ({' '.join(key)} at "
              f"{measure.point_text(job.conditions, *point)}), {len(failures)} points past "
              f"{check.target:.2f}", flush=True)
        if not failures:
            break
        slews, loads = grids.refine(slews, loads, failures)
    else:
        raise UsherError(f"{arguments.cell} still misses after {arguments.rounds} rounds")

    slews, loads = grids.save_grid(arguments.cell, (slews, loads), GRID_COMMENT)
    print(f"usher grid: {arguments.cell} done in {time.monotonic() - start_time:.0f} s, {len(slews)} by {len(loads)} "
          f"written to {grids.GRIDS_FILE}", flush=True)


def run_points(job, arguments, points, chosen, windows, base, slews, loads, cache):
    """Every edge at each point, the points shared among the workers, into the cache by point."""
    workers = max(1, arguments.jobs)
    chunks = [points[index::workers] for index in range(workers)]

    def run_chunk(index):
        _, worker = job_for(arguments.corner, arguments.cell, slews, loads, base / f"worker{index}", arguments.build)
        worker.prepare(kit.Kit.from_env().root)
        return measure.timing_points(worker, chunks[index], chosen, windows)

    with ThreadPoolExecutor(workers) as pool:
        for edges in pool.map(run_chunk, [index for index, chunk in enumerate(chunks) if chunk]):
            for edge in edges:
                cache.setdefault((edge.pop("slew"), edge.pop("load")), []).append(edge)


def point_errors(job, cache, slews, loads, points):
    """Each table of the grid, bilinear, against the run at each point: (arc, column) to the
    error at every point as (model - ngspice, ngspice) in seconds."""
    time_unit = job.conditions.time_unit
    measured = [{"slew": point[0], "load": point[1], **edge} for point, edges in cache.items() for edge in edges]
    tables = measure.arc_tables(job.cell, measured, job.conditions)
    errors = {}
    for (related, output, timing_type, when), rows in tables.items():
        arc = measure.arc_name(related, output, timing_type, when)
        for column in measure.TABLE_COLUMNS:
            if column not in rows[(slews[0], loads[0])]:
                continue
            grid = np.array([[rows[(slew, load)][column] for load in loads] for slew in slews])
            table = Table(list(slews), list(loads), grid)
            errors[(arc, column)] = {point: ((table.lookup(*point) - rows[point][column]) * time_unit,
                                             rows[point][column] * time_unit) for point in points}
    return errors


def grid_misses(job, cache, slews, loads, bound, target=1.0):
    """Checked points where bilinear interpolation of a grid table passes the target share of the bound."""
    failures = set()
    worst = (0.0, None, None)
    errors = point_errors(job, cache, slews, loads, grids.checked_points(slews, loads))
    for key, by_point in errors.items():
        for point, (error, reference) in by_point.items():
            ratio = abs(error) / bound.allowed(reference)
            worst = max(worst, (ratio, key, point), key=lambda item: item[0])
            if ratio > target:
                failures.add(point)
    return sorted(failures), worst


def correlate_folder(build, corner):
    return Path(build) / "correlate" / corner


def unseen_job(corner, cell, build):
    """A job on the corner's die over the cell's written grid, with its unseen points and side states."""
    item = kit.corner(corner)
    path = Path(build) / "lib" / corner / "cells" / f"{cell}.lib"
    if not path.exists():
        raise UsherError(f"no cell file {path}; build {corner} first")
    tables = correlate.cell_tables(parse_file(path), cell, path)
    if not tables:
        raise UsherError(f"{path}: {cell} has no delay or transition table")
    grid = {(tuple(table.index_1), tuple(table.index_2)) for table in tables.values()}
    if len(grid) != 1:
        raise UsherError(f"{path}: the tables of {cell} have {len(grid)} grids, one is simulated")
    slews, loads = next(iter(grid))
    _, job = die_job(item, cell, slews, loads, correlate_folder(build, corner) / "runs" / cell, build)

    # A measured corner runs the side states and windows that made its tables, and a die its own probe
    sides = windows = None
    if not item.scaled:
        tables_dir = Path(build) / "tables" / corner / cell
        try:
            sides = json.loads((tables_dir / "sides.json").read_text())
        except (OSError, ValueError) as error:
            raise UsherError(f"{tables_dir / 'sides.json'}: cannot read the side states of the tables ({error})") from None
        windows = measure.read_windows(tables_dir / "windows.json")
    return job, correlate.unseen_points(slews, loads), sides, windows


def simulate_unseen(corner, cell, build):
    start = time.monotonic()
    job, points, sides, windows = unseen_job(corner, cell, build)
    die = kit.corner(corner).process
    print(f"usher correlate: {cell} at {corner} starts, {len(points)} unseen points on {die}", flush=True)
    runs = correlate.direct_runs(job, kit.Kit.from_env().root, points, sides, windows)
    path = correlate_folder(build, corner) / "runs" / f"{cell}.csv"
    files.replace_text(path, correlate.runs_text(runs))
    print(f"usher correlate: {cell} at {corner} done in {time.monotonic() - start:.0f} s, {len(runs)} runs in {path}",
          flush=True)


def command_correlate(arguments):
    """Direct runs at the unseen points of one cell, or the gate over every written cell of a corner."""
    if arguments.report:
        given = [option for option, value in (("--corner", arguments.corner), ("--cell", arguments.cell)) if value]
        if given:
            raise UsherError(f"--report reads the errors of --corners and takes no {' or '.join(given)}")
        return command_report(arguments)
    given = [option for option, value in (("--corners", arguments.corners), ("--output", arguments.output)) if value]
    if given:
        raise UsherError(f"{' and '.join(given)} {'go' if len(given) > 1 else 'goes'} with --report")
    if arguments.corner is None:
        raise UsherError("give --corner, or --report")
    corner, build = arguments.corner, arguments.build
    if arguments.cell:
        simulate_unseen(corner, arguments.cell, build)
        return

    # Cells with no runs yet are simulated first, a run folder each
    cell_files = sorted((Path(build) / "lib" / corner / "cells").glob("*.lib"))
    if not cell_files:
        raise UsherError(f"no cell files in {Path(build) / 'lib' / corner / 'cells'}; build {corner} first")
    folder = correlate_folder(build, corner)
    libraries = [(path, parse_file(path)) for path in cell_files]
    cells = [(path, library, unquote(cell.args[0])) for path, library in libraries for cell in library.groups("cell")]
    missing = [cell for _, _, cell in cells if not (folder / "runs" / f"{cell}.csv").exists()]
    if missing:
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            list(pool.map(lambda cell: simulate_unseen(corner, cell, build), missing))

    # Judge every table at every unseen point
    bound = grids.Bound.from_limits(arguments.limits)
    points = []
    for path, library, cell in cells:
        runs = correlate.read_runs(folder / "runs" / f"{cell}.csv")
        points += correlate.judge_cell(corner, library, cell, runs, bound, path)
    errors = folder / "errors.csv"
    correlate.write_errors(errors, points)
    misses = sorted((point for point in points if not point.passed), key=correlate.Point.order, reverse=True)
    for point in misses:
        print(f"usher correlate: miss {point.text()}")
    arcs = {(point.arc, point.table) for point in points}
    print(f"usher correlate: {corner}, {count(len(points), 'point')} of {count(len(arcs), 'table')} in "
          f"{count(len(cells), 'cell')}, worst {correlate.worst(points).text()}; {errors}")
    if misses:
        raise UsherError(f"{count(len(misses), 'unseen point')} of {len(points)} at {corner} miss "
                         f"max({bound.fraction * 100:g} % of ngspice, {bound.floor_s * 1e12:g} ps)")
    print(f"usher correlate: every unseen point at {corner} is within "
          f"max({bound.fraction * 100:g} % of ngspice, {bound.floor_s * 1e12:g} ps)")


def command_report(arguments):
    corners = arguments.corners or REPORT_CORNERS
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "not a git checkout"
    command = "usher " + " ".join(arguments.words)
    outputs = correlate.report(arguments.build, corners, arguments.signoff, command, commit)
    folder = Path(arguments.output or Path(arguments.build) / "report")
    files.replace_texts({folder / name: content for name, content in outputs.items()})
    print(f"usher correlate: report of {', '.join(corners)} in {folder / 'report.md'}, "
          f"{count(len(outputs) - 2, 'histogram')}")


def corner_names(scaled):
    return ", ".join(name for name, item in kit.CORNERS.items() if item.scaled == scaled)


def corner_type(scaled):
    """An argument type that takes the corners of corners.toml of one kind, measured or scaled."""
    def corner_name(name):
        refusal = corner_refusal(name, scaled)
        if refusal:
            raise argparse.ArgumentTypeError(refusal)
        return name
    return corner_name


def command_parsers():
    direct, scaled = corner_names(False), corner_names(True)
    parser = argparse.ArgumentParser(
        prog="usher", description="Liberty of the IHP SG13G2 sequential cells from the project's own ngspice runs",
        epilog="usher COMMAND --help shows the options and an example of each command.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # Options of every step that reads or writes the build folder
    build = argparse.ArgumentParser(add_help=False)
    build.add_argument("--build", type=Path, default=BUILD, metavar="DIR",
                       help=f"build folder (default: {BUILD})")

    def command(name, summary, example, handler, uses_build=True):
        item = commands.add_parser(name, help=summary, description=summary[0].upper() + summary[1:] + ".",
                                   parents=[build] if uses_build else [],
                                   epilog=f"{'examples' if name == 'scale' else 'example'}:\n  {example}",
                                   formatter_class=argparse.RawDescriptionHelpFormatter)
        item.set_defaults(handler=handler)
        return item

    def corner_option(item, corners):
        item.add_argument("--corner", required=True, type=corner_type(False), help=f"corner: {corners}")

    item = command("kit", "write the kit facts of a corner, adding cells to those the file holds",
                   "usher kit --corner typ --cells sg13g2_dfrbp_1 sg13g2_dllr_1", command_kit)
    corner_option(item, direct)
    item.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="kit cells to add")
    item.add_argument("--output", metavar="FILE", help="facts file (default: DIR/kit/CORNER.json)")

    item = command("measure", "measure the arc tables, capacitance and leakage of one cell at one corner",
                   "usher measure --corner typ --cell sg13g2_dfrbp_1", command_measure)
    corner_option(item, direct)
    item.add_argument("--cell", required=True, help="kit cell, with kit facts and a grid")

    item = command("write", "write the Liberty file of one cell from its measured tables",
                   "usher write --corner typ --cell sg13g2_dfrbp_1", command_write)
    corner_option(item, direct)
    item.add_argument("--cell", required=True, help="measured cell")

    item = command("merge", "join the cell files of one corner under the corner's header",
                   "usher merge --corner typ --output build/lib/typ/usher_typ.lib build/lib/typ/cells/*.lib",
                   command_merge)
    corner_option(item, direct)
    item.add_argument("--output", required=True, metavar="FILE", help="library that is written")
    item.add_argument("cells", nargs="*", metavar="CELL_FILE", help="cell files written by usher write")

    item = command("edit", "set one attribute, table or table entry of any Liberty file",
                   "usher edit lib.lib 'sg13g2_dfrbp_1/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise[2,3]' "
                   "0.41 --output edited.lib", command_edit, uses_build=False)
    # Take a negative number with an exponent (-1e-9) as the value, as argparse does with -0.5
    item._negative_number_matcher = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
    item.add_argument("library", help="Liberty file that is read")
    item.add_argument("address", help="CELL/PIN/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise; "
                                      "[ROW,COLUMN] after a table sets one entry, counted from 0 (row of index_1, "
                                      "column of index_2), [INDEX] on a one-index table; an address ending in an "
                                      "attribute sets that attribute")
    item.add_argument("value", help='new value: a number for an entry, rows such as "1, 2; 3, 4" for a table, '
                                    "and for an attribute a value of the kind that the file holds there (a number, "
                                    "a quoted string or a word); area, the pin capacitances, min_ and max_capacitance, "
                                    "min_ and max_transition, index values and the transition tables take no negative number")
    item.add_argument("--output", required=True, metavar="FILE", help="library that is written")

    item = command("subset", "keep the header and the listed cells of any Liberty file",
                   "usher subset lib.lib --cells sg13g2_dfrbp_1 sg13g2_dllr_1 --output two.lib",
                   command_subset, uses_build=False)
    item.add_argument("library", help="Liberty file that is read")
    item.add_argument("--cells", nargs="+", required=True, metavar="CELL", help="cells that are kept")
    item.add_argument("--output", required=True, metavar="FILE", help="library that is written")

    item = command("worst", "take the worst value of every entry over libraries of several corners",
                   "usher worst usher_typ.lib usher_slow.lib usher_fast.lib --corners typ slow fast "
                   "--output usher_worst.lib", command_worst, uses_build=False)
    item.epilog = item.epilog.replace("example:", "examples:", 1)
    item.epilog += ("\n  usher worst --early usher_typ.lib usher_slow.lib usher_fast.lib --output usher_worst_early.lib"
                    "\n\nThe default keeps the largest delays and transitions, for setup (read_liberty -max). --early\n"
                    "keeps the least delays, transitions and pin capacitances, for hold (read_liberty -min).\n"
                    "Constraint tables, internal power and leakage keep the largest in both.")
    item.add_argument("libraries", nargs="+", metavar="LIBRARY", help="libraries with equal cells and index values")
    item.add_argument("--corners", nargs="+", metavar="CORNER",
                      help="corner of each library (default: the library name after usher_, else its "
                           "default_operating_conditions)")
    item.add_argument("--early", action="store_true",
                      help="keep the least delay, transition and pin capacitance, the worst case for hold")
    item.add_argument("--name", help="library name after usher_ (default: worst, or worst_early with --early)")
    item.add_argument("--output", required=True, metavar="FILE", help="library that is written")

    item = command("scale", "scale the tables of sequential cells by a factor, or typ to a die's ring period",
                   "usher scale --period 642.8ps --name die42 --output die42.lib", command_scale)
    item.epilog += ("\n  usher scale --period 642.8ps --corner ro_mid_ss"
                    "\n  usher scale lib.lib --factor 1.2 --output slower.lib"
                    "\n\nA period is accepted from 1.1 of the way from the ring at mos_tt towards the ring at mos_ff\n"
                    "to 1.1 of the way towards the ring at mos_ss. A slow die needs cal_ss, a fast die cal_ff and\n"
                    "the ring at mos_ff. A refused period prints the accepted range in ps.")
    item.add_argument("library", nargs="?", help="with --factor: the library whose sequential cells are scaled")
    item.add_argument("--factor", type=float, help="with a library: ratio that every delay and transition is multiplied by")
    item.add_argument("--output", metavar="FILE", help="with --factor, or with --period and --name: the library that is written")
    item.add_argument("--period", help="ring period measured on the die, with its unit (642.8ps, 0.6428ns)")
    item.add_argument("--corner", type=corner_type(True), help=f"with --period: the scaled corner that is written ({scaled}), or with --name "
                                       "the scaled corner whose reference is scaled (default typ)")
    item.add_argument("--name", help="with --period and --output: the name of a die of your own (die42)")
    item.add_argument("--rings", metavar="FOLDER", help="folder of the ring files DIE.txt (default: DIR/ring)")

    item = command("ring", "simulate the ring oscillator on one die and write its period",
                   "usher ring --die mos_ss --stages 11 --wire 2fF", command_ring)
    item.add_argument("--die", required=True, choices=[*kit.SECTIONS, *kit.HALFWAY],
                      help="process section, or a die halfway to mos_ss or mos_ff: %(choices)s")
    item.add_argument("--cell", default="sg13g2_inv_1", help="stage cell (default: sg13g2_inv_1)")
    item.add_argument("--stages", type=int, default=11, help="number of stages (default: 11)")
    item.add_argument("--wire", default="0fF", help="wire capacitance a stage, with its unit (2fF; default: 0fF)")
    item.add_argument("--output", metavar="FILE", help="ring file (default: DIR/ring/DIE.txt)")
    item.add_argument("--check", metavar="LIBRARY", help="typ library of the ring's cell, to hold the period against")

    item = command("grid", "add grid points to one cell where its tables can miss the bound between points",
                   "usher grid --corner typ --cell sg13g2_dfrbp_2 --jobs 4", command_grid)
    corner_option(item, direct)
    item.add_argument("--cell", required=True, help="kit cell, with kit facts of the corner")
    item.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default: 1)")
    item.add_argument("--rounds", type=int, default=4, help="most rounds of added points (default: 4)")
    item.add_argument("--limits", type=Path, default=LIMITS, metavar="FILE",
                      help=f"limits file with arc_error_pct and arc_error_ps (default: {LIMITS})")
    item.add_argument("--check", type=Path, default=grids.CHECK_FILE, metavar="FILE",
                      help=f"target share of the bound and widest scanned intervals (default: {grids.CHECK_FILE})")

    item = command("correlate", "simulate the unseen points of a cell, judge a corner's tables at them, or write the report",
                   "usher correlate --corner typ --cell sg13g2_dfrbp_1", command_correlate)
    item.epilog = item.epilog.replace("example:", "examples:", 1)
    item.epilog += ("\n  usher correlate --corner typ\n  usher correlate --report"
                    "\n\nThe unseen points of a table lie a third of the way, geometrically, from each index value to\n"
                    "the next in both axes. A scaled corner is simulated on its own die. Without --cell every\n"
                    "written cell of the corner is judged, and cells with no runs are simulated first.")
    item.add_argument("--corner", type=corner_type(None), help=f"corner: {', '.join(kit.CORNERS)}")
    item.add_argument("--cell", help="simulate this cell's unseen points alone, and judge nothing")
    item.add_argument("--jobs", type=int, default=1, help="cells simulated at a time, one thread each (default: 1)")
    item.add_argument("--limits", type=Path, default=LIMITS, metavar="FILE",
                      help=f"limits file with arc_error_pct and arc_error_ps (default: {LIMITS})")
    item.add_argument("--report", action="store_true", help="write the report from the corners' errors and signoff's run")
    item.add_argument("--corners", nargs="+", type=corner_type(None), metavar="CORNER",
                      help=f"with --report: corners whose errors it reads (default: {' '.join(REPORT_CORNERS)})")
    item.add_argument("--signoff", default="usher", metavar="NAME",
                      help="with --report: the signoff run read from DIR/signoff/NAME (default: usher)")
    item.add_argument("--output", metavar="FOLDER", help="with --report: folder of the report (default: DIR/report)")
    return parser


def main(argv=None):
    parser = command_parsers()

    # Join a negative quantity to its option, because argparse takes -1ps for an option of its own
    words = []
    for word in sys.argv[1:] if argv is None else argv:
        if words and words[-1] in ("--period", "--wire") and re.match(r"-[\d.]", word):
            words[-1] = f"{words[-1]}={word}"
        else:
            words.append(word)

    arguments = parser.parse_args(words)
    arguments.words = words
    try:
        arguments.handler(arguments)
    except (UsherError, kit.KitError, measure.MeasureError, write.WriteError, grids.GridError, LibertyError,
            PreflightError, RenderError, SimulationError, ring.RingError, files.FileError, FileNotFoundError,
            correlate.CorrelateError) as error:
        print(f"usher {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
