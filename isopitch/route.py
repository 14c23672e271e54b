from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .place import SUPPLIES, SolveError, decide


@dataclass
class Pin:
    net: str
    column: int
    levels: tuple                     # grid levels the pin's Metal1 covers
    kind: str                         # "diffusion", "gate" or "strap"
    row: str = None
    width: int = 0
    choices: tuple = ()               # other level sets the router may take instead

    @property
    def options(self):
        return (self.levels,) + tuple(self.choices)


@dataclass
class Routing:
    m1_nodes: dict = field(default_factory=dict)   # (column, level) -> net
    m1_edges: dict = field(default_factory=dict)   # (column, level) -> net, level to level + 1
    m1_jogs: dict = field(default_factory=dict)    # (column, level) -> net, column to column + 1
    m2_edges: dict = field(default_factory=dict)   # (column, level) -> net, column to column + 2
    m2_risers: dict = field(default_factory=dict)  # (column, level) -> net, level to level + 1
    vias: dict = field(default_factory=dict)       # (column, level) -> net
    pins: dict = field(default_factory=dict)       # port -> (column, level) of its Metal2 pin
    gate_levels: dict = field(default_factory=dict)  # (column, net) -> level of the gate contact


def diffusion_levels(frame, kind, width):
    """Contact cuts of a finger of this width, and the grid levels they reach."""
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
    levels = [index for index, y in enumerate(frame.levels)
              if any(low < y + frame.m1_pad_half and high > y - frame.m1_pad_half for low, high in cuts)]
    return cuts, tuple(levels)


class Router:
    """Wiring of one slice on the column grid, as a CP-SAT decision problem.

    Columns alternate between diffusion (even) and gate (odd). Metal1 is drawn at
    the pins, runs vertically in diffusion columns, and a gate contact reaches the
    next diffusion column by a short jog. Via1 and Metal2 sit on diffusion columns
    only, one contacted gate pitch apart, where Metal2 pads of two nets clear Mn.b.
    Metal1 pads of neighbouring columns at one level overlap, so they must be one net.
    """

    def __init__(self, frame, columns, pins, ports, free_columns=(), conflicts=50000, seed=1,
                 reach=None):
        self.reach = reach
        self.frame = frame
        self.columns = columns
        self.levels = len(frame.levels)
        self.pins = pins
        self.ports = [p for p in ports if p not in SUPPLIES]
        self.free_columns = set(free_columns)
        self.conflicts = conflicts
        self.seed = seed
        self.model = cp_model.CpModel()
        self.m1n, self.m1e, self.m1h, self.m2n, self.m2e, self.m2v, self.via = ({} for _ in range(7))
        self.choose = {}
        self.port_sinks = {}
        self._build()

    # VARIABLES
    def _var(self):
        return self.model.NewBoolVar("")

    def _build(self):
        model = self.model
        columns, levels = self.columns, self.levels
        nets = sorted({p.net for p in self.pins if p.net not in SUPPLIES} | set(self.ports))
        self.nets = nets

        fixed = {}
        fixed_edges = {}
        optional = set()
        contacts = {(p.net, p.column, level) for p in self.pins if p.kind == "gate"
                    for option in p.options for level in option}
        for pin in self.pins:
            if pin.choices:
                optional.update((pin.net, pin.column, level) for option in pin.options for level in option)
                continue
            for level in pin.levels:
                owner = fixed.setdefault((pin.column, level), pin.net)
                if owner != pin.net:
                    raise SolveError(f"pins of {owner} and {pin.net} overlap at column {pin.column}")
            for low in pin.levels[:-1]:
                fixed_edges[(pin.column, low)] = pin.net
        self.fixed = fixed

        for net in nets:
            for c in range(columns):
                for l in range(levels):
                    key = (net, c, l)
                    open_m1 = c not in self.free_columns
                    if (c, l) in fixed:
                        self.m1n[key] = int(fixed[(c, l)] == net)
                    elif c % 2 == 0 and open_m1 or key in optional and open_m1:
                        self.m1n[key] = self._var()
                    else:
                        self.m1n[key] = 0
                    if c % 2 == 0:
                        self.m2n[key] = self._var()
                        self.via[key] = self._var() if open_m1 else 0
                        if l + 1 < levels:
                            owner = fixed_edges.get((c, l))
                            self.m1e[key] = (int(owner == net) if owner is not None
                                             else self._var() if open_m1 else 0)
                            self.m2v[key] = self._var()
                        if c + 2 < columns:
                            self.m2e[key] = self._var()
                    if c % 2 == 1 and key in contacts:
                        # jogs from a gate contact to either diffusion column
                        for side in (c - 1, c):
                            if 0 <= side < columns - 1 and (net, side, l) not in self.m1h:
                                free = {side, side + 1} & self.free_columns
                                self.m1h[(net, side, l)] = 0 if free else self._var()

        # each net kept within its pins' columns and a margin
        if self.reach is not None:
            for net in nets:
                columns_of = [p.column for p in self.pins if p.net == net]
                if not columns_of:
                    continue
                low, high = min(columns_of) - self.reach, max(columns_of) + self.reach
                for group in (self.m1n, self.m1e, self.m1h, self.m2n, self.m2e, self.m2v, self.via):
                    for (owner, c, l), var in group.items():
                        if owner != net or isinstance(var, int):
                            continue
                        step = 2 if group is self.m2e else 1 if group is self.m1h else 0
                        if c < low or c + step > high:
                            model.Add(var == 0)

        # gate contacts take one row
        for index, pin in enumerate(self.pins):
            if pin.choices:
                picks = [self._var() for _ in pin.options]
                model.AddExactlyOne(picks)
                for pick, option in zip(picks, pin.options):
                    for level in option:
                        self._implies(pick, self.m1n[(pin.net, pin.column, level)])
                self.choose[index] = picks

        self._spacing(nets, columns, levels)
        self._local(nets, columns, levels)
        self._connect(nets)

    # RULES
    def _spacing(self, nets, columns, levels):
        model = self.model
        owners = nets + sorted({n for n in self.fixed.values() if n in SUPPLIES})

        def m1(net, c, l):
            if net in SUPPLIES:
                return [1] if self.fixed.get((c, l)) == net else []
            value = self.m1n[(net, c, l)]
            return [] if isinstance(value, int) and value == 0 else [value]

        for c in range(columns):
            for l in range(levels):
                model.Add(sum(t for net in owners for t in m1(net, c, l)) <= 1)
                if c % 2 == 0:
                    model.Add(sum(self.m2n[(net, c, l)] for net in nets) <= 1)
                if c + 1 < columns:
                    for net in owners:
                        mine = m1(net, c, l)
                        others = [t for other in owners if other != net for t in m1(other, c + 1, l)]
                        if mine and others:
                            model.Add(sum(mine) + sum(others) <= 1)

    def _local(self, nets, columns, levels):
        model = self.model

        # riser ends carry a via endcap, so risers of two nets one level apart clash
        touching = {}
        for net in nets:
            for c in range(0, columns, 2):
                for l in range(levels):
                    risers = [self.m2v[(net, c, m)] for m in (l - 1, l) if (net, c, m) in self.m2v]
                    var = self._var()
                    for riser in risers:
                        model.AddImplication(riser, var)
                    model.AddBoolOr([var.Not()] + risers)
                    touching[(net, c, l)] = var
        self.touching = touching
        for c in range(0, columns, 2):
            for l in range(levels - 1):
                for net in nets:
                    for other in nets:
                        if other != net:
                            model.AddBoolOr([touching[(net, c, l)].Not(), touching[(other, c, l + 1)].Not()])
                    # of one net, they are joined into one riser
                    model.AddBoolOr([touching[(net, c, l)].Not(), touching[(net, c, l + 1)].Not(),
                                     self.m2v[(net, c, l)]])
        for net in nets:
            for c in range(0, columns, 2):
                for l in range(levels):
                    key = (net, c, l)
                    self._implies(self.via[key], self.m1n[key])
                    self._implies(self.via[key], self.m2n[key])
                    if l + 1 < levels:
                        self._implies(self.m2v[key], self.m2n[key])
                        self._implies(self.m2v[key], self.m2n[(net, c, l + 1)])
                        if not isinstance(self.m1e[key], int):
                            self._implies(self.m1e[key], self.m1n[key])
                            self._implies(self.m1e[key], self.m1n[(net, c, l + 1)])
                    if key in self.m2e:
                        self._implies(self.m2e[key], self.m2n[key])
                        self._implies(self.m2e[key], self.m2n[(net, c + 2, l)])

                    # no lone Metal2, which would be under its minimum area
                    wires = [self.m2e[(net, d, l)] for d in (c - 2, c) if (net, d, l) in self.m2e]
                    wires += [self.m2v[(net, c, m)] for m in (l - 1, l) if (net, c, m) in self.m2v]
                    model.AddBoolOr([self.m2n[key].Not()] + wires)

            for (owner, side, l), jog in self.m1h.items():
                if owner == net and not isinstance(jog, int):
                    self._implies(jog, self.m1n[(net, side, l)])
                    self._implies(jog, self.m1n[(net, side + 1, l)])

            # no lone Metal1 pad off a pin
            for c in range(0, self.columns, 2):
                for l in range(levels):
                    node = self.m1n[(net, c, l)]
                    if isinstance(node, int) or (c, l) in self.fixed:
                        continue
                    wires = [self.via.get((net, c, l), 0)]
                    wires += [self.m1e.get((net, c, m), 0) for m in (l - 1, l)]
                    wires += [self.m1h.get((net, d, l), 0) for d in (c - 1, c)]
                    model.AddBoolOr([node.Not()] + [w for w in wires if not isinstance(w, int)])

    def _connect(self, nets):
        """Single-commodity flow from one pin of each net to its other pins."""
        model = self.model
        for net in nets:
            indexed = [(i, p) for i, p in enumerate(self.pins) if p.net == net]
            if not indexed:
                raise SolveError(f"net {net} has no pin in the slice")
            is_port = net in self.ports
            demand = len(indexed) - 1 + (1 if is_port else 0)
            if demand == 0:
                continue

            arcs = []
            for (owner, c, l), used in self.m1e.items():
                if owner == net:
                    arcs.append((("m1", c, l), ("m1", c, l + 1), used))
            for (owner, c, l), used in self.m1h.items():
                if owner == net:
                    arcs.append((("m1", c, l), ("m1", c + 1, l), used))
            for (owner, c, l), used in self.m2e.items():
                if owner == net:
                    arcs.append((("m2", c, l), ("m2", c + 2, l), used))
            for (owner, c, l), used in self.m2v.items():
                if owner == net:
                    arcs.append((("m2", c, l), ("m2", c, l + 1), used))
            for (owner, c, l), used in self.via.items():
                if owner == net:
                    arcs.append((("m1", c, l), ("m2", c, l), used))

            balance = {}
            for tail, head, used in arcs:
                if isinstance(used, int) and used == 0:
                    continue
                forward = model.NewIntVar(0, demand, "")
                backward = model.NewIntVar(0, demand, "")
                if not isinstance(used, int):
                    model.Add(forward + backward <= demand * used)
                    # every wire drawn carries flow, so nothing dangles
                    model.Add(forward + backward >= 1).OnlyEnforceIf(used)
                balance.setdefault(tail, []).append((forward, backward))
                balance.setdefault(head, []).append((backward, forward))

            # supply and demand at each pin, on whichever row it takes
            terms = {}
            indexed.sort(key=lambda item: bool(item[1].choices))
            for rank, (index, pin) in enumerate(indexed):
                amount = demand if rank == 0 else -1
                picks = self.choose.get(index, [1])
                for pick, option in zip(picks, pin.options):
                    terms.setdefault(("m1", pin.column, option[0]), []).append((amount, pick))

            port_sink = {}
            if is_port:
                # the port's pin: one Metal2 step along a level, which spans a track
                for (owner, c, l), used in self.m2e.items():
                    if owner == net:
                        var = self._var()
                        model.AddImplication(var, used)
                        # no riser at either end, so the pin is a plain run along its track
                        model.AddImplication(var, self.touching[(net, c, l)].Not())
                        model.AddImplication(var, self.touching[(net, c + 2, l)].Not())
                        port_sink[("m2", c, l)] = var
                model.AddExactlyOne(port_sink.values())
                self.port_sinks[net] = port_sink

            for node in terms:
                if node not in balance:
                    raise SolveError(f"pin of {net} at {node} has no wire to leave by")
            for node, pairs in balance.items():
                out = sum(f for f, _ in pairs)
                into = sum(b for _, b in pairs)
                given = sum(amount * pick for amount, pick in terms.get(node, []))
                sink = port_sink.get(node, 0)
                model.Add(out - into == given - sink)

    def _implies(self, literal, target):
        if isinstance(literal, int):
            if literal:
                if isinstance(target, int):
                    if not target:
                        raise SolveError("a fixed wire needs a node that is not there")
                else:
                    self.model.Add(target == 1)
            return
        if isinstance(target, int):
            if not target:
                self.model.Add(literal == 0)
        else:
            self.model.AddImplication(literal, target)

    # SOLVE
    def solve(self):
        """A routing, None when none exists, or SolveError when the limit ran out."""
        solver = decide(self.model, self.conflicts, self.seed, "routing")
        return None if solver is None else self._read(solver)

    def _read(self, solver):

        def value(var):
            return var if isinstance(var, int) else solver.Value(var)

        routing = Routing()
        for target, group in ((routing.m1_nodes, self.m1n), (routing.m1_edges, self.m1e),
                              (routing.m1_jogs, self.m1h), (routing.m2_edges, self.m2e),
                              (routing.m2_risers, self.m2v), (routing.vias, self.via)):
            for (net, c, l), var in group.items():
                if value(var):
                    target[(c, l)] = net
        for index, pin in enumerate(self.pins):
            if pin.kind != "gate":
                continue
            picks = self.choose.get(index, [1])
            for pick, option in zip(picks, pin.options):
                if value(pick):
                    routing.gate_levels[(pin.column, pin.net)] = option[0]
        for net, sinks in self.port_sinks.items():
            for (_, c, l), var in sinks.items():
                if solver.Value(var):
                    routing.pins[net] = (c, l)
        return routing
