import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Every delay is read at the table point nearest this input slew and output load.
# Ties go to the lower index.
TYPICAL_SLEW_NS = 0.1
TYPICAL_LOAD_PF = 0.01

DELAY_TYPES = ("combinational", "rising_edge", "clear", "preset", "three_state_enable", "three_state_disable")
CHECK_TYPES = (
    "setup_rising",
    "hold_rising",
    "setup_falling",
    "hold_falling",
    "recovery_rising",
    "removal_rising",
    "min_pulse_width",
)
SENSES = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS = ("input", "output", "inout")
SLEW_VARIABLES = (
    "input_net_transition",
    "input_transition_time",
    "constrained_pin_transition",
    "related_pin_transition",
)
LOAD_VARIABLES = ("total_output_net_capacitance",)
UNSUPPORTED_CELL_GROUPS = ("ff_bank", "latch_bank", "statetable", "bus", "bundle")
LATCH_ATTRIBUTES = ("enable", "data_in")
FLOP_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")


class LibertyError(ValueError):
    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}")
        self.path = path
        self.line = line
        self.reason = reason


# LIBERTY READER

TOKEN = re.compile(
    r"""(?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
      | (?P<comment>/\*.*?\*/)
      | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
      | (?P<punct>[{}():;,])
      | (?P<word>[^\s{}():;,"\\]+)""",
    re.VERBOSE | re.DOTALL,
)


@dataclass
class Table:
    variables: tuple
    indices: tuple
    rows: list
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    table: Table = None

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def value(self, name):
        entry = self.simple.get(name)
        return None if entry is None else entry[0]

    def complex_args(self, name):
        found = [args for key, args, _ in self.complex if key == name]
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError(path, line, "comment is not closed")
            if text[position] == '"':
                raise LibertyError(path, line, "string is not closed on its line")
            raise LibertyError(path, line, f"unexpected character {text[position]!r}")
        kind = match.lastgroup
        lexeme = match.group()
        if kind == "string":
            tokens.append(("string", re.sub(r"\\\r?\n", " ", lexeme[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append((kind if kind == "word" else lexeme, lexeme, line))
        line += lexeme.count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self, expected, context):
        kind, lexeme, line = self.tokens[self.position]
        if kind not in expected:
            shown = "end of file" if kind == "end" else repr(lexeme)
            raise LibertyError(self.path, line, f"expected {context}, found {shown}")
        self.position += 1
        return lexeme, line

    def library(self):
        root = Group("file", [], 1)
        kind, lexeme, line = self.peek()
        if kind != "word" or lexeme != "library":
            raise LibertyError(self.path, line, "file does not start with a library group")
        self.statement(root)
        if not root.groups:
            raise LibertyError(self.path, line, "library is not a group")
        closed = self.tokens[self.position - 1][2]
        kind, lexeme, line = self.peek()
        if kind != "end":
            raise LibertyError(
                self.path, line, f"unbalanced braces: the library group closes at line {closed}, but {lexeme!r} follows"
            )
        return root.groups[0]

    def statement(self, parent):
        name, line = self.take(("word",), "an attribute or group name")
        kind = self.peek()[0]
        if kind == ":":
            self.position += 1
            value, _ = self.take(("word", "string"), f"a value for {name}")
            self.take((";",), f"';' after {name}")
            if name in parent.simple:
                raise LibertyError(self.path, line, f"{name} is given twice in {parent.kind} ({parent.name})")
            parent.simple[name] = (value, line)
            return None

        self.take(("(",), f"':' or '(' after {name}")
        arguments = []
        while self.peek()[0] != ")":
            if arguments:
                self.take((",",), f"',' or ')' in {name}")
            value, _ = self.take(("word", "string"), f"an argument of {name}")
            arguments.append(value)
        self.position += 1

        if self.peek()[0] != "{":
            self.take((";",), f"';' or '{{' after {name} (...)")
            parent.complex.append((name, arguments, line))
            return None

        self.position += 1
        group = Group(name, [argument.strip() for argument in arguments], line)
        while True:
            kind, _, _ = self.peek()
            if kind == "}":
                self.position += 1
                break
            if kind == "end":
                raise LibertyError(
                    self.path, line, f"unbalanced braces: {name} ({group.name}) is not closed before the end of file"
                )
            self.statement(group)
        parent.groups.append(group)
        return group


def numbers(text, path, line, what):
    entries = [entry.strip() for entry in text.split(",")]
    for entry in entries:
        if not NUMBER.match(entry):
            raise LibertyError(path, line, f"{what} entry {entry!r} is not a number")
    return [float(entry) for entry in entries]


def attach_tables(group, templates, path):
    values = [(args, line) for key, args, line in group.complex if key == "values"]
    if values:
        group.table = read_table(group, values[0], templates, path)
    for child in group.groups:
        attach_tables(child, templates, path)


def read_table(group, values, templates, path):
    arguments, line = values
    where = f"{group.kind} ({group.name})"
    if group.complex_args("index_3") is not None:
        raise LibertyError(path, line, f"{where}: three-dimensional tables are not supported")

    if group.name == "scalar":
        variables = ()
        indices = ()
    else:
        template = templates.get(group.name)
        if template is None:
            raise LibertyError(path, group.line, f"{where}: table template {group.name} is not defined")
        variables = []
        indices = []
        for axis in ("1", "2"):
            index = group.complex_args("index_" + axis) or template.complex_args("index_" + axis)
            variable = template.value("variable_" + axis)
            if index is None and variable is None:
                break
            if index is None or variable is None:
                raise LibertyError(path, group.line, f"{where}: axis {axis} has no index or no variable")
            if len(index) != 1:
                raise LibertyError(path, group.line, f"{where}: index_{axis} must be one quoted list")
            points = numbers(index[0], path, group.line, f"{where} index_{axis}")
            if any(later <= earlier for earlier, later in zip(points, points[1:])):
                raise LibertyError(path, group.line, f"{where}: index_{axis} does not increase")
            variables.append(variable)
            indices.append(points)

    rows = [numbers(argument, path, line, f"{where} values") for argument in arguments]
    shape = [len(index) for index in indices]
    expected_rows = shape[0] if len(shape) == 2 else 1
    expected_columns = shape[-1] if shape else 1
    if len(rows) != expected_rows or any(len(row) != expected_columns for row in rows):
        found = "x".join(str(len(row)) for row in rows)
        need = f"{expected_rows}x{expected_columns}"
        raise LibertyError(path, line, f"{where}: values has rows of {found} entries, the indices need {need}")
    return Table(tuple(variables), tuple(indices), rows, line)


def read_liberty(path):
    path = Path(path)
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(path.name, data.count(b"\n", 0, error.start) + 1, "file is not UTF-8 text") from None
    library = Parser(tokenize(text, path.name), path.name).library()
    templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    attach_tables(library, templates, path.name)
    return library


# BOOLEAN FUNCTIONS

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&*|+^()]))")


def parse_function(text, known, path, line, what):
    """Liberty function to a tree of ("var", name), ("const", bit), ("not", node) and ("and"|"or"|"xor", [nodes])."""
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = EXPRESSION_TOKEN.match(text, position)
        if match is None:
            raise LibertyError(path, line, f"{what} {text!r}: unexpected {text[position:].strip()[0]!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    tokens.append("")

    def fail(reason):
        raise LibertyError(path, line, f"{what} {text!r}: {reason}")

    def chain(operators, name, operand):
        nodes = [operand()]
        while tokens[0] in operators:
            tokens.pop(0)
            nodes.append(operand())
        if len(nodes) == 1:
            return nodes[0]
        flat = []
        for node in nodes:
            flat.extend(node[1] if node[0] == name else [node])
        return (name, flat)

    # ^ binds tighter than & and *, which bind tighter than | and +
    def either():
        return chain(("|", "+"), "or", both)

    def both():
        return chain(("&", "*"), "and", exclusive)

    def exclusive():
        return chain(("^",), "xor", unary)

    def unary():
        token = tokens.pop(0)
        if token == "!":
            return ("not", unary())
        if token == "(":
            node = either()
            if tokens.pop(0) != ")":
                fail("missing ')'")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token and IDENTIFIER.match(token):
            if token not in known:
                fail(f"{token} is not an input pin or state variable of the cell")
            return ("var", token)
        fail("ends too early" if not token else f"unexpected {token!r}")

    tree = either()
    if tokens[0]:
        fail(f"unexpected {tokens[0]!r}")
    return tree


def verilog_expression(node, top=True):
    kind = node[0]
    if kind == "var":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + verilog_expression(node[1], top=False)
    operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    text = operator.join(verilog_expression(child, top=False) for child in node[1])
    return text if top else f"({text})"


def variables(node):
    if node[0] == "var":
        return {node[1]}
    if node[0] == "const":
        return set()
    children = [node[1]] if node[0] == "not" else node[1]
    return set().union(*(variables(child) for child in children))


class Gates:
    """Primitive netlist of the cell body, one internal wire per inner node."""

    PRIMITIVES = {"and": ("and", "nand"), "or": ("or", "nor"), "xor": ("xor", "xnor")}

    def __init__(self):
        self.wires = []
        self.lines = []

    def wire(self):
        name = f"int_fwire_{len(self.wires)}"
        self.wires.append(name)
        return name

    def drive(self, node, target=None):
        kind = node[0]
        if kind in ("var", "const"):
            operand = verilog_expression(node)
            if target is None:
                return operand
            self.lines.append(f"buf ({target}, {operand});")
            return target

        inverted = kind == "not" and node[1][0] in self.PRIMITIVES
        if inverted:
            node = node[1]
        if node[0] == "not":
            operands = [self.drive(node[1])]
            primitive = "not"
        else:
            operands = [self.drive(child) for child in node[1]]
            primitive = self.PRIMITIVES[node[0]][inverted]
        output = target or self.wire()
        self.lines.append(f"{primitive} ({output}, {', '.join(operands)});")
        return output

    def tristate(self, data, disable, target):
        # the output floats while the three_state expression is true
        if disable[0] == "not" and disable[1][0] == "var":
            control, active_low = disable[1][1], False
        else:
            control, active_low = self.drive(disable), True
        if data[0] == "not":
            source, primitive = self.drive(data[1]), "notif"
        else:
            source, primitive = self.drive(data), "bufif"
        self.lines.append(f"{primitive}{0 if active_low else 1} ({target}, {source}, {control});")


# CELL MODEL

@dataclass
class Arc:
    kind: str
    related: str
    pin: str
    group: Group
    when: str = None


@dataclass
class State:
    name: str
    enable: tuple  # latch only
    data: tuple  # data_in of a latch, next_state of a flip-flop
    inverted: bool
    true_name: str
    group: Group = None
    clock: str = None  # flip-flop only
    resets: tuple = ()  # flip-flop only, (pin, active level, level stored) of its clear or preset


def check_units(library, path):
    # the models print ns and the typical load is in pF
    time_unit = library.value("time_unit")
    if time_unit is None or time_unit.replace(" ", "") != "1ns":
        raise LibertyError(path, library.line, f"time_unit is {time_unit!r}, not 1ns")
    load_unit = library.complex_args("capacitive_load_unit")
    if load_unit is None or [argument.strip().lower() for argument in load_unit] != ["1", "pf"]:
        raise LibertyError(path, library.line, f"capacitive_load_unit is {load_unit!r}, not (1, pf)")


def pick(group, path):
    """Table entry nearest the typical slew and load, in ns."""
    table = group.table
    if table is None:
        raise LibertyError(path, group.line, f"{group.kind} has no values")
    position = []
    for variable, index in zip(table.variables, table.indices):
        if variable in SLEW_VARIABLES:
            target = TYPICAL_SLEW_NS
        elif variable in LOAD_VARIABLES:
            target = TYPICAL_LOAD_PF
        else:
            where = f"{group.kind} ({group.name})"
            raise LibertyError(path, group.line, f"{where}: table variable {variable} is not supported")
        position.append(min(range(len(index)), key=lambda k: (abs(index[k] - target), k)))
    row = table.rows[position[0]] if len(position) == 2 else table.rows[0]
    return row[position[-1]] if position else row[0]


def ns(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


class CellModel:
    def __init__(self, cell, path):
        self.cell = cell
        self.path = path
        self.pins = []
        self.directions = {}
        self.pin_groups = {}
        self.storage = []

        for group in cell.groups:
            if group.kind in UNSUPPORTED_CELL_GROUPS:
                self.fail(group, f"{group.kind} groups are not supported")
            if group.kind == "pin":
                self.add_pin(group)
            elif group.kind in ("latch", "ff"):
                self.storage.append(group)

        self.states = {}
        for group in self.storage:
            if group.kind == "latch":
                self.add_latch(group)
            else:
                self.add_flop(group)

        self.inputs = [pin for pin in self.pins if self.directions[pin] in ("input", "inout")]
        self.known = set(self.inputs) | set(self.states)
        self.functions = {}
        self.disables = {}
        for pin in self.pins:
            group = self.pin_groups[pin]
            function = group.simple.get("function")
            if self.directions[pin] == "output" and function is None:
                self.fail(group, f"output {pin} has no function")
            if function is not None:
                self.functions[pin] = parse_function(function[0], self.known, path, function[1], f"function of {pin}")
            three_state = group.simple.get("three_state")
            if three_state is not None:
                self.disables[pin] = parse_function(
                    three_state[0], set(self.inputs), path, three_state[1], f"three_state of {pin}"
                )

        self.arcs = [arc for pin in self.pins for arc in self.pin_arcs(pin)]
        for state in self.states.values():
            if state.clock is not None and not state.inverted:
                self.check_flop_arcs(state)

    def fail(self, group, reason):
        raise LibertyError(self.path, group.line, f"cell {self.cell.name}: {reason}")

    def add_pin(self, group):
        direction = (group.value("direction") or "").strip()
        for name in group.names:
            if direction not in DIRECTIONS:
                self.fail(group, f"pin {name} has direction {direction!r}, not input, output or inout")
            if not IDENTIFIER.match(name):
                self.fail(group, f"pin name {name!r} is not a plain Verilog identifier")
            if name in self.directions:
                self.fail(group, f"pin {name} is given twice")
            self.pins.append(name)
            self.directions[name] = direction
            self.pin_groups[name] = group

    def state_names(self, group, attributes):
        for name in group.simple:
            if name not in attributes:
                self.fail(group, f"{group.kind} attribute {name} is not supported")
        names = [name for name in group.names if name]
        if not names or len(names) > 2:
            self.fail(group, f"{group.kind} must name one or two state variables")
        for name in names:
            if not IDENTIFIER.match(name) or name in self.directions or name in self.states:
                self.fail(group, f"{group.kind} variable {name!r} clashes with a pin or is not a plain identifier")
        return names

    def add_latch(self, group):
        names = self.state_names(group, LATCH_ATTRIBUTES)
        inputs = {pin for pin in self.pins if self.directions[pin] != "output"}
        expressions = {}
        for attribute in LATCH_ATTRIBUTES:
            entry = group.simple.get(attribute)
            if entry is None:
                self.fail(group, f"latch has no {attribute}")
            expressions[attribute] = parse_function(entry[0], inputs, self.path, entry[1], f"latch {attribute}")
        for position, name in enumerate(names):
            self.states[name] = State(
                name, expressions["enable"], expressions["data_in"], position == 1, names[0], group
            )

    def add_flop(self, group):
        names = self.state_names(group, FLOP_ATTRIBUTES)
        where = f"ff ({names[0]})"
        inputs = {pin for pin in self.pins if self.directions[pin] != "output"}
        for attribute in ("clocked_on", "next_state"):
            if group.simple.get(attribute) is None:
                self.fail(group, f"{where} has no {attribute}")

        text, line = group.simple["clocked_on"]
        node = parse_function(text, inputs, self.path, line, "clocked_on")
        clock, level = self.control_pin(group, "clocked_on", node)
        if not level:
            self.fail(group, f"{where} is clocked on {text!r}; only rising-edge flip-flops are supported")
        text, line = group.simple["next_state"]
        data = parse_function(text, inputs | set(names), self.path, line, "next_state")

        resets = []
        for attribute, stored in (("clear", 0), ("preset", 1)):
            entry = group.simple.get(attribute)
            if entry is None:
                continue
            node = parse_function(entry[0], inputs, self.path, entry[1], attribute)
            pin, active = self.control_pin(group, attribute, node)
            if pin == clock:
                self.fail(group, f"{where}: {attribute} pin {pin} is also the clock")
            resets.append((pin, active, stored))
        # Clear and preset together are refused. The always block sees only the edges that assert them, so releasing
        # one while the other is still asserted would leave the model at the wrong level.
        if len(resets) > 1:
            self.fail(group, f"{where} has both clear and preset, which the model does not support")

        for position, name in enumerate(names):
            self.states[name] = State(name, None, data, position == 1, names[0], group, clock, tuple(resets))

    def control_pin(self, group, attribute, node):
        """Pin and active level of a clock, clear or preset given as one pin, plain or inverted."""
        if node[0] == "var":
            return node[1], 1
        if node[0] == "not" and node[1][0] == "var":
            return node[1][1], 0
        self.fail(group, f"ff {attribute} {group.value(attribute)!r} is not one input pin at one level")

    def pin_arcs(self, pin):
        arcs = []
        for group in self.pin_groups[pin].children("timing"):
            related = group.value("related_pin")
            if related is None or not related.split():
                self.fail(group, f"timing group of pin {pin} has no related_pin")
            kind = (group.value("timing_type") or "combinational").strip()
            if kind not in DELAY_TYPES + CHECK_TYPES:
                supported = ", ".join(DELAY_TYPES + CHECK_TYPES)
                self.fail(group, f"timing_type {kind} of pin {pin} is not one of {supported}")
            sense = group.value("timing_sense")
            if sense is not None and sense not in SENSES:
                self.fail(group, f"timing_sense {sense} of pin {pin} is not one of {', '.join(SENSES)}")
            output = self.directions[pin] in ("output", "inout") and pin in self.functions
            if (kind in DELAY_TYPES) != output:
                self.fail(group, f"{kind} arc on pin {pin}, which is not {'an output' if output else 'an input'}")
            if kind.startswith("three_state") and pin not in self.disables:
                self.fail(group, f"{kind} arc on pin {pin}, which has no three_state")
            when = group.value("when")
            if when is not None and kind not in ("combinational", "rising_edge"):
                self.fail(group, f"{kind} arc of pin {pin} has a when condition, which is not supported")
            for name in related.split():
                if self.directions.get(name) not in ("input", "inout"):
                    self.fail(group, f"related_pin {name} of pin {pin} is not an input of the cell")
                arcs.append(Arc(kind, name, pin, group, when))
        return arcs

    # BODY

    def body(self):
        gates = Gates()
        lines = []
        read = list(self.functions.values()) + [state.data for state in self.states.values() if state.clock]
        used = set().union(*(variables(function) for function in read))
        inverted = [state.name for state in self.states.values() if state.inverted and state.name in used]
        for state in self.states.values():
            if state.inverted:
                if state.name in inverted:
                    gates.lines.append(f"not ({state.name}, {state.true_name});")
            elif state.clock is not None:
                lines += self.flop_body(state) + [""]
            else:
                enable = verilog_expression(state.enable)
                data = verilog_expression(state.data)
                lines += [f"reg {state.name};", "", "always @(*)", f"\tif ({enable})", f"\t\t{state.name} = {data};"]
                lines.append("")
        for pin in self.pins:
            if pin in self.disables:
                gates.tristate(self.functions[pin], self.disables[pin], pin)
            elif pin in self.functions:
                gates.drive(self.functions[pin], pin)

        wires = inverted + gates.wires
        declarations = [f"wire {', '.join(wires)};", ""] if wires else []
        return declarations + lines + gates.lines

    def flop_body(self, state):
        events = [f"posedge {state.clock}"]
        branches = []
        for pin, active, stored in state.resets:
            events.append(f"{'posedge' if active else 'negedge'} {pin}")
            branches += [f"\tif ({pin if active else '~' + pin})", f"\t\t{state.name} <= 1'b{stored};", "\telse"]
        indent = "\t\t" if branches else "\t"
        branches.append(f"{indent}{state.name} <= {verilog_expression(state.data)};")
        return [f"reg {state.name};", "", f"always @({' or '.join(events)})"] + branches

    def check_flop_arcs(self, state):
        """Fails unless every arc and check of the flip-flop is given, with the tables that the model reads."""
        present = {}
        for arc in self.arcs:
            present.setdefault((arc.kind, arc.related, arc.pin), arc)
        needed = []
        for pin, function in self.functions.items():
            inverted = function[0] == "not"
            if inverted:
                function = function[1]
            variable = self.states.get(function[1]) if function[0] == "var" else None
            if variable is None or variable.true_name != state.name:
                continue
            inverted ^= variable.inverted
            needed.append(("rising_edge", state.clock, pin, ("cell_rise", "cell_fall")))
            for reset, _, stored in state.resets:
                level = stored ^ inverted
                needed.append(("preset" if level else "clear", reset, pin, ("cell_rise" if level else "cell_fall",)))
        if not any(kind == "rising_edge" for kind, *_ in needed):
            self.fail(state.group, f"ff ({state.name}) is the function of no output")

        both = ("rise_constraint", "fall_constraint")
        for pin in self.inputs:
            if pin in variables(state.data):
                needed += [("setup_rising", state.clock, pin, both), ("hold_rising", state.clock, pin, both)]
        for reset, active, _ in state.resets:
            release = ("fall_constraint" if active else "rise_constraint",)
            needed.append(("recovery_rising", state.clock, reset, release))
            needed.append(("removal_rising", state.clock, reset, release))
            needed.append(("min_pulse_width", reset, reset, ("rise_constraint" if active else "fall_constraint",)))
        needed.append(("min_pulse_width", state.clock, state.clock, both))

        for kind, related, pin, tables in needed:
            arc = present.get((kind, related, pin))
            if arc is None:
                self.fail(state.group, f"ff ({state.name}) has no {kind} arc {related} -> {pin}")
            for attribute in tables:
                if not arc.group.children(attribute):
                    self.fail(arc.group, f"{kind} arc {related} -> {pin} has no {attribute}")

    # SPECIFY

    def delay(self, arc, attribute):
        tables = arc.group.children(attribute)
        if len(tables) != 1:
            self.fail(arc.group, f"{arc.kind} arc {arc.related} -> {arc.pin} needs exactly one {attribute}")
        return ns(pick(tables[0], self.path))

    def constraint(self, arc, attribute):
        tables = arc.group.children(attribute)
        if len(tables) > 1:
            self.fail(arc.group, f"{arc.kind} arc {arc.related} -> {arc.pin} has more than one {attribute}")
        return ns(pick(tables[0], self.path)) if tables else None

    def stored(self, arc):
        """State behind the output of an arc, and whether the output is its inverse."""
        function = self.functions[arc.pin]
        inverted = function[0] == "not"
        if inverted:
            function = function[1]
        if function[0] != "var" or function[1] not in self.states:
            self.fail(arc.group, f"{arc.kind} arc on {arc.pin}, whose function is not a state variable")
        state = self.states[function[1]]
        return state, inverted != state.inverted

    def data_source(self, arc):
        """Data and the polarity from it to an output for a rising_edge arc."""
        state, inverted = self.stored(arc)
        if state.clock is None and arc.related not in variables(state.enable):
            self.fail(arc.group, f"rising_edge arc from {arc.related}, which is not in the latch enable")
        if state.clock is not None and arc.related != state.clock:
            self.fail(arc.group, f"rising_edge arc from {arc.related}, which does not clock ff ({state.true_name})")
        return "-" if inverted else "+", verilog_expression(state.data)

    def reset_path(self, arc):
        """Path of a clear or preset arc, and the one table that it takes."""
        state, inverted = self.stored(arc)
        found = [reset for reset in state.resets if reset[0] == arc.related]
        where = f"{arc.kind} arc {arc.related} -> {arc.pin}"
        if state.clock is None or not found:
            self.fail(arc.group, f"{where}, but {arc.related} is no clear or preset of the cell")
        pin, active, stored = found[0]
        level = stored ^ inverted
        if arc.kind != ("preset" if level else "clear"):
            self.fail(arc.group, f"{where}, but {arc.related} sets {arc.pin} to {level}")
        # the other table would describe an edge that the arc never makes
        taken, other = ("cell_rise", "cell_fall") if level else ("cell_fall", "cell_rise")
        if arc.group.children(other):
            self.fail(arc.group, f"{where} has a {other}")
        edge = "posedge" if active else "negedge"
        polarity = "-" if inverted else "+"
        return f"({edge} {pin} => ({arc.pin} {polarity}: 1'b{stored}))", taken

    def check_clock(self, arc):
        """Flip-flop clocked by the related pin of a rising check, which must also constrain the right pin."""
        flops = [state for state in self.states.values() if state.clock == arc.related and not state.inverted]
        if not flops:
            self.fail(arc.group, f"{arc.kind} of pin {arc.pin} is related to {arc.related}, which clocks no ff")
        resets = {reset[0] for state in flops for reset in state.resets}
        if arc.kind.startswith(("recovery", "removal")) and arc.pin not in resets:
            self.fail(arc.group, f"{arc.kind} of pin {arc.pin}, which is no clear or preset of the cell")
        if arc.kind.startswith(("setup", "hold")) and arc.pin in resets | {arc.related}:
            self.fail(arc.group, f"{arc.kind} of pin {arc.pin}, which is a clock, clear or preset of the cell")

    def specify(self):
        lines = []
        seen = {}

        def claim(key, arc):
            if key in seen:
                self.fail(arc.group, f"{arc.kind} arc {arc.related} -> {arc.pin} is given twice")
            seen[key] = arc

        tristate = {}
        for arc in self.arcs:
            if arc.kind.startswith("three_state"):
                claim((arc.kind, arc.related, arc.pin), arc)
                tristate.setdefault((arc.related, arc.pin), {})[arc.kind] = arc

        # DELAYS
        for arc in self.arcs:
            if arc.kind in ("clear", "preset"):
                claim((arc.kind, arc.related, arc.pin), arc)
                path, taken = self.reset_path(arc)
                lines.append(f"{path} = ({self.delay(arc, taken)});")
            elif arc.kind in ("combinational", "rising_edge"):
                claim((arc.kind, arc.related, arc.pin, arc.when), arc)
                rise = self.delay(arc, "cell_rise")
                fall = self.delay(arc, "cell_fall")
                if arc.kind == "combinational":
                    path = f"({arc.related} => {arc.pin})"
                else:
                    polarity, data = self.data_source(arc)
                    path = f"(posedge {arc.related} => ({arc.pin} {polarity}: {data}))"
                # yosys does not read ifnone, so the default arc is written as a plain path
                if arc.when is not None:
                    condition = parse_function(
                        arc.when, set(self.inputs), self.path, arc.group.simple["when"][1], f"when of {arc.pin}"
                    )
                    path = f"if ({verilog_expression(condition)}) {path}"
                lines.append(f"{path} = ({rise}, {fall});")
            elif arc.kind.startswith("three_state") and (arc.related, arc.pin) in tristate:
                pair = tristate.pop((arc.related, arc.pin))
                if len(pair) != 2:
                    missing = "disable" if arc.kind == "three_state_enable" else "enable"
                    self.fail(arc.group, f"{arc.kind} arc {arc.related} -> {arc.pin} has no three_state_{missing} arc")
                # Liberty gives the enable arc as Z->1 (cell_rise) and Z->0 (cell_fall) and the disable arc
                # as 0->Z (cell_rise) and 1->Z (cell_fall). The enable values also stand for 0->1 and 1->0.
                enable, disable = pair["three_state_enable"], pair["three_state_disable"]
                to_one, to_zero = self.delay(enable, "cell_rise"), self.delay(enable, "cell_fall")
                zero_to_z, one_to_z = self.delay(disable, "cell_rise"), self.delay(disable, "cell_fall")
                values = (to_one, to_zero, zero_to_z, to_one, one_to_z, to_zero)
                lines.append(f"({arc.related} => {arc.pin}) = ({', '.join(values)});")

        # TIMING CHECKS
        checks = {}
        widths = []
        for arc in self.arcs:
            if arc.kind == "min_pulse_width":
                claim((arc.kind, arc.related, arc.pin), arc)
                if arc.related != arc.pin:
                    self.fail(arc.group, f"min_pulse_width of pin {arc.pin} is related to another pin, {arc.related}")
                for attribute, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    limit = self.constraint(arc, attribute)
                    if limit is not None:
                        widths.append(f"$width ({edge} {arc.pin}, {limit});")
            elif arc.kind in CHECK_TYPES:
                claim((arc.kind, arc.related, arc.pin), arc)
                kind, clock_edge = arc.kind.split("_")
                if clock_edge == "rising":
                    self.check_clock(arc)
                family = "setuphold" if kind in ("setup", "hold") else "recrem"
                checks.setdefault((family, clock_edge, arc.related, arc.pin), {})[kind] = arc

        for (family, clock_edge, related, pin), found in checks.items():
            clock = f"{'posedge' if clock_edge == 'rising' else 'negedge'} {related}"
            for attribute, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if family == "setuphold":
                    setup = self.constraint(found["setup"], attribute) if "setup" in found else None
                    hold = self.constraint(found["hold"], attribute) if "hold" in found else None
                    if setup is not None and hold is not None:
                        lines.append(f"$setuphold ({clock}, {edge} {pin}, {setup}, {hold});")
                    elif setup is not None:
                        lines.append(f"$setup ({edge} {pin}, {clock}, {setup});")
                    elif hold is not None:
                        lines.append(f"$hold ({clock}, {edge} {pin}, {hold});")
                    continue
                # the clear or preset is the reference event of $recrem, the clock its data event
                recovery = self.constraint(found["recovery"], attribute) if "recovery" in found else None
                removal = self.constraint(found["removal"], attribute) if "removal" in found else None
                if recovery is not None and removal is not None:
                    lines.append(f"$recrem ({edge} {pin}, {clock}, {recovery}, {removal});")
                elif recovery is not None:
                    lines.append(f"$recovery ({edge} {pin}, {clock}, {recovery});")
                elif removal is not None:
                    lines.append(f"$removal ({edge} {pin}, {clock}, {removal});")

        # yosys -specify has no $width, so the pulse width checks are hidden from it
        if widths:
            lines += ["`ifndef YOSYS"] + widths + ["`endif"]
        return lines

    def text(self, source):
        cell = self.cell
        lines = [f"// Generated by isopitch.views.verilog from {source}; edit the Liberty or the generator, not this file."]
        description = cell.value("cell_description")
        if description and description.strip():
            if not description.isascii():
                self.fail(cell, "cell_description is not ASCII")
            lines.append("// " + " ".join(description.split()))
        lines += ["`timescale 1ns/10ps", "`celldefine", f"module {cell.name} ({', '.join(self.pins)});"]

        declarations = []
        for direction in ("output", "inout", "input"):
            named = [pin for pin in self.pins if self.directions[pin] == direction]
            if named:
                declarations.append(f"{direction} {', '.join(named)};")
        body = self.body()
        timing = self.specify()

        def indented(block):
            return ["" if not line else line if line.startswith("`") else "\t" + line for line in block]

        if declarations:
            lines += [""] + indented(declarations)
        if body:
            lines += ["", "\t// Function", ""] + indented(body)
            if lines[-1] == "":
                lines.pop()
        if timing:
            lines += ["", "\t// Timing", "", "\tspecify"] + indented(indented(timing)) + ["\tendspecify"]
        lines += ["", "endmodule", "`endcelldefine"]
        return "\n".join(lines) + "\n"


def cell_models(library, path, names=None):
    """Verilog text of each named cell, or of every cell, keyed by cell name in Liberty order."""
    path = Path(path)
    cells = {}
    for cell in library.children("cell"):
        if cell.name in cells:
            raise LibertyError(path.name, cell.line, f"cell {cell.name} is given twice")
        if not IDENTIFIER.match(cell.name):
            raise LibertyError(path.name, cell.line, f"cell name {cell.name!r} is not a plain Verilog identifier")
        cells[cell.name] = cell
    missing = [name for name in names or () if name not in cells]
    if missing:
        raise ValueError(f"{path.name}: no cell {', '.join(missing)}")

    check_units(library, path.name)
    chosen = [name for name in cells if name in names] if names else list(cells)
    return {name: CellModel(cells[name], path.name).text(path.name) for name in chosen}


def write_models(lib_path, out_dir, names=None):
    library = read_liberty(lib_path)
    models = cell_models(library, lib_path, names)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in models.items():
        with open(out_dir / f"{name}.v", "w", encoding="ascii", newline="\n") as out:
            out.write(text)
    return list(models)


class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        print(f"isopitch: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = ArgumentParser(
        prog="python -m isopitch.views.verilog", description="Write Verilog cell models from a Liberty file."
    )
    parser.add_argument("lib", metavar="LIB_FILE", help="Liberty file")
    parser.add_argument("out", metavar="OUT_DIR", help="folder for the CELL.v files")
    parser.add_argument("cells", metavar="CELL", nargs="*", help="cells to write, every cell if none is named")
    arguments = parser.parse_args(argv)
    try:
        write_models(arguments.lib, arguments.out, arguments.cells)
    except OSError as error:
        print(f"isopitch: {error.filename or arguments.lib}: {error.strerror or error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
