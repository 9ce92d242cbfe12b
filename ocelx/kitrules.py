"""Rule values stated by the kit's KLayout DRC sources, and their comparison with rules.toml.

The main decks name each rule in an output() call and take its value from
sg13g2_tech_default.json through a `..._value = drc_rules['KEY']` assignment.
sg13g2_maximal.drc states the value as the number after the last "=" of the
output() message. Rule names built in a counted loop ("M#{met_no}.b") are
expanded from the list length and start index written in the deck.
"""

import argparse
import itertools
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ocelx import rules

DEFAULT_KIT = "ihp-sg13g2"
DECKS = Path("libs.tech/klayout/tech/drc/rule_decks")
VALUES_FILE = "sg13g2_tech_default.json"
MAXIMAL_DECK = "sg13g2_maximal.drc"
TOLERANCE = 1e-9

STRING = r""""(?:[^"\\]|\\.)*"|'(?:[^'\\]|\\.)*'"""
OUTPUT_CALL = re.compile(r"\.output\(")
OUTPUT = re.compile(rf"\.output\(\s*(?P<name>{STRING})\s*,\s*(?P<message>{STRING})\s*\)")
INTERPOLATION = re.compile(r"#\{\s*(\w+)\s*\}")
ANY_INTERPOLATION = re.compile(r"#\{[^}]*\}")
ASSIGNMENT = re.compile(
    rf"^[ \t]*(?P<variable>\w+)[ \t]*=[ \t]*drc_rules\[\s*(?P<key>{STRING})\s*\](?P<rest>.*)$", re.M
)
LOOP = re.compile(r"(\w+)(?:\.zip\([^)]*\))?\.each_with_index\s+do\s*\|([^|]*)\|")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
UNIT = re.compile(r"(?:um|µm|μm)?\.?")


class KitError(Exception):
    """The kit's DRC sources are missing or cannot be read."""


@dataclass(frozen=True)
class Statement:
    """One place in the kit that states a rule, with its value or the reason it has none."""

    source: str
    place: str
    value: float | None
    origin: str = ""
    reason: str = ""

    def describe(self):
        return f"{number(self.value)} from {self.origin} in {self.place}"


def number(value):
    return f"{value:.12g}"


def unquote(literal):
    return literal[1:-1]


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def strip_comment_lines(text):
    # Blank whole-line comments instead of dropping them, so that line numbers stay right.
    return "\n".join("" if line.lstrip().startswith("#") else line for line in text.split("\n"))


def parse_outputs(text, place):
    """Return (name, message, line) for every output() call.

    Raises KitError on a call whose arguments are not two string literals.
    """
    calls = [match.start() for match in OUTPUT_CALL.finditer(text)]
    found = {match.start(): match for match in OUTPUT.finditer(text)}
    unparsed = [line_of(text, start) for start in calls if start not in found]
    if unparsed:
        lines = ", ".join(str(line) for line in unparsed)
        raise KitError(f"{place}: cannot read the output() call on line {lines}")
    return [
        (unquote(match["name"]), unquote(match["message"]), line_of(text, match.start()))
        for match in found.values()
    ]


# Counted loops

def array_length(text, start):
    """Count the elements of the Ruby array literal that opens at text[start]."""
    if text.startswith("%w", start):
        end = text.index("]", start)
        return len(text[start + 3:end].split())

    depth = 0
    elements = 0
    pending = False
    for character in text[start:]:
        if character in "([{":
            depth += 1
            if depth == 1:
                continue
        elif character in ")]}":
            depth -= 1
            if depth == 0:
                return elements + pending
        if depth == 1 and character == ",":
            elements += pending
            pending = False
        elif not character.isspace():
            pending = True
    raise ValueError("unclosed array literal")


def loop_numbers(text, variable):
    """Numbers taken by `variable = start + index` inside `list.each_with_index do |..., index|`.

    Returns (numbers, "") or ((), reason).
    """
    sums = list(re.finditer(rf"^[ \t]*{variable}[ \t]*=[ \t]*(\w+)[ \t]*\+[ \t]*(\w+)[ \t]*$", text, re.M))
    if len(sums) != 1:
        return (), f"{variable} is not set once as a start index plus a loop index"
    position = sums[0].start()

    # Start index and loop index
    found = None
    first, second = sums[0].groups()
    for start_operand, index in ((first, second), (second, first)):
        if start_operand.isdigit():
            start = int(start_operand)
        else:
            literal = re.findall(rf"^[ \t]*{start_operand}[ \t]*=[ \t]*(\d+)[ \t]*$", text[:position], re.M)
            if not literal:
                continue
            start = int(literal[-1])
        headers = [
            match for match in LOOP.finditer(text[:position])
            if re.split(r"[\s,()]+", match[2].strip())[-1] == index
        ]
        if headers:
            found = start, headers[-1]
            break
    if found is None:
        return (), f"{variable} is not an integer start index plus the index of an each_with_index loop"
    start, header = found

    # Length of the looped list
    lists = list(re.finditer(rf"^[ \t]*{header[1]}[ \t]*=[ \t]*(?=\[|%w\[)", text[:header.start()], re.M))
    if not lists:
        return (), f"the list {header[1]} looped over for {variable} is not written as an array"
    try:
        length = array_length(text, lists[-1].end())
    except ValueError:
        return (), f"the list {header[1]} looped over for {variable} is not closed"
    return tuple(range(start, start + length)), ""


def expand(name, text):
    """Return ([(rule name, binding)], "") for a rule name that may interpolate loop numbers.

    Returns ([], reason) when a loop cannot be expanded.
    """
    variables = sorted(set(INTERPOLATION.findall(name)))
    if len(ANY_INTERPOLATION.findall(name)) != len(INTERPOLATION.findall(name)):
        return [], "the name interpolates an expression"
    ranges = []
    for variable in variables:
        numbers, reason = loop_numbers(text, variable)
        if reason:
            return [], reason
        ranges.append(numbers)

    names = []
    for values in itertools.product(*ranges):
        binding = dict(zip(variables, values))
        expanded = INTERPOLATION.sub(lambda match: str(binding[match[1]]), name)
        label = ", ".join(f"{variable} = {value}" for variable, value in binding.items())
        names.append((expanded, label))
    return names, ""


# Main decks

def json_value(drc_rules, key, rest):
    """Return (value, reason) for drc_rules[key] converted as the deck converts it."""
    if key not in drc_rules:
        return None, f"drc_rules has no key {key}"
    value = drc_rules[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None, f"drc_rules[{key!r}] is {value!r}, not a number"
    conversion = rest.split("#")[0].strip()
    if conversion == ".to_f":
        return float(value), ""
    if conversion == ".to_i":
        return float(math.trunc(value)), ""
    return None, f"drc_rules[{key!r}] is followed by {conversion!r}, which is not evaluated here"


def main_statements(folder, drc_rules):
    decks = sorted(path for path in folder.rglob("*.drc") if path.name != MAXIMAL_DECK)
    texts = {
        path.relative_to(folder).as_posix(): strip_comment_lines(path.read_text(encoding="utf-8"))
        for path in decks
    }

    # Value assignments
    assignments = {}
    for place, text in texts.items():
        for match in ASSIGNMENT.finditer(text):
            entry = (place, unquote(match["key"]), match["rest"])
            assignments.setdefault(match["variable"], []).append(entry)

    statements = {}
    calls = 0
    for place, text in texts.items():
        for name, message, line in parse_outputs(text, place):
            calls += 1
            where = f"{place} line {line}"
            value, origin, reason = main_value(message, place, assignments, drc_rules)
            names, failure = expand(name, text)
            if failure:
                reason = f"the name {name} is not expanded, {failure}"
                statement = Statement("main", where, None, reason=reason)
                statements.setdefault(name, []).append(statement)
                continue
            for expanded, label in names:
                spot = f"{where} ({label})" if label else where
                statement = Statement("main", spot, value, origin, reason)
                statements.setdefault(expanded, []).append(statement)

    if calls == 0:
        raise KitError(f"{folder}: no output() call found in the main decks")
    return statements


def main_value(message, place, assignments, drc_rules):
    """Return (value, origin, reason) for the `..._value` variable in an output() message."""
    variables = sorted({name for name in INTERPOLATION.findall(message) if name.endswith("_value")})
    if not variables:
        return None, "", "its message interpolates no ..._value variable"
    if len(variables) > 1:
        return None, "", f"its message interpolates several value variables ({', '.join(variables)})"
    variable = variables[0]

    candidates = assignments.get(variable, [])
    local = [entry for entry in candidates if entry[0] == place]
    candidates = local or candidates
    if not candidates:
        return None, "", f"{variable} has no drc_rules assignment"
    if len({(key, rest.strip()) for _, key, rest in candidates}) > 1:
        return None, "", f"{variable} is assigned from several drc_rules keys"

    _, key, rest = candidates[0]
    value, reason = json_value(drc_rules, key, rest)
    return value, f"drc_rules[{key!r}]", reason


# Maximal deck

def maximal_value(message):
    """Return (value, reason) for the literal after the last "=" of a message."""
    if "=" not in message:
        return None, "its message has no '='"
    tail = message.rsplit("=", 1)[1].strip()
    match = NUMBER.match(tail)
    if not match or not UNIT.fullmatch(tail[match.end():].strip()):
        return None, f"its message has no number after the last '=' ({tail!r})"
    return float(match[0]), ""


def maximal_statements(path):
    text = strip_comment_lines(path.read_text(encoding="utf-8"))
    outputs = parse_outputs(text, path.name)
    if not outputs:
        raise KitError(f"{path}: no output() call found in the maximal deck")

    statements = {}
    for name, message, line in outputs:
        value, reason = maximal_value(message)
        statement = Statement("maximal", f"{path.name} line {line}", value, "the literal", reason)
        statements.setdefault(name, []).append(statement)
    return statements


# Kit

def pdk_root_from_environment():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_rules(kit=DEFAULT_KIT, pdk_root=None):
    """Map every rule name stated by the kit to its list of Statements."""
    root = Path(pdk_root) if pdk_root is not None else pdk_root_from_environment()
    kit_folder = root / kit
    if not kit_folder.is_dir():
        raise KitError(f"kit {kit} is not installed (no folder {kit_folder})")
    folder = kit_folder / DECKS
    if not folder.is_dir():
        raise KitError(f"kit {kit} has no rule_decks folder at {folder}")

    # Rule values
    values_path = folder / VALUES_FILE
    if not values_path.is_file():
        raise KitError(f"kit {kit} has no {VALUES_FILE} in {folder}")
    try:
        values = json.loads(values_path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{values_path} cannot be parsed: {error}") from error
    if not isinstance(values, dict) or not isinstance(values.get("drc_rules"), dict):
        raise KitError(f"{values_path} has no drc_rules table")

    maximal_path = folder / MAXIMAL_DECK
    if not maximal_path.is_file():
        raise KitError(f"kit {kit} has no {MAXIMAL_DECK} in {folder}")

    mapping = main_statements(folder, values["drc_rules"])
    for name, statements in maximal_statements(maximal_path).items():
        mapping.setdefault(name, []).extend(statements)
    return mapping


def template_pattern(name):
    parts = re.split(r"#\{[^}]*\}", name)
    return re.compile(".+".join(re.escape(part) for part in parts))


def compare(table_entries, kit_mapping):
    """Return one readable line for each table rule that the kit does not confirm."""
    problems = []
    templates = [name for name in kit_mapping if "#{" in name]
    for name, entry in table_entries.items():
        expected = entry["value"]
        heading = f"{name}: table {number(expected)}"
        statements = kit_mapping.get(name, [])
        readable = [statement for statement in statements if statement.value is not None]

        for statement in statements:
            if statement.value is None:
                problems.append(f"{heading}, not found in {statement.place}, {statement.reason}")

        if not statements:
            matches = [template for template in templates if template_pattern(template).fullmatch(name)]
            hint = ""
            if matches:
                places = ", ".join(f"{template} at {kit_mapping[template][0].place}" for template in matches)
                hint = f", though unexpanded outputs may cover it ({places})"
            problems.append(f"{heading}, not found in the main decks or {MAXIMAL_DECK}{hint}")
            continue

        if any(abs(statement.value - expected) > TOLERANCE for statement in readable):
            stated = ", ".join(statement.describe() for statement in readable)
            problems.append(f"{heading}, kit {stated}")
    return problems


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m ocelx.kitrules", description="Compare rules.toml with the kit's DRC sources."
    )
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit folder under $PDK_ROOT")
    parser.add_argument("--table", type=Path, default=rules.TABLE, help="rule table to compare")
    options = parser.parse_args(arguments)

    try:
        table = rules.load(options.table)
        mapping = kit_rules(options.kit)
    except (KitError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2

    problems = compare(table.entries, mapping)
    for problem in problems:
        print(problem)
    if problems:
        print(f"{options.kit}: {len(problems)} problem(s) in {len(table.entries)} table rules")
        return 1
    print(f"{options.kit}: all {len(table.entries)} table rules agree with the kit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
