import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import networkx as nx
from networkx.algorithms import isomorphism

from .check.gdsread import LayoutError, load_cell
from .generate.groups import fingers_of
from .generate.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, NWELL,
                              PSD, VIA1)
from .generate.netlist import NetlistError, read_cdl
from .generate.place import Placement

KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
METAL1_TEXT = (8, 1)
ALIGN_NM = 100          # NMOS and PMOS gates on separate poly still share a slot this close


class KitPlaceError(Exception):
    pass


@dataclass
class KitPlacement:
    slots: int
    width: int                                      # kit cell boundary, nm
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
    width: int
    poly: int               # merged GatPoly shape that draws the gate
    gate_net: int
    left_net: int
    right_net: int
    left_piece: int         # diffusion shape on each side
    right_piece: int


def kit_placement(cell_name, cdl_path, gds_path=None):
    """Slots and orientations of the kit's own layout of a cell, in the generator's placement form."""
    gds_path = _default_gds() if gds_path is None else Path(gds_path)
    gates, names, width = _read_kit_cell(gds_path, cell_name)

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

    slots = max(slot for slot, _ in placed.values()) + 1
    return KitPlacement(slots, width, placed, by_finger, gate_x)


def _default_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitPlaceError("PDK_ROOT is not set, so the kit GDS cannot be found")
    return Path(root) / KIT_GDS


# KIT LAYOUT

def _read_kit_cell(gds_path, cell_name):
    try:
        view = load_cell(gds_path, cell_name)
    except LayoutError as error:
        raise KitPlaceError(str(error)) from None
    layout, cell = view.layout, view.cell
    activ, poly, nwell, psd = (view.region(spec) for spec in (ACTIV, GATPOLY, NWELL, PSD))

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
    for conductor, spec in ((metal1, METAL1_LABEL), (metal1, METAL1_TEXT), (metal2, METAL2_LABEL)):
        l2n.connect(conductor, l2n.make_text_layer(layout.layer(*spec), "label_{}_{}".format(*spec)))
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
            index=len(gates), kind=kind, x=centre.x, width=box.height(), poly=carrier,
            gate_net=net_at(poly_layer, centre.x, centre.y),
            left_net=net_at(diffusion, left.x, left.y), right_net=net_at(diffusion, right.x, right.y),
            left_piece=sides[0], right_piece=sides[1]))
    if not gates:
        raise KitPlaceError(f"{cell_name}: the kit layout has no transistors")
    return gates, names, view.box.width()


def _piece_at(pieces, point):
    return next((index for index, polygon in enumerate(pieces) if polygon.inside(point)), None)


# MATCH TO THE NETLIST

@dataclass
class Twins:
    """Parallel gates or fingers: one kind, one gate net and one pair of diffusion nets."""

    kind: str
    gate: object
    diffusions: tuple
    members: list = field(default_factory=list)     # (width, order, name)


def _twins(entries):
    classes = {}
    for kind, gate, diffusions, width, order, name in entries:
        key = (kind, gate, tuple(sorted(diffusions, key=str)))
        classes.setdefault(key, Twins(*key)).members.append((width, order, name))
    return list(classes.values())


def _graph(classes, port_of):
    graph = nx.MultiGraph()
    for index, twins in enumerate(classes):
        node = ("twins", index)
        widths = tuple(sorted(width for width, _, _ in twins.members))
        graph.add_node(node, kind=twins.kind, count=len(twins.members), widths=widths)
        for net, terminal in ((twins.gate, "gate"),) + tuple((net, "diffusion") for net in twins.diffusions):
            graph.add_node(("net", net), kind="net", port=port_of(net))
            graph.add_edge(node, ("net", net), terminal=terminal)
    return graph


def _alike(first, second):
    if first["kind"] != second["kind"]:
        return False
    if first["kind"] == "net":
        return first["port"] == second["port"]
    return first["count"] == second["count"]


def _same(first, second):
    return _alike(first, second) and first.get("widths") == second.get("widths")


def _match(cell_name, gates, names, cell, fingers):
    ports = set(cell.ports)
    labelled = {names[net] for gate in gates for net in (gate.gate_net, gate.left_net, gate.right_net)}
    missing = [port for port in cell.ports if port not in labelled]
    if missing:
        raise KitPlaceError(f"{cell_name}: no label in the kit layout for port {', '.join(missing)}")

    for kind in ("nmos", "pmos"):
        kit = sum(gate.kind == kind for gate in gates)
        netlist = sum(finger.kind == kind for finger in fingers)
        if kit != netlist:
            raise KitPlaceError(f"{cell_name}: the kit layout has {kit} {kind} gates and the netlist {netlist} fingers")

    # Parallel fingers are matched as one node with a count. Matching them one by one lets
    # the search try every permutation of the fingers of a wide device.
    kit_classes = _twins((gate.kind, gate.gate_net, (gate.left_net, gate.right_net), gate.width, gate.x, gate.index)
                         for gate in gates)
    netlist_classes = _twins((finger.kind, finger.gate, (finger.source, finger.drain), finger.width,
                              index, finger.name) for index, finger in enumerate(fingers))
    kit_graph = _graph(kit_classes, lambda net: names.get(net) if names.get(net) in ports else None)
    netlist_graph = _graph(netlist_classes, lambda net: net if net in ports else None)
    edges = isomorphism.categorical_multiedge_match("terminal", None)

    def first_match(node_match):
        matcher = isomorphism.MultiGraphMatcher(kit_graph, netlist_graph, node_match, edges)
        return next(matcher.isomorphisms_iter(), None)

    mapping = first_match(_same)
    if mapping is None:
        loose = first_match(_alike)
        if loose is None:
            raise KitPlaceError(f"{cell_name}: the kit layout and the netlist are not connected alike")
        wrong = []
        for index, twins in enumerate(kit_classes):
            kit_widths = sorted(width for width, _, _ in twins.members)
            own = netlist_classes[loose[("twins", index)][1]]
            if kit_widths != sorted(width for width, _, _ in own.members):
                listed = ", ".join(f"{name} {width} nm" for width, _, name in sorted(own.members))
                wrong.append(f"{listed} in the netlist, {', '.join(map(str, kit_widths))} nm in the kit")
        raise KitPlaceError(f"{cell_name}: widths disagree: " + "; ".join(wrong))

    # Bar each class from its partner and search again. Any further match means the layout
    # does not tell the devices apart.
    partner = {index: mapping[("twins", index)][1] for index in range(len(kit_classes))}
    for graph in (kit_graph, netlist_graph):
        for node in graph.nodes:
            graph.nodes[node]["node"] = node
    device_of = {finger.name: finger.device for finger in fingers}
    for index, twins in enumerate(kit_classes):
        def elsewhere(first, second, node=("twins", index), barred=("twins", partner[index])):
            return _same(first, second) and not (first["node"] == node and second["node"] == barred)

        if first_match(elsewhere) is not None:
            device = device_of[netlist_classes[partner[index]].members[0][2]]
            x = min(order for _, order, _ in twins.members)
            raise KitPlaceError(f"{cell_name}: the kit layout matches the netlist in more than one way "
                                f"(the gate at x = {x} nm need not be {device})")

    # within a class, fingers in kit x order
    to_finger = {}
    for index, twins in enumerate(kit_classes):
        own = sorted(netlist_classes[partner[index]].members)
        for (_, _, gate), (_, _, name) in zip(sorted(twins.members), own):
            to_finger[gate] = name

    to_net = {node[1]: target[1] for node, target in mapping.items() if node[0] == "net"}
    return to_finger, to_net


# SLOTS

def _columns(gates):
    """Gate index -> column, pairing an NMOS with a PMOS gate that shares its poly or its x."""
    column = {gate.index: gate.index for gate in gates}
    pairs = []
    nmos = [gate for gate in gates if gate.kind == "nmos"]
    pmos = [gate for gate in gates if gate.kind == "pmos"]

    # Closest pairs first. A pair that crosses one already taken is left apart, because the kit
    # crosses poly there and slots cannot.
    def pair_up(test):
        taken = {gate.index for pair in pairs for gate in pair}
        candidates = sorted(((lower, upper) for lower in nmos for upper in pmos
                             if lower.index not in taken and upper.index not in taken and test(lower, upper)),
                            key=lambda pair: (abs(pair[0].x - pair[1].x), pair[0].x, pair[1].x))
        for lower, upper in candidates:
            if lower.index in taken or upper.index in taken:
                continue
            if any((lower.x - other.x) * (upper.x - partner.x) <= 0 for other, partner in pairs):
                continue
            pairs.append((lower, upper))
            taken.update((lower.index, upper.index))

    pair_up(lambda lower, upper: lower.poly == upper.poly)
    pair_up(lambda lower, upper: abs(lower.x - upper.x) <= ALIGN_NM)
    for lower, upper in pairs:
        column[upper.index] = lower.index
    return column, {gate.index for pair in pairs for gate in pair}


def _slots(cell_name, gates):
    column, paired = _columns(gates)
    order = nx.DiGraph()
    order.add_nodes_from(set(column.values()))

    def at_least(before, after, step):
        key = (column[before], column[after])
        step = max(step, order.edges[key]["step"]) if order.has_edge(*key) else step
        order.add_edge(*key, step=step)

    # Every Activ break of the kit is one empty slot, also where the facing nets agree, so the rows
    # keep the kit's diffusion islands. A shared diffusion is only a lower bound. The kit jogs
    # gates to fit a break of one row beside a shared diffusion of the other, and slots cannot,
    # so that row takes an empty slot as well.
    for kind in ("nmos", "pmos"):
        row = sorted((gate for gate in gates if gate.kind == kind), key=lambda gate: gate.x)
        for left, right in zip(row, row[1:]):
            if left.right_piece != right.left_piece:
                at_least(left.index, right.index, 2)
            elif left.right_net == right.left_net:
                at_least(left.index, right.index, 1)
            else:
                raise KitPlaceError(f"{cell_name}: one diffusion carries two nets at x = {left.x} nm")
    if not nx.is_directed_acyclic_graph(order):
        raise KitPlaceError(f"{cell_name}: the kit gate order admits no slot assignment")

    # unpaired gates keep their kit x order across the rows where that is consistent
    single = sorted((gate for gate in gates if gate.index not in paired), key=lambda gate: gate.x)
    for lower in single:
        for upper in single:
            if lower.kind != upper.kind and lower.x + ALIGN_NM < upper.x:
                if not nx.has_path(order, column[upper.index], column[lower.index]):
                    at_least(lower.index, upper.index, 0)

    slot = {}
    for node in nx.topological_sort(order):
        slot[node] = max((slot[before] + order.edges[before, node]["step"] for before in order.predecessors(node)),
                         default=0)
    return {gate.index: slot[column[gate.index]] for gate in gates}
