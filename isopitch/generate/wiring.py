from dataclasses import dataclass

import klayout.db as db

from . import layers
from .groups import SUPPLIES
from .layout import activ_region, draw_frame, tap_boxes
from .place import column_x
from .router import (CONT, DCONT, DIFFUSION, METAL1, METAL2, POLY, VIA1, WIRES, Fixed, Grid, Net, Router,
                     RouterLimits, Terminal, grid_rules, terminal_nodes)
from .solver import SolveError

DRAWN = {POLY: layers.GATPOLY, METAL1: layers.METAL1, METAL2: layers.METAL2, CONT: layers.CONT,
         DCONT: layers.CONT, VIA1: layers.VIA1}


@dataclass(frozen=True)
class DiffusionPin:
    net: str
    column: int
    row: str
    width: int
    cuts: tuple                   # (bottom, top) of each Cont
    supply: bool


@dataclass
class Wiring:
    """A placed and routed slice: what the drawing and the checker's constraints need."""

    placement: object
    diffusion: list
    gates: list                   # Terminal of each gate finger
    trees: dict                   # net -> element indices
    labels: dict                  # port -> (x, y) of its Metal2 pin
    grid: object
    fixed: object
    counts: object


def inner_nets(cell):
    """Stack nodes: two diffusion terminals, no gate, not a port."""
    count = {}
    for device in cell.devices:
        for net in (device.source, device.drain):
            count[net] = count.get(net, 0) + device.fingers * device.m
    gates = {device.gate for device in cell.devices}
    return {net for net, n in count.items() if n == 2 and net not in gates and net not in cell.ports}


def contact_cuts(frame, kind, width):
    """Cont cuts of a finger of this width, stacked from its rail side at the Cont pitch."""
    if kind == "nmos":
        bottom, top = frame.n_bottom, frame.n_bottom + width
        first = bottom + frame.cont_activ
        cuts = []
        while first + frame.cont <= top - frame.cont_activ:
            cuts.append((first, first + frame.cont))
            first += frame.cont + frame.cont_space
    else:
        bottom, top = frame.p_top - width, frame.p_top
        last = top - frame.cont_activ
        cuts = []
        while last - frame.cont >= bottom + frame.cont_activ:
            cuts.append((last - frame.cont, last))
            last -= frame.cont + frame.cont_space
        cuts.reverse()
    if not cuts:
        raise SolveError(f"a {width} nm {kind} finger holds no Cont")
    return tuple(cuts)


def diffusion_pins(frame, inner, placement):
    """Contacted diffusion columns; a column that two fingers share takes the narrower one's cuts."""
    pins = []
    for kind in ("nmos", "pmos"):
        row = placement.row(kind)
        supply = "VSS" if kind == "nmos" else "VDD"
        for k in range(placement.slots + 1):
            ends = []
            for slot, side in ((k - 1, 1), (k, 0)):
                if slot in row:
                    finger, flipped = row[slot]
                    ends.append((finger.ends(flipped)[side], finger.width))
            if not ends:
                continue
            net = ends[0][0]
            if len(ends) == 2 and ends[1][0] != net:
                raise SolveError(f"nets {net} and {ends[1][0]} meet in one diffusion")
            if len(ends) == 2 and net in inner:
                continue
            if net in SUPPLIES and net != supply:
                raise SolveError(f"{net} on a {kind} diffusion")
            width = min(w for _, w in ends)
            pins.append(DiffusionPin(net, 2 * k, kind, width, contact_cuts(frame, kind, width), net == supply))
    return pins


def gate_terminals(frame, placement):
    gates = []
    for kind in ("nmos", "pmos"):
        for slot, (finger, _) in sorted(placement.row(kind).items()):
            if finger.gate in SUPPLIES:
                raise SolveError(f"gate tied to {finger.gate} needs a tie cell")
            if kind == "nmos":
                span = (frame.n_bottom - frame.endcap, frame.n_bottom + finger.width + frame.endcap)
            else:
                span = (frame.p_top - finger.width - frame.endcap, frame.p_top + frame.endcap)
            x = column_x(frame, 2 * slot + 1)
            middle = (span[0] + span[1]) // 2
            gates.append(Terminal(finger.gate, 2 * slot + 1, span, (x, middle, "GatPoly")))
    return gates


def activ_span(frame, pin):
    """Lowest and highest y that a Cont may take on the pin's Activ, inside Cnt.c."""
    if pin.row == "nmos":
        bottom, top = frame.n_bottom, frame.n_bottom + pin.width
    else:
        bottom, top = frame.p_top - pin.width, frame.p_top
    return bottom + frame.cont_activ, top - frame.cont_activ


def strap_box(frame, rules, pin):
    x = column_x(frame, pin.column)
    half = frame.cont // 2
    endcap = rules.nm("M1_c1")
    return (x - half, pin.cuts[0][0] - endcap, x + half, pin.cuts[-1][1] + endcap)


def fixed_shapes(frame, rules, placement, diffusion, gates, width, free_tracks):
    fixed = Fixed()
    wires = {POLY: [], METAL1: [], METAL2: []}

    # Activ
    for kind in ("nmos", "pmos"):
        for polygon in activ_region(frame, placement, kind).merged().each():
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                fixed.activ.append((box.left, box.bottom, box.right, box.top))
    for edge in (0, frame.height):
        fixed.activ.append((0, edge - frame.tap_activ, width, edge + frame.tap_activ))

    # gates, diffusion straps, taps and rails
    half_gate = frame.gate_length // 2
    for gate in gates:
        x = column_x(frame, gate.column)
        wires[POLY].append(((x - half_gate, gate.span[0], x + half_gate, gate.span[1]), gate.net))
    for pin in diffusion:
        if not pin.supply:
            continue
        x = column_x(frame, pin.column)
        for low, high in pin.cuts:
            fixed.cuts.append((x - frame.cont // 2, low, x + frame.cont // 2, high))
        strap = strap_box(frame, rules, pin)
        edge = 0 if pin.row == "nmos" else frame.height
        wires[METAL1].append((strap, pin.net))
        for spec, box in tap_boxes(frame, x, edge):
            if spec == layers.METAL1:
                wires[METAL1].append((box, pin.net))
            elif spec == layers.CONT:
                fixed.cuts.append(box)
            else:
                fixed.vias.append(box)
        wires[METAL1].append((tap_join(frame, x, edge, strap), pin.net))
    for edge, net in ((0, "VSS"), (frame.height, "VDD")):
        wires[METAL2].append(((0, edge - frame.rail_half, width, edge + frame.rail_half), net))
    for track in free_tracks:
        centre = frame.track // 2 + track * frame.track
        fixed.bands.append((centre - frame.band_half, -frame.height, centre + frame.band_half, 2 * frame.height))
    fixed.wires = wires
    return fixed


def tap_join(frame, x, edge, strap):
    """Metal1 that joins a supply strap to its tap pad at the rail."""
    if edge == 0:
        return (x - frame.m1_wire_half, frame.tap_pad[0], x + frame.m1_wire_half, strap[3])
    return (x - frame.m1_wire_half, strap[1], x + frame.m1_wire_half, frame.height - frame.tap_pad[0])


def route_slice(frame, rules, cell, placement, inner, width, free_tracks=(), limits=RouterLimits(),
                tally=None, log=None):
    """Route one placed slice. Returns a Wiring, or raises Unrouted or SolveError."""
    diffusion = diffusion_pins(frame, inner, placement)
    gates = gate_terminals(frame, placement)
    fixed = fixed_shapes(frame, rules, placement, diffusion, gates, width, free_tracks)
    sites = [(number, pin.column) + activ_span(frame, pin) for number, pin in enumerate(diffusion)
             if not pin.supply]
    grid = Grid(frame, grid_rules(rules, frame), 2 * placement.slots + 1, fixed, sites)

    terminals = {}
    for gate in gates:
        terminals.setdefault(gate.net, []).append(terminal_nodes(grid, gate))
    for number, pin in enumerate(diffusion):
        if not pin.supply:
            terminals.setdefault(pin.net, []).append({(DIFFUSION, pin.column, number)})
    ports = [port for port in cell.ports if port not in SUPPLIES]
    nets = []
    for net in sorted(terminals):
        found = terminals[net]
        if any(not nodes for nodes in found):
            raise SolveError(f"a pin of {net} reaches no node of the routing grid")
        if len(found) > 1 or net in ports:
            nets.append(Net(net, found, net in ports))
    for port in ports:
        if port not in terminals:
            raise SolveError(f"port {port} has no pin in the slice")

    router = Router(grid, nets, limits, tally=tally, log=log)
    trees = router.route()
    labels = {}
    for net in ports:
        site = router.pin_site(trees[net])
        labels[net] = (site.x, grid.ys[site.row])
    return Wiring(placement, diffusion, gates, trees, labels, grid, fixed, router.counts)


# DRAWING

def draw_wiring(canvas, frame, width, wiring):
    grid, fixed = wiring.grid, wiring.fixed
    draw_frame(canvas, frame, width)
    for kind in ("nmos", "pmos"):
        canvas.region(layers.ACTIV, activ_region(frame, wiring.placement, kind))

    # every wire layer net by net, closed where two pieces of one net stand closer than the space
    by_net = {}
    for layer, entries in fixed.wires.items():
        for box, net in entries:
            by_net.setdefault((layer, net), db.Region()).insert(db.Box(*box))
    cuts = {CONT: db.Region(), DCONT: db.Region(), VIA1: db.Region()}
    for box in fixed.cuts:
        cuts[CONT].insert(db.Box(*box))
    for box in fixed.vias:
        cuts[VIA1].insert(db.Box(*box))
    for net, tree in wiring.trees.items():
        for index in tree:
            for layer, box in grid.elements[index].shapes:
                if layer in WIRES:
                    by_net.setdefault((layer, net), db.Region()).insert(db.Box(*box))
                else:
                    cuts[layer].insert(db.Box(*box))
    for (layer, net), region in sorted(by_net.items()):
        gap = -(-grid.rules.space[layer] // 2)
        canvas.region(DRAWN[layer], region.merged().sized(gap).sized(-gap))
    for layer, region in cuts.items():
        canvas.region(DRAWN[layer], region.merged())

    for net, (x, y) in sorted(wiring.labels.items()):
        canvas.label(layers.METAL2_LABEL, net, x, y)


def wiring_constraints(frame, cell, wiring, free_tracks, width):
    nets = {}
    for gate in wiring.gates:
        nets.setdefault(gate.net, []).append(list(gate.point))
    grid = wiring.grid
    for number, pin in enumerate(wiring.diffusion):
        if pin.supply:
            continue
        node = (DIFFUSION, pin.column, number)
        contacts = sorted(grid.elements[index].ends[1] for index in wiring.trees.get(pin.net, ())
                          if grid.elements[index].kind == "contact" and grid.elements[index].ends[0] == node)
        if not contacts:
            raise SolveError(f"diffusion pin of {pin.net} in column {pin.column} has no contact")
        _, column, row = contacts[0]
        nets.setdefault(pin.net, []).append([column_x(frame, column), grid.ys[row], "Metal1"])
    for supply, y in (("VSS", 0), ("VDD", frame.height)):
        nets.setdefault(supply, []).append([width // 2, y, "Metal2"])
    shared = []
    placement = wiring.placement
    for kind in ("nmos", "pmos"):
        row = placement.row(kind)
        for slot, (finger, flipped) in sorted(row.items()):
            if slot + 1 in row:
                net = finger.ends(flipped)[1]
                narrow = min(finger.width, row[slot + 1][0].width)
                span = [frame.n_bottom, frame.n_bottom + narrow] if kind == "nmos" \
                    else [frame.p_top - narrow, frame.p_top]
                shared.append({"x": column_x(frame, 2 * slot + 2), "row": kind, "net": net,
                               "gates": [column_x(frame, 2 * slot + 1), column_x(frame, 2 * slot + 3)],
                               "y": span})
    pins = {port: "Metal2" for port in cell.ports if port not in SUPPLIES}
    columns = [column_x(frame, c) for c in range(2 * placement.slots + 1)]
    return {"cell": cell.name, "track_nm": frame.track, "height_nm": frame.height,
            "free_tracks": sorted(free_tracks), "ports": cell.ports, "pins": pins,
            "nets": {net: points for net, points in sorted(nets.items())},
            "levels": list(frame.levels), "columns": columns, "shared": shared}
