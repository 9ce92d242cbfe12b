"""Reader for the Liberty files that the characteriser writes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name=None):
        found = [group for group in self.children(kind) if name is None or group.arguments[:1] == [name]]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: expected one {kind} {name or ''}, found {len(found)}")
        return found[0]

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def number(self, key):
        try:
            return float(self.attributes[key])
        except (KeyError, ValueError):
            raise LibertyError(f"{self.kind} {self.name}: no number {key}") from None


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"unreadable text at offset {position}: {text[position:position + 30]!r}")
        position = match.end()
        comment, string, punctuation, continuation, word = match.groups()
        if string is not None:
            yield ("word", string[1:-1].replace("\\\n", ""))
        elif punctuation is not None:
            yield ("mark", punctuation)
        elif word is not None:
            yield ("word", word)


def parse(text):
    stream = list(tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError("the file ends inside a group")
        token = stream[index]
        if expected is not None and token != ("mark", expected):
            raise LibertyError(f"expected {expected!r}, found {token[1]!r}")
        index += 1
        return token

    def statement(into):
        kind = take()[1]
        mark = take()[1]
        if mark == ":":
            value = take()[1]
            while stream[index] != ("mark", ";"):
                value += " " + take()[1]
            take(";")
            into.attributes[kind] = value
            return
        if mark != "(":
            raise LibertyError(f"{kind}: expected ':' or '(', found {mark!r}")
        arguments = []
        while stream[index] != ("mark", ")"):
            token = take()
            if token != ("mark", ","):
                arguments.append(token[1])
        take(")")
        if stream[index] == ("mark", "{"):
            take("{")
            group = Group(kind, arguments)
            while stream[index] != ("mark", "}"):
                statement(group)
            take("}")
            into.groups.append(group)
        else:
            if stream[index] == ("mark", ";"):
                take(";")
            into.attributes.setdefault(kind, []).append(arguments)

    top = Group("file", [])
    try:
        while index < len(stream):
            statement(top)
    except IndexError:
        raise LibertyError("the file ends inside a statement") from None
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("expected one library group")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text())


def numbers(text):
    return [float(value) for value in text.replace("\\\n", " ").split(",") if value.strip()]


def table(group):
    """Index and value lists of a lookup table group, values row by row."""
    index_1 = numbers(group.attributes["index_1"][0][0])
    index_2 = numbers(group.attributes["index_2"][0][0]) if "index_2" in group.attributes else []
    rows = [numbers(row) for row in group.attributes["values"][0]]
    return index_1, index_2, rows


def product(text):
    """The levels that a when of the form A & !B names, by pin."""
    levels = {}
    for literal in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", literal)
        if not match or match[2] in levels:
            raise LibertyError(f"when {text!r} is not a product of pins")
        levels[match[2]] = 0 if match[1] else 1
    return levels


def scalar(group):
    """The one value of a scalar table group."""
    values = numbers(" ".join(sum(group.attributes.get("values", []), [])))
    if len(values) != 1:
        raise LibertyError(f"{group.kind}: a scalar table holds {len(values)} values")
    return values[0]
