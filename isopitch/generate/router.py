import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from .solver import SolveError, decide

POLY, METAL1, METAL2, CONT, VIA1 = "GatPoly", "Metal1", "Metal2", "Cont", "Via1"
DCONT = "DiffCont"                # a Cont on Activ, drawn on Cont
DIFFUSION = "Diffusion"           # a diffusion pin, joined to Metal1 by its contacts
WIRES = (POLY, METAL1, METAL2)
BUCKET = 600                      # nm, spatial index cell


@dataclass(frozen=True)
class RouterLimits:
    rounds: int = 40              # negotiation rounds
    choice_every: int = 4         # rounds between two choices over the candidates
    windows: int = 2              # exact windows tried before the slice is UNKNOWN
    window_margin: int = 3        # columns a window reaches past its conflict core
    window_step: int = 4          # columns a window grows by when it is INFEASIBLE
    window_growths: int = 1       # times a window may grow
    window_nets: int = 3          # nets routed afresh in one window
    conflicts: int = 100000       # each choice
    window_conflicts: int = 5000  # each window
    window_repairs: int = 4       # answers of one window cut away for breaking a net's own rules
    retries: int = 8              # shortest-path tries for one net in one round
    patience: int = 10            # rounds without fewer clashes before the negotiation stops
    window_clashes: int = 2       # clashing pairs past which no window is tried
    pressure: float = 0.5         # cost factor a clashing net adds in the first round
    pressure_growth: float = 1.6  # factor on the pressure each round
    history: float = 1.0          # cost an element of a clash gains each round
    reroute_all: bool = False     # route every net again each round, not only the clashing ones
    growth: int = 8               # wires a short piece may grow by


@dataclass
class Counts:
    rounds: int = 0
    choices: int = 0
    candidates: int = 0
    conflict_pairs: int = 0
    windows: int = 0


class Unrouted(Exception):
    """The router ran out of rounds and windows; the nets still in conflict are named."""

    def __init__(self, nets, counts, reason=None):
        self.nets = sorted(nets)
        self.counts = counts
        if reason:
            super().__init__(f"net {self.nets[0]} has no route of its own ({reason})")
        else:
            super().__init__("nets still in conflict: " + " ".join(self.nets))


# BOX GEOMETRY

def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def too_close(layer, box, other, rules, other_layer=None):
    """Whether two shapes stand closer than the spacing between their layers, the test that the
    conflict table applies to every pair of shapes."""
    limit, _ = rules.pairs[(layer, other_layer or layer)]
    return distance(box, other) < limit


def centred(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class Index:
    """Boxes bucketed on a coarse grid, for neighbour queries."""

    def __init__(self):
        self.buckets = {}

    def add(self, box, item):
        for key in self._keys(box, 0):
            self.buckets.setdefault(key, []).append((box, item))

    def near(self, box, reach):
        seen = set()
        for key in self._keys(box, reach):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    @staticmethod
    def _keys(box, reach):
        for i in range((box[0] - reach) // BUCKET, (box[2] + reach) // BUCKET + 1):
            for j in range((box[1] - reach) // BUCKET, (box[3] + reach) // BUCKET + 1):
                yield i, j


# RULES ON THE GRID

@dataclass(frozen=True)
class Rules:
    poly_half: int
    m1_half: int
    m2_half: int
    cont: int
    poly_pad: int                 # half side of the poly pad under a gate contact
    cont_m1: tuple                # half sizes of the Metal1 over a contact, along x and y
    via: int
    via_m1: tuple
    via_m2: tuple
    space: dict                   # wire layer -> least distance between different nets
    cut_space: dict               # cut layer -> least distance, one net or two
    poly_activ: int               # Gat.d
    cont_activ: int               # Cnt.e, a gate contact to Activ
    cont_poly: int                # Cnt.f, a diffusion contact to poly
    area: dict                    # wire layer -> least area of a merged piece, nm2
    band_half: int

    @property
    def spacing(self):
        return {**self.space, **self.cut_space}

    @property
    def pairs(self):
        """(layer, layer) -> (least distance, whether it holds within one net as well)."""
        found = {(layer, layer): (space, False) for layer, space in self.space.items()}
        found.update({(layer, layer): (space, True) for layer, space in self.cut_space.items()})
        found[(DCONT, DCONT)] = found[(DCONT, CONT)] = found[(CONT, DCONT)] = (self.cut_space[CONT], True)
        found[(DCONT, POLY)] = found[(POLY, DCONT)] = (self.cont_poly, True)
        return found


def grid_rules(rules, frame):
    nm = rules.nm
    return Rules(
        poly_half=nm("Gat_a") // 2,
        m1_half=nm("M1_a") // 2,
        m2_half=frame.m2_half,
        cont=nm("Cnt_a"),
        poly_pad=nm("Cnt_a") // 2 + nm("Cnt_d"),
        cont_m1=(nm("Cnt_a") // 2 + nm("M1_c1"), nm("Cnt_a") // 2 + nm("M1_c")),
        via=nm("V1_a"),
        via_m1=(nm("V1_a") // 2 + nm("V1_c1"), nm("V1_a") // 2 + nm("V1_c")),
        via_m2=(nm("V1_a") // 2 + nm("Mn_c1"), max(nm("Mn_a"), nm("V1_a") + 2 * nm("Mn_c")) // 2),
        space={POLY: nm("Gat_b"), METAL1: nm("M1_b"), METAL2: nm("Mn_b")},
        cut_space={CONT: nm("Cnt_b"), VIA1: nm("V1_b")},
        poly_activ=nm("Gat_d"),
        cont_activ=nm("Cnt_e"),
        cont_poly=nm("Cnt_f"),
        area={POLY: rules.area_nm2("Gat_e"), METAL1: rules.area_nm2("M1_d"), METAL2: rules.area_nm2("Mn_d")},
        band_half=frame.band_half,
    )


# FIXED SHAPES OF THE PLACED SLICE

@dataclass
class Fixed:
    """Shapes that the router must respect: devices, straps, taps, rails and free-track bands."""

    activ: list = field(default_factory=list)     # Activ boxes
    cuts: list = field(default_factory=list)      # diffusion and tap Cont boxes
    vias: list = field(default_factory=list)      # tap Via1 boxes
    wires: dict = field(default_factory=dict)     # layer -> [(box, net)]
    bands: list = field(default_factory=list)     # Metal1-free boxes


@dataclass(frozen=True)
class Terminal:
    """A gate's fixed poly, which the router reaches through the poly nodes on it."""

    net: str
    column: int
    span: tuple                   # y range of the fixed shape that the router reaches
    point: tuple                  # (x, y, layer) on the fixed shape, for the checker


# ELEMENTS

@dataclass
class Element:
    kind: str                     # "node", "wire", "contact" or "via"
    layer: str                    # wire layer of a node or wire, lower layer of a contact or via
    ends: tuple                   # graph nodes it joins; a node element joins itself
    shapes: tuple                 # (layer, box)
    cost: float
    allowed: object = True        # True for every net, a net name, or False


class Grid:
    """Routing grid of one placed slice: nodes on poly, Metal1 and Metal2, and the elements
    (nodes, wires, contacts, vias) that a route is made of, each with its drawn shapes."""

    def __init__(self, frame, rules, columns, fixed, sites=(), row_step=None):
        self.frame = frame
        self.rules = rules
        self.fixed = fixed
        self.sites = sites            # (pin, column, lowest and highest y of a Cont on its Activ)
        self.xs = [frame.x0 + c * frame.half_pitch for c in range(columns)]
        step = row_step or frame.track // 4
        self.ys = list(range(step, frame.height, step))
        low = frame.tap_pad[1] + rules.space[METAL1] // 2
        self.rows = {
            POLY: [j for j in range(len(self.ys))],
            METAL1: [j for j, y in enumerate(self.ys)
                     if y - rules.m1_half >= low and y + rules.m1_half <= frame.height - low],
            METAL2: [self.ys.index(y) for y in frame.levels],
        }
        self.levels = self.rows[METAL2]
        self.elements = []
        self.node_element = {}
        self.adjacent = {}
        self._build()
        self._legal()
        self._conflicts()

    # GRAPH
    def _add(self, element):
        index = len(self.elements)
        self.elements.append(element)
        if element.kind == "node":
            self.node_element[element.ends[0]] = index
        else:
            a, b = element.ends
            self.adjacent.setdefault(a, []).append((b, index))
            self.adjacent.setdefault(b, []).append((a, index))
        return index

    def _build(self):
        r = self.rules
        half = {POLY: r.poly_half, METAL1: r.m1_half, METAL2: r.m2_half}
        weight = {POLY: 1.6, METAL1: 1.0, METAL2: 1.3}
        unit = self.frame.track // 4
        for layer in WIRES:
            rows = self.rows[layer]
            for c, x in enumerate(self.xs):
                for j in rows:
                    y = self.ys[j]
                    self._add(Element("node", layer, ((layer, c, j),),
                                      ((layer, centred(x, y, half[layer], half[layer])),), 0.0))
            for c, x in enumerate(self.xs):
                for j in rows:
                    y = self.ys[j]
                    if c + 1 < len(self.xs):
                        box = (x, y - half[layer], self.xs[c + 1], y + half[layer])
                        self._add(Element("wire", layer, ((layer, c, j), (layer, c + 1, j)), ((layer, box),),
                                          weight[layer] * (self.xs[c + 1] - x) / unit))
            for c, x in enumerate(self.xs):
                rows = list(rows)
                for j, k in zip(rows, rows[1:]):
                    box = (x - half[layer], self.ys[j], x + half[layer], self.ys[k])
                    self._add(Element("wire", layer, ((layer, c, j), (layer, c, k)), ((layer, box),),
                                      weight[layer] * (self.ys[k] - self.ys[j]) / unit))

        # gate contacts and vias
        for c, x in enumerate(self.xs):
            for j in self.rows[METAL1]:
                y = self.ys[j]
                shapes = ((CONT, centred(x, y, r.cont // 2, r.cont // 2)),
                          (POLY, centred(x, y, r.poly_pad, r.poly_pad)),
                          (METAL1, centred(x, y, *r.cont_m1)))
                self._add(Element("contact", POLY, ((POLY, c, j), (METAL1, c, j)), shapes, 4.0))
            for j in self.levels:
                y = self.ys[j]
                shapes = ((VIA1, centred(x, y, r.via // 2, r.via // 2)),
                          (METAL1, centred(x, y, *r.via_m1)),
                          (METAL2, centred(x, y, *r.via_m2)))
                self._add(Element("via", METAL1, ((METAL1, c, j), (METAL2, c, j)), shapes, 5.0))

        # diffusion contacts, anywhere in a pin's column over its Activ
        for pin, c, low, high in self.sites:
            x = self.xs[c]
            pin_node = (DIFFUSION, c, pin)
            self._add(Element("node", DIFFUSION, (pin_node,), (), 0.0))
            for j in self.rows[METAL1]:
                y = self.ys[j]
                if y - r.cont // 2 < low or y + r.cont // 2 > high:
                    continue
                shapes = ((DCONT, centred(x, y, r.cont // 2, r.cont // 2)),
                          (METAL1, centred(x, y, r.cont_m1[1], r.cont_m1[0])))
                self._add(Element("contact", DIFFUSION, (pin_node, (METAL1, c, j)), shapes, 4.0))

    # LEGALITY AGAINST THE FIXED SHAPES
    def _legal(self):
        r, fixed = self.rules, self.fixed
        indexes = {}
        for layer, entries in fixed.wires.items():
            index = indexes.setdefault(layer, Index())
            for box, net in entries:
                index.add(box, net)
        activ, cuts, vias, bands = Index(), Index(), Index(), Index()
        for box in fixed.activ:
            activ.add(box, None)
        self._gate_index = indexes.get(POLY, Index())
        for box in fixed.cuts:
            cuts.add(box, None)
        for box in fixed.vias:
            vias.add(box, None)
        for box in fixed.bands:
            bands.add(box, None)

        for element in self.elements:
            owners = set()
            bad = False
            for layer, box in element.shapes:
                if layer in WIRES:
                    for other, net in indexes.get(layer, Index()).near(box, r.space[layer]):
                        if distance(box, other) < r.space[layer]:
                            owners.add(net)
                if layer == POLY:
                    bad |= self._poly_activ(box, activ, owners)
                    bad |= any(distance(box, cut) < r.cont_poly for cut, _ in cuts.near(box, r.cont_poly))
                elif layer == CONT:
                    bad |= any(distance(box, a) < r.cont_activ for a, _ in activ.near(box, r.cont_activ))
                    bad |= any(distance(box, cut) < r.cut_space[CONT] for cut, _ in cuts.near(box, r.cut_space[CONT]))
                elif layer == DCONT:
                    bad |= any(distance(box, cut) < r.cut_space[CONT] for cut, _ in cuts.near(box, r.cut_space[CONT]))
                    bad |= any(distance(box, gate) < r.cont_poly
                               for gate, _ in indexes.get(POLY, Index()).near(box, r.cont_poly))
                elif layer == VIA1:
                    bad |= any(distance(box, v) < r.cut_space[VIA1] for v, _ in vias.near(box, r.cut_space[VIA1]))
                elif layer == METAL1:
                    bad |= any(overlaps(box, band) for band, _ in bands.near(box, 0))
                if bad:
                    break
            if bad or None in owners or len(owners) > 1:
                element.allowed = False
            elif owners:
                element.allowed = owners.pop()

    def _poly_activ(self, box, activ, owners):
        """Poly keeps Gat.d from Activ. A gate's own poly carried straight on in its column is part
        of that gate, so only the gate's net may draw it and the Activ that the gate crosses is
        not counted against it."""
        r = self.rules
        crossed = []
        for other, net in self._gate_index.near(box, 0):
            inside = other[0] <= box[0] and other[1] <= box[1] and box[2] <= other[2] and box[3] <= other[3]
            straight = other[0] == box[0] and other[2] == box[2] and box[1] <= other[3] and other[1] <= box[3]
            if inside:
                owners.add(net)
                return False
            if straight:
                owners.add(net)
                crossed.append(other)
        for other, _ in activ.near(box, r.poly_activ):
            if distance(box, other) >= r.poly_activ:
                continue
            if any(overlaps(gate, other) for gate in crossed):
                continue
            return True
        return False

    # CONFLICTS BETWEEN ELEMENTS
    def _conflicts(self):
        r = self.rules
        pairs = r.pairs
        by_layer = {}
        for index, element in enumerate(self.elements):
            if element.allowed is False:
                continue
            for layer, box in element.shapes:
                by_layer.setdefault(layer, Index()).add(box, index)
        self.conflict = [set() for _ in self.elements]
        self.cut_conflict = [set() for _ in self.elements]
        for index, element in enumerate(self.elements):
            if element.allowed is False:
                continue
            for layer, box in element.shapes:
                for (first, second_layer), (limit, any_net) in pairs.items():
                    if first != layer or second_layer not in by_layer:
                        continue
                    for other, second in by_layer[second_layer].near(box, limit):
                        if second == index or distance(box, other) >= limit:
                            continue
                        if layer == second_layer and any_net and self._same_cut(index, second, layer):
                            continue
                        self.conflict[index].add(second)
                        if any_net:
                            self.cut_conflict[index].add(second)

    def _same_cut(self, first, second, layer):
        a = [box for l, box in self.elements[first].shapes if l == layer]
        b = [box for l, box in self.elements[second].shapes if l == layer]
        return a == b

    def allows(self, index, net):
        allowed = self.elements[index].allowed
        return allowed is True or allowed == net

    def column_of(self, index):
        return min(node[1] for node in self.elements[index].ends)


# ROUTES

@dataclass
class Net:
    name: str
    terminals: list               # list of sets of graph nodes, one set a pin
    port: bool


def terminal_nodes(grid, terminal):
    """Poly nodes of a gate's column that lie on its fixed poly."""
    half = grid.rules.poly_half
    nodes = set()
    for j, y in enumerate(grid.ys):
        if terminal.span[0] <= y - half and y + half <= terminal.span[1]:
            node = (POLY, terminal.column, j)
            if grid.allows(grid.node_element[node], terminal.net):
                nodes.add(node)
    return nodes


@dataclass(frozen=True)
class Site:
    """A track centre on a level where a port's Metal2 pin can stand."""

    x: int
    row: int
    node: tuple                   # the Metal2 node nearest the centre
    cover: frozenset              # Metal2 elements that hold the pin's Via1 landing
    clear: frozenset              # columns where a riser of the net would break the run


def port_sites(grid):
    frame = grid.frame
    along, across = grid.rules.via_m2
    half = grid.rules.m2_half
    sites = []
    for j in grid.levels:
        pieces = []
        for c, x in enumerate(grid.xs):
            node = (METAL2, c, j)
            pieces.append((x - half, x + half, grid.node_element[node]))
            if c + 1 < len(grid.xs):
                index = next(i for other, i in grid.adjacent[node] if other == (METAL2, c + 1, j))
                pieces.append((x, grid.xs[c + 1], index))
        centre = frame.track // 2
        while centre < grid.xs[-1] + half:
            low, high = centre - along, centre + along
            cover = [index for left, right, index in pieces if left < high and right > low]
            covered = low
            for left, right, _ in sorted(p for p in pieces if p[2] in cover):
                if left <= covered:
                    covered = max(covered, right)
            # every wire of the pin ends on a node, so its edges stay on the grid
            cover = set(cover) | {grid.node_element[node] for index in cover if grid.elements[index].kind == "wire"
                                  for node in grid.elements[index].ends}
            if cover and covered >= high and min(p[0] for p in pieces) <= low:
                nearest = min(range(len(grid.xs)), key=lambda c: (abs(grid.xs[c] - centre), c))
                clear = frozenset(c for c, x in enumerate(grid.xs) if abs(x - centre) < along + half)
                sites.append(Site(centre, j, (METAL2, nearest, j), frozenset(cover), clear))
            centre += frame.track
    return sites


class Router:
    """Candidate routes by negotiated shortest paths, one CP-SAT choice among them, and exact
    CP-SAT windows where the choice is INFEASIBLE."""

    def __init__(self, grid, nets, limits=RouterLimits(), seed=1, tally=None, log=None):
        self.grid = grid
        self.nets = {net.name: net for net in nets}
        self.limits = limits
        self.seed = seed
        self.tally = tally
        self.log = log if log is not None else []
        self.counts = Counts()
        self.sites = port_sites(grid)
        self.history = [0.0] * len(grid.elements)
        self.candidates = {name: [] for name in self.nets}
        self.keys = {name: set() for name in self.nets}
        self.trees = {}
        self.bad = set()          # elements near a failed route's own rule break
        self.blockers = set()     # nets that hold a window's edge
        self.users = {}           # element -> {net: count} of trees that use it or stand in conflict with it

    # SHORTEST PATHS
    def _cost(self, index, net, pressure):
        element = self.grid.elements[index]
        users = self.users.get(index)
        present = sum(1 for other, count in users.items() if other != net and count) if users else 0
        return (element.cost + 0.3 + self.history[index]) * (1 + pressure * present)

    def _taken(self, index, net):
        users = self.users.get(index)
        return bool(users) and any(count for other, count in users.items() if other != net)

    def _path(self, net, sources, targets, pressure, bounds, within=None):
        grid = self.grid
        best = {node: 0.0 for node in sources}
        back = {}
        heap = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(heap)
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = []
                while node in back:
                    node, index = back[node]
                    path.append(index)
                return node, path, cost
            for other, index in grid.adjacent.get(node, ()):
                if not bounds[0] <= other[1] <= bounds[1]:
                    continue
                if not grid.allows(index, net):
                    continue
                node_index = grid.node_element[other]
                if not grid.allows(node_index, net):
                    continue
                if within is not None:
                    if index not in within:
                        continue
                    step = cost + grid.elements[index].cost
                elif pressure is None:
                    # clear of every other net's present route
                    if self._taken(index, net) or self._taken(node_index, net):
                        continue
                    step = cost + self._cost(index, net, 0.0) + self._cost(node_index, net, 0.0)
                else:
                    step = cost + self._cost(index, net, pressure) + self._cost(node_index, net, pressure)
                if step < best.get(other, math.inf):
                    best[other] = step
                    back[other] = (node, index)
                    heapq.heappush(heap, (step, other))
        return None

    def _tree(self, net, pressure, within=None, grow=True):
        """A Steiner tree: the nearest pin joined to the tree one at a time, on the elements
        `within` where they are given."""
        grid = self.grid
        spec = self.nets[net]
        pending = [set(nodes) for nodes in spec.terminals]
        if spec.port:
            pending.append({site.node for site in self.sites
                            if all(grid.allows(index, net) for index in site.cover)})
        columns = [node[1] for nodes in spec.terminals for node in nodes]
        low, high = min(columns), max(columns)
        margin = 6
        bounds = (low - margin, high + margin)
        physical = [True] * len(spec.terminals) + [False] * spec.port
        tree_nodes = set(pending.pop(0))
        physical.pop(0)
        used = set()
        while pending:
            targets = {node: k for k, nodes in enumerate(pending) for node in nodes}
            found = self._path(net, tree_nodes, targets, pressure, bounds, within)
            if found is None:
                found = self._path(net, tree_nodes, targets, pressure, (0, len(grid.xs) - 1), within)
                if found is None:
                    self.why = "no path on the grid"
                    return None
            start, path, _ = found
            end = self._walk_end(start, path)
            k = targets[end]
            used.update(path)
            for index in path:
                for node in grid.elements[index].ends:
                    tree_nodes.add(node)
                    used.add(grid.node_element[node])
            # a pin's nodes are joined by its own shape, the port sites are not
            reached = pending.pop(k)
            if physical.pop(k):
                tree_nodes.update(reached)
        return self._finish(net, used, grow, within)

    def _walk_end(self, start, path):
        node = start
        for index in reversed(path):
            a, b = self.grid.elements[index].ends
            node = b if a == node else a
        return node

    def _finish(self, net, used, grow=True, within=None):
        """Port stub, same-net cut spacing and least areas; None where they cannot be met. Without
        growing, the least areas and notches are left to `_grown`."""
        grid = self.grid
        used = set(used)
        if self.nets[net].port:
            site = self._site(net, used, within)
            if site is None:
                self.why = "no site for the port's pin"
                self.bad |= {index for index in used if grid.elements[index].layer == METAL2}
                return None
            used |= site
        clashing = {index for index in used if grid.cut_conflict[index] & used}
        if clashing:
            self.bad |= clashing
            self.why = "two cuts of the net too close"
            return None
        return self._grown(net, used) if grow else frozenset(used)

    def _grown(self, net, used):
        grid = self.grid
        used = self._areas(net, set(used))
        if used is None:
            self.why = "a piece short of its least area"
            return None
        if not self._clean(net, used):
            self.why = "a notch or neck in the net's own shapes"
            return None
        return frozenset(used)

    def _clean(self, net, used):
        """The net's own pieces, closed where they stand closer than the space, keep the least
        width and leave no notch."""
        grid = self.grid
        ok = True
        for layer in WIRES:
            mine = [db.Box(*box) for index in used for l, box in grid.elements[index].shapes if l == layer]
            if not mine:
                continue
            region = db.Region()
            for box in mine:
                region.insert(box)
            for box, owner in grid.fixed.wires.get(layer, ()):
                if owner == net:
                    region.insert(db.Box(*box))
            space = grid.rules.space[layer]
            gap = -(-space // 2)
            closed = region.merged().sized(gap).sized(-gap)
            least = {POLY: 2 * grid.rules.poly_half, METAL1: 2 * grid.rules.m1_half,
                     METAL2: 2 * grid.rules.m2_half}[layer]
            errors = list(closed.width_check(least).each()) + list(closed.space_check(space).each())
            for pair in errors:
                ok = False
                box = pair.bbox().enlarged(space, space)
                for index in used:
                    if any(l == layer and db.Box(*b).touches(box) for l, b in grid.elements[index].shapes):
                        self.bad.add(index)
        return ok

    def _site(self, net, used, within=None):
        """Metal2 that holds the port's pin: a run on a level from the route to a site, with no
        riser of the net beside the pin."""
        grid = self.grid
        risers = self._risers(used)
        reached = sorted(grid.elements[i].ends[0] for i in used
                         if grid.elements[i].kind == "node" and grid.elements[i].layer == METAL2)
        best = None
        for start in reached:
            _, c, j = start
            for site in self.sites:
                if site.row != j or abs(site.node[1] - c) > 3 or risers & site.clear:
                    continue
                stub = set(site.cover)
                low, high = sorted((c, site.node[1]))
                for k in range(low, high):
                    a, b = (METAL2, k, j), (METAL2, k + 1, j)
                    stub |= {next(i for other, i in grid.adjacent[a] if other == b),
                             grid.node_element[a], grid.node_element[b]}
                if within is not None and not stub <= within:
                    continue
                if all(grid.allows(index, net) for index in stub):
                    # a stub over another net's route counts as longer than any clear one
                    key = (any(self._taken(index, net) for index in stub - used), len(stub - used))
                    if best is None or key < best[0]:
                        best = (key, stub)
        return best[1] if best else None

    def _risers(self, used):
        grid = self.grid
        return {element.ends[0][1] for element in (grid.elements[i] for i in used)
                if element.kind == "wire" and element.layer == METAL2 and element.ends[0][1] == element.ends[1][1]}

    def pin_site(self, tree):
        """The site that holds a port's pin in a finished route."""
        risers = self._risers(tree)
        for site in self.sites:
            if site.cover <= tree and not risers & site.clear:
                return site
        return None

    def _areas(self, net, used):
        """Each merged piece of the route, with the net's fixed shapes, holds its layer's least area;
        a short piece grows one wire at a time along its own layer where the net may go."""
        for _ in range(self.limits.growth):
            short = self._short_pieces(net, used)
            if not short:
                return used
            layer, piece = short[0]
            grown = self._grow(net, used, layer, piece)
            if grown is None:
                box = piece.bbox()
                self.bad |= {index for index in used
                             if any(l == layer and db.Box(*b).touches(box) for l, b in self.grid.elements[index].shapes)}
                return None
            used = used | grown
        return None

    def _short_pieces(self, net, used):
        grid = self.grid
        short = []
        for layer in WIRES:
            region = db.Region()
            mine = db.Region()
            for index in used:
                for l, box in grid.elements[index].shapes:
                    if l == layer:
                        mine.insert(db.Box(*box))
            if mine.is_empty():
                continue
            region += mine
            for box, owner in grid.fixed.wires.get(layer, ()):
                if owner == net:
                    region.insert(db.Box(*box))
            gap = -(-grid.rules.space[layer] // 2)
            region = region.merged().sized(gap).sized(-gap)
            for polygon in region.each():
                if polygon.area() < grid.rules.area[layer] and not (db.Region(polygon) & mine).is_empty():
                    short.append((layer, polygon))
        return short

    def _grow(self, net, used, layer, polygon):
        """One wire and its far node off the piece, straight on from a wire of the piece first."""
        grid = self.grid
        box = polygon.bbox()
        nodes = sorted(grid.elements[index].ends[0] for index in used
                       if grid.elements[index].kind == "node" and grid.elements[index].layer == layer
                       and box.contains(db.Point(grid.xs[grid.elements[index].ends[0][1]],
                                                 grid.ys[grid.elements[index].ends[0][2]])))
        inside = set(nodes)
        steps = []
        for node in nodes:
            for other, index in grid.adjacent.get(node, ()):
                element = grid.elements[index]
                if element.kind != "wire" or index in used or other in inside:
                    continue
                if layer == METAL2 and element.ends[0][1] == element.ends[1][1]:
                    continue
                end = grid.node_element[other]
                if not (grid.allows(index, net) and grid.allows(end, net)):
                    continue
                # a piece grows clear of the other nets' routes where it can; over them it
                # makes a clash that the negotiation settles
                taken = self._taken(index, net) or self._taken(end, net)
                back = (node[0], 2 * node[1] - other[1], 2 * node[2] - other[2])
                straight = any(o == back and grid.elements[i].kind == "wire" and i in used
                               for o, i in grid.adjacent.get(node, ()))
                steps.append((taken, not straight, element.cost, index, end))
        if not steps:
            return None
        *_, index, end = min(steps)
        return {index, end}

    # USE AND CONFLICTS
    def _place(self, net, tree, sign):
        conflict = self.grid.conflict
        for index in tree:
            for other in conflict[index] | {index}:
                users = self.users.setdefault(other, {})
                users[net] = users.get(net, 0) + sign

    def _clashes(self):
        """Pairs of nets whose trees stand in conflict, with the elements where they do."""
        owner = {}
        for net, tree in self.trees.items():
            for index in tree:
                owner.setdefault(index, set()).add(net)
        pairs = {}
        for net, tree in self.trees.items():
            for index in tree:
                for other in self.grid.conflict[index] | {index}:
                    for second in owner.get(other, ()):
                        if second != net:
                            pairs.setdefault(tuple(sorted((net, second))), set()).update({index, other})
        return pairs

    # CHOICE
    def _choose(self):
        self.counts.choices += 1
        model = cp_model.CpModel()
        picks = {}
        holders = {}
        for net, candidates in self.candidates.items():
            literals = []
            for k, tree in enumerate(candidates):
                literal = model.NewBoolVar(f"{net}_{k}")
                picks[(net, k)] = literal
                literals.append(literal)
                for index in tree:
                    holders.setdefault(index, []).append((net, k))
            if not literals:
                return None
            model.AddExactlyOne(literals)
        pairs = set()
        for net, candidates in self.candidates.items():
            for k, tree in enumerate(candidates):
                reach = set()
                for index in tree:
                    reach |= self.grid.conflict[index]
                reach |= tree
                for index in reach:
                    for second, m in holders.get(index, ()):
                        if second != net:
                            pairs.add(tuple(sorted(((net, k), (second, m)))))
        self.counts.conflict_pairs = len(pairs)
        for a, b in sorted(pairs):
            model.AddBoolOr([picks[a].Not(), picks[b].Not()])
        # no objective: the search tries each net's shorter candidates first
        order = sorted(picks, key=lambda key: (key[0], self._length(self.candidates[key[0]][key[1]]), key[1]))
        model.AddDecisionStrategy([picks[key] for key in order], cp_model.CHOOSE_FIRST, cp_model.SELECT_MAX_VALUE)
        solver = decide(model, self.limits.conflicts, self.seed, "candidate choice", self.tally, "choice",
                        fixed_search=True)
        if solver is None:
            return None
        return {net: candidates[next(k for k in range(len(candidates)) if solver.Value(picks[(net, k)]))]
                for net, candidates in self.candidates.items()}

    def _length(self, tree):
        return sum(self.grid.elements[index].cost for index in tree)

    def _keep(self, net, tree):
        key = tree
        if key not in self.keys[net]:
            self.keys[net].add(key)
            self.candidates[net].append(tree)
            self.counts.candidates += 1

    # NEGOTIATION
    def _retry(self, net, pressure, previous=None):
        """A tree for the net; where its own rules fail, the elements there cost more and it is tried
        again. After the first round a net that finds none keeps the tree it had."""
        for attempt in range(self.limits.retries):
            self.bad = set()
            tree = self._tree(net, pressure)
            if tree is not None:
                return tree
            for index in self.bad:
                self.history[index] += 4.0 * 2 ** attempt
        self.log.append(("no route", net, self.why))
        if previous is not None:
            return previous
        raise Unrouted({net}, self.counts, self.why)

    def route(self):
        names = sorted(self.nets, key=lambda name: (-len(self.nets[name].terminals), name))
        pressure = self.limits.pressure
        best, since = None, 0
        clashing = set(names)
        for round_ in range(1, self.limits.rounds + 1):
            self.counts.rounds = round_
            # after the first round only the nets in a clash are routed again
            for net in [name for name in names if name in clashing]:
                previous = self.trees.pop(net, None)
                if previous is not None:
                    self._place(net, previous, -1)
                # a candidate clear of every other route, where one exists, for the choice
                if round_ > 1:
                    self.bad = set()
                    clear = self._tree(net, None)
                    if clear is not None:
                        self._keep(net, clear)
                tree = self._retry(net, pressure, previous)
                self.trees[net] = tree
                self._place(net, tree, 1)
                self._keep(net, tree)
            clashes = self._clashes()
            self.log.append(("round", round_, len(clashes)))
            if not clashes:
                return dict(self.trees)
            clashing = set(names) if self.limits.reroute_all else {net for pair in clashes for net in pair}
            for elements in clashes.values():
                for index in elements:
                    self.history[index] += self.limits.history
            pressure *= self.limits.pressure_growth
            if best is None or len(clashes) < best:
                best, since = len(clashes), 0
            else:
                since += 1
            stalled = since >= self.limits.patience
            if round_ % self.limits.choice_every == 0 or round_ == self.limits.rounds or stalled:
                try:
                    chosen = self._choose()
                except SolveError:
                    chosen = None
                if chosen is not None:
                    return chosen
            if stalled:
                break
        # a window settles a clash or two, not a crowd
        clashes = self._clashes()
        if len(clashes) > self.limits.window_clashes:
            raise Unrouted({net for pair in clashes for net in pair}, self.counts)
        return self._windows()

    # EXACT WINDOWS
    def _windows(self):
        for _ in range(self.limits.windows):
            clashes = self._clashes()
            if not clashes:
                return dict(self.trees)
            core, elements = self._core(clashes)
            columns = [self.grid.column_of(index) for index in elements]
            low, high = min(columns), max(columns)
            solved = None
            for growth in range(self.limits.window_growths + 1):
                reach = self.limits.window_margin + growth * self.limits.window_step
                window = (max(0, low - reach), min(len(self.grid.xs) - 1, high + reach))
                self.counts.windows += 1
                nets = self._window_nets(core, window)
                for _ in range(2):
                    self.blockers = set()
                    try:
                        solved = self._window(nets, window)
                    except SolveError:
                        # a window that runs out of its count proves nothing and routes nothing
                        solved = None
                    # a net that holds the window's edge is routed afresh with it, once
                    if solved is not None or not self.blockers:
                        break
                    nets = nets | self.blockers
                self.log.append(("window", window, sorted(nets), solved is not None))
                if solved is not None:
                    break
            if solved is None:
                raise Unrouted(core, self.counts)
            for net, tree in solved.items():
                self._place(net, self.trees.pop(net), -1)
                self.trees[net] = tree
                self._place(net, tree, 1)
        clashes = self._clashes()
        if clashes:
            raise Unrouted({net for pair in clashes for net in pair}, self.counts)
        return dict(self.trees)

    def _window_nets(self, core, window):
        """The core's nets and the nets that run inside the window, most of it first, up to the count."""
        low, high = window
        inside = {}
        for net, tree in self.trees.items():
            if net in core:
                continue
            count = sum(1 for index in tree
                        if all(low <= node[1] <= high for node in self.grid.elements[index].ends))
            if count:
                inside[net] = count
        more = sorted(inside, key=lambda net: (-inside[net], net))
        return set(core) | set(more[:max(0, self.limits.window_nets - len(core))])

    def _core(self, clashes):
        """The nets of the clash that spans the fewest columns, with the nets clashing there too."""
        def span(item):
            columns = [self.grid.column_of(index) for index in item[1]]
            return (max(columns) - min(columns), item[0])
        pair, elements = min(clashes.items(), key=span)
        columns = [self.grid.column_of(index) for index in elements]
        low, high = min(columns), max(columns)
        core = set(pair)
        for other, more in clashes.items():
            if any(low <= self.grid.column_of(index) <= high for index in more):
                core |= set(other)
        return core, set().union(*(clashes[p] for p in clashes if set(p) <= core))

    def _window(self, core, window):
        """Route the core's nets exactly inside the window, everything else held as it is."""
        grid = self.grid
        low, high = window

        def inside(index):
            return all(low <= node[1] <= high for node in grid.elements[index].ends)

        blocked = set()
        for net, tree in self.trees.items():
            if net not in core:
                for index in tree:
                    blocked |= grid.conflict[index] | {index}
        model = cp_model.CpModel()
        use, kept = {}, {}
        nets = sorted(core)
        for net in nets:
            tree = self.trees[net]
            stub = self._site(net, tree) if self.nets[net].port else set()
            kept[net] = {index for index in tree if not inside(index)} | (stub or set())
            for index in range(len(grid.elements)):
                if inside(index) and grid.allows(index, net) and index not in blocked:
                    use[(net, index)] = model.NewBoolVar("")
            for index in kept[net]:
                if (net, index) in use:
                    model.Add(use[(net, index)] == 1)

        # conflicts with the kept parts and between the core's nets
        by_index = {}
        for (net, index), literal in use.items():
            by_index.setdefault(index, []).append((net, literal))
        for net in nets:
            for index in kept[net]:
                for other in grid.conflict[index] | {index}:
                    for second, literal in by_index.get(other, ()):
                        if second != net or other in grid.cut_conflict[index]:
                            model.Add(literal == 0)
        # one net an element, and an element in conflict with another only where one net holds both
        held = {}
        for index, entries in by_index.items():
            if len(entries) > 1:
                model.AddAtMostOne(literal for _, literal in entries)
                held[index] = model.NewBoolVar("")
                model.AddBoolOr([held[index].Not()] + [literal for _, literal in entries])
                for _, literal in entries:
                    model.AddImplication(literal, held[index])
            else:
                held[index] = entries[0][1]
        for (net, index), literal in use.items():
            for other in grid.conflict[index]:
                entries = by_index.get(other)
                if not entries:
                    continue
                mine = use.get((net, other))
                if mine is None:
                    model.AddBoolOr([literal.Not(), held[other].Not()])
                elif len(entries) > 1:
                    model.AddBoolOr([literal.Not(), held[other].Not(), mine])
                if mine is not None and other in grid.cut_conflict[index] and index < other:
                    model.AddBoolOr([literal.Not(), mine.Not()])

        for net in nets:
            groups, boundary = self._groups(net, kept[net], window)
            for node in boundary:
                index = grid.node_element[node]
                if (net, index) not in use:
                    self.log.append(("window edge", net, node))
                    self.blockers = {other for other, tree in self.trees.items()
                                     if other not in core and tree & (grid.conflict[index] | {index})}
                    return None
                model.Add(use[(net, index)] == 1)
            self._flow(model, net, use, groups)

        # a net's own rules (notches, least areas) are checked on each answer, and an answer that
        # breaks them is cut away where it breaks them before the window is solved again
        for _ in range(self.limits.window_repairs + 1):
            solver = decide(model, self.limits.window_conflicts, self.seed, "window routing", self.tally, "window")
            if solver is None:
                self.log.append(("window INFEASIBLE", window, nets))
                return None
            # the window's nets leave their old routes, and each new tree is placed as it is made,
            # so that pieces grown for their least area keep clear of the trees made before
            # every net of the window stands on the answer while each tree is made from it, so
            # that a port's stub and a grown piece keep clear of the others
            chosen, placed = {}, {}
            for net in nets:
                chosen[net] = {index for (n, index), literal in use.items() if n == net and solver.Value(literal)}
                self._place(net, self.trees[net], -1)
                placed[net] = frozenset(kept[net] | chosen[net])
                self._place(net, placed[net], 1)
            result, failed = {}, None
            for net in nets:
                # a tree on the chosen elements drops the loops that a decision problem may leave
                self.bad = set()
                self._place(net, placed[net], -1)
                tree = self._tree(net, 0.0, within=placed[net], grow=False)
                self._place(net, placed[net], 1)
                if tree is None:
                    failed = (net, chosen[net])
                    break
                result[net] = tree
            # short pieces grow once every new tree stands, clear of all of them
            for net in nets if failed is None else []:
                self._place(net, placed[net], -1)
                placed[net] = result[net]
                self._place(net, placed[net], 1)
            for net in list(result) if failed is None else []:
                self.bad = set()
                self._place(net, placed[net], -1)
                grown = self._grown(net, result[net])
                if grown is None:
                    self._place(net, placed[net], 1)
                    failed = (net, chosen[net])
                    break
                result[net] = placed[net] = grown
                self._place(net, placed[net], 1)
            meets = failed is None and self._meets(result)
            for net in nets:
                self._place(net, placed[net], -1)
                self._place(net, self.trees[net], 1)
            if failed is None and not meets:
                return result
            if meets:
                # pieces grown for their least area may still meet a route made after them
                self.log.append(("window grown into a route", window, nets))
                return None
            net, chosen = failed
            self.log.append(("window tree", net, self.why))
            cut = [use[(net, index)] for index in sorted(self.bad & chosen)]
            if not cut:
                return None
            model.AddBoolOr([literal.Not() for literal in cut])
        return None

    def _meets(self, result):
        trees = dict(self.trees)
        trees.update(result)
        for net, tree in result.items():
            reach = set()
            for index in tree:
                reach |= self.grid.conflict[index] | {index}
            if any(other != net and reach & elements for other, elements in trees.items()):
                return True
        return False

    def _groups(self, net, kept, window):
        """Node sets inside the window that the window must join: each pin, and each piece of the
        route kept outside, by the nodes where it meets the window. Also the nodes where a kept
        element ends inside the window, which must be drawn."""
        grid = self.grid
        low, high = window
        spec = self.nets[net]
        parent = {}

        def find(a):
            root = a
            while parent.setdefault(root, root) != root:
                root = parent[root]
            while parent[a] != root:
                parent[a], a = root, parent[a]
            return root

        boundary = set()
        for index in kept:
            ends = grid.elements[index].ends
            for node in ends:
                find(node)
                if len(ends) == 2 and low <= node[1] <= high:
                    boundary.add(node)
            if len(ends) == 2:
                parent[find(ends[0])] = find(ends[1])
        for nodes in spec.terminals:
            nodes = sorted(nodes)
            find(nodes[0])
            for node in nodes[1:]:
                parent[find(nodes[0])] = find(node)
        groups = {}
        for node in list(parent):
            if low <= node[1] <= high:
                groups.setdefault(find(node), set()).add(node)
        return [nodes for _, nodes in sorted(groups.items(), key=lambda item: min(item[1]))], boundary

    def _flow(self, model, net, use, groups):
        """One flow from the first group to each other group, on the elements the net uses."""
        grid = self.grid
        groups = [nodes for nodes in groups if nodes]
        if len(groups) < 2:
            return
        demand = len(groups) - 1
        node_literal = {}
        for (n, index), literal in use.items():
            if n == net and grid.elements[index].kind == "node":
                node_literal[grid.elements[index].ends[0]] = literal
        balance = {}
        for (n, index), literal in use.items():
            element = grid.elements[index]
            if n != net or element.kind == "node":
                continue
            a, b = element.ends
            if a not in node_literal or b not in node_literal:
                model.Add(literal == 0)
                continue
            model.AddImplication(literal, node_literal[a])
            model.AddImplication(literal, node_literal[b])
            for u, v in ((a, b), (b, a)):
                flow = model.NewIntVar(0, demand, "")
                model.Add(flow <= demand * literal)
                balance.setdefault(u, []).append(-flow)
                balance.setdefault(v, []).append(flow)
        # each group is a hub joined to its nodes both ways, since its nodes are joined outside
        # the window or by the pin's own shape: the first hub feeds the network, every other
        # one keeps one unit, and flow may pass through a hub from one of its nodes to another
        for k, nodes in enumerate(groups):
            hub = []
            for node in sorted(nodes):
                if node not in node_literal:
                    continue
                into, out = model.NewIntVar(0, demand, ""), model.NewIntVar(0, demand, "")
                model.Add(into <= demand * node_literal[node])
                model.Add(out <= demand * node_literal[node])
                balance.setdefault(node, []).extend([-into, out])
                hub.extend([into, -out])
            if not hub:
                model.AddBoolOr([])
                return
            model.Add(sum(hub) == (-demand if k == 0 else 1))
        for node, terms in balance.items():
            model.Add(sum(terms) == 0)
