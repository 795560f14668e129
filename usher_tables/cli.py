"""The usher command"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import grids, kit, measure, ring, scale, write
from .decks.preflight import PreflightError
from .decks.rundir import RenderError, SimulationError
from .liberty import LibertyError, Table, cells_of, header_difference, header_of, join, parse_file
from .liberty import operations
from .liberty import write as write_liberty

BUILD = Path("build")
LIMITS = Path("signoff/usher.limits.toml")


GRID_COMMENT = ("Characterisation grids (input transition in the library time unit, load in its capacitance unit).\n"
                "Written by usher grid (usher grid --corner CORNER --cell CELL): the index values of the cell's own\n"
                "tables in the kit and its points from earlier corners, with a midpoint added to every interval\n"
                "where a table misses the arc limits of signoff/usher.limits.toml halfway between points.\n"
                "One grid serves every corner.")


class UsherError(RuntimeError):
    pass


def facts_path(corner):
    return BUILD / "kit" / f"{corner}.json"


def direct_corner(name):
    item = kit.corner(name)
    if item.scaled:
        raise UsherError(f"corner {name} is scaled from {item.reference} and is not measured; "
                         f"usher scale --corner {name} --period P writes it")
    return item


def job_for(corner, cell, slews=None, loads=None, run_dir=None):
    item = direct_corner(corner)
    facts = kit.read_kit_facts(facts_path(corner))
    if slews is None:
        slews, loads = grids.grid_of(cell)
    root = kit.Kit.from_env()
    netlist = kit.cell_netlist(root, cell)
    section, params = kit.die(root, item.process)
    run_dir = run_dir or BUILD / "runs" / corner / cell
    return facts, measure.make_job(facts, cell, section, slews, loads, run_dir, netlist, params)


# Commands


def command_kit(arguments):
    facts = kit.kit_facts(kit.Kit.from_env(), arguments.corner, arguments.cells)
    kit.write_kit_facts(arguments.output or facts_path(arguments.corner), facts)
    print(f"usher kit: {arguments.corner}, {len(arguments.cells)} cells")


def command_measure(arguments):
    _, job = job_for(arguments.corner, arguments.cell)
    tables_dir = BUILD / "tables" / arguments.corner / arguments.cell
    print(f"usher measure: {arguments.cell} at {arguments.corner}, {len(job.slews)} by {len(job.loads)} points", flush=True)
    measure.measure_cell(job, kit.Kit.from_env().root, tables_dir)
    print(f"usher measure: tables in {tables_dir}")


def command_write(arguments):
    facts = kit.read_kit_facts(facts_path(arguments.corner))
    slews, loads = grids.grid_of(arguments.cell)
    tables_dir = BUILD / "tables" / arguments.corner / arguments.cell
    library = write.cell_library(facts, arguments.corner, arguments.cell, tables_dir, slews, loads)
    path = BUILD / "lib" / arguments.corner / "cells" / f"{arguments.cell}.lib"
    size = write.write_cell_file(path, library)
    print(f"usher write: {path} ({size} bytes)")


def command_merge(arguments):
    if not arguments.cells:
        raise UsherError("no cell files given")
    item = kit.corner(arguments.corner)
    if item.scaled:
        raise UsherError(f"corner {item.name} is scaled from {item.reference}, and usher scale writes its library")

    # Hold each cell file's header against the one usher write gives the corner
    if not facts_path(item.name).exists():
        raise UsherError(f"no kit facts of {item.name} in {facts_path(item.name)}, "
                         f"which usher kit --corner {item.name} writes")
    header = write.header_group(kit.read_kit_facts(facts_path(item.name)), item.name)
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
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("/* Written by usher-tables (usher merge) from the per-cell files. */\n" + write_liberty(merged))
    print(f"usher merge: {output}, {len(cells)} cells")


def write_library(path, library, verb, summary=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* Written by usher-tables (usher {verb}). */\n" + write_liberty(library))
    print(f"usher {verb}: {path}, {summary or f'{len(cells_of(library))} cells'}")


def command_edit(arguments):
    source = parse_file(arguments.library)
    library = operations.edit(source, arguments.address, arguments.value)
    old, new = (operations.value_at(item, arguments.address) for item in (source, library))
    write_library(arguments.output, library, "edit", f"{arguments.address} from {old} to {new}")


def command_subset(arguments):
    library = operations.subset(parse_file(arguments.library), arguments.cells)
    write_library(arguments.output, library, "subset")


def command_worst(arguments):
    libraries = [parse_file(path) for path in arguments.libraries]
    corners = arguments.corners or [Path(path).stem.removeprefix(f"{write.LIBRARY_PREFIX}_") for path in arguments.libraries]
    if len(corners) != len(libraries):
        raise UsherError(f"{len(libraries)} libraries but {len(corners)} corner names")
    library = operations.worst(libraries, corners, f"{write.LIBRARY_PREFIX}_{arguments.name}")
    write_library(arguments.output, library, "worst")


def command_scale(arguments):
    if (arguments.factor is None) == (arguments.period is None):
        raise UsherError("give --factor with a library and --output, or --period with --corner or with --name and --output")
    if arguments.factor is not None:
        if not arguments.library or not arguments.output:
            raise UsherError("--factor needs a library and --output")
        library = operations.scale(parse_file(arguments.library), arguments.factor)
        scaled = operations.scaled_cells(library)
        write_library(arguments.output, library, "scale",
                      f"{len(scaled)} of {len(cells_of(library))} cells scaled by {arguments.factor:g}")
        return

    # A die's period: each table between typ and the calibration corner on its side
    name, reference, output, cells = scale_target(arguments)

    # Remove the library of an earlier scale when this one is refused, or it may be taken for this die's
    try:
        scale_to_period(arguments, name, reference, output, cells)
    except Exception:
        left = [path for path in [output, *sorted(cells.glob("*.lib") if cells else [])] if path.exists()]
        for path in left:
            path.unlink()
        if left:
            print(f"usher scale: {name} is refused, so its library from an earlier scale is removed: "
                  f"{', '.join(str(path) for path in left)}", file=sys.stderr)
        raise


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
        if arguments.output:
            raise UsherError(f"--output needs --name, the die's name; --corner {arguments.corner} alone "
                             f"writes {BUILD / 'lib' / arguments.corner}")
        folder = BUILD / "lib" / arguments.corner
        return arguments.corner, item.reference, folder / f"usher_{arguments.corner}.lib", folder / "cells"
    if not arguments.output:
        raise UsherError(f"--name {arguments.name} needs --output, the file of the die's library")
    if not re.fullmatch(r"\w+", arguments.name, re.ASCII):
        raise UsherError(f"die name {arguments.name!r} may hold letters, digits and underscores only")
    return arguments.name, item.reference if item else "typ", Path(arguments.output), None


def scale_to_period(arguments, name, reference, output, cells):
    period = ring.parse_time(arguments.period)
    rings = {die: ring.read_ring(Path(arguments.rings) / f"{die}.txt")
             for die in ("mos_tt", "mos_ss", "mos_ff") if (Path(arguments.rings) / f"{die}.txt").exists()}
    where = scale.position(period, rings)
    typical = read_cells(reference)
    calibration = read_cells(where.calibration)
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

    # One file a cell for a corner of the build, then the library
    if cells is not None:
        for old in cells.glob("*.lib"):
            old.unlink()
        for cell in cells_of(library):
            one = header_of(library)
            one.append(cell)
            write.write_cell_file(cells / f"{cell.args[0]}.lib", one, verb="usher scale")
    write_library(output, library, "scale")
    print(f"usher scale: {name} at {where.text()}")


def read_cells(corner):
    """One library of every per-cell file of a built corner."""
    directory = BUILD / "lib" / corner / "cells"
    paths = sorted(directory.glob("*.lib"))
    if not paths:
        raise UsherError(f"no cell files in {directory}; build {corner} first with make CORNER={corner} all")
    libraries = [parse_file(path) for path in paths]
    return join(header_of(libraries[0]), libraries)


def command_ring(arguments):
    root = kit.Kit.from_env()
    facts = kit.read_kit_facts(facts_path("typ"))
    output = Path(arguments.output or BUILD / "ring" / f"{arguments.die}.txt")
    result = ring.simulate(root, arguments.die, facts, BUILD / "runs" / "ring" / arguments.die,
                           arguments.cell, arguments.stages, arguments.wire)
    print(f"usher ring: {arguments.die}, {result.stages} stages of {result.cell}: period {result.period * 1e12:.2f} ps, "
          f"transition {result.transition * 1e12:.2f} ps")

    # Hold the period against the inverter's own table, because every other ring figure is a ratio
    if arguments.check:
        error = ring.check_against_library(result, parse_file(arguments.check))
        print(f"usher ring: period {error * 100:+.1f} % from {result.stages} stages times the rise and fall delay "
              f"of {arguments.check}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(result.text())


def command_grid(arguments):
    """Grid points are added where a table misses the bound halfway between points."""
    bound = grids.Bound.from_limits(arguments.limits)
    facts = kit.read_kit_facts(facts_path(arguments.corner))
    # The cell's own index values in the kit, else the delay template's
    template = facts["delay_template"]
    index = facts["cells"][arguments.cell].get("index") or {}
    start = (index.get("index_1") or template["index_1"], index.get("index_2") or template["index_2"])
    slews, loads = grids.starting_grid(arguments.cell, start)
    workers = max(1, arguments.jobs)
    base = BUILD / "grid" / arguments.corner / arguments.cell
    _, job = job_for(arguments.corner, arguments.cell, slews, loads, base / "probe")
    job.prepare(kit.Kit.from_env().root)
    chosen, windows = measure.probe_alone(job)

    cache = {}
    for round_number in range(1, arguments.rounds + 1):
        wanted = [(slew, load) for slew in slews for load in loads] + grids.between_points(slews, loads)
        missing = [point for point in wanted if point not in cache]
        print(f"usher grid: round {round_number}, {len(slews)} by {len(loads)}, {len(missing)} points to run", flush=True)
        chunks = [missing[index::workers] for index in range(workers)]

        def run_chunk(index):
            _, worker = job_for(arguments.corner, arguments.cell, slews, loads, base / f"worker{index}")
            worker.prepare(kit.Kit.from_env().root)
            return measure.timing_points(worker, chunks[index], chosen, windows)

        with ThreadPoolExecutor(workers) as pool:
            for edges in pool.map(run_chunk, [index for index, chunk in enumerate(chunks) if chunk]):
                for edge in edges:
                    cache.setdefault((edge.pop("slew"), edge.pop("load")), []).append(edge)

        failures, (ratio, key, point) = grid_misses(job, cache, slews, loads, bound)
        print(f"usher grid: worst between points {ratio:.2f} of the bound ({' '.join(key)} at {point[0]:g}, {point[1]:g}), "
              f"{len(failures)} points miss", flush=True)
        if not failures:
            break
        slews, loads = grids.refine(slews, loads, failures)
    else:
        raise UsherError(f"{arguments.cell} still misses after {arguments.rounds} rounds")

    slews, loads = grids.save_grid(arguments.cell, (slews, loads), GRID_COMMENT)
    print(f"usher grid: {arguments.cell} {len(slews)} by {len(loads)} written to {grids.GRIDS_FILE}")


def grid_misses(job, cache, slews, loads, bound):
    """Between points where bilinear interpolation of the grid table misses the bound."""
    time_unit = job.conditions.time_unit
    measured = [{"slew": point[0], "load": point[1], **edge} for point, edges in cache.items() for edge in edges]
    tables = measure.arc_tables(job.cell, measured, job.conditions)
    failures = set()
    worst = (0.0, None, None)
    between = grids.between_points(slews, loads)
    for (related, output, timing_type, when), rows in tables.items():
        for column in measure.TABLE_COLUMNS:
            if column not in rows[(slews[0], loads[0])]:
                continue
            grid = np.array([[rows[(slew, load)][column] for load in loads] for slew in slews])
            table = Table(list(slews), list(loads), grid)
            for point in between:
                reference = rows[point][column] * time_unit
                model = table.lookup(*point) * time_unit
                ratio = abs(model - reference) / bound.allowed(reference)
                arc = measure.arc_name(related, output, timing_type, when)
                worst = max(worst, (ratio, (arc, column), point), key=lambda item: item[0])
                if bound.misses(model, reference):
                    failures.add(point)
    return sorted(failures), worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="usher", description="Liberty for the IHP SG13G2 sequential cells")
    commands = parser.add_subparsers(dest="command", required=True)

    item = commands.add_parser("kit", help="kit facts of a corner")
    item.add_argument("--corner", required=True)
    item.add_argument("--cells", nargs="+", required=True)
    item.add_argument("--output")
    item.set_defaults(handler=command_kit)

    item = commands.add_parser("measure", help="arc tables of one cell")
    item.add_argument("--corner", required=True)
    item.add_argument("--cell", required=True)
    item.set_defaults(handler=command_measure)

    item = commands.add_parser("write", help="Liberty of one cell")
    item.add_argument("--corner", required=True)
    item.add_argument("--cell", required=True)
    item.set_defaults(handler=command_write)

    item = commands.add_parser("merge", help="one library from per-cell files")
    item.add_argument("--corner", required=True)
    item.add_argument("--output", required=True)
    item.add_argument("cells", nargs="*")
    item.set_defaults(handler=command_merge)

    item = commands.add_parser("edit", help="set one attribute, table or table entry")
    item.add_argument("library")
    item.add_argument("address", help="CELL/PIN/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise, "
                                      "with [ROW,COLUMN] on a table for one entry")
    item.add_argument("value")
    item.add_argument("--output", required=True)
    item.set_defaults(handler=command_edit)

    item = commands.add_parser("subset", help="keep the header and the listed cells")
    item.add_argument("library")
    item.add_argument("--cells", nargs="+", required=True)
    item.add_argument("--output", required=True)
    item.set_defaults(handler=command_subset)

    item = commands.add_parser("worst", help="largest value of every entry over corner libraries")
    item.add_argument("libraries", nargs="+")
    item.add_argument("--corners", nargs="+", help="corner of each library (default: from the file name)")
    item.add_argument("--name", default="worst")
    item.add_argument("--output", required=True)
    item.set_defaults(handler=command_worst)

    item = commands.add_parser("scale", help="scale the tables by a factor, or to a die's ring period")
    item.add_argument("library", nargs="?", help="with --factor: the library whose sequential cells are scaled")
    item.add_argument("--factor", type=float)
    item.add_argument("--output", help="with --factor, or with --period and --name: the library that is written")
    item.add_argument("--period", help="ring period of the die, with its unit (642.8ps)")
    item.add_argument("--corner", help="with --period: the scaled corner that is written (ro_ss, ro_mid_ss), "
                                       "or with --name the scaled corner whose reference is scaled (default typ)")
    item.add_argument("--name", help="with --period and --output: the name of a die of your own (die42)")
    item.add_argument("--rings", default=str(BUILD / "ring"), help="folder of the ring files DIE.txt")
    item.set_defaults(handler=command_scale)

    item = commands.add_parser("ring", help="period of the ring oscillator on one die")
    item.add_argument("--die", required=True, help="mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, mid_ss or mid_ff")
    item.add_argument("--cell", default="sg13g2_inv_1")
    item.add_argument("--stages", type=int, default=11)
    item.add_argument("--wire", type=float, default=0.0, help="wire capacitance a stage, F")
    item.add_argument("--output")
    item.add_argument("--check", help="typ library of the ring's cell, to hold the period against")
    item.set_defaults(handler=command_ring)

    item = commands.add_parser("grid", help="refine the grid of one cell")
    item.add_argument("--corner", required=True)
    item.add_argument("--cell", required=True)
    item.add_argument("--jobs", type=int, default=1)
    item.add_argument("--rounds", type=int, default=4)
    item.add_argument("--limits", default=str(LIMITS))
    item.set_defaults(handler=command_grid)

    # Join a negative period to its option, because argparse takes -1ps for an option of its own
    words = []
    for word in sys.argv[1:] if argv is None else argv:
        if words and words[-1] == "--period" and re.match(r"-[\d.]", word):
            words[-1] = f"--period={word}"
        else:
            words.append(word)

    arguments = parser.parse_args(words)
    try:
        arguments.handler(arguments)
    except (UsherError, kit.KitError, measure.MeasureError, write.WriteError, grids.GridError, LibertyError,
            PreflightError, RenderError, SimulationError, ring.RingError, FileNotFoundError) as error:
        print(f"usher {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
