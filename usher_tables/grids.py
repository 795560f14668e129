"""Characterisation grids per cell"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .files import locked, read_toml, replace_text, update_text

GRIDS_FILE = Path(__file__).with_name("grids.toml")
CHECK_FILE = Path(__file__).with_name("grid_check.toml")
LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "usher.limits.toml"


class GridError(ValueError):
    pass


def load_grids(path=GRIDS_FILE):
    path = Path(path)
    table = read_toml(path, GridError)
    grids = {}
    for cell, entry in table.items():
        unknown = set(entry) - {"input_transition", "load"}
        if unknown or len(entry) != 2:
            raise GridError(f"{path}: [{cell}] must hold input_transition and load only")
        slews = [float(value) for value in entry["input_transition"]]
        loads = [float(value) for value in entry["load"]]
        for name, axis in (("input_transition", slews), ("load", loads)):
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] <= 0:
                raise GridError(f"{path}: [{cell}] {name} must hold two or more rising positive values")
        grids[cell] = (slews, loads)
    return grids


def grid_of(cell, path=GRIDS_FILE, corner="typ", build=None):
    grids = load_grids(path)
    if cell not in grids:
        folder = f" --build {build}" if build else ""
        raise GridError(f"{path}: no grid for {cell}; make one with usher grid{folder} --corner {corner} --cell {cell} "
                        "--jobs 4")
    return grids[cell]


def union(first, second):
    """Every point of two grids on each axis."""
    return sorted(set(first[0]) | set(second[0])), sorted(set(first[1]) | set(second[1]))


def starting_grid(cell, template, path=GRIDS_FILE):
    """The template with the points that the cell already has, because one grid serves every corner."""
    grids = load_grids(path) if Path(path).exists() else {}
    return union(template, grids[cell]) if cell in grids else (sorted(template[0]), sorted(template[1]))


def save_grid(cell, grid, comment, path=GRIDS_FILE):
    """Write the cell's grid with the points that the file holds now, so a run at another corner keeps its own.

    The file is read and written under a lock, because two usher grid runs of other cells may end together."""
    with locked(path):
        grids = load_grids(path) if Path(path).exists() else {}
        grids[cell] = union(grid, grids[cell]) if cell in grids else grid
        replace_text(path, format_grids(grids, comment))
    return grids[cell]


def copy_cell_grid(cell, output, corner="typ", path=GRIDS_FILE, build=None):
    """Write one cell's grid to a file of its own unless it holds that grid already, so that make sees no change."""
    return update_text(output, format_grids({cell: grid_of(cell, path, corner, build)},
                                            f"Grid of {cell}, copied from the grid file for make"))


def format_grids(grids, comment):
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    for cell in sorted(grids):
        slews, loads = grids[cell]
        lines += ["", f"[{cell}]"]
        lines.append("input_transition = [" + ", ".join(f"{value:.6g}" for value in slews) + "]")
        lines.append("load = [" + ", ".join(f"{value:.6g}" for value in loads) + "]")
    return "\n".join(lines) + "\n"


class Bound:
    """|model - ngspice| may be a fraction of ngspice or the floor, whichever is larger."""

    def __init__(self, fraction, floor_s):
        if not 0 < fraction < 1 or floor_s < 0:
            raise GridError(f"bound of {fraction} and {floor_s} s is not a usable limit")
        self.fraction = fraction
        self.floor_s = floor_s

    @classmethod
    def from_limits(cls, path):
        path = Path(path)
        table = read_toml(path, GridError)
        try:
            limits = table["limits"]
            return cls(float(limits["arc_error_pct"]) / 100, float(limits["arc_error_ps"]) * 1e-12)
        except (KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: no arc_error_pct and arc_error_ps in [limits] ({error})") from None

    def allowed(self, reference_s):
        return max(self.fraction * abs(reference_s), self.floor_s)

    def misses(self, model_s, reference_s):
        return abs(model_s - reference_s) > self.allowed(reference_s)


def middles(low, high):
    """The arithmetic and the geometric middle of an interval."""
    return (low + high) / 2, math.sqrt(low * high)


def check_values(axis):
    return [value for low, high in zip(axis, axis[1:]) for value in middles(low, high)]


def checked_points(slews, loads):
    """Points between grid points that the grid check simulates: both middles of every
    interval, along either axis or both."""
    slew_checks, load_checks = check_values(slews), check_values(loads)
    points = [(slew, load) for slew in slew_checks for load in loads]
    points += [(slew, load) for slew in slews for load in load_checks]
    points += [(slew, load) for slew in slew_checks for load in load_checks]
    return points


def interval_of(axis, value):
    """Index of the interval that holds the value strictly inside, or None on a grid value."""
    if position(axis, value) is not None:
        return None
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < value < high:
            return index
    raise GridError(f"{value:g} lies outside the grid from {axis[0]:g} to {axis[-1]:g}")


def position(axis, value):
    """Index of the value in the axis, or None."""
    for index, item in enumerate(axis):
        if np.isclose(value, item, rtol=1e-9):
            return index
    return None


def split_value(low, high):
    """The geometric middle of an interval, to four significant digits where that stays inside."""
    exact = math.sqrt(low * high)
    rounded = float(f"{exact:.4g}")
    return rounded if low < rounded < high else exact


def split_wide(axis, widest):
    """The axis with every interval whose ends differ by more than the ratio widest split at its middle."""
    axis = sorted(axis)
    while True:
        wide = [(low, high) for low, high in zip(axis, axis[1:]) if high / low > widest]
        if not wide:
            return axis
        axis = sorted(set(axis) | {split_value(low, high) for low, high in wide})


def refine(slews, loads, failures):
    """Axes with each interval that holds a failed point split at its geometric middle.

    A failed point inside a grid cell in both axes splits only the axis whose
    points on the cell's edges (the same value at the grid values around it) fail
    too, and both axes when neither does."""
    failed = set(failures)
    new_slews, new_loads = set(slews), set(loads)
    for slew, load in failed:
        slew_index, load_index = interval_of(slews, slew), interval_of(loads, load)
        if slew_index is not None and load_index is not None:
            slew_edges = any((slew, value) in failed for value in loads[load_index:load_index + 2])
            load_edges = any((value, load) in failed for value in slews[slew_index:slew_index + 2])
            if slew_edges or not load_edges:
                new_slews.add(split_value(*slews[slew_index:slew_index + 2]))
            if load_edges or not slew_edges:
                new_loads.add(split_value(*loads[load_index:load_index + 2]))
        elif slew_index is not None:
            new_slews.add(split_value(*slews[slew_index:slew_index + 2]))
        elif load_index is not None:
            new_loads.add(split_value(*loads[load_index:load_index + 2]))
    return sorted(new_slews), sorted(new_loads)


@dataclass(frozen=True)
class Check:
    """Share of the bound that a checked point may reach, and the widest intervals that the scans covered."""

    target: float
    widest_slew: float
    widest_load: float

    @classmethod
    def from_file(cls, path=CHECK_FILE):
        path = Path(path)
        table = read_toml(path, GridError)
        try:
            check = cls(float(table["target"]), float(table["widest_input_transition"]), float(table["widest_load"]))
        except (KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: no target, widest_input_transition and widest_load ({error})") from None
        if not 0 < check.target <= 1:
            raise GridError(f"{path}: target {check.target:g} is not a share of the bound above 0 and at most 1")
        for name, value in (("widest_input_transition", check.widest_slew), ("widest_load", check.widest_load)):
            if not 1 < value < math.inf:
                raise GridError(f"{path}: {name} {value:g} is not a ratio of interval ends above 1")
        return check

    def split(self, slews, loads):
        return split_wide(slews, self.widest_slew), split_wide(loads, self.widest_load)


# Copy one cell's grid for make: python -m usher_tables.grids CELL CORNER OUTPUT BUILD
if __name__ == "__main__":
    cell, corner, output, build = sys.argv[1:]
    try:
        copy_cell_grid(cell, output, corner, build=build)
    except GridError as error:
        sys.exit(f"usher grid: {error}")
