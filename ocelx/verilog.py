"""Verilog models with specify blocks, written from a Liberty file.

Plain cells get a gate from the output's function, C-elements an always
block from the statetable. Delays and timing checks come from the middle
entry of the Liberty tables. A cell that does not fit these forms fails.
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
LEVELS = {"L": "1'b0", "H": "1'b1"}
OPPOSITE = {"L": "H", "H": "L"}
EDGES = {"rising": "posedge", "falling": "negedge"}
WIDTHS = {"fall_constraint": "negedge", "rise_constraint": "posedge"}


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
    """A constant or one negation of an input, the only functions translated."""
    text = function.strip()
    if text in ("0", "1"):
        return f"  assign {output} = 1'b{text};"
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

    lines = ["  reg state;", "  initial state = 1'b0;", f"  always @({' or '.join(pins)})"]
    keyword = "if"
    for pin, (level, following) in forcing.items():
        lines.append(f"    {keyword} ({pin} === {LEVELS[level]}) state = {LEVELS[following]};")
        keyword = "else if"
    equal = " && ".join(f"{first} === {second}" for first, second in zip(data, data[1:]))
    lines.append(f"    {keyword} ({equal}) state = {data[0]};")
    return lines, statetable.arguments[1]


def related_pins(timing, inputs):
    pins = attribute(timing, "related_pin").split()
    if not pins or not set(pins) <= set(inputs):
        raise VerilogError(f"timing related to {pins}: not an input of the cell")
    return pins


def specify(outputs, inputs):
    lines = []

    # Path delays, rise and fall merged over the groups of one related pin
    for output in outputs:
        arcs = {}
        for timing in output.children("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in PATH_TYPES:
                raise VerilogError(f"pin {output.name}: timing_type {kind} is not translated")
            for pin in related_pins(timing, inputs):
                arc = arcs.setdefault(pin, {})
                for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    for group in timing.children(table):
                        if edge in arc:
                            raise VerilogError(f"{pin} => {output.name}: more than one {table} table")
                        arc[edge] = middle(group)
        for pin, arc in arcs.items():
            if set(arc) != {"rise", "fall"}:
                raise VerilogError(f"{pin} => {output.name}: no cell_rise and cell_fall pair")
            lines.append(f"    ({pin} => {output.name}) = ({arc['rise']!r}, {arc['fall']!r});")

    # Recovery, removal and pulse width
    for pin in inputs.values():
        for timing in pin.children("timing"):
            tables = timing.children("rise_constraint") + timing.children("fall_constraint")
            if timing.attributes.get("timing_type") == "min_pulse_width" and tables:
                if related_pins(timing, inputs) != [pin.name]:
                    raise VerilogError(f"pin {pin.name}: a pulse width related to another pin")
                lines += [f"    $width({WIDTHS[table.kind]} {pin.name}, {middle(table)!r});" for table in tables]
                continue
            kind = re.fullmatch(r"(recovery|removal)_(rising|falling)", timing.attributes.get("timing_type", ""))
            if not kind or not tables:
                raise VerilogError(f"pin {pin.name}: constraint {timing.attributes.get('timing_type')} is not translated")
            for related in related_pins(timing, inputs):
                for table in tables:
                    edge = "posedge" if table.kind == "rise_constraint" else "negedge"
                    lines.append(f"    ${kind[1]}({edge} {pin.name}, {EDGES[kind[2]]} {related}, {middle(table)!r});")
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
    if cell.children("statetable"):
        block, node = state_block(cell, inputs)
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
    paths = specify(outputs, inputs)
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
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
