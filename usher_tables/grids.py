"""Characterisation grids per cell"""

import sys
import tomllib
from pathlib import Path

import numpy as np

from .files import replace_text, update_text

GRIDS_FILE = Path(__file__).with_name("grids.toml")


class GridError(ValueError):
    pass


def load_grids(path=GRIDS_FILE):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise GridError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None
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
    """Write the cell's grid with the points that the file holds now, so a run at another corner keeps its own."""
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
        try:
            limits = tomllib.loads(path.read_text())["limits"]
            return cls(float(limits["arc_error_pct"]) / 100, float(limits["arc_error_ps"]) * 1e-12)
        except OSError as error:
            raise GridError(f"{path}: cannot read ({error.strerror})") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise GridError(f"{path}: no arc_error_pct and arc_error_ps in [limits] ({error})") from None

    def allowed(self, reference_s):
        return max(self.fraction * abs(reference_s), self.floor_s)

    def misses(self, model_s, reference_s):
        return abs(model_s - reference_s) > self.allowed(reference_s)


def midpoints(axis):
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def between_points(slews, loads):
    """Points halfway between grid points along either axis or both."""
    slew_mid, load_mid = midpoints(slews), midpoints(loads)
    points = [(slew, load) for slew in slew_mid for load in loads]
    points += [(slew, load) for slew in slews for load in load_mid]
    points += [(slew, load) for slew in slew_mid for load in load_mid]
    return points


def position(axis, value):
    """Index of the value in the axis, or None."""
    for index, item in enumerate(axis):
        if np.isclose(value, item, rtol=1e-9):
            return index
    return None


def refine(slews, loads, failures):
    """Axes with the midpoint of each interval that holds a failed point added.

    A failed point halfway in both axes adds only the axis whose edge midpoints
    beside it fail too, and both axes when neither does."""
    slew_mid, load_mid = midpoints(slews), midpoints(loads)
    failed = set(failures)
    new_slews, new_loads = set(slews), set(loads)
    for slew, load in failed:
        slew_index, load_index = position(slew_mid, slew), position(load_mid, load)
        if slew_index is not None and load_index is not None:
            slew_edges = any((slew, value) in failed for value in loads[load_index:load_index + 2])
            load_edges = any((value, load) in failed for value in slews[slew_index:slew_index + 2])
            if slew_edges or not load_edges:
                new_slews.add(slew)
            if load_edges or not slew_edges:
                new_loads.add(load)
        elif slew_index is not None:
            new_slews.add(slew)
        elif load_index is not None:
            new_loads.add(load)
    return sorted(new_slews), sorted(new_loads)


# Copy one cell's grid for make: python -m usher_tables.grids CELL CORNER OUTPUT BUILD
if __name__ == "__main__":
    cell, corner, output, build = sys.argv[1:]
    try:
        copy_cell_grid(cell, output, corner, build=build)
    except GridError as error:
        sys.exit(f"usher grid: {error}")
