"""Kit design rules, loaded from rules.toml."""

import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("rules.toml")


class Rules:
    """Rule values by kit name (rules["M1.b"]) or as attributes (rules.M1_b)."""

    def __init__(self, entries, path=TABLE):
        self.entries = entries
        self.path = path

    def __getitem__(self, name):
        return self.entries[name]["value"]

    def __getattr__(self, attribute):
        for name, entry in self.entries.items():
            if name.replace(".", "_") == attribute:
                return entry["value"]
        raise AttributeError(f"{self.path}: no rule {attribute.replace('_', '.', 1)} in the table")

    def __iter__(self):
        return iter(self.entries)

    def what(self, name):
        return self.entries[name]["what"]


def load(path=TABLE):
    try:
        with open(path, "rb") as table:
            entries = tomllib.load(table)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for name, entry in entries.items():
        if not isinstance(entry, dict) or set(entry) != {"value", "what"}:
            raise ValueError(f"{path}: rule {name} needs exactly a value and a what")
        if not isinstance(entry["value"], (int, float)) or isinstance(entry["value"], bool):
            raise ValueError(f"{path}: rule {name} has a value that is not a number")
    return Rules(entries, path)
