import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import networkx as nx
from networkx.algorithms import isomorphism

from .generate.groups import fingers_of
from .generate.layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL, METAL2, NWELL, PSD, VIA1
from .generate.netlist import NetlistError, read_cdl
from .generate.place import Placement

KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LABELS = (METAL1_LABEL, (8, 1))
ALIGN_NM = 100          # NMOS and PMOS gates on separate poly still share a slot this close
DBU_UM = 0.001


class KitPlaceError(Exception):
    pass


@dataclass
class KitPlacement:
    slots: int
    fingers: dict                                   # finger name -> (slot, flipped)
    by_finger: dict = field(default_factory=dict)   # finger name -> Finger
    gate_x: dict = field(default_factory=dict)      # finger name -> gate centre in the kit cell, nm

    def placement(self):
        return Placement(self.slots, dict(self.fingers), dict(self.by_finger))

    def slot_map(self):
        """Slot -> (NMOS finger name, PMOS finger name), None where the row is empty."""
        rows = {slot: [None, None] for slot in range(self.slots)}
        for name, (slot, _) in self.fingers.items():
            rows[slot][self.by_finger[name].kind == "pmos"] = name
        return {slot: tuple(pair) for slot, pair in rows.items()}


@dataclass
class KitGate:
    index: int
    kind: str
    x: int                  # gate centre
    length: int
    width: int
    poly: int               # merged GatPoly shape that draws the gate
    gate_net: int
    left_net: int
    right_net: int
    left_piece: int         # diffusion shape on each side
    right_piece: int


def kit_placement(cell_name, cdl_path, gds_path=None):
    gds_path = _default_gds() if gds_path is None else Path(gds_path)
    gates, names = _read_kit_cell(gds_path, cell_name)

    try:
        cell = read_cdl(cdl_path, cell_name)
    except NetlistError as error:
        raise KitPlaceError(str(error)) from None
    fingers = fingers_of(cell)
    by_finger = {finger.name: finger for finger in fingers}

    to_finger, to_net = _match(cell_name, gates, names, cell, fingers)
    slot_of = _slots(cell_name, gates)

    placed = {}
    gate_x = {}
    for gate in gates:
        finger = by_finger[to_finger[gate.index]]
        left, right = to_net[gate.left_net], to_net[gate.right_net]
        if (left, right) == finger.ends(False):
            flipped = False
        elif (left, right) == finger.ends(True):
            flipped = True
        else:
            raise KitPlaceError(f"{cell_name}: {finger.name} has {left} and {right} beside its gate in the kit, "
                                f"not {finger.source} and {finger.drain}")
        placed[finger.name] = (slot_of[gate.index], flipped)
        gate_x[finger.name] = gate.x

    slots = max(slot for slot, _ in placed.values()) + 1 if placed else 0
    return KitPlacement(slots, placed, by_finger, gate_x)


def _default_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitPlaceError("PDK_ROOT is not set, so the kit GDS cannot be found")
    return Path(root) / KIT_GDS


# KIT LAYOUT

def _read_kit_cell(gds_path, cell_name):
    if not gds_path.is_file():
        raise KitPlaceError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as error:
        raise KitPlaceError(f"{gds_path}: KLayout cannot read the file ({error})") from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise KitPlaceError(f"{gds_path}: database unit is {layout.dbu:g} um, not {DBU_UM:g} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitPlaceError(f"{gds_path}: no cell named {cell_name}")

    def flat(spec):
        return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()

    activ, poly, nwell, psd = flat(ACTIV), flat(GATPOLY), flat(NWELL), flat(PSD)

    # connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    poly_layer = l2n.make_layer(layout.layer(*GATPOLY), "poly")
    diffusion = l2n.make_layer(layout.layer(*ACTIV), "activ") - poly_layer
    l2n.register(diffusion, "diffusion")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    metal1 = l2n.make_layer(layout.layer(*METAL1), "metal1")
    via1 = l2n.make_layer(layout.layer(*VIA1), "via1")
    metal2 = l2n.make_layer(layout.layer(*METAL2), "metal2")
    for layer in (diffusion, poly_layer, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((diffusion, cont), (poly_layer, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)
    for layer, datatype in LABELS:
        l2n.connect(metal1, l2n.make_text_layer(layout.layer(layer, datatype), f"label_{layer}_{datatype}"))
    l2n.extract_netlist()

    # diffusions by type, taps left out
    n_diffusion = (activ - nwell - psd - poly).merged()
    p_diffusion = ((activ & nwell & psd) - poly).merged()
    pieces = {"nmos": list(n_diffusion.each()), "pmos": list(p_diffusion.each())}
    poly_shapes = list(poly.each())

    names = {}

    def net_at(layer, x, y):
        net = l2n.probe_net(layer, db.Point(x, y))
        if net is None:
            raise KitPlaceError(f"{cell_name}: nothing conducts at ({x}, {y}) nm in the kit layout")
        names[net.cluster_id] = net.name or None
        return net.cluster_id

    gates = []
    for shape in sorted((activ & poly).each(), key=lambda shape: (shape.bbox().center().x, shape.bbox().bottom)):
        box = shape.bbox()
        centre = box.center()
        where = f"{cell_name}: gate at ({centre.x}, {centre.y}) nm"
        if not shape.is_box():
            raise KitPlaceError(f"{where} is not a rectangle")
        if box.width() > box.height():
            raise KitPlaceError(f"{where} runs along x, and only vertical gates are read")

        here = db.Region(box)
        if not (here - nwell).is_empty() and not (here & nwell).is_empty():
            raise KitPlaceError(f"{where} straddles the NWell edge")
        kind = "pmos" if (here - nwell).is_empty() else "nmos"
        if (kind == "pmos" and not (here - psd).is_empty()) or (kind == "nmos" and not (here & psd).is_empty()):
            raise KitPlaceError(f"{where} has the wrong implant for a {kind} gate")

        left = db.Point(box.left - 1, centre.y)
        right = db.Point(box.right + 1, centre.y)
        sides = [_piece_at(pieces[kind], point) for point in (left, right)]
        if None in sides:
            raise KitPlaceError(f"{where} has no {kind} diffusion on one side")
        carrier = next(index for index, polygon in enumerate(poly_shapes) if polygon.inside(centre))

        gates.append(KitGate(
            index=len(gates), kind=kind, x=centre.x, length=box.width(), width=box.height(), poly=carrier,
            gate_net=net_at(poly_layer, centre.x, centre.y),
            left_net=net_at(diffusion, left.x, left.y), right_net=net_at(diffusion, right.x, right.y),
            left_piece=sides[0], right_piece=sides[1]))
    if not gates:
        raise KitPlaceError(f"{cell_name}: the kit layout has no transistors")
    return gates, names


def _piece_at(pieces, point):
    return next((index for index, polygon in enumerate(pieces) if polygon.inside(point)), None)


# MATCH TO THE NETLIST

def _same(first, second):
    if first["kind"] != second["kind"]:
        return False
    if first["kind"] == "net":
        return first["port"] == second["port"]
    return first["width"] == second["width"]


def _same_but_width(first, second):
    return first["kind"] == second["kind"] and first.get("port") == second.get("port")


def _layout_graph(gates, names, ports):
    graph = nx.MultiGraph()
    for gate in gates:
        node = ("gate", gate.index)
        graph.add_node(node, kind=gate.kind, width=gate.width, gate=gate.index)
        for net, terminal in ((gate.gate_net, "gate"), (gate.left_net, "diffusion"), (gate.right_net, "diffusion")):
            name = names.get(net)
            graph.add_node(("net", net), kind="net", port=name if name in ports else None)
            graph.add_edge(node, ("net", net), terminal=terminal)
    return graph


def _netlist_graph(fingers, ports):
    graph = nx.MultiGraph()
    for finger in fingers:
        node = ("gate", finger.name)
        graph.add_node(node, kind=finger.kind, width=finger.width, device=finger.device)
        for net, terminal in ((finger.gate, "gate"), (finger.source, "diffusion"), (finger.drain, "diffusion")):
            graph.add_node(("net", net), kind="net", port=net if net in ports else None)
            graph.add_edge(node, ("net", net), terminal=terminal)
    return graph


def _match(cell_name, gates, names, cell, fingers):
    ports = set(cell.ports)
    labelled = {names[net] for gate in gates for net in (gate.gate_net, gate.left_net, gate.right_net)}
    missing = [port for port in cell.ports if port not in labelled]
    if missing:
        raise KitPlaceError(f"{cell_name}: no label in the kit layout for port {', '.join(missing)}")

    layout_graph = _layout_graph(gates, names, ports)
    netlist_graph = _netlist_graph(fingers, ports)
    edges = isomorphism.categorical_multiedge_match("terminal", None)

    def first_match(node_match):
        matcher = isomorphism.MultiGraphMatcher(layout_graph, netlist_graph, node_match, edges)
        return next(matcher.isomorphisms_iter(), None)

    mapping = first_match(_same)
    if mapping is None:
        _explain_no_match(cell_name, gates, fingers, first_match(_same_but_width))

    # Search again with each gate barred from its device. Any further match means the layout does
    # not tell the devices apart, while fingers of one device may swap freely.
    device_of = {finger.name: finger.device for finger in fingers}
    device_at = {gate.index: device_of[mapping[("gate", gate.index)][1]] for gate in gates}
    for gate in gates:
        def elsewhere(first, second, index=gate.index, device=device_at[gate.index]):
            return _same(first, second) and not (first.get("gate") == index and second.get("device") == device)

        other = first_match(elsewhere)
        if other is not None:
            raise KitPlaceError(f"{cell_name}: the kit layout matches the netlist in more than one way "
                                f"(the gate at x = {gate.x} nm can be {device_at[gate.index]} or "
                                f"{device_of[other[('gate', gate.index)][1]]})")

    # fingers of one device in kit x order
    to_finger = {}
    for device in dict.fromkeys(device_at.values()):
        members = sorted((gate for gate in gates if device_at[gate.index] == device), key=lambda gate: gate.x)
        own = sorted((finger.name for finger in fingers if finger.device == device),
                     key=lambda name: int(name.rsplit(".", 1)[1]))
        to_finger.update((gate.index, name) for gate, name in zip(members, own))

    to_net = {node[1]: target[1] for node, target in mapping.items() if node[0] == "net"}
    return to_finger, to_net


def _explain_no_match(cell_name, gates, fingers, loose):
    for kind in ("nmos", "pmos"):
        kit = sum(gate.kind == kind for gate in gates)
        netlist = sum(finger.kind == kind for finger in fingers)
        if kit != netlist:
            raise KitPlaceError(f"{cell_name}: the kit layout has {kit} {kind} gates and the netlist {netlist} fingers")
    if loose is None:
        raise KitPlaceError(f"{cell_name}: the kit layout and the netlist are not connected alike")

    by_finger = {finger.name: finger for finger in fingers}
    wrong = []
    for gate in gates:
        finger = by_finger[loose[("gate", gate.index)][1]]
        if finger.width != gate.width:
            wrong.append(f"{finger.name} is {finger.width} nm wide in the netlist and {gate.width} nm in the kit")
    raise KitPlaceError(f"{cell_name}: widths disagree, " + ", ".join(wrong))


# SLOTS

def _columns(gates):
    """Gate index -> column, pairing an NMOS with a PMOS gate that shares its poly or its x."""
    column = {gate.index: gate.index for gate in gates}
    paired = set()
    nmos = [gate for gate in gates if gate.kind == "nmos"]
    pmos = [gate for gate in gates if gate.kind == "pmos"]

    def nearest(gate, others):
        return min(others, key=lambda other: (abs(other.x - gate.x), other.x), default=None)

    def pair_up(test):
        free_n = [gate for gate in nmos if gate.index not in paired]
        free_p = [gate for gate in pmos if gate.index not in paired]
        for lower in free_n:
            upper = nearest(lower, [other for other in free_p if test(lower, other)])
            if upper is None or upper.index in paired:
                continue
            if nearest(upper, [other for other in free_n if test(other, upper)]) is lower:
                column[upper.index] = lower.index
                paired.update((lower.index, upper.index))

    pair_up(lambda lower, upper: lower.poly == upper.poly)
    pair_up(lambda lower, upper: abs(lower.x - upper.x) <= ALIGN_NM)
    return column, paired


def _slots(cell_name, gates):
    column, paired = _columns(gates)
    order = nx.DiGraph()
    start = "start"

    def at_least(before, after, step):
        # slot[after] >= slot[before] + step, kept as the shortest-path edge weight -step
        key = (column[before], column[after]) if before != start else (start, column[after])
        weight = -step
        if order.has_edge(*key):
            weight = min(weight, order.edges[key]["weight"])
        order.add_edge(*key, weight=weight)

    for gate in gates:
        at_least(start, gate.index, 0)

    # Every Activ break of the kit is one empty slot, also where the facing nets agree, so the rows
    # keep the kit's diffusion islands. A shared diffusion is only a lower bound, because the kit
    # jogs gates to fit a break of one row under a shared diffusion of the other, and a slot
    # column cannot, so that row takes an empty slot there too.
    for kind in ("nmos", "pmos"):
        row = sorted((gate for gate in gates if gate.kind == kind), key=lambda gate: gate.x)
        for left, right in zip(row, row[1:]):
            if left.right_piece != right.left_piece:
                at_least(left.index, right.index, 2)
            elif left.right_net == right.left_net:
                at_least(left.index, right.index, 1)
            else:
                raise KitPlaceError(f"{cell_name}: one diffusion carries two nets at x = {left.x} nm")

    # unpaired gates keep their kit x order across the rows
    single = [gate for gate in gates if gate.index not in paired]
    for lower in single:
        for upper in single:
            if lower.kind != upper.kind and lower.x + ALIGN_NM < upper.x:
                at_least(lower.index, upper.index, 0)

    try:
        distance = nx.single_source_bellman_ford_path_length(order, start)
    except nx.NetworkXUnbounded:
        raise KitPlaceError(f"{cell_name}: the kit gate order admits no slot assignment") from None
    return {gate.index: -distance[column[gate.index]] for gate in gates}
