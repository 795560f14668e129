"""Liberty tree, parser, writer and tables"""

from .join import cells_of, header_difference, header_of, join
from .parser import parse, parse_file
from .table import Table, templates_of
from .tree import Attribute, ComplexAttribute, Group, LibertyError, unquote
from .writer import write

__all__ = [
    "Attribute",
    "ComplexAttribute",
    "Group",
    "LibertyError",
    "Table",
    "cells_of",
    "header_difference",
    "header_of",
    "join",
    "parse",
    "parse_file",
    "templates_of",
    "unquote",
    "write",
]
