"""Verilog models with specify blocks, written from a Liberty file.

Plain cells get a gate from the output's function, and cells with a statetable
an always block that sets, resets or holds, starting at X and going to X when a
timing check fails. A statetable of two internal nodes must be a mutual exclusion
element, which grants the first request and gives X on both grants for requests
that rise at the same time, and one of three must be a four-phase latch controller.
Every timing group becomes its own path, a conditional one under its sdf_cond, and
delays and timing checks come from the middle entry of the Liberty tables. A cell
that does not fit these forms fails.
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


def matching(rows, pins, levels):
    """Next state of the first row that matches levels, None where none does."""
    for pattern, following in rows:
        if all(mark in ("-", levels[pin]) for pin, mark in zip(pins, pattern)):
            return following
    return None


def cube(assignments, pins):
    """The fixed levels of a set of assignments that is a product of pins, else None."""
    if not assignments:
        return None
    fixed = {pin: assignments[0][pin] for pin in pins if len({levels[pin] for levels in assignments}) == 1}
    return fixed if len(assignments) == 2 ** (len(pins) - len(fixed)) else None


def literal(pin, level):
    return pin if level == "H" else f"~{pin}"


def state_block(cell, inputs):
    """The always block of a statetable that sets, resets or holds, with its forcing pins first."""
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
    table = {}
    for combination in itertools.product("LH", repeat=len(pins)):
        following = matching(rows, pins, dict(zip(pins, combination)))
        if following is None:
            raise VerilogError(f"{cell.name}: no statetable row for {' '.join(combination)}")
        table[combination] = following

    # Forcing rows name one pin and a level
    forcing = {}
    for levels, following in rows:
        named = [(pin, level) for pin, level in zip(pins, levels) if level != "-"]
        if len(named) == 1 and following != "N" and named[0][0] not in forcing:
            forcing[named[0][0]] = (named[0][1], following)
    data = [pin for pin in pins if pin not in forcing]

    # With the forcing pins released, the rest must set on one product of pins and reset on another
    assignments = {"H": [], "L": []}
    for combination in itertools.product("LH", repeat=len(data)):
        levels = dict(zip(data, combination))
        levels.update({pin: OPPOSITE[level] for pin, (level, _) in forcing.items()})
        following = table[tuple(levels[pin] for pin in pins)]
        if following != "N":
            assignments[following].append(levels)
    setting, resetting = cube(assignments["H"], data), cube(assignments["L"], data)
    if setting is None or resetting is None:
        raise VerilogError(f"{cell.name}: statetable does not set and reset on a product of pins each")

    # Next state, enables first and the first forcing row outermost. Each product names a pin
    # once and the forcing pins stand apart, so Verilog's & and | give X exactly where an
    # unknown input or state could change the next state.
    enables = [pin for pin in data if setting.get(pin, "-") == resetting.get(pin, "+")]
    order = enables + [pin for pin in data if pin not in enables]
    sets = " & ".join(literal(pin, setting[pin]) for pin in order if pin in setting)
    holds = " | ".join(literal(pin, OPPOSITE[resetting[pin]]) for pin in order if pin in resetting)
    expression = f"{sets} | state & ({holds})"
    for pin, (level, following) in reversed(forcing.items()):
        if following == "L":
            expression = f"{literal(pin, OPPOSITE[level])} & ({expression})"
        else:
            expression = f"{literal(pin, level)} | ({expression})"

    # The expression must be the table, and each pin moves the output only as the table lets it
    edges = {}
    for combination in itertools.product("LH", repeat=len(pins)):
        levels = dict(zip(pins, combination))
        for state in "LH":
            following = table[combination]
            if (following if following != "N" else state) != next_state(levels, state, setting, resetting, forcing):
                raise VerilogError(f"{cell.name}: statetable is not translated at {' '.join(combination)}")
            if following not in ("N", state):
                continue
            for pin in pins:
                flipped = table[tuple(OPPOSITE[level] if name == pin else level for name, level in levels.items())]
                if flipped not in ("N", state):
                    edges.setdefault(pin, set()).add("rise" if flipped == "H" else "fall")

    lines = [
        "  reg state, notifier;",
        f"  always @({' or '.join(pins)})",
        f"    state = {expression};",
        "  always @(notifier)",
        "    state = 1'bx;",
    ]
    node = statetable.arguments[1]
    return lines, {node: "state"}, {node: forcing}, {node: edges}


def node_rows(cell, inputs, count):
    """Pins, nodes and rows of a statetable of count inputs and count nodes, each row as input
    levels, present state and next state."""
    statetable = cell.child("statetable")
    names = [argument.split() for argument in statetable.arguments]
    if [len(group) for group in names] != [count, count] or not set(names[0]) <= set(inputs):
        raise VerilogError(f"{cell.name}: statetable {statetable.arguments} is not translated")
    rows = []
    for row in attribute(statetable, "table").split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or any(len(marks) != count for marks in fields) \
                or not set(fields[0]) <= {"L", "H", "-"} or not set(fields[1]) <= {"L", "H", "-"} \
                or not set(fields[2]) <= {"L", "H", "N", "X"}:
            raise VerilogError(f"{cell.name}: statetable row {row.strip()!r} is not translated")
        rows.append(fields)
    return *names, rows


def exclusion(levels, state):
    """Next grants of a mutual exclusion element, None for the unknown outcome of a tie."""
    if levels == (1, 1):
        return state if state in ((1, 0), (0, 1)) else None
    return levels


def exclusion_block(cell, inputs):
    """The always block of a two-node statetable, which must be a mutual exclusion element.

    Each request's rise time is kept, so that requests rising at the same simulation time give X
    on both grants in either order of their events. The first of two such events grants for no
    time at all, which the path delays absorb.
    """
    pins, nodes, rows = node_rows(cell, inputs, 2)

    # The table must be the mutual exclusion of its two pins
    moves = {node: {} for node in nodes}
    for levels in itertools.product((0, 1), repeat=2):
        for state in itertools.product((0, 1), repeat=2):
            following = table_state(rows, levels, state)
            if following is False:
                raise VerilogError(f"{cell.name}: no statetable row for {levels} from {state}")
            if following != exclusion(levels, state):
                raise VerilogError(f"{cell.name}: a statetable of two nodes is translated only as a mutual "
                                   f"exclusion element, and {levels} from {state} gives {following}")
            if following != state:
                continue
            for index, pin in enumerate(pins):
                flipped = tuple(1 - level if place == index else level for place, level in enumerate(levels))
                after = exclusion(flipped, state)
                for node, old, new in zip(nodes, state, after or state):
                    if new != old:
                        moves[node].setdefault(pin, set()).add("rise" if new else "fall")

    first, second = pins
    lines = [
        "  reg state1, state2, next1, last1, last2;",
        "  realtime rise1, rise2;",
        f"  always @({first} or {second}) begin",
        f"    if ({first} === 1'b1 && last1 !== 1'b1)",
        "      rise1 = $realtime;",
        f"    if ({second} === 1'b1 && last2 !== 1'b1)",
        "      rise2 = $realtime;",
        f"    last1 = {first};",
        f"    last2 = {second};",
        f"    if ({first} === 1'b1 && {second} === 1'b1 && rise1 == rise2) begin",
        "      state1 = 1'bx;",
        "      state2 = 1'bx;",
        "    end else begin",
        f"      next1 = {first} & (~{second} | state1 & ~state2);",
        f"      state2 = {second} & (~{first} | state2 & ~state1);",
        "      state1 = next1;",
        "    end",
        "  end",
    ]
    return lines, dict(zip(nodes, ("state1", "state2"))), {}, moves


def handshake(levels, state):
    """Settled (A, B) of a latch controller, A = C(request, !B) and B = C(A, !acknowledge), cleared by reset low."""
    request, acknowledge, reset = levels
    if not reset:
        return 0, 0
    first, second = state
    for _ in range(4):
        first = request if request != second else first
        second = first if first != acknowledge else second
    return first, second


def controller_block(cell, inputs):
    """The always block of a three-node statetable, which must be a four-phase latch controller.

    The inputs are the request in, the acknowledge out and the active-low reset, and the nodes
    A, B and the latch enable !(A + B). Each evaluation runs A, B, A, B, which settles every step
    that the table allows, a token taken and passed on at once included. A rises on the request
    and the cell's own enable output, which reaches A one C-element delay late, and the enable
    falls one NOR delay after A. A full stage that drains while the request is high therefore
    holds its latch open for those two delays before it takes the next token, as the circuit does.
    """
    pins, nodes, rows = node_rows(cell, inputs, 3)

    # The table must be the controller, from every state whose enable agrees with A and B
    moves = {node: {} for node in nodes}
    forcing = {nodes[0]: {pins[2]: ("L", "L")}, nodes[1]: {pins[2]: ("L", "L")}, nodes[2]: {pins[2]: ("L", "H")}}
    for levels in itertools.product((0, 1), repeat=3):
        for a, b in itertools.product((0, 1), repeat=2):
            state = (a, b, 1 - (a | b))
            following = table_state(rows, levels, state)
            if following is False:
                raise VerilogError(f"{cell.name}: no statetable row for {levels} from {state}")
            settled = handshake(levels, (a, b))
            if following != (*settled, 1 - (settled[0] | settled[1])):
                raise VerilogError(f"{cell.name}: a statetable of three nodes is translated only as a latch "
                                   f"controller, and {levels} from {state} gives {following}")
            if following != state:
                continue
            for index, pin in enumerate(pins):
                flipped = tuple(1 - level if place == index else level for place, level in enumerate(levels))
                after = table_state(rows, flipped, state)
                for node, old, new in zip(nodes, state, after):
                    if new != old:
                        moves[node].setdefault(pin, set()).add("rise" if new else "fall")

    request, acknowledge, reset = pins
    outputs = {pin.attributes.get("state_function"): pin for pin in cell.children("pin")}
    if not set(nodes) <= set(outputs):
        raise VerilogError(f"{cell.name}: a latch controller needs an output for each of {', '.join(nodes)}")
    taken, enable = outputs[nodes[0]], outputs[nodes[2]]

    # A's C-element sees En one C-element delay late, the refill's Aout to Ain rise less its Aout
    # to En rise, and En falls one NOR delay after A, the Rin to En fall less the Rin to Ain rise.
    # The first must be shorter than the Rin to Ain rise and the second than every fall of En, so
    # that a request that comes after En has risen keeps its path delays.
    rise = arc_delay(taken, request, "rise", inputs)
    element = round(arc_delay(taken, acknowledge, "rise", inputs) - arc_delay(enable, acknowledge, "rise", inputs), 5)
    nor = round(arc_delay(enable, request, "fall", inputs) - rise, 5)
    fall = min(middle(timing.child("cell_fall")) for timing in enable.children("timing")
               if timing.children("cell_fall"))
    if not 0 < element < rise:
        raise VerilogError(f"{cell.name}: the refill's C-element delay, {element} ns, must lie between 0 and the "
                           f"{request} to {taken.name} rise, {rise} ns")
    if not 0 < nor < fall:
        raise VerilogError(f"{cell.name}: the refill's NOR delay, {nor} ns, must lie between 0 and the fastest "
                           f"fall of {enable.name}, {fall} ns")

    step_a = f"a = {reset} & ({request} & en_seen & ~b | a & ({request} | ~b));"
    step_b = f"b = {reset} & (a & ~{acknowledge} | b & (a | ~{acknowledge}));"
    lines = [
        "  reg a, b;",
        "  wire en_seen, a_seen;",
        f"  assign #({element!r}, 0) en_seen = {enable.name};",
        f"  always @({request} or {acknowledge} or {reset} or en_seen) begin",
        f"    {step_a}",
        f"    {step_b}",
        f"    {step_a}",
        f"    {step_b}",
        "  end",
        f"  assign #({nor!r}, 0) a_seen = a;",
        "  wire enable = ~(a_seen | b);",
    ]
    return lines, dict(zip(nodes, ("a", "b", "enable"))), forcing, moves


def arc_delay(output, related, edge, inputs):
    """Middle entry of the cell_edge table of output's one unconditional timing group from related."""
    groups = [timing for timing in output.children("timing")
              if related_pins(timing, inputs) == [related] and "when" not in timing.attributes
              and timing.children(f"cell_{edge}")]
    if len(groups) != 1:
        raise VerilogError(f"{related} => {output.name}: {len(groups)} unconditional timing groups with "
                           f"cell_{edge}, where the controller's model needs one")
    return middle(groups[0].child(f"cell_{edge}"))


def table_state(rows, levels, state):
    """Next state of the first row that matches, None for X, False where no row does."""
    for pattern, present, following in rows:
        if all(mark == "-" or (mark == "H") == bool(level) for mark, level in zip(pattern + present, levels + state)):
            if "X" in following:
                return None
            return tuple(old if mark == "N" else int(mark == "H") for old, mark in zip(state, following))
    return False


def next_state(levels, state, setting, resetting, forcing):
    """The translated next state at known levels, forcing pins first."""
    for pin, (level, following) in forcing.items():
        if levels[pin] == level:
            return following
    if all(levels[pin] == level for pin, level in setting.items()):
        return "H"
    if all(levels[pin] == level for pin, level in resetting.items()):
        return "L"
    return state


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
    try:
        literals = {pin: str(level) for pin, level in libertyfile.product(when).items()}
    except LibertyError:
        raise VerilogError(f"timing related to {related}: when {when!r} is not a product of pins") from None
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


def paths(output, inputs, forcing, moves=None):
    """One path a timing group and related pin, edge-sensitive where the group has one table.

    moves gives the output edges that each pin can cause, from the statetable. Without it every
    related pin must give both edges.
    """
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
        wanted = {"rise", "fall"} if moves is None else moves.get(pin, set())
        if found != wanted:
            raise VerilogError(f"{pin} => {output.name}: cell_{' and cell_'.join(sorted(found))} over its timing "
                               f"groups, where the cell's logic gives {' and '.join(sorted(wanted)) or 'no edge'}")
    if moves is not None and set(moves) - set(edges):
        raise VerilogError(f"{output.name}: no timing group from {', '.join(sorted(set(moves) - set(edges)))}")
    return lines


# Timing checks that come in pairs: the merged task, and the task and argument order of each alone
PAIRS = {
    "recovery": ("$recrem", "recovery", "removal"),
    "removal": ("$recrem", "recovery", "removal"),
    "setup": ("$setuphold", "setup", "hold"),
    "hold": ("$setuphold", "setup", "hold"),
}


def check_line(kind, reference, data, value):
    """One timing check alone. $setup alone takes the data event first."""
    if kind == "setup":
        return f"    $setup({data}, {reference}, {value!r}, notifier);"
    return f"    ${kind}({reference}, {data}, {value!r}, notifier);"


def checks(inputs):
    """Recovery and removal, setup and hold, each pair merged where both are given, and pulse widths."""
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
            kind = re.fullmatch(r"(recovery|removal|setup|hold)_(rising|falling)",
                                timing.attributes.get("timing_type", ""))
            if not kind or not tables:
                raise VerilogError(f"pin {pin.name}: constraint {timing.attributes.get('timing_type')} is not translated")
            for related in related_pins(timing, inputs):
                if related == pin.name:
                    raise VerilogError(f"pin {pin.name}: {kind[0]} against itself")
                for table in tables:
                    edge = "posedge" if table.kind == "rise_constraint" else "negedge"
                    constrained, other = f"{edge} {pin.name}", f"{EDGES[kind[2]]} {related}"

                    # Recovery and removal refer to the constrained pin, setup and hold to the related one
                    events = (constrained, other) if PAIRS[kind[1]][0] == "$recrem" else (other, constrained)
                    limit = limits.setdefault((PAIRS[kind[1]][0], *events), {})
                    if kind[1] in limit:
                        raise VerilogError(f"pin {pin.name}: more than one {kind[1]} of {constrained} against {other}")
                    limit[kind[1]] = middle(table)

    for (task, reference, data), limit in limits.items():
        if len(limit) == 2:
            first, second = PAIRS[next(iter(limit))][1:]
            lines.append(f"    {task}({reference}, {data}, {limit[first]!r}, {limit[second]!r}, notifier);")
        else:
            [(kind, value)] = limit.items()
            lines.append(check_line(kind, reference, data, value))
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
    nodes = {}
    forcing = {}
    moves = {}
    if cell.children("statetable"):
        arguments = cell.child("statetable").arguments
        count = len(arguments[1].split()) if len(arguments) == 2 else 0
        block, nodes, forcing, moves = {2: exclusion_block, 3: controller_block}.get(count, state_block)(cell, inputs)
        lines += block
    for pin in outputs:
        if ("function" in pin.attributes) == ("state_function" in pin.attributes):
            raise VerilogError(f"{cell.name}: pin {pin.name} needs one function or state_function")
        if "function" in pin.attributes:
            lines.append(gate(pin.name, pin.attributes["function"], inputs))
        elif pin.attributes["state_function"] not in nodes:
            raise VerilogError(f"{cell.name}: state_function of {pin.name} is not a node of the statetable")
        else:
            lines.append(f"  buf ({pin.name}, {nodes[pin.attributes['state_function']]});")

    # Timing
    timing = [line for pin in outputs
              for line in paths(pin, inputs, forcing.get(pin.attributes.get("state_function"), {}),
                                moves.get(pin.attributes.get("state_function")))]
    constraints = checks(inputs)
    if constraints and not nodes:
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
