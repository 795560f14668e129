"""Liberty writer"""

from __future__ import annotations

import re
from functools import lru_cache

from .parser import grammar_parser
from .tree import Attribute, ComplexAttribute, Group, LibertyError

INDENT = "  "


@lru_cache(maxsize=1)
def _patterns() -> tuple[re.Pattern, re.Pattern, re.Pattern]:
    # Take the patterns from the grammar so that written text always parses again
    parser = grammar_parser()
    text = {name: parser.get_terminal(name).pattern.to_regexp() for name in ("NAME", "STRING", "BARE", "WORD")}
    name = re.compile(text["NAME"])
    simple = re.compile(f"(?:{text['STRING']})|(?:{text['BARE']})")
    listed = re.compile(f"(?:{text['STRING']})|(?:{text['WORD']})")
    return name, simple, listed


def _check(texts: list[str], pattern: re.Pattern, where: str) -> None:
    for text in texts:
        # The parser drops blanks after an unquoted value, so they cannot be written either
        if not pattern.fullmatch(text) or text != text.strip():
            raise LibertyError(f"{where}: value {text!r} cannot be written as Liberty")


def _check_name(name: str, pattern: re.Pattern, where: str) -> None:
    if not pattern.fullmatch(name):
        raise LibertyError(f"{where}: {name!r} is not a Liberty name")


def _write_group(group: Group, depth: int, lines: list[str]) -> None:
    name, simple, listed = _patterns()
    pad = INDENT * depth
    inner = pad + INDENT
    _check_name(group.name, name, f"group {group.name}")
    _check(group.args, listed, f"group {group.name}")
    lines.append(f"{pad}{group.name} ({', '.join(group.args)}) {{")

    for child in group.children:
        if isinstance(child, Group):
            _write_group(child, depth + 1, lines)
            continue
        if isinstance(child, Attribute):
            _check_name(child.name, name, group.label())
            _check([child.value], simple, f"{group.label()}, attribute {child.name}")
            lines.append(f"{inner}{child.name} : {child.value};")
            continue
        if not isinstance(child, ComplexAttribute):
            raise LibertyError(f"{group.label()} holds a {type(child).__name__}, not a Liberty node")
        _check_name(child.name, name, group.label())

        _check(child.values, listed, f"{group.label()}, attribute {child.name}")
        if child.name == "values" and child.values:
            # write one table row per line, as the kit does
            lines.append(f"{inner}values ( \\")
            for row in child.values[:-1]:
                lines.append(f"{inner}{INDENT}{row}, \\")
            lines.append(f"{inner}{INDENT}{child.values[-1]} \\")
            lines.append(f"{inner});")
        else:
            lines.append(f"{inner}{child.name} ({', '.join(child.values)});")

    lines.append(f"{pad}}}")


def write(group: Group) -> str:
    lines: list[str] = []
    _write_group(group, 0, lines)
    return "\n".join(lines) + "\n"
