"""What the characteriser measures on each cell: pins, logic, and the edge sequences of its tables.

A table runs one transient per grid point. Its sequence starts from the given input levels and
steps through input edges, each followed by a settling window. Edges with a label are measured
at the point's input slew, and the others are set-up edges with a fixed slew. Every window ends
with the output checked against the cell's logic, so a sequence that reaches the wrong state fails.
"""

import itertools
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Edge:
    pin: str
    level: int
    measured: bool = False
    quiet: bool = False      # measured for its input charge alone, and must not move the output


@dataclass(frozen=True)
class Sequence:
    start: dict
    edges: tuple
    least: float = 0.0       # least ceiling of a window in s, where an output waits for another to move


@dataclass(frozen=True)
class Arc:
    outputs: tuple = ("rise", "fall")
    timing_type: str = ""
    when: str = ""
    sense: str = ""      # the cell's sense unless given
    to: str = ""         # output pin, the cell's first unless given


@dataclass(frozen=True)
class Constraint:
    kind: str            # recovery, removal, setup or hold
    pin: str             # constrained pin
    related: str         # related pin, which falls
    hold: dict           # the other inputs, held throughout, for recovery and removal
    edges: tuple = ("rise",)                         # edges of the constrained pin, one table each

    @property
    def name(self):
        """Job name. Checks of a control pin are told apart by their data pin."""
        data = self.related if self.kind in ("recovery", "removal") else self.pin
        return f"{self.kind}_{data}"


def matches(marks, levels):
    return all(mark == "-" or int(mark == "H") == level for mark, level in zip(marks, levels))


@dataclass
class Cell:
    """A cell's pins, logic and tables.

    The state of a cell with one output is the level of that output, and of a cell with more,
    a tuple of their levels in order. A statetable row of two fields holds the inputs and the next
    state of a single output. A row of three adds the present state, a mark for each output.
    """
    name: str
    inputs: tuple
    outputs: tuple
    function: dict = field(default_factory=dict)     # output -> Liberty function
    statetable: tuple = ()                           # rows of (inputs, next state) or (inputs, present, next)
    tables: dict = field(default_factory=dict)       # table name -> Sequence
    sense: str = "positive_unate"
    arcs: dict = field(default_factory=dict)         # input pin -> Liberty timing groups, if not one
    constraints: tuple = ()
    pulses: tuple = ()                               # pins with a least pulse width
    inverted: dict = field(default_factory=dict)     # internal node -> the input it inverts
    held: dict = field(default_factory=lambda: {"x": "Q"})   # internal node -> the output it inverts

    @property
    def nodes(self):
        """Internal nodes of the statetable, one an output."""
        if len(self.outputs) == 1:
            return ("IQ",)
        return tuple(f"IQ{index}" for index in range(1, len(self.outputs) + 1))

    def rows(self):
        """Statetable rows as (inputs, present, next), each a tuple of marks."""
        return tuple((row[0], ("-",) * len(self.outputs), tuple(row[1])) if len(row) == 2 else row
                     for row in self.statetable)

    def levels(self, state):
        """Output levels of a state by pin."""
        return dict(zip(self.outputs, state if len(self.outputs) > 1 else (state,)))

    def state_levels(self, state):
        """Output levels of a state by name, the one output of a cell as Q."""
        return {"Q": state} if len(self.outputs) == 1 else self.levels(state)

    def states(self):
        """Every state the outputs can take together."""
        if len(self.outputs) == 1:
            return (0, 1)
        return tuple(itertools.product((0, 1), repeat=len(self.outputs)))

    def next_state(self, levels, state):
        """The state after the inputs settle at levels, from the state before, or None where
        the statetable gives X."""
        present = state if len(self.outputs) > 1 else (state,)
        for pattern, before, after in self.rows():
            if matches(pattern, [levels[pin] for pin in self.inputs]) and matches(before, present):
                if "X" in after:
                    return None
                following = tuple(old if mark == "N" else int(mark == "H") for old, mark in zip(present, after))
                return following if len(self.outputs) > 1 else following[0]
        raise ValueError(f"{self.name}: no statetable row for {levels} from {state}")

    def output(self, levels, state):
        if self.statetable:
            return self.next_state(levels, state)
        expression = self.function[self.outputs[0]]
        if expression == "!A":
            return 1 - levels["A"]
        if expression == "A":
            return levels["A"]
        raise ValueError(f"{self.name}: cannot evaluate {expression}")

    def legal_states(self):
        """Every input combination with each state it can hold, as (levels, state)."""
        states = []
        for number in range(2 ** len(self.inputs)):
            levels = {pin: (number >> (len(self.inputs) - 1 - index)) & 1 for index, pin in enumerate(self.inputs)}
            reachable = {self.output(levels, state) for state in self.states()} - {None}
            states += [(levels, q) for q in sorted(reachable)]
        return states


def c_element_sequence(pin, others, hold=None):
    """Q rises from pin with the others already high, and falls from pin with them already low."""
    hold = dict(hold or {})
    start = {pin: 0, **dict.fromkeys(others, 0), **hold}
    return Sequence(start, (
        *(Edge(other, 1) for other in others), Edge(pin, 1, True),
        *(Edge(other, 0) for other in others), Edge(pin, 0, True),
    ))


def c_element_table(count):
    """Statetable of a C-element of count inputs, the two rows that set Q first and then those that hold it."""
    mixed = [levels for levels in itertools.product("LH", repeat=count) if len(set(levels)) > 1]
    return (("L",) * count, "L"), (("H",) * count, "H"), *((levels, "N") for levels in mixed)


def edge_walk(start, steps, least=0.0):
    """A sequence from start levels through (pin, level, how) steps, how being "", "measured" or "quiet"."""
    return Sequence(dict(start), tuple(Edge(pin, level, how != "", how == "quiet") for pin, level, how in steps),
                    least)


# Q falls from each of the three Q = 1 states, and rises when RN is released with A = B = 1
RESET_SEQUENCE = Sequence({"A": 0, "B": 0, "RN": 1}, (
    Edge("A", 1), Edge("B", 1), Edge("B", 0),
    Edge("RN", 0, True), Edge("RN", 1),
    Edge("B", 1),
    Edge("RN", 0, True), Edge("RN", 1, True),
    Edge("A", 0),
    Edge("RN", 0, True), Edge("RN", 1),
    Edge("B", 0),
))

# A rises with BN high and BP at either level, and falls with BP low and BN at either level
C2T_A = edge_walk({"A": 0, "BN": 0, "BP": 0}, (
    ("BN", 1, ""), ("A", 1, "measured"), ("BN", 0, ""), ("A", 0, "measured"),
    ("BP", 1, ""), ("BN", 1, ""), ("A", 1, "measured"), ("BP", 0, ""), ("A", 0, "measured"),
))

# BN raises Q with A high, at either level of BP. Its fall moves nothing and gives its capacitance.
C2T_BN = edge_walk({"A": 0, "BN": 0, "BP": 0}, (
    ("A", 1, ""), ("BN", 1, "measured"), ("A", 0, ""), ("BN", 0, "quiet"),
    ("BP", 1, ""), ("A", 1, ""), ("BN", 1, "measured"),
))

# BP lowers Q with A low, at either level of BN, and its rise gives its capacitance
C2T_BP = edge_walk({"A": 1, "BN": 1, "BP": 1}, (
    ("A", 0, ""), ("BP", 0, "measured"), ("BP", 1, "quiet"), ("A", 1, ""),
    ("BN", 0, ""), ("A", 0, ""), ("BP", 0, "measured"),
))

# E writes Q both ways, rising with A = B = 1 over Q = 0 and with A = B = 0 over Q = 1. Its falls
# move nothing and give its capacitance.
GC2_E = edge_walk({"A": 0, "B": 0, "E": 1}, (
    ("E", 0, "quiet"), ("A", 1, ""), ("B", 1, ""), ("E", 1, "measured"),
    ("E", 0, "quiet"), ("A", 0, ""), ("B", 0, ""), ("E", 1, "measured"),
))

# R1 raises G1 with R2 low and lowers it at both levels of R2, and with R2 high its fall passes the
# grant to G2. The requests never move together, because the winner of a tie is not fixed.
def mutex_sequence(pin, other):
    return edge_walk({pin: 0, other: 0}, (
        (pin, 1, "measured"), (pin, 0, "measured"), (other, 1, ""), (pin, 1, ""),
        (other, 0, ""), (other, 1, ""), (pin, 0, "measured"), (other, 0, ""),
    ))


# Rin falling with Aout high moves Ain, then Rout, then En, so the ceiling of a controller window is
# never shorter than this
HSCTL_WINDOW = 7e-9

# The latch controller is one walk, which starts in reset, so that the operating point empties the
# stage, and keeps the four-phase protocol on both sides. Each input moves each output both ways at
# both levels of the other input that takes part, a full stage refilling when Aout rises with Rin
# high included, and RN clears each of the six states that hold a token. A clear leaves the stage
# elsewhere, so some edges come round twice, and each is measured once.
HSCTL_WALK = edge_walk({"Rin": 0, "Aout": 0, "RN": 0}, (
    ("RN", 1, "quiet"), ("Rin", 1, "measured"), ("Rin", 0, "measured"), ("Rin", 1, ""), ("Aout", 1, "measured"),
    ("Rin", 0, ""), ("Aout", 0, "measured"), ("Rin", 1, ""), ("RN", 0, "measured"), ("RN", 1, "measured"),
    ("Rin", 0, ""), ("Aout", 1, "measured"), ("Rin", 1, "measured"), ("Rin", 0, ""), ("Aout", 0, ""),
    ("RN", 0, "measured"), ("RN", 1, ""), ("Rin", 1, ""), ("Aout", 1, "quiet"), ("Rin", 0, "measured"),
    ("Rin", 1, ""), ("Aout", 0, "measured"), ("RN", 0, "measured"), ("RN", 1, ""), ("Aout", 1, ""),
    ("RN", 0, "measured"), ("RN", 1, "measured"), ("RN", 0, "measured"), ("RN", 1, ""), ("Rin", 0, ""),
    ("RN", 0, "measured"),
), HSCTL_WINDOW)


def c_element(inputs, present):
    return inputs[0] if inputs[0] == inputs[1] else present


def hsctl_settle(rin, aout, a, b):
    """The state that A = C(Rin, !B) and B = C(A, !Aout) settle to."""
    while True:
        following = c_element((rin, 1 - b), a), c_element((a, 1 - aout), b)
        if following == (a, b):
            return a, b
        a, b = following


def hsctl_table():
    """Rows of (Rin Aout RN, Ain Rout En, Ain Rout En) that give the settled state of every step.

    En = !(A + B) is the third node, so that every output has one. A step that takes a token on
    to Rout at once settles in one row, so the table gives the same state however often it is read.
    """
    mark = "LH"
    table = [(("-", "-", "L"), ("-", "-", "-"), ("L", "L", "H"))]
    for rin, aout, a, b in itertools.product((0, 1), repeat=4):
        after = hsctl_settle(rin, aout, a, b)
        table.append(((mark[rin], mark[aout], "H"), (mark[a], mark[b], "-"),
                      (mark[after[0]], mark[after[1]], mark[1 - (after[0] | after[1])])))
    return tuple(table)


C2_TABLE = (("L L", "L"), ("H H", "H"), ("L H", "N"), ("H L", "N"))
C2R_TABLE = (("- - L", "L"), ("L L H", "L"), ("H H H", "H"), ("L H H", "N"), ("H L H", "N"))
C2T_TABLE = (("H H -", "H"), ("L - L", "L"), ("H L -", "N"), ("L - H", "N"))
GC2_TABLE = (("- - L", "N"), ("L L H", "L"), ("H H H", "H"), ("L H H", "N"), ("H L H", "N"))


# Each request grants its own output alone. With both high the grant holds, and a tie is unknown.
MUTEX_TABLE = (
    ("L L", "- -", "L L"), ("H L", "- -", "H L"), ("L H", "- -", "L H"),
    ("H H", "H L", "N N"), ("H H", "L H", "N N"), ("H H", "L L", "X X"), ("H H", "H H", "X X"),
)


def rows(table):
    return tuple((tuple(row.split()), result) for row, result in table)


def state_rows(table):
    return tuple(tuple(tuple(marks.split()) for marks in row) for row in table)


CELLS = {
    "ocx_inv_x1": Cell(
        "ocx_inv_x1", ("A",), ("Y",), function={"Y": "!A"},
        tables={"A": Sequence({"A": 0}, (Edge("A", 1, True), Edge("A", 0, True)))},
        sense="negative_unate",
    ),
    "ocx_c2_x1": Cell(
        "ocx_c2_x1", ("A", "B"), ("Q",),
        statetable=rows(C2_TABLE),
        tables={"A": c_element_sequence("A", ("B",)), "B": c_element_sequence("B", ("A",))},
    ),
    "ocx_c2r_x1": Cell(
        "ocx_c2r_x1", ("A", "B", "RN"), ("Q",),
        statetable=rows(C2R_TABLE),
        tables={
            "A": c_element_sequence("A", ("B",), {"RN": 1}),
            "B": c_element_sequence("B", ("A",), {"RN": 1}),
            "RN": RESET_SEQUENCE,
        },
        arcs={"RN": (Arc(("fall",), timing_type="clear"), Arc(("rise",), when="A & B"))},
        constraints=(
            Constraint("recovery", "RN", "A", {"B": 1}),
            Constraint("removal", "RN", "A", {"B": 1}),
            Constraint("recovery", "RN", "B", {"A": 1}),
            Constraint("removal", "RN", "B", {"A": 1}),
        ),
        pulses=("RN",),
    ),
    "ocx_buf_x2": Cell(
        "ocx_buf_x2", ("A",), ("Y",), function={"Y": "A"},
        tables={"A": Sequence({"A": 0}, (Edge("A", 1, True), Edge("A", 0, True)))},
    ),
    "ocx_c3_x1": Cell(
        "ocx_c3_x1", ("A", "B", "C"), ("Q",),
        statetable=c_element_table(3),
        tables={
            "A": c_element_sequence("A", ("B", "C")),
            "B": c_element_sequence("B", ("A", "C")),
            "C": c_element_sequence("C", ("A", "B")),
        },
    ),
    "ocx_c2t_x1": Cell(
        "ocx_c2t_x1", ("A", "BN", "BP"), ("Q",),
        statetable=rows(C2T_TABLE),
        tables={"A": C2T_A, "BN": C2T_BN, "BP": C2T_BP},
        arcs={"BN": (Arc(("rise",), when="A"),), "BP": (Arc(("fall",), when="!A"),)},
    ),
    "ocx_gc2_x1": Cell(
        "ocx_gc2_x1", ("A", "B", "E"), ("Q",),
        statetable=rows(GC2_TABLE),
        tables={
            "A": c_element_sequence("A", ("B",), {"E": 1}),
            "B": c_element_sequence("B", ("A",), {"E": 1}),
            "E": GC2_E,
        },
        arcs={"E": (Arc(("rise",), when="A & B"), Arc(("fall",), when="!A & !B", sense="negative_unate"))},
        constraints=tuple(Constraint(kind, pin, "E", {}, ("rise", "fall"))
                          for pin in ("A", "B") for kind in ("setup", "hold")),
        pulses=("E",),
        inverted={"ne": "E"},
    ),
    "ocx_mutex_x1": Cell(
        "ocx_mutex_x1", ("R1", "R2"), ("G1", "G2"),
        statetable=state_rows(MUTEX_TABLE),
        tables={"R1": mutex_sequence("R1", "R2"), "R2": mutex_sequence("R2", "R1")},
        arcs={
            "R1": (Arc(to="G1"), Arc(("rise",), when="R2", sense="negative_unate", to="G2")),
            "R2": (Arc(to="G2"), Arc(("rise",), when="R1", sense="negative_unate", to="G1")),
        },
        held={"n1": "G1", "n2": "G2"},
    ),
    "ocx_hsctl_x1": Cell(
        "ocx_hsctl_x1", ("Rin", "Aout", "RN"), ("Ain", "Rout", "En"),
        statetable=hsctl_table(),
        tables={"walk": HSCTL_WALK},
        arcs={
            "Rin": (Arc(to="Ain"), Arc(to="Rout"), Arc(sense="negative_unate", to="En")),
            "Aout": (Arc(sense="negative_unate", to="Rout"), Arc(to="Ain"), Arc(("rise",), to="En")),
            "RN": (
                Arc(("fall",), timing_type="clear", to="Ain"), Arc(("rise",), when="Rin", to="Ain"),
                Arc(("fall",), timing_type="clear", to="Rout"), Arc(("rise",), when="Rin & !Aout", to="Rout"),
                Arc(("rise",), timing_type="preset", sense="negative_unate", to="En"),
                Arc(("fall",), when="Rin", sense="negative_unate", to="En"),
            ),
        },
        inverted={"an": "Aout"},
        held={"xa": "Ain", "xb": "Rout"},
    ),
}

# Cells without timing: constant outputs, or no logic at all
CONSTANTS = {"ocx_tie": {"HI": 1, "LO": 0}}
NO_LOGIC = ("ocx_tap", "ocx_fill_x1", "ocx_fill_x2")
