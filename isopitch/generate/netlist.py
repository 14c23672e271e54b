import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import networkx as nx

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
TERMINALS = ("d", "g", "s", "b")
GRID_NM = 5  # manufacturing grid

# nanometres per unit of each SPICE scale suffix
SCALE_NM = {
    "": Decimal(10) ** 9,
    "k": Decimal(10) ** 12,
    "m": Decimal(10) ** 6,
    "u": Decimal(10) ** 3,
    "n": Decimal(1),
    "p": Decimal(10) ** -3,
    "f": Decimal(10) ** -6,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
WHOLE_NM = Decimal("1e-6")


class NetlistError(Exception):
    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}")
        self.path = path
        self.line = line
        self.reason = reason


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_nm: int
    l_nm: int
    fingers: int
    m: int
    line: int = field(default=0, compare=False, repr=False)

    @property
    def finger_w_nm(self):
        return self.w_nm // self.fingers


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list
    instances: list
    graph: nx.MultiGraph = field(default_factory=nx.MultiGraph, repr=False)


@dataclass
class Statement:
    line: int
    tokens: list


# READING

def read_cdl(source, cell=None):
    path, text = _load(source)
    subcircuits = _split(path, text)

    if cell is None:
        if len(subcircuits) != 1:
            raise NetlistError(path, 0, f"found {len(subcircuits)} .SUBCKT statements, expected one or a cell name")
        cell = next(iter(subcircuits))
    if cell not in subcircuits:
        raise NetlistError(path, 0, f"no .SUBCKT named {cell}")

    header, body = subcircuits[cell]
    return _parse_cell(path, header, body)


def _load(source):
    if isinstance(source, str) and "\n" in source:
        return "<string>", source
    path = str(source)
    try:
        return path, Path(source).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(path, 0, "no such file") from None
    except UnicodeDecodeError:
        raise NetlistError(path, 0, "not UTF-8 text") from None
    except OSError as error:
        raise NetlistError(path, 0, f"cannot read ({error.strerror})") from None


def _statements(path, text):
    statements = []
    last = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if line[:9].upper() == "*.PININFO":
                statements.append(Statement(number, ["*.PININFO"] + line[9:].split()))
            continue
        if line.startswith("+"):
            if last is None:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            last.tokens.extend(line[1:].split())
            continue
        last = Statement(number, line.split())
        statements.append(last)
    return statements


def _split(path, text):
    subcircuits = {}
    open_cell = None
    for statement in _statements(path, text):
        keyword = statement.tokens[0].upper()

        if keyword == ".SUBCKT":
            if open_cell is not None:
                header = subcircuits[open_cell][0]
                raise NetlistError(path, header.line, f"no .ENDS for .SUBCKT {open_cell}")
            if len(statement.tokens) < 2:
                raise NetlistError(path, statement.line, ".SUBCKT without a name")
            name = statement.tokens[1]
            if name in subcircuits:
                raise NetlistError(path, statement.line, f"second .SUBCKT named {name}")
            subcircuits[name] = (statement, [])
            open_cell = name

        elif keyword == ".ENDS":
            if open_cell is None:
                raise NetlistError(path, statement.line, ".ENDS without .SUBCKT")
            if statement.tokens[1:] not in ([], [open_cell]):
                raise NetlistError(path, statement.line, f"'{' '.join(statement.tokens)}' does not close .SUBCKT {open_cell}")
            open_cell = None

        elif keyword == ".END" and open_cell is None:
            break

        elif open_cell is None:
            if keyword == "*.PININFO":
                raise NetlistError(path, statement.line, "*.PININFO outside a .SUBCKT")
            raise NetlistError(path, statement.line, f"'{statement.tokens[0]}' outside a .SUBCKT")

        else:
            subcircuits[open_cell][1].append(statement)

    if open_cell is not None:
        header = subcircuits[open_cell][0]
        raise NetlistError(path, header.line, f"no .ENDS for .SUBCKT {open_cell}")
    return subcircuits


# CELL CONTENTS

def _parse_cell(path, header, body):
    name = header.tokens[1]
    ports = []
    for port in header.tokens[2:]:
        if "=" in port:
            raise NetlistError(path, header.line, f"parameter '{port}' on .SUBCKT is not supported")
        if port in ports:
            raise NetlistError(path, header.line, f"port {port} listed twice")
        ports.append(port)

    pininfo = {}
    devices = []
    instances = []
    element_names = set()
    for statement in body:
        first = statement.tokens[0]
        letter = first[0].upper()

        if first == "*.PININFO":
            _read_pininfo(path, statement, ports, pininfo)
            continue

        # SPICE folds case, so MN0 and mn0 would clash in a simulator
        if letter in "MX":
            if first.upper() in element_names:
                raise NetlistError(path, statement.line, f"duplicate name {first}")
            element_names.add(first.upper())

        if letter == "M":
            devices.append(_read_device(path, statement, ports))
        elif letter == "X":
            instances.append(_read_instance(path, statement))
        elif letter == ".":
            raise NetlistError(path, statement.line, f"unsupported statement {first}")
        else:
            text = " ".join(statement.tokens)
            raise NetlistError(path, statement.line, f"cannot parse '{text}' (only M and X elements are read)")

    directions = {}
    for port in ports:
        if port in ("VDD", "VSS"):
            directions[port] = "inout"
        else:
            directions[port] = pininfo.get(port, "inout")

    _check_gates(path, ports, devices, instances)
    result = Cell(name, ports, directions, devices, instances)
    result.graph = _device_graph(result)
    return result


def _read_pininfo(path, statement, ports, pininfo):
    for entry in statement.tokens[1:]:
        pin, colon, letter = entry.rpartition(":")
        if not colon or not pin or letter.upper() not in DIRECTIONS:
            raise NetlistError(path, statement.line, f"cannot parse PININFO entry '{entry}'")
        if pin not in ports:
            raise NetlistError(path, statement.line, f"PININFO names {pin}, which is not a port")
        if pin in pininfo:
            raise NetlistError(path, statement.line, f"PININFO lists {pin} twice")
        pininfo[pin] = DIRECTIONS[letter.upper()]


def _read_device(path, statement, ports):
    name = statement.tokens[0]
    line = statement.line
    positional = []
    parameters = {}
    for token in statement.tokens[1:]:
        key, equals, value = token.partition("=")
        if not equals:
            if parameters:
                raise NetlistError(path, line, f"{name}: '{token}' after the parameters")
            positional.append(token)
            continue
        key = key.lower()
        if key not in ("w", "l", "ng", "m"):
            raise NetlistError(path, line, f"{name}: unknown parameter '{token}'")
        if key in parameters:
            raise NetlistError(path, line, f"{name}: parameter {key} given twice")
        parameters[key] = value

    if len(positional) != 5:
        raise NetlistError(path, line, f"{name}: {len(positional) - 1} terminals before the model, expected 4 (d g s b)")
    drain, gate, source, body, model = positional

    model = model.lower()
    if model not in MODELS:
        raise NetlistError(path, line, f"{name}: unknown model {positional[4]}")
    kind = MODELS[model]

    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(path, line, f"{name}: missing {key}")
    w_nm = _length_nm(path, line, name, "w", parameters["w"])
    l_nm = _length_nm(path, line, name, "l", parameters["l"])
    fingers = _count(path, line, name, "ng", parameters.get("ng", "1"))
    multiplier = _count(path, line, name, "m", parameters.get("m", "1"))

    if w_nm % fingers or (w_nm // fingers) % GRID_NM:
        raise NetlistError(path, line, f"{name}: w={w_nm}n does not split into {fingers} equal fingers on the {GRID_NM} nm grid")

    supply = SUPPLY[kind]
    if body != supply or supply not in ports:
        raise NetlistError(path, line, f"{name}: {kind} body is on {body}, expected the port {supply}")

    return Device(name, kind, model, drain, gate, source, body, w_nm, l_nm, fingers, multiplier, line)


def _read_instance(path, statement):
    name = statement.tokens[0]
    rest = statement.tokens[1:]
    if any("=" in token for token in rest):
        raise NetlistError(path, statement.line, f"{name}: parameters on an instance are not supported")
    # CDL may separate the cell name with a slash
    if "/" in rest:
        slash = rest.index("/")
        if slash != len(rest) - 2:
            raise NetlistError(path, statement.line, f"{name}: expected one cell name after '/'")
        nets, cell = rest[:slash], rest[-1]
    else:
        nets, cell = rest[:-1], rest[-1] if rest else None
    if not cell:
        raise NetlistError(path, statement.line, f"{name}: instance without a cell name")
    return (name, tuple(nets), cell)


def _length_nm(path, line, name, key, text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(path, line, f"{name}: cannot read {key}={text} as a number")
    mantissa, suffix = match.groups()
    if suffix.lower() not in SCALE_NM:
        raise NetlistError(path, line, f"{name}: bad suffix '{suffix}' in {key}={text}")
    value = Decimal(mantissa) * SCALE_NM[suffix.lower()]
    whole = value.to_integral_value()
    if abs(value - whole) > WHOLE_NM:
        raise NetlistError(path, line, f"{name}: {key}={text} is not a whole number of nanometres")
    if whole <= 0:
        raise NetlistError(path, line, f"{name}: {key}={text} must be positive")
    return int(whole)


def _count(path, line, name, key, text):
    if not text.isdigit() or int(text) < 1:
        raise NetlistError(path, line, f"{name}: {key}={text} is not a positive integer")
    return int(text)


# CHECKS

def _check_gates(path, ports, devices, instances):
    driven = set(ports)
    for device in devices:
        driven.update((device.source, device.drain))
    # an instance pin may drive the net, so it is not floating
    for _, nets, _ in instances:
        driven.update(nets)

    for device in devices:
        if device.gate not in driven:
            raise NetlistError(path, device.line, f"floating gate on net {device.gate}")


# GRAPHS

def _device_graph(cell):
    graph = nx.MultiGraph()
    nets = list(cell.ports)
    for device in cell.devices:
        nets.extend((device.drain, device.gate, device.source, device.body))
    for _, instance_nets, _ in cell.instances:
        nets.extend(instance_nets)
    for net in dict.fromkeys(nets):
        graph.add_node(("net", net), bipartite=0, port=net in cell.ports, direction=cell.directions.get(net))

    for device in cell.devices:
        node = ("dev", device.name)
        graph.add_node(node, bipartite=1, kind=device.kind, device=device)
        terminals = zip(TERMINALS, (device.drain, device.gate, device.source, device.body))
        for terminal, net in terminals:
            graph.add_edge(node, ("net", net), key=terminal, terminal=terminal)
    return graph


def diffusion_graph(cell, kind):
    if kind not in SUPPLY:
        raise ValueError(f"unknown device kind {kind!r}, expected 'nmos' or 'pmos'")
    graph = nx.MultiGraph()
    for device in cell.devices:
        if device.kind == kind:
            graph.add_edge(device.source, device.drain, key=device.name, device=device)
    return graph


def series_stacks(cell, kind):
    diffusion = diffusion_graph(cell, kind)

    # internal series nodes
    touches = {}
    closed = set(cell.ports)
    for device in cell.devices:
        for net in (device.source, device.drain):
            touches[net] = touches.get(net, 0) + 1
        closed.update((device.gate, device.body))
    for _, nets, _ in cell.instances:
        closed.update(nets)

    links = nx.Graph()
    links.add_nodes_from(device.name for device in cell.devices if device.kind == kind)
    for net in diffusion.nodes:
        if net in closed or touches[net] != 2:
            continue
        edges = list(diffusion.edges(net, keys=True))
        names = {key for _, _, key in edges}
        if len(edges) == 2 and len(names) == 2:
            links.add_edge(*names)

    stacks = []
    for members in nx.connected_components(links):
        if len(members) > 1:
            stacks.append(_chain_order(links.subgraph(members)))
    return sorted(stacks, key=lambda chain: (-len(chain), chain))


def _chain_order(chain):
    ends = sorted(name for name, degree in chain.degree if degree == 1)
    # a closed ring of series devices has no end, so start at its first name
    start = ends[0] if ends else min(chain.nodes)
    order = [start]
    while len(order) < chain.number_of_nodes():
        order.append(min(name for name in chain.neighbors(order[-1]) if name not in order))
    return order
