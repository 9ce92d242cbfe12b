"""Check of an SDF file against the Verilog models: every IOPATH has a positive delay and a path to annotate."""

import re
from dataclasses import dataclass

TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"]*")|([^\s()"]+))')
HEADER = {"SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
          "TEMPERATURE", "TIMESCALE"}
PATH = re.compile(r"\s*(?:if \((?P<condition>[^()]+)\) )?\((?:(?P<edge>posedge|negedge) )?(?P<source>\w+) => "
                  r"(?:\((?P<output>\w+) : 1'b[01]\)|(?P<plain>\w+))\) = ")


class SdfError(ValueError):
    pass


@dataclass(frozen=True)
class Iopath:
    cell: str
    instance: str
    condition: str
    edge: str
    source: str
    destination: str
    delays: tuple


def compact(condition):
    return "".join(condition.split()) if condition else None


def tree(text):
    """The nested lists of an SDF file, which must hold one DELAYFILE."""
    stack = [[]]
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SdfError(f"unreadable text at offset {position}: {text[position:position + 30]!r}")
        position = match.end()
        opening, closing, string, atom = match.groups()
        if opening:
            stack.append([])
        elif closing:
            if len(stack) == 1:
                raise SdfError(f"a ')' without its '(' at offset {position}")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(string or atom)
    if len(stack) != 1:
        raise SdfError(f"the file ends inside {len(stack) - 1} groups")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SdfError("expected one DELAYFILE")
    return stack[0][0]


def rvalue(group):
    """The numbers of one delay value, () or (a), (a:b:c) or (a::c)."""
    if not isinstance(group, list) or len(group) > 1 or any(isinstance(item, list) for item in group):
        raise SdfError(f"delay value {group!r} is not read")
    if not group:
        return ()
    fields = group[0].split(":")
    if len(fields) not in (1, 3) or not any(fields):
        raise SdfError(f"delay value {group[0]!r} is not read")
    try:
        return tuple(float(field) for field in fields if field)
    except ValueError:
        raise SdfError(f"delay value {group[0]!r} is not a number") from None


def iopath(entry, cell, instance, condition):
    if len(entry) < 4 or len(entry) > 15:
        raise SdfError(f"{instance}: IOPATH {entry!r} is not read")
    source, destination = entry[1], entry[2]
    edge = None
    if isinstance(source, list):
        if len(source) != 2 or source[0] not in ("posedge", "negedge"):
            raise SdfError(f"{instance}: IOPATH port {source!r} is not read")
        edge, source = source
    if not isinstance(source, str) or not isinstance(destination, str):
        raise SdfError(f"{instance}: IOPATH ports {entry[1]!r} {entry[2]!r} are not read")
    delays = tuple(rvalue(value) for value in entry[3:])
    return Iopath(cell, instance, compact(condition), edge, source, destination, delays)


def iopaths(text):
    """Every IOPATH of an SDF file with its cell, instance and condition."""
    records = []
    timescale = None
    for group in tree(text)[1:]:
        if not isinstance(group, list) or not group:
            raise SdfError(f"{group!r} is not read")
        if group[0] in HEADER:
            if group[0] == "TIMESCALE":
                timescale = group[1:]
            continue
        if group[0] != "CELL":
            raise SdfError(f"{group[0]} is not read")

        # Cell type and instance
        fields = {item[0]: item[1:] for item in group[1:] if isinstance(item, list) and item}
        if len(group) < 3 or len(fields.get("CELLTYPE", [])) != 1 or "INSTANCE" not in fields \
                or len(fields["INSTANCE"]) > 1:
            raise SdfError(f"a CELL without one CELLTYPE and INSTANCE: {group[1:3]!r}")
        cell = fields["CELLTYPE"][0].strip('"')
        instance = fields["INSTANCE"][0] if fields["INSTANCE"] else ""

        for item in group[1:]:
            if not isinstance(item, list) or not item:
                raise SdfError(f"{instance}: {item!r} is not read")
            if item[0] in ("CELLTYPE", "INSTANCE", "TIMINGCHECK"):
                continue
            if item[0] != "DELAY":
                raise SdfError(f"{instance}: {item[0]} is not read")
            for block in item[1:]:
                if not isinstance(block, list) or block[:1] != ["ABSOLUTE"]:
                    raise SdfError(f"{instance}: DELAY {block[:1]!r} is not read, only ABSOLUTE")
                for entry in block[1:]:
                    if not isinstance(entry, list) or not entry:
                        raise SdfError(f"{instance}: {entry!r} is not read")
                    if entry[0] == "INTERCONNECT" and len(entry) >= 4:
                        continue
                    if entry[0] == "IOPATH":
                        records.append(iopath(entry, cell, instance, None))
                        continue
                    expression = entry[1:-1]
                    if entry[0] != "COND" or not expression or any(isinstance(item, list) for item in expression) \
                            or not isinstance(entry[-1], list) or entry[-1][:1] != ["IOPATH"]:
                        raise SdfError(f"{instance}: {entry[:3]!r} is not read")
                    records.append(iopath(entry[-1], cell, instance, " ".join(expression)))
    if timescale != ["1ns"]:
        raise SdfError(f"TIMESCALE {timescale} is not 1ns, the models' unit")
    return records


def specify_paths(models):
    """Module paths of each module of a Verilog model file, as written by ocelx.verilog."""
    paths = {}
    name = None
    for line in models.splitlines():
        if line.startswith("module "):
            name = line.split()[1]
            paths[name] = []
        match = PATH.match(line)
        if match:
            paths[name].append((compact(match["condition"]), match["edge"], match["source"],
                                match["output"] or match["plain"]))
    return paths


def check(text, models):
    """The IOPATHs of an SDF file, which must each have a positive delay and annotate the models fully."""
    paths = specify_paths(models)
    records = iopaths(text)
    if not records:
        raise SdfError("no IOPATH")

    # Each IOPATH has delays and a path to annotate
    for record in records:
        arc = f"{record.instance} {record.source} -> {record.destination}"
        values = [value for delay in record.delays for value in delay]
        if not values or min(values) <= 0:
            raise SdfError(f"{arc}: delays {record.delays} are not all positive")
        if not any(source == record.source and destination == record.destination
                   and record.edge in (None, edge) and record.condition in (None, condition)
                   for condition, edge, source, destination in paths.get(record.cell, [])):
            raise SdfError(f"{arc}: no path in the model of {record.cell} under {record.condition}")

    # Each path of an annotated cell takes an IOPATH, a conditional one its own COND
    for instance, cell in {(record.instance, record.cell) for record in records}:
        for condition, edge, source, destination in paths[cell]:
            if not any(record.instance == instance and record.source == source and record.destination == destination
                       and record.edge in (None, edge) and record.condition == condition for record in records):
                raise SdfError(f"{instance}: no IOPATH for the path {source} -> {destination} under {condition}")
    return records
