"""NLDM table"""

from __future__ import annotations

import math
import re
from bisect import bisect_right
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from .tree import ComplexAttribute, Group, LibertyError, unquote

NUMBER_FORMAT = "%.6g"
SEPARATOR = re.compile(r"[,\s]+")


def _numbers(texts: list[str], what: str) -> list[float]:
    numbers = []
    for text in texts:
        for item in SEPARATOR.split(unquote(text.strip()).strip()):
            if not item:
                continue
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"{what}: {item!r} is not a number") from None
    return numbers


def _format(numbers) -> str:
    return '"' + ", ".join(NUMBER_FORMAT % number for number in numbers) + '"'


def templates_of(library: Group) -> dict[str, Group]:
    """Table templates of a library by name (lu_table_template, power_lut_template and the like)."""
    templates: dict[str, Group] = {}
    for group in library.groups():
        if not group.name.endswith("_template") or not group.args:
            continue
        name = unquote(group.args[0])
        if name in templates and templates[name] != group:
            raise LibertyError(f"template {name} is defined twice with different content "
                               f"({templates[name].label()} and {group.label()})")
        templates[name] = group
    return templates


def _axis(index: list[float], x: float) -> tuple[int, float]:
    # Clamp to the edge interval so that points outside the grid extrapolate from it
    if len(index) == 1:
        return 0, 0.0
    lower = min(max(bisect_right(index, x) - 1, 0), len(index) - 2)
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


@dataclass(eq=False)
class Table:
    """NLDM lookup table.

    values[i, j] belongs to index_1[i] and index_2[j]. A table with one index
    keeps index_2 empty and values as a single column, and a scalar table
    keeps both indices empty and one value.
    """

    index_1: list[float]
    index_2: list[float]
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = [float(x) for x in self.index_1]
        self.index_2 = [float(y) for y in self.index_2]
        values = np.array(self.values, dtype=float)
        if values.ndim == 1:
            values = values.reshape(-1, 1)
        elif values.ndim == 0:
            values = values.reshape(1, 1)

        # check the shape against the indices
        if not self.index_1 and self.index_2:
            raise LibertyError("table has index_2 but no index_1")
        rows = max(len(self.index_1), 1)
        columns = max(len(self.index_2), 1)
        if values.shape != (rows, columns):
            raise LibertyError(f"table values have shape {values.shape}, the indices need ({rows}, {columns})")
        if not np.all(np.isfinite(values)):
            raise LibertyError("table values include a value that is not finite")

        # check that the indices rise strictly
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if not all(math.isfinite(x) for x in index):
                raise LibertyError(f"table {name} includes a value that is not finite")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"table {name} does not rise strictly: {index}")
        self.values = values

    @property
    def dimensions(self) -> int:
        return (1 if self.index_1 else 0) + (1 if self.index_2 else 0)

    def __eq__(self, other):
        if not isinstance(other, Table):
            return NotImplemented
        return (self.index_1 == other.index_1 and self.index_2 == other.index_2
                and np.array_equal(self.values, other.values))

    @classmethod
    def from_group(cls, group: Group, templates: Mapping[str, Group] | None = None) -> Table:
        """Read a table group such as cell_rise (TEMPLATE) { ... }.

        An index that the group does not give is taken from its template,
        which must then be in templates.
        """
        what = group.label()
        template_name = unquote(group.args[0]) if group.args else None
        template = None
        if template_name is not None and template_name != "scalar":
            template = (templates or {}).get(template_name)

        if group.complex("index_3") is not None or (template is not None and template.complex("index_3") is not None):
            raise LibertyError(f"{what}: tables with index_3 are not supported")

        # take the indices from the group, else from the template
        own = {name: group.complex(name) for name in ("index_1", "index_2")}
        if own["index_1"] is None and template is None:
            if template_name is None:
                raise LibertyError(f"{what}: no template and no index_1")
            if template_name != "scalar":
                raise LibertyError(f"{what}: no index_1 and template {template_name} is not known")
        indices = []
        for name, texts in own.items():
            if texts is None and template is not None:
                texts = template.complex(name)
            indices.append(_numbers(texts, f"{what} {name}") if texts is not None else [])
        index_1, index_2 = indices

        # read one row per index_1 point, or a single row for a table with one index
        rows = group.complex("values")
        if rows is None:
            raise LibertyError(f"{what}: no values")
        numbers = [_numbers([row], f"{what} values row {number}") for number, row in enumerate(rows, 1)]
        if index_2:
            if len(numbers) != len(index_1):
                raise LibertyError(f"{what}: values has {len(numbers)} rows, index_1 has {len(index_1)} points")
            for number, row in enumerate(numbers, 1):
                if len(row) != len(index_2):
                    raise LibertyError(f"{what}: values row {number} has {len(row)} entries, "
                                       f"index_2 has {len(index_2)} points")
            values = np.array(numbers)
        else:
            expected = max(len(index_1), 1)
            if len(numbers) != 1 or len(numbers[0]) != expected:
                counts = ", ".join(str(len(row)) for row in numbers)
                raise LibertyError(f"{what}: values must be one row of {expected} entries, "
                                   f"found {len(numbers)} rows of {counts} entries")
            values = np.array(numbers[0]).reshape(-1, 1)

        try:
            return cls(index_1, index_2, values)
        except LibertyError as error:
            raise LibertyError(f"{what}: {error}") from None

    def to_group(self, name: str, template: str) -> Group:
        children = []
        if self.index_1:
            children.append(ComplexAttribute("index_1", [_format(self.index_1)]))
        if self.index_2:
            children.append(ComplexAttribute("index_2", [_format(self.index_2)]))
        if self.index_2:
            rows = [_format(row) for row in self.values]
        else:
            rows = [_format(self.values[:, 0])]
        children.append(ComplexAttribute("values", rows))
        return Group(name, [template], children)

    def lookup(self, x: float | None = None, y: float | None = None) -> float:
        """Value at (x, y), bilinear inside the grid and linear from the edge interval outside it."""
        dimensions = self.dimensions
        if dimensions == 0:
            return float(self.values[0, 0])
        if x is None or (dimensions == 2 and y is None):
            raise LibertyError(f"a table with {dimensions} indices needs {dimensions} coordinates")
        if dimensions == 1 and y is not None:
            raise LibertyError("a table with one index takes one coordinate")

        row, tx = _axis(self.index_1, float(x))
        if dimensions == 1:
            if len(self.index_1) == 1:
                return float(self.values[0, 0])
            low, high = self.values[row, 0], self.values[row + 1, 0]
            return float(low + tx * (high - low))

        column, ty = _axis(self.index_2, float(y))
        next_row = row + 1 if len(self.index_1) > 1 else row
        next_column = column + 1 if len(self.index_2) > 1 else column
        v = self.values
        return float((1 - tx) * (1 - ty) * v[row, column]
                     + tx * (1 - ty) * v[next_row, column]
                     + (1 - tx) * ty * v[row, next_column]
                     + tx * ty * v[next_row, next_column])
