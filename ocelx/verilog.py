"""Verilog models with specify blocks, written from a Liberty file.

Plain cells get a gate from the output's function, C-elements an always
block from the statetable that starts at X and goes to X when a timing check
fails. Every timing group becomes its own path, a conditional one under its
sdf_cond, and delays and timing checks come from the middle entry of the
Liberty tables. A cell that does not fit these forms fails.
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

from ocelx import libertyfile
from ocelx.libertyfile import LibertyError

CELL_GROUPS = {"pg_pin", "leakage_power", "pin", "statetable"}
PATH_TYPES = {"combinational", "clear", "preset"}
OPPOSITE = {"L": "H", "H": "L"}
EDGES = {"rising": "posedge", "falling": "negedge"}
WIDTHS = {"fall_constraint": "negedge", "rise_constraint": "posedge"}
SOURCE_EDGES = {
    ("positive_unate", "rise"): "posedge",
    ("positive_unate", "fall"): "negedge",
    ("negative_unate", "rise"): "negedge",
    ("negative_unate", "fall"): "posedge",
}
OUTPUT_LEVELS = {"rise": "1'b1", "fall": "1'b0"}
FORCED_EDGES = {"L": "negedge", "H": "posedge"}
ARC_OUTPUTS = {"clear": ("fall", "L"), "preset": ("rise", "H")}


class VerilogError(ValueError):
    pass


def attribute(group, key):
    if key not in group.attributes:
        raise VerilogError(f"{group.kind} {group.name}: no {key}")
    return group.attributes[key]


def middle(group):
    if "index_1" not in group.attributes and group.arguments == ["scalar"]:
        try:
            return libertyfile.scalar(group)
        except (libertyfile.LibertyError, ValueError) as error:
            raise VerilogError(str(error)) from None
    try:
        index_1, index_2, rows = libertyfile.table(group)
    except (KeyError, ValueError) as error:
        raise VerilogError(f"{group.kind}: unreadable table ({error})") from None
    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if [len(row) for row in rows] != [shape[1]] * shape[0] or shape[0] % 2 == 0 or shape[1] % 2 == 0:
        raise VerilogError(f"{group.kind}: no middle entry in a table of {shape[0]} x {shape[1]} points")
    return rows[shape[0] // 2][shape[1] // 2]


def gate(output, function, inputs):
    """A constant, an input, or one negation of an input, the only functions translated."""
    text = function.strip()
    if text in ("0", "1"):
        return f"  assign {output} = 1'b{text};"
    if text in inputs:
        return f"  buf ({output}, {text});"
    match = re.fullmatch(r"!\s*(\w+)|(\w+)\s*'", text)
    if match and (match[1] or match[2]) in inputs:
        return f"  not ({output}, {match[1] or match[2]});"
    raise VerilogError(f"pin {output}: function {function!r} is not translated")


def state_block(cell, inputs):
    """The always block of a C-element statetable, with its forcing pins first."""
    statetable = cell.child("statetable")
    pins = statetable.arguments[0].split()
    if len(statetable.arguments) != 2 or not set(pins) <= set(inputs):
        raise VerilogError(f"{cell.name}: statetable {statetable.arguments} is not translated")

    # Rows as input levels and next state
    rows = []
    for row in attribute(statetable, "table").split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(pins) or fields[1] != ["-"] or len(fields[2]) != 1 \
                or not set(fields[0]) <= {"L", "H", "-"} or fields[2][0] not in ("L", "H", "N"):
            raise VerilogError(f"{cell.name}: statetable row {row.strip()!r} is not translated")
        rows.append((fields[0], fields[2][0]))

    # Forcing rows name one pin
    forcing = {}
    for levels, following in rows:
        named = [(pin, level) for pin, level in zip(pins, levels) if level != "-"]
        if len(named) == 1 and following != "N" and named[0][0] not in forcing:
            forcing[named[0][0]] = (named[0][1], following)
    data = [pin for pin in pins if pin not in forcing]

    # The rest must be a C-element of the data pins
    expected = {}
    for combination in itertools.product("LH", repeat=len(data)):
        levels = dict(zip(data, combination))
        levels.update({pin: OPPOSITE[level] for pin, (level, _) in forcing.items()})
        expected[tuple(levels[pin] for pin in pins)] = combination[0] if len(set(combination)) == 1 else "N"
    found = {tuple(levels): following for levels, following in rows if sum(level != "-" for level in levels) > 1}
    if len(data) < 2 or found != expected or len(rows) != len(forcing) + len(expected):
        raise VerilogError(f"{cell.name}: statetable is not a C-element of {' '.join(data)}")

    # Next state, the first forcing row outermost. Every pin appears with one sign only, so
    # Verilog's & and | give X exactly where an unknown input could change the state.
    expression = f"{' & '.join(data)} | state & ({' | '.join(data)})"
    for pin, (level, following) in reversed(forcing.items()):
        if following == "L":
            expression = f"{pin if level == 'L' else '~' + pin} & ({expression})"
        else:
            expression = f"{pin if level == 'H' else '~' + pin} | ({expression})"

    lines = [
        "  reg state, notifier;",
        f"  always @({' or '.join(pins)})",
        f"    state = {expression};",
        "  always @(notifier)",
        "    state = 1'bx;",
    ]
    return lines, statetable.arguments[1], forcing


def related_pins(timing, inputs):
    pins = attribute(timing, "related_pin").split()
    if not pins or not set(pins) <= set(inputs):
        raise VerilogError(f"timing related to {pins}: not an input of the cell")
    return pins


def condition(timing, related, inputs):
    """The specify condition of a timing group, its sdf_cond checked against its when."""
    when = timing.attributes.get("when")
    sdf_cond = timing.attributes.get("sdf_cond")
    if when is None and sdf_cond is None:
        return None
    if when is None or sdf_cond is None:
        raise VerilogError(f"timing related to {related}: a when and an sdf_cond go together")

    # Both must be the same product of pins
    literals = {}
    for literal in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", literal)
        if not match or match[2] in literals:
            raise VerilogError(f"timing related to {related}: when {when!r} is not a product of pins")
        literals[match[2]] = "0" if match[1] else "1"
    terms = {}
    for term in sdf_cond.split("&&"):
        match = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not match or match[1] in terms:
            raise VerilogError(f"timing related to {related}: sdf_cond {sdf_cond!r} is not a product of pins")
        terms[match[1]] = match[2]
    if terms != literals:
        raise VerilogError(f"timing related to {related}: sdf_cond {sdf_cond!r} is not when {when!r}")
    if not set(terms) <= set(inputs) - {related}:
        raise VerilogError(f"timing related to {related}: sdf_cond {sdf_cond!r} names other than the other inputs")
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in terms.items())


def paths(output, inputs, forcing):
    """One path a timing group and related pin, edge-sensitive where the group has one table."""
    lines = []
    edges = {}
    sources = {}
    for timing in output.children("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        if kind not in PATH_TYPES:
            raise VerilogError(f"pin {output.name}: timing_type {kind} is not translated")
        for pin in related_pins(timing, inputs):
            arc = f"{pin} => {output.name}"
            delays = {}
            for edge in ("rise", "fall"):
                tables = timing.children(f"cell_{edge}")
                if len(tables) > 1:
                    raise VerilogError(f"{arc}: more than one cell_{edge} table in a group")
                if tables:
                    delays[edge] = middle(tables[0])
            if not delays:
                raise VerilogError(f"{arc}: a timing group without cell_rise or cell_fall")
            guard = condition(timing, pin, inputs)

            # Clear and preset must be the statetable's forcing pin, unconditional and one-sided
            if kind in ARC_OUTPUTS:
                edge, following = ARC_OUTPUTS[kind]
                if set(delays) != {edge} or guard is not None:
                    raise VerilogError(f"{arc}: a {kind} arc needs an unconditional cell_{edge} alone")
                if forcing.get(pin, (None, None))[1] != following:
                    raise VerilogError(f"{arc}: {pin} is not a pin that forces {following} in the statetable")

            if len(delays) == 1:
                [(edge, delay)] = delays.items()
                source = SOURCE_EDGES.get((timing.attributes.get("timing_sense"), edge))
                if source is None:
                    raise VerilogError(f"{arc}: a cell_{edge} alone needs a unate timing_sense")
                if kind in ARC_OUTPUTS and source != FORCED_EDGES[forcing[pin][0]]:
                    raise VerilogError(f"{arc}: timing_sense disagrees with the statetable")
                path = f"({source} {pin} => ({output.name} : {OUTPUT_LEVELS[edge]})) = {delay!r};"
            else:
                source = None
                path = f"({pin} => {output.name}) = ({delays['rise']!r}, {delays['fall']!r});"

            # A simulator could take either of two paths that are active at once
            for other_guard, other_source in sources.get(pin, []):
                if None in (source, other_source) or source == other_source:
                    if None in (guard, other_guard) or guard == other_guard:
                        raise VerilogError(f"{arc}: two timing groups give paths that overlap")
            sources.setdefault(pin, []).append((guard, source))
            edges.setdefault(pin, set()).update(delays)
            lines.append(f"    if ({guard}) {path}" if guard else f"    {path}")

    for pin, found in edges.items():
        if found != {"rise", "fall"}:
            raise VerilogError(f"{pin} => {output.name}: no cell_rise and cell_fall over its timing groups")
    return lines


def checks(inputs):
    """Recovery and removal, merged where both are given, and pulse widths."""
    lines = []
    limits = {}
    for pin in inputs.values():
        for timing in pin.children("timing"):
            tables = timing.children("rise_constraint") + timing.children("fall_constraint")
            if timing.attributes.get("timing_type") == "min_pulse_width" and tables:
                if related_pins(timing, inputs) != [pin.name]:
                    raise VerilogError(f"pin {pin.name}: a pulse width related to another pin")
                for table in tables:
                    lines.append(f"    $width({WIDTHS[table.kind]} {pin.name}, {middle(table)!r}, 0, notifier);")
                continue
            kind = re.fullmatch(r"(recovery|removal)_(rising|falling)", timing.attributes.get("timing_type", ""))
            if not kind or not tables:
                raise VerilogError(f"pin {pin.name}: constraint {timing.attributes.get('timing_type')} is not translated")
            for related in related_pins(timing, inputs):
                for table in tables:
                    edge = "posedge" if table.kind == "rise_constraint" else "negedge"
                    events = (f"{edge} {pin.name}", f"{EDGES[kind[2]]} {related}")
                    limit = limits.setdefault(events, {})
                    if kind[1] in limit:
                        raise VerilogError(f"pin {pin.name}: more than one {kind[1]} against {events[1]}")
                    limit[kind[1]] = middle(table)

    for (reference, data), limit in limits.items():
        if len(limit) == 2:
            lines.append(f"    $recrem({reference}, {data}, {limit['recovery']!r}, {limit['removal']!r}, notifier);")
        else:
            [(kind, value)] = limit.items()
            lines.append(f"    ${kind}({reference}, {data}, {value!r}, notifier);")
    return lines


def module(cell):
    unknown = {group.kind for group in cell.groups} - CELL_GROUPS
    if unknown:
        raise VerilogError(f"{cell.name}: {', '.join(sorted(unknown))} not translated")
    pins = cell.children("pin")
    inputs = {pin.name: pin for pin in pins if pin.attributes.get("direction") == "input"}
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    if len(inputs) + len(outputs) != len(pins) or any(len(pin.arguments) != 1 for pin in pins):
        raise VerilogError(f"{cell.name}: only single input and output pins are translated")

    lines = [f"module {cell.name} ({', '.join(pin.name for pin in pins)});"]
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    if outputs:
        lines.append(f"  output {', '.join(pin.name for pin in outputs)};")

    # Logic
    node = None
    forcing = {}
    if cell.children("statetable"):
        block, node, forcing = state_block(cell, inputs)
        lines += block
    for pin in outputs:
        if ("function" in pin.attributes) == ("state_function" in pin.attributes):
            raise VerilogError(f"{cell.name}: pin {pin.name} needs one function or state_function")
        if "function" in pin.attributes:
            lines.append(gate(pin.name, pin.attributes["function"], inputs))
        elif node is None or pin.attributes["state_function"] != node:
            raise VerilogError(f"{cell.name}: state_function of {pin.name} is not the statetable's node")
        else:
            lines.append(f"  buf ({pin.name}, state);")

    # Timing
    timing = [line for pin in outputs for line in paths(pin, inputs, forcing)]
    constraints = checks(inputs)
    if constraints and node is None:
        raise VerilogError(f"{cell.name}: timing checks on a cell without state")
    if timing or constraints:
        lines += ["  specify", *timing, *constraints, "  endspecify"]
    lines.append("endmodule")
    return lines


def verilog(path):
    """Text of the Verilog file for every cell of the Liberty file at path."""
    library = libertyfile.read(path)
    if library.attributes.get("time_unit") != "1ns":
        raise VerilogError(f"{path}: time_unit must be 1ns to match the timescale")
    lines = [
        f"// Generated by ocelx/verilog.py from the Liberty file {Path(path).name}; do not edit.",
        "// Each specify value is its table's middle entry, at the middle index of both axes.",
        "`timescale 1ns / 1ps",
    ]
    cells = library.children("cell")
    if not cells:
        raise VerilogError(f"{path}: no cells")
    for cell in cells:
        try:
            lines += ["", *module(cell)]
        except LibertyError as error:
            raise VerilogError(f"{cell.name}: {error}") from None
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ocelx.verilog")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        text = verilog(options.liberty)
    except (LibertyError, VerilogError) as error:
        sys.exit(f"ocelx.verilog: {error}")
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
