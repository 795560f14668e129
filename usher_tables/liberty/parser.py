"""Liberty parser"""

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import Attribute, ComplexAttribute, Group, LibertyError

TERMINAL_TEXT = {
    "LPAR": "'('",
    "RPAR": "')'",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "COLON": "':'",
    "SEMICOLON": "';'",
    "COMMA": "','",
    "NAME": "a name",
    "STRING": "a quoted string",
    "BARE": "a value",
    "WORD": "a value",
    "_LINE_END": "a line end",
    "$END": "end of file",
}


# Block and line comments ahead of the first group, with the blanks between them
COMMENT = re.compile(r"/\*[\s\S]*?\*/|//[^\n]*")
OPENING = re.compile(rf"(?:\s*(?:{COMMENT.pattern}))*")


class Builder(Transformer):
    def group(self, children):
        name = children[0]
        rest = children[1:]
        args = rest.pop(0) if rest and isinstance(rest[0], list) else []
        return Group(str(name), args, rest, name.line)

    def attribute(self, children):
        name, value = children
        text = str(value)
        if value.type == "BARE":
            text = text.rstrip()
        return Attribute(str(name), text, name.line)

    def complex(self, children):
        name = children[0]
        values = children[1] if len(children) > 1 else []
        return ComplexAttribute(str(name), values, name.line)

    def arguments(self, children):
        return [str(token) for token in children]

    def start(self, children):
        return children[0]


@lru_cache(maxsize=1)
def grammar_parser() -> Lark:
    grammar = (Path(__file__).with_name("grammar.lark")).read_text()
    return Lark(grammar, parser="lalr", lexer="contextual", transformer=Builder(),
                maybe_placeholders=False, propagate_positions=False)


def _expected(names) -> str:
    texts = sorted({TERMINAL_TEXT.get(name, name) for name in names})
    return " or ".join(texts)


def _open_group(error: UnexpectedToken) -> str:
    # Name the innermost group still open, taken from the parser's value stack
    parser = getattr(error, "interactive_parser", None)
    stack = getattr(getattr(parser, "parser_state", None), "value_stack", None) or []
    opened = None
    for index, item in enumerate(stack):
        if isinstance(item, Token) and item.type == "LBRACE":
            names = [entry for entry in stack[:index] if isinstance(entry, Token) and entry.type == "NAME"]
            if names:
                opened = names[-1]
    if opened is None:
        return "no library group"
    return f"unexpected end of file, group {opened} opened at line {opened.line} is not closed"


def _error(error: UnexpectedInput, text: str, source: str) -> LibertyError:
    line = getattr(error, "line", None)
    column = getattr(error, "column", None)
    if not isinstance(line, int) or line < 1:
        line = text.count("\n") + 1
        column = len(text) - text.rfind("\n")

    if isinstance(error, UnexpectedCharacters):
        character = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        reason = f"unexpected character {character!r}, expected {_expected(error.allowed)}"
    elif isinstance(error, UnexpectedToken) and error.token.type == "$END":
        reason = _open_group(error)
    elif isinstance(error, UnexpectedToken):
        # A token from the fallback lexer can run to the end of the line, so show its first word
        shown = error.token.value
        if error.token.type in ("BARE", "WORD"):
            shown = shown.split()[0]
        reason = f"unexpected {shown!r}, expected {_expected(error.expected)}"
    elif isinstance(error, UnexpectedEOF):
        reason = "unexpected end of file"
    else:
        reason = type(error).__name__
    return LibertyError(f"{source}:{line}:{column}: {reason}")


def parse(text: str, source: str = "<text>") -> Group:
    """Parse Liberty text and return its library group."""
    try:
        top = grammar_parser().parse(text)
    except UnexpectedInput as error:
        raise _error(error, text, source) from None

    if top.name != "library":
        raise LibertyError(f"{source}:{top.line}:1: top group is '{top.name}', expected 'library'")
    top.opening = opening_comment(text)
    return top


def opening_comment(text: str) -> str:
    """The comments ahead of the library group, as written, or an empty string."""
    return OPENING.match(text).group().strip()


def comments_of(opening: str) -> list[str]:
    """Each block or line comment of an opening comment."""
    return [comment.rstrip() for comment in COMMENT.findall(opening)]


def parse_file(path: str | Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from None
    return parse(text, str(path))
