"""Liberty tree"""

from __future__ import annotations

from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


@dataclass
class Attribute:
    name: str
    value: str
    line: int = field(default=0, compare=False, repr=False)

    def copy(self) -> Attribute:
        return Attribute(self.name, self.value, self.line)


@dataclass
class ComplexAttribute:
    name: str
    values: list[str]
    line: int = field(default=0, compare=False, repr=False)

    def copy(self) -> ComplexAttribute:
        return ComplexAttribute(self.name, list(self.values), self.line)


@dataclass
class Group:
    """A Liberty group whose children keep their source order.

    Values are held as the exact source text, quotes included. Arguments
    are compared without their quotes only in find(). A library read from
    text keeps the comments ahead of it in opening, as they were written.
    """

    name: str
    args: list[str] = field(default_factory=list)
    children: list = field(default_factory=list)
    line: int = field(default=0, compare=False, repr=False)
    opening: str = field(default="", compare=False, repr=False)

    def copy(self) -> Group:
        return Group(self.name, list(self.args), [child.copy() for child in self.children], self.line, self.opening)

    def label(self) -> str:
        text = f"{self.name} ({', '.join(self.args)})"
        if self.line:
            text += f" at line {self.line}"
        return text

    def groups(self, name: str | None = None) -> list[Group]:
        return [child for child in self.children
                if isinstance(child, Group) and (name is None or child.name == name)]

    def find(self, name: str, arg: str | None = None) -> Group | None:
        """First subgroup of that name, and with that first argument if one is given."""
        wanted = None if arg is None else unquote(arg)
        for child in self.children:
            if not isinstance(child, Group) or child.name != name:
                continue
            if wanted is None or (child.args and unquote(child.args[0]) == wanted):
                return child
        return None

    def attribute(self, name: str) -> str | None:
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child.value
        return None

    def value(self, name: str) -> str | None:
        text = self.attribute(name)
        return None if text is None else unquote(text)

    def complex(self, name: str) -> list[str] | None:
        for child in self.children:
            if isinstance(child, ComplexAttribute) and child.name == name:
                return child.values
        return None

    def set(self, name: str, value: str | list[str]) -> None:
        """Replace the first attribute of that name, or add one ahead of the subgroups.

        A string sets a simple attribute and a list sets a complex one. The
        text is stored as given, so a value that needs quotes must carry them.
        """
        if isinstance(value, str):
            kind, node = Attribute, Attribute(name, value)
        else:
            kind, node = ComplexAttribute, ComplexAttribute(name, [str(item) for item in value])

        # replace in place
        for index, child in enumerate(self.children):
            if isinstance(child, kind) and child.name == name:
                node.line = child.line
                self.children[index] = node
                return

        # insert before the first subgroup
        for index, child in enumerate(self.children):
            if isinstance(child, Group):
                self.children.insert(index, node)
                return
        self.children.append(node)

    def append(self, child: Group | Attribute | ComplexAttribute) -> None:
        if not isinstance(child, (Group, Attribute, ComplexAttribute)):
            raise TypeError(f"cannot append {type(child).__name__} to group {self.name}")
        self.children.append(child)
