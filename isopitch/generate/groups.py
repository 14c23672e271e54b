from dataclasses import dataclass

import networkx as nx

SUPPLIES = ("VDD", "VSS")
COMPUTE = 4                   # fingers a row in one compute section


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    gate: str
    source: str
    drain: str
    width: int

    def ends(self, flipped):
        return (self.drain, self.source) if flipped else (self.source, self.drain)


@dataclass(frozen=True)
class Group:
    name: str
    fingers: tuple

    def count(self, kind):
        return sum(1 for finger in self.fingers if finger.kind == kind)

    @property
    def basic_cells(self):
        """Compute sections that the group spans, sharing a diffusion where it spans several."""
        return max(1, -(-max(self.count("nmos"), self.count("pmos")) // COMPUTE))


def fingers_of(cell):
    fingers = []
    for device in cell.devices:
        width = device.w_nm // device.fingers
        for index in range(device.fingers * device.m):
            fingers.append(Finger(
                name=f"{device.name}.{index}", device=device.name, kind=device.kind,
                gate=device.gate, source=device.source, drain=device.drain, width=width))
    return fingers


def transmission_gates(fingers):
    """Pairs of an NMOS and a PMOS finger across the same two nets, neither a supply."""
    pairs = []
    for nmos in fingers:
        if nmos.kind != "nmos" or {nmos.source, nmos.drain} & set(SUPPLIES):
            continue
        for pmos in fingers:
            if pmos.kind == "pmos" and {pmos.source, pmos.drain} == {nmos.source, nmos.drain}:
                pairs.append((nmos, pmos))
    return pairs


def _components(fingers):
    graph = nx.Graph()
    graph.add_nodes_from(finger.name for finger in fingers)
    by_net = {}
    for finger in fingers:
        for net in (finger.source, finger.drain):
            if net not in SUPPLIES:
                by_net.setdefault(net, []).append(finger.name)
    for names in by_net.values():
        graph.add_edges_from(zip(names, names[1:]))
    return graph


def channel_groups(cell):
    """Channel-connected groups, cut at the supplies and, where too large, at transmission gates.

    A transmission gate inside a group of more than a compute section becomes a group of
    its own, so the devices on either side of it fall apart into groups of their own. Two
    such gates that share an output and take swapped controls stay together as one group.
    """
    fingers = fingers_of(cell)
    by_name = {finger.name: finger for finger in fingers}
    groups = []
    for names in nx.connected_components(_components(fingers)):
        members = [by_name[name] for name in sorted(names)]
        groups.extend(_cut(members))

    ordered = sorted(groups, key=lambda members: min(f.name for f in members))
    return [Group(f"g{index}", tuple(sorted(members, key=lambda f: f.name)))
            for index, members in enumerate(ordered)]


def _cut(members):
    rows = [sum(1 for f in members if f.kind == kind) for kind in ("nmos", "pmos")]
    if max(rows) <= COMPUTE:
        return [members]
    gates = transmission_gates(members)
    if not gates:
        return [members]

    # each transmission gate alone; the rest joins only through its own diffusions
    gate_names = {finger.name for pair in gates for finger in pair}
    rest = [f for f in members if f.name not in gate_names]
    graph = _components(rest)
    pieces = [[f for f in rest if f.name in names] for names in nx.connected_components(graph)]

    # a finger may sit in two gates (parallel pass devices); keep each finger once
    seen = set()
    pairs = []
    for nmos, pmos in gates:
        pair = [f for f in (nmos, pmos) if f.name not in seen]
        seen.update(f.name for f in pair)
        if pair:
            pairs.append(pair)

    # two gates on one output with swapped controls are a 2:1 multiplexer, one group, so
    # that each control can keep one column in both rows
    merged = set()
    for i, first in enumerate(pairs):
        for j, second in enumerate(pairs[:i]):
            if i in merged or j in merged or len(first) != 2 or len(second) != 2:
                continue
            (n1, p1), (n2, p2) = first, second
            shared = ({n1.source, n1.drain} & {n2.source, n2.drain}) - set(SUPPLIES)
            if shared and n1.gate == p2.gate and p1.gate == n2.gate and n1.gate != p1.gate:
                pieces.append(second + first)
                merged.update((i, j))
    pieces.extend(pair for index, pair in enumerate(pairs) if index not in merged)
    return pieces
