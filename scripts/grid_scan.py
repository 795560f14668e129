"""Dense scans of grid cells against the grid check"""

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

from usher_tables import cli, correlate, files, grids, kit, measure
from usher_tables.decks.rundir import SimulationError

# Geometric shares of an interval at which a scan runs, six a side
FRACTIONS = tuple((index + 0.5) / 6 for index in range(6))

# A table whose worst point in a grid cell stays below this share of the bound cannot miss at
# the target, and its ratio of two small errors is left out of the target
SIGNIFICANT = 0.5

COLUMNS = ("arc", "table", "slew", "load", "model_s", "ngspice_s", "kind")
ROOT = Path(__file__).resolve().parents[1]


class ScanError(ValueError):
    pass


def scan_points(slews, loads, cell):
    """Six by six points inside one grid cell, spaced geometrically in both axes."""
    slew_index, load_index = cell
    slew_low, slew_high = slews[slew_index:slew_index + 2]
    load_low, load_high = loads[load_index:load_index + 2]
    return [(slew_low * (slew_high / slew_low) ** across, load_low * (load_high / load_low) ** down)
            for across in FRACTIONS for down in FRACTIONS]


def cells_holding(slews, loads, point):
    """Grid cells whose closed area holds the point; a point on an edge lies in two."""
    def intervals(axis, value):
        index = grids.position(axis, value)
        if index is None:
            inside = grids.interval_of(axis, value)
            return [inside]
        return [item for item in (index - 1, index) if 0 <= item < len(axis) - 1]
    return [(across, down) for across in intervals(slews, point[0]) for down in intervals(loads, point[1])]


def share(row, bound):
    """|model - ngspice| as a share of the bound at the run's value."""
    return abs(row["model_s"] - row["ngspice_s"]) / bound.allowed(row["ngspice_s"])


def worst_by_cell(rows, slews, loads, bound, kind):
    """The largest share of the bound in each grid cell of each table, over the rows of one kind."""
    worst = {}
    for row in rows:
        if row["kind"] != kind:
            continue
        ratio = share(row, bound)
        point = (row["slew"], row["load"])
        for cell in cells_holding(slews, loads, point):
            key = (row["arc"], row["table"], cell)
            if key not in worst or ratio > worst[key][0]:
                worst[key] = (ratio, point)
    return worst


def chosen_cells(slews, loads, checked, count=1):
    """Grid cells to scan: the widest load interval at the widest slew intervals, by ratio and by
    span, and the count grid cells of each table kind whose checked points come nearest the bound."""
    widest_load = max(range(len(loads) - 1), key=lambda index: (loads[index + 1] / loads[index], -index))
    by_ratio = max(range(len(slews) - 1), key=lambda index: (slews[index + 1] / slews[index], -index))
    by_span = max(range(len(slews) - 1), key=lambda index: (slews[index + 1] - slews[index], -index))
    chosen = {(by_ratio, widest_load): "widest", (by_span, widest_load): "widest"}
    for table in measure.TABLE_COLUMNS:
        found = {}
        for (_, name, cell), (ratio, _) in checked.items():
            if name == table:
                found[cell] = max(found.get(cell, 0.0), ratio)
        for cell in sorted(found, key=lambda cell: (-found[cell], cell))[:count]:
            chosen.setdefault(cell, f"worst {table}")
    return chosen


def rows_of(errors, points, kind):
    rows = []
    for (arc, table), by_point in errors.items():
        for point in points:
            error, reference = by_point[point]
            rows.append({"arc": arc, "table": table, "slew": point[0], "load": point[1],
                         "model_s": reference + error, "ngspice_s": reference, "kind": kind})
    return rows


def write_rows(path, rows):
    files.replace_text(path, correlate.csv_text(COLUMNS, ([row["arc"], row["table"], f"{row['slew']:.9g}",
                                                         f"{row['load']:.9g}", f"{row['model_s']:.6e}",
                                                         f"{row['ngspice_s']:.6e}", row["kind"]] for row in rows)))


def read_rows(path):
    def parse(row):
        arc, table, *numbers, kind = row
        values = dict(zip(("slew", "load", "model_s", "ngspice_s"), map(float, numbers)))
        if kind not in ("grid", "checked", "scan") or not all(map(math.isfinite, values.values())):
            raise ValueError
        return {"arc": arc, "table": table, "kind": kind, **values}

    try:
        return [row for _, row in correlate.csv_items(path, COLUMNS, parse, empty="no points")]
    except correlate.CorrelateError as error:
        raise ScanError(str(error)) from None


def read_grid(path):
    try:
        (cell, (slews, loads)), = grids.load_grids(path).items()
    except ValueError:
        raise ScanError(f"{path}: must hold the grid of one cell") from None
    return cell, slews, loads


def compare(rows, slews, loads, bound):
    """Each scanned grid cell of each table: its worst checked point and its worst point of all."""
    checked = worst_by_cell(rows, slews, loads, bound, "checked")
    scanned = worst_by_cell(rows, slews, loads, bound, "scan")
    if not scanned:
        raise ScanError("no scan points")
    result = []
    for key, (scan_ratio, scan_point) in sorted(scanned.items()):
        if key not in checked:
            raise ScanError(f"{key[0]} {key[1]}: grid cell {key[2]} was scanned without its checked points")
        checked_ratio, checked_point = checked[key]
        worst = max((scan_ratio, scan_point), (checked_ratio, checked_point), key=lambda item: item[0])
        result.append({"arc": key[0], "table": key[1], "grid_cell": key[2], "checked": checked_ratio,
                       "checked_point": checked_point, "worst": worst[0], "worst_point": worst[1],
                       "slews": tuple(slews[key[2][0]:key[2][0] + 2]), "loads": tuple(loads[key[2][1]:key[2][1] + 2])})
    return result


def target_of(compared, significant=SIGNIFICANT):
    """The largest ratio of a grid cell's worst point to its worst checked point, over the tables
    whose worst point reaches the significant share, and the target that it gives."""
    counted = [item for item in compared if item["worst"] >= significant]
    if not counted:
        raise ScanError(f"no scanned table reaches {significant} of the bound, so no ratio is measured")
    if any(item["checked"] <= 0 for item in counted):
        raise ScanError("a scanned table has no error at its checked points")
    largest = max(counted, key=lambda item: item["worst"] / item["checked"])
    ratio = largest["worst"] / largest["checked"]
    return ratio, math.floor(100 / ratio) / 100, largest


def widest(compared):
    return (max(item["slews"][1] / item["slews"][0] for item in compared),
            max(item["loads"][1] / item["loads"][0] for item in compared))


def worst_checked(rows, bound):
    """The largest share of the bound over every checked point of every table, with its row."""
    checked = [(share(row, bound), row) for row in rows if row["kind"] == "checked"]
    if not checked:
        raise ScanError("no checked points")
    return max(checked, key=lambda item: item[0])


def within(compared, widest_slew=math.inf, widest_load=math.inf):
    """The scanned tables whose grid cell is no wider than the given ratios of interval ends."""
    return [item for item in compared if item["slews"][1] / item["slews"][0] <= widest_slew * (1 + 1e-9)
            and item["loads"][1] / item["loads"][0] <= widest_load * (1 + 1e-9)]


def admitted_text(arguments):
    limits = [f"--{name} {value:g}" for name, value in (("widest-input-transition", arguments.widest_slew),
                                                       ("widest-load", arguments.widest_load)) if value < math.inf]
    return f" ({' '.join(limits)})" if limits else ""


# Commands


def command_run(arguments):
    start = time.monotonic()
    cell = arguments.cell
    output = arguments.output / cell
    slews, loads = grids.grid_of(cell)
    bound = grids.Bound.from_limits(cli.LIMITS)
    settings = SimpleNamespace(jobs=arguments.jobs, corner=arguments.corner, cell=cell, build=arguments.build)
    base = arguments.build / "grid_scan" / arguments.corner / cell
    _, job = cli.job_for(arguments.corner, cell, slews, loads, base / "probe", arguments.build)
    job.prepare(kit.Kit.from_env().root)
    print(f"grid_scan: {cell} at {arguments.corner}, {len(slews)} by {len(loads)}, probe", flush=True)
    chosen, windows = measure.probe_alone(job)

    # Grid and checked points, then the grid cells to scan
    on_grid = [(slew, load) for slew in slews for load in loads]
    checked = grids.checked_points(slews, loads)
    print(f"grid_scan: {cell}, {len(on_grid)} grid points and {len(checked)} checked points after "
          f"{time.monotonic() - start:.0f} s", flush=True)
    cache = {}
    cli.run_points(job, settings, on_grid + checked, chosen, windows, base, slews, loads, cache)
    rows = rows_of(cli.point_errors(job, cache, slews, loads, checked), checked, "checked")
    cells = chosen_cells(slews, loads, worst_by_cell(rows, slews, loads, bound, "checked"), arguments.worst)

    # Dense scans of the chosen grid cells
    scan = [point for cell_index in cells for point in scan_points(slews, loads, cell_index)]
    print(f"grid_scan: {cell}, scans of {len(cells)} grid cells ({len(scan)} points) after "
          f"{time.monotonic() - start:.0f} s: " + ", ".join(f"{why} {index}" for index, why in cells.items()), flush=True)
    cli.run_points(job, settings, scan, chosen, windows, base, slews, loads, cache)
    rows += rows_of(cli.point_errors(job, cache, slews, loads, scan), scan, "scan")

    output.mkdir(parents=True, exist_ok=True)
    files.replace_text(output / "grid.toml", grids.format_grids({cell: (slews, loads)}, f"Grid of {cell} that was scanned"))
    write_rows(output / "points.csv", rows)
    for item in compare(rows, slews, loads, bound):
        print(f"grid_scan: {cell} {item['arc']} {item['table']} cell {item['grid_cell']}: worst checked "
              f"{item['checked']:.3f}, worst {item['worst']:.3f}", flush=True)
    print(f"grid_scan: {cell} done in {time.monotonic() - start:.0f} s, points in {output}", flush=True)


def command_summary(arguments):
    bound = grids.Bound.from_limits(cli.LIMITS)
    compared, verdicts = [], []
    for folder in arguments.folders:
        cell, slews, loads = read_grid(folder / "grid.toml")
        rows = read_rows(folder / "points.csv")
        for item in compare(rows, slews, loads, bound):
            compared.append({"cell": cell, **item})
        verdicts.append((cell, len(slews), len(loads), worst_checked(rows, bound)))
    admitted = within(compared, arguments.widest_slew, arguments.widest_load)
    if not admitted:
        raise ScanError(f"no scanned grid cell lies within {arguments.widest_slew:g} and {arguments.widest_load:g}")
    ratio, target, largest = target_of(admitted)
    widest_slew, widest_load = widest(admitted)
    wider = [item for item in compared if item not in admitted]

    # Tables of the grid cells that reach the significant share, largest ratio first
    print("| Cell | Arc | Table | Grid cell (ns, pF) | Worst checked | Worst | Ratio |")
    print("|---|---|---|---|---|---|---|")
    counted = sorted((item for item in compared if item["worst"] >= SIGNIFICANT),
                     key=lambda item: -item["worst"] / item["checked"])
    for item in counted[:arguments.rows]:
        note = " (wider, split first)" if item in wider else ""
        print(f"| `{item['cell']}` | {item['arc']} | `{item['table']}` | {item['slews'][0]:g} to {item['slews'][1]:g}, "
              f"{item['loads'][0]:g} to {item['loads'][1]:g}{note} | {item['checked']:.3f} | {item['worst']:.3f} at "
              f"{item['worst_point'][0]:.4g}, {item['worst_point'][1]:.4g} | {item['worst'] / item['checked']:.3f} |")

    # The grid check's first round on each scanned grid
    for cell, slew_count, load_count, (ratio_checked, row) in verdicts:
        print(f"{cell} on {slew_count} by {load_count}: worst checked point {ratio_checked:.3f} of the bound "
              f"({row['arc']} {row['table']} at {row['slew']:.4g} ns, {row['load']:.4g} pF)")
    everything = max(compared, key=lambda item: item["worst"] / item["checked"] if item["checked"] > 0 else math.inf)
    print(f"{len(compared)} tables in scanned grid cells, {len(wider)} of them wider than the admitted intervals, "
          f"{len(counted)} at {SIGNIFICANT} of the bound or more; "
          f"largest ratio {ratio:.3f} ({largest['cell']} {largest['arc']} {largest['table']}), target {target:.2f}; "
          f"largest ratio of any table {everything['worst'] / everything['checked']:.3f} at worst "
          f"{everything['worst']:.3f}; widest intervals {widest_slew:.4g} and {widest_load:.4g}")
    if arguments.check:
        commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True).stdout.strip() or "not a git checkout"
        folders = " ".join(str(folder) for folder in arguments.folders)
        text = (f"# Grid check of usher grid. Written by scripts/grid_scan.py summary from the scans of commit {commit}\n"
                f"# ({folders}).\n"
                f"# target: largest ratio {ratio:.3f} of a grid cell's worst point to its worst checked point, over the\n"
                f"# tables at {SIGNIFICANT} of the bound or more in grid cells no wider than widest_*, the widest scanned\n"
                f"# intervals admitted{admitted_text(arguments)}, as the ratio of their ends (rounded up at the sixth\n"
                f"# decimal); usher grid splits a wider one before the target applies.\n"
                f"target = {target:.2f}\n"
                f"widest_input_transition = {math.ceil(widest_slew * 1e6) / 1e6:.6f}\n"
                f"widest_load = {math.ceil(widest_load * 1e6) / 1e6:.6f}\n")
        files.replace_text(arguments.check, text)
        print(f"grid_scan: {arguments.check} written")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Dense scans of grid cells against the points that usher grid checks. With --cell, simulate the "
                    "cell's grid, checked points and scans into OUTPUT/CELL; with --summary, measure the ratio, "
                    "target and widest intervals over every cell folder in OUTPUT.")
    parser.add_argument("output", type=Path, help="folder of the scans, one folder a cell")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--cell", help="kit cell to scan, with kit facts and a grid")
    action.add_argument("--summary", action="store_true", help="summarise the scanned cells")
    parser.add_argument("--corner", default="typ", help="measured corner (default: typ)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (default: 1)")
    parser.add_argument("--worst", type=int, default=2, help="grid cells scanned a table kind (default: 2)")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder (default: build/)")
    parser.add_argument("--rows", type=int, default=20, help="summary rows to print (default: 20)")
    parser.add_argument("--check", type=Path, help="grid check file that --summary writes")
    parser.add_argument("--widest-input-transition", dest="widest_slew", type=float, default=math.inf,
                        help="widest ratio of slew interval ends admitted to the target (default: every scan)")
    parser.add_argument("--widest-load", type=float, default=math.inf,
                        help="widest ratio of load interval ends admitted to the target (default: every scan)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.summary:
            arguments.folders = sorted(path for path in arguments.output.iterdir() if (path / "points.csv").exists()) \
                if arguments.output.is_dir() else []
            if not arguments.folders:
                raise ScanError(f"{arguments.output} holds no scanned cell")
            command_summary(arguments)
        else:
            command_run(arguments)
    except (ScanError, grids.GridError, cli.UsherError, measure.MeasureError, kit.KitError,
            SimulationError) as error:
        sys.exit(f"grid_scan: {error}")


if __name__ == "__main__":
    main()
