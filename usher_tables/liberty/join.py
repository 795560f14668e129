"""Library join"""

from __future__ import annotations

from itertools import zip_longest

from .tree import Attribute, Group, LibertyError, unquote

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")


def cells_of(library: Group) -> list[Group]:
    return library.groups("cell")


def header_of(library: Group) -> Group:
    """Copy of a library without its cells."""
    children = [child.copy() for child in library.children
                if not (isinstance(child, Group) and child.name == "cell")]
    return Group(library.name, list(library.args), children, library.line)


def _template_key(group: Group) -> tuple[str, str]:
    if len(group.args) != 1:
        raise LibertyError(f"{group.label()}: a template needs exactly one name")
    return group.name, unquote(group.args[0])


def _cell_name(cell: Group) -> str:
    if len(cell.args) != 1:
        raise LibertyError(f"{cell.label()}: a cell needs exactly one name")
    return unquote(cell.args[0])


def _check_units(header: Group, library: Group) -> None:
    # A cell written in other units would be joined silently, so units must match where both give them
    source = unquote(library.args[0]) if library.args else "?"
    for child in library.children:
        if isinstance(child, Group) or not child.name.endswith("_unit"):
            continue
        ours = header.attribute(child.name) if isinstance(child, Attribute) else header.complex(child.name)
        theirs = child.value if isinstance(child, Attribute) else child.values
        if ours is not None and ours != theirs:
            raise LibertyError(f"{child.name} of library {source} is {theirs}, the header has {ours}")


def _header_children(group: Group) -> list:
    return [child for child in group.children
            if not (isinstance(child, Group) and child.name in TEMPLATE_GROUPS + ("cell",))]


def _same(one: str, two: str) -> bool:
    # A number is compared by value, so 1.20 and 1.2 agree
    if one == two:
        return True
    try:
        return float(unquote(one)) == float(unquote(two))
    except ValueError:
        return False


def _text(node) -> str:
    return node.value if isinstance(node, Attribute) else f"({', '.join(node.values)})"


def _difference(ours: list, theirs: list) -> str | None:
    for one, two in zip_longest(ours, theirs):
        if two is None:
            return f"{one.name} is not in the expected header"
        if one is None:
            return f"{two.name} is missing"
        if type(one) is not type(two) or one.name != two.name:
            return f"{one.name} stands where the expected header has {two.name}"
        if isinstance(one, Group):
            if len(one.args) != len(two.args) or not all(map(_same, one.args, two.args)):
                return f"{one.name} is ({', '.join(one.args)}), expected ({', '.join(two.args)})"
            inner = _difference(one.children, two.children)
            if inner:
                return f"{one.name} ({', '.join(one.args)}) {inner}"
            continue
        texts = [[node.value] if isinstance(node, Attribute) else node.values for node in (one, two)]
        if len(texts[0]) != len(texts[1]) or not all(map(_same, *texts)):
            return f"{one.name} is {_text(one)}, expected {_text(two)}"
    return None


def header_difference(library: Group, expected: Group) -> str | None:
    """The first name or attribute of a library's header that differs from an expected header.

    Templates and cells are left out, and numbers are compared by value.
    """
    if [unquote(arg) for arg in library.args] != [unquote(arg) for arg in expected.args]:
        return f"library is {', '.join(library.args)}, expected {', '.join(expected.args)}"
    return _difference(_header_children(library), _header_children(expected))


def join(header: Group, cells: list[Group]) -> Group:
    """One library from a header library and per-cell libraries.

    Templates of the cell libraries are added to the header's once each, and
    their cells follow in the order given.
    """
    if header.name != "library":
        raise LibertyError(f"header {header.label()} is not a library group")
    if cells_of(header):
        names = ", ".join(_cell_name(cell) for cell in cells_of(header))
        raise LibertyError(f"header library {unquote(header.args[0]) if header.args else ''} holds cells ({names})")

    result = header.copy()

    # collect the templates of the header
    templates: dict[tuple[str, str], Group] = {}
    for group in result.groups():
        if group.name in TEMPLATE_GROUPS:
            key = _template_key(group)
            if key in templates and templates[key] != group:
                raise LibertyError(f"header defines {key[0]} {key[1]} twice with different content")
            templates[key] = group

    # add the templates of the cell libraries
    for library in cells:
        if library.name != "library":
            raise LibertyError(f"{library.label()} is not a library group")
        _check_units(result, library)
        for group in library.groups():
            if group.name not in TEMPLATE_GROUPS:
                continue
            key = _template_key(group)
            known = templates.get(key)
            if known is None:
                templates[key] = group
                result.append(group.copy())
            elif known != group:
                source = unquote(library.args[0]) if library.args else "?"
                raise LibertyError(f"{key[0]} {key[1]} of library {source} differs from the one already joined")

    # append the cells in the given order
    seen: dict[str, str] = {}
    for library in cells:
        source = unquote(library.args[0]) if library.args else "?"
        for cell in cells_of(library):
            name = _cell_name(cell)
            if name in seen:
                raise LibertyError(f"cell {name} is in library {seen[name]} and again in library {source}")
            seen[name] = source
            result.append(cell.copy())
    return result
