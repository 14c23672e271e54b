from dataclasses import dataclass, field, replace

from ortools.sat.python import cp_model

from .groups import SUPPLIES
from .solver import SolveError, and_of, decide

REACH = 4                         # columns a trunk may run past its outermost pins


@dataclass(frozen=True)
class Pin:
    net: str
    column: int
    levels: tuple                     # grid levels the pin's Metal1 covers
    kind: str                         # "diffusion", "gate" or "strap"
    row: str = None
    width: int = 0                    # finger width whose contacts the column takes
    choices: tuple = ()               # other level sets a gate contact may take instead

    @property
    def options(self):
        return (self.levels,) + tuple(self.choices)

    @property
    def via_levels(self):
        return tuple(sorted({level for option in self.options for level in option}))


@dataclass
class Routing:
    levels: dict = field(default_factory=dict)     # net -> level of its lower trunk, which holds a port's pin
    trunks: dict = field(default_factory=dict)     # net -> [(level, first column, last column)]
    doglegs: dict = field(default_factory=dict)    # net -> (column, low level, high level)
    vias: dict = field(default_factory=dict)       # pin index -> (column, level) of its Via1
    risers: dict = field(default_factory=dict)     # pin index -> (column, low level, high level)
    metal1: dict = field(default_factory=dict)     # pin index -> Metal1 (column, level) cells it adds
    pins: dict = field(default_factory=dict)       # port -> (x nm, level) of its Metal2 pin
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


def inner_nets(cell):
    """Stack nodes: two diffusion terminals, no gate, not a port."""
    count = {}
    for device in cell.devices:
        for net in (device.source, device.drain):
            count[net] = count.get(net, 0) + device.fingers * device.m
    gates = {device.gate for device in cell.devices}
    return {net for net, n in count.items() if n == 2 and net not in gates and net not in cell.ports}


def make_pins(frame, inner, placement):
    """Contacted diffusion columns, rail straps and gate contacts of a placement."""
    pins = []
    for kind in ("nmos", "pmos"):
        row = placement.row(kind)
        supply = "VSS" if kind == "nmos" else "VDD"
        for k in range(placement.slots + 1):
            left = row.get(k - 1)
            right = row.get(k)
            ends = []
            if left:
                ends.append((left[0].ends(left[1])[1], left[0].width))
            if right:
                ends.append((right[0].ends(right[1])[0], right[0].width))
            if not ends:
                continue
            net = ends[0][0]
            if len(ends) == 2 and ends[1][0] != net:
                raise SolveError(f"nets {net} and {ends[1][0]} meet in one diffusion")
            if len(ends) == 2 and net in inner:
                continue
            # a shared column is contacted within the narrower finger
            width = min(w for _, w in ends)
            if net in SUPPLIES and net != supply:
                raise SolveError(f"{net} on a {kind} diffusion")
            _, levels = diffusion_levels(frame, kind, width)
            if not levels:
                raise SolveError(f"a {width} nm {kind} finger reaches no grid level")
            pins.append(Pin(net=net, column=2 * k, levels=levels, row=kind, width=width,
                            kind="strap" if net == supply else "diffusion"))

    lower = frame.levels.index(frame.gate_rows[0])
    upper = frame.levels.index(frame.gate_rows[1]) if len(frame.gate_rows) > 1 else None
    nrow, prow = placement.row("nmos"), placement.row("pmos")

    def narrow(slot):
        finger = prow.get(slot)
        return finger is None or frame.p_top - finger[0].width >= frame.p_narrow_bottom

    for slot in range(placement.slots):
        nmos, pmos = nrow.get(slot), prow.get(slot)
        column = 2 * slot + 1
        gates = []
        if nmos and pmos and nmos[0].gate != pmos[0].gate:
            gates = [(nmos[0].gate, lower, ()), (pmos[0].gate, upper, ())]
        elif nmos or pmos:
            either = upper is not None and all(narrow(s) for s in (slot - 1, slot, slot + 1))
            gates = [((nmos or pmos)[0].gate, lower, ((upper,),) if either else ())]
        for net, level, choices in gates:
            if net in SUPPLIES:
                raise SolveError(f"gate tied to {net} needs a tie cell")
            pins.append(Pin(net=net, column=column, levels=(level,), kind="gate", choices=choices))
    return pins


def routed_nets(pins, ports):
    """Nets that need a trunk: more than one pin, or a port."""
    count = {}
    for pin in pins:
        if pin.net not in SUPPLIES:
            count[pin.net] = count.get(pin.net, 0) + 1
    return {net for net, n in count.items() if n > 1} | {p for p in ports if p not in SUPPLIES}


class ChannelRouter:
    """Trunks on the Metal2 levels and risers at the pins, as a CP-SAT decision problem.

    A routed net has a trunk on one level, and may have a second trunk on a higher
    level joined to the first by a riser in any column (a dogleg). Each pin takes a
    Via1 and a vertical Metal2 riser from the via to the trunk it joins. A contact may
    run its Metal1 up or down its own column to the via, and a gate contact may jog
    into either neighbouring diffusion column and run there, or join a neighbouring
    contact of its own net in Metal1 with no via.

    Metal2 of two nets in one column or in neighbouring columns, half a contacted
    pitch apart, must not share a level. The top of one riser must not stand under
    the foot of another one level up in the same or a neighbouring column. Via1 cuts
    in neighbouring columns must not share a level, and a jog must not meet the Metal1
    of another net.
    """

    def __init__(self, frame, columns, pins, ports, conflicts=100000, seed=1, reach=REACH, tally=None,
                 doglegs=True, places=None, model=None):
        self.frame = frame
        self.columns = columns
        self.pins = pins
        # pin index -> [(literal, column shift)]: where the pin may stand, one at most
        self.places = places or {index: [(1, 0)] for index in range(len(pins))}
        self.ports = [p for p in ports if p not in SUPPLIES]
        self.conflicts = conflicts
        self.seed = seed
        self.reach = reach
        self.tally = tally
        self.doglegs = doglegs
        self.levels = len(frame.levels)
        self.model = model or cp_model.CpModel()
        self.nets = sorted(routed_nets(pins, self.ports))
        self.signal = [(index, pin) for index, pin in enumerate(pins) if pin.net in self.nets]
        for net in self.ports:
            if not any(pin.net == net for _, pin in self.signal):
                raise SolveError(f"port {net} has no pin in the slice")
        self._build()

    # HELPERS
    def _and(self, *literals):
        return and_of(self.model, literals)

    def _span(self, low, high, name):
        lo = self.model.NewIntVar(low, high, f"lo_{name}")
        hi = self.model.NewIntVar(low, high, f"hi_{name}")
        covers = {}
        for column in range(low, high + 1):
            left, right, cover = (self.model.NewBoolVar("") for _ in range(3))
            self.model.Add(lo <= column).OnlyEnforceIf(left)
            self.model.Add(lo > column).OnlyEnforceIf(left.Not())
            self.model.Add(hi >= column).OnlyEnforceIf(right)
            self.model.Add(hi < column).OnlyEnforceIf(right.Not())
            self.model.AddBoolOr([left.Not(), right.Not(), cover])
            covers[column] = cover
        return lo, hi, covers

    # MODEL
    def _options(self, pin):
        """Ways for a pin to reach Metal2: (via column, via level, Metal1 cells it adds, pad level).

        A contact may run its Metal1 up or down its own column to any level, and a gate
        contact may instead jog at its pad level into a neighbouring diffusion column and
        run up or down that column."""
        options = []
        if pin.kind == "gate":
            for pad in pin.via_levels:
                for level in range(self.levels):
                    low, high = sorted((pad, level))
                    cells = {(pin.column, k) for k in range(low, high + 1)}
                    options.append((pin.column, level, frozenset(cells), pad))
                for column in (pin.column - 1, pin.column + 1):
                    for level in range(self.levels):
                        low, high = sorted((pad, level))
                        cells = {(pin.column, pad)} | {(column, k) for k in range(low, high + 1)}
                        options.append((column, level, frozenset(cells), pad))
        else:
            for level in range(self.levels):
                reach = min(pin.levels, key=lambda own: abs(own - level))
                low, high = sorted((reach, level))
                cells = {(pin.column, k) for k in range(low, high + 1) if k not in pin.levels}
                options.append((pin.column, level, frozenset(cells), None))
        return options

    def _build(self):
        model = self.model
        levels = range(self.levels)
        self.metal, self.metal1 = {}, {}
        self.tops, self.feet, self.vias = {}, {}, {}
        self.trunk = {}               # (net, 0 or 1) -> (level literals, lo, hi, present)
        self.dogleg = {}
        self.option, self.attach = {}, {}
        self.bounds = {}
        self.through = {}             # (pin index, level, shift) -> picks that run Metal1 through it

        # fixed Metal1 of every pin that is not routed here
        routed = {index for index, _ in self.signal}
        for index, pin in enumerate(self.pins):
            for placed, shift in self.places[index]:
                if pin.kind != "gate":
                    for level in pin.levels:
                        self.metal1.setdefault((pin.net, pin.column + shift, level), []).append(placed)
                elif index not in routed:
                    self.metal1.setdefault((pin.net, pin.column + shift, pin.levels[0]), []).append(placed)

        for index, pin in self.signal:
            self.option[index] = []
            for placed, shift in self.places[index]:
                options = [(column + shift, via, frozenset((c + shift, k) for c, k in cells), pad)
                           for column, via, cells, pad in self._options(pin)
                           if 0 <= column + shift < self.columns]
                picks = [model.NewBoolVar("") for _ in options]
                joins = self._joins(index, pin, placed, shift)
                model.Add(sum(picks) + sum(pick for _, pick in joins) == placed)
                self.option[index].extend(zip(options, picks))
                self.option[index].extend(joins)
                if pin.kind != "gate":
                    for (_, _, cells, _), pick in zip(options, picks):
                        for cell_column, cell_level in cells:
                            if cell_column == pin.column + shift:
                                self.through.setdefault((index, cell_level, shift), []).append(pick)
            for (column, level, cells, _), pick in self.option[index]:
                for cell in cells:
                    self.metal1.setdefault((pin.net,) + cell, []).append(pick)
        self._bars()

        for net in self.nets:
            mine = [(index, pin) for index, pin in self.signal if pin.net == net]
            columns = [option[0] for index, _ in mine for option, _ in self.option[index]]
            low = max(0, min(columns) - self.reach)
            high = min(self.columns - 1, max(columns) + self.reach)
            self.bounds[net] = (low, high)
            bend = model.NewBoolVar(f"dogleg_{net}") if self.doglegs else 0
            for which, present in ((0, 1), (1, bend)):
                if isinstance(present, int) and present == 0:
                    continue
                on = [model.NewBoolVar(f"level_{net}_{which}_{l}") for l in levels]
                model.Add(sum(on) == present)
                lo, hi, covers = self._span(low, high, f"{net}_{which}")
                model.Add(hi - lo >= 2)
                self.trunk[(net, which)] = (on, lo, hi, present)
                for column, cover in covers.items():
                    for level in levels:
                        self._metal(net, column, level, self._and(cover, on[level]))
            if not isinstance(bend, int):
                self._dogleg(net, bend, low, high)

            # each pin joins one trunk
            for index, pin in mine:
                if isinstance(bend, int):
                    self.attach[index] = [(0, 1)]
                else:
                    upper = model.NewBoolVar("")
                    model.AddImplication(upper, bend)
                    self.attach[index] = [(0, upper.Not()), (1, upper)]
                for which, joined in self.attach[index]:
                    on, lo, hi, _ = self.trunk[(net, which)]
                    for (column, via, _, _), pick in self.option[index]:
                        if via is None:
                            continue
                        where = self._and(pick, joined)
                        enforce = [] if isinstance(where, int) else [where]
                        model.Add(lo <= column).OnlyEnforceIf(enforce)
                        model.Add(hi >= column).OnlyEnforceIf(enforce)
                        for level in levels:
                            literal = self._and(where, on[level])
                            if not isinstance(literal, int):
                                self._pin_metal(index, pin, column, via, level, literal)

        self._windows(self.metal)
        self._windows(self.metal1)
        self._ends()
        self._cuts()
        self._landings()

    def _joins(self, index, pin, placed, shift):
        """A gate contact may jog into a neighbouring diffusion contact of its own net in its
        own group and run to it in Metal1, with no via of its own."""
        joins = []
        if pin.kind != "gate":
            return joins
        shifts = {s for _, s in self.places[index]}
        for other, target in enumerate(self.pins):
            if (target.kind != "diffusion" or target.net != pin.net
                    or abs(target.column - pin.column) != 1
                    or {s for _, s in self.places[other]} != shifts):
                continue
            present = next(literal for literal, s in self.places[other] if s == shift)
            if isinstance(present, int) and not present:
                continue
            column = target.column + shift
            for pad in pin.via_levels:
                reach = min(target.levels, key=lambda own: abs(own - pad))
                low, high = sorted((pad, reach))
                cells = {(pin.column + shift, pad)} | {(column, k) for k in range(low, high + 1)}
                pick = self.model.NewBoolVar("")
                if not isinstance(present, int):
                    self.model.AddImplication(pick, present)
                joins.append(((column, None, frozenset(cells), pad), pick))
                for k in range(low, high + 1):
                    self.through.setdefault((other, k, shift), []).append(pick)
        return joins

    def _blocked(self, pin):
        """Levels off a contact whose pads would stand closer than M1.b to its Metal1 bar,
        which reaches past its own pads where the cuts sit off the levels."""
        frame = self.frame
        cuts, _ = diffusion_levels(frame, pin.row, pin.width)
        reach = frame.m1_pad_half - frame.cont // 2
        low = min(cut[0] for cut in cuts) - reach - frame.m1_space
        high = max(cut[1] for cut in cuts) + reach + frame.m1_space
        return [level for level, y in enumerate(frame.levels)
                if level not in pin.levels and y - frame.m1_pad_half < high and y + frame.m1_pad_half > low]

    def _bars(self):
        """Each blocked level of a contact holds Metal1 of its own, unless the contact's net
        runs a wire through it from the bar."""
        model = self.model
        for index, pin in enumerate(self.pins):
            if pin.kind == "gate":
                continue
            for level in self._blocked(pin):
                for placed, shift in self.places[index]:
                    runs = self.through.get((index, level, shift), [])
                    if not runs:
                        block = placed
                    else:
                        block = model.NewBoolVar("")
                        run = model.NewBoolVar("")
                        for pick in runs:
                            model.AddImplication(pick, run)
                        model.AddBoolOr(runs + [run.Not()])
                        model.Add(block >= placed - run)
                        model.AddImplication(block, run.Not())
                        if not isinstance(placed, int):
                            model.AddImplication(block, placed)
                    self.metal1.setdefault((f"#{index}", pin.column + shift, level), []).append(block)

    def _metal(self, net, column, level, literal):
        if not isinstance(literal, int) or literal:
            self.metal.setdefault((net, column, level), []).append(literal)

    def _pin_metal(self, index, pin, column, via, level, literal):
        low, high = sorted((via, level))
        for covered in range(low, high + 1):
            self._metal(pin.net, column, covered, literal)
        self.vias.setdefault((column, via), []).append((index, literal))
        if low != high:
            self.feet.setdefault((column, low), []).append((pin.net, literal))
            self.tops.setdefault((column, high), []).append((pin.net, literal))

    def _dogleg(self, net, bend, low, high):
        """The riser that joins the lower trunk to the upper one, in a column of its own choice."""
        model = self.model
        lower_on, lower_lo, lower_hi, _ = self.trunk[(net, 0)]
        upper_on, upper_lo, upper_hi, _ = self.trunk[(net, 1)]
        lower = sum(level * var for level, var in enumerate(lower_on))
        upper = sum(level * var for level, var in enumerate(upper_on))
        model.Add(upper >= lower + 1).OnlyEnforceIf(bend)
        at = {column: model.NewBoolVar("") for column in range(low, high + 1)}
        model.Add(sum(at.values()) == bend)
        column_var = model.NewIntVar(low, high, "")
        model.Add(column_var == sum(column * var for column, var in at.items()))
        for bound in (lower_lo, upper_lo):
            model.Add(bound <= column_var).OnlyEnforceIf(bend)
        for bound in (lower_hi, upper_hi):
            model.Add(bound >= column_var).OnlyEnforceIf(bend)
        between = []
        for level in range(self.levels):
            var = model.NewBoolVar("")
            model.Add(lower <= level).OnlyEnforceIf(var)
            model.Add(upper >= level).OnlyEnforceIf(var)
            above = model.NewBoolVar("")
            model.Add(lower > level).OnlyEnforceIf(above)
            model.Add(lower <= level).OnlyEnforceIf(above.Not())
            below = model.NewBoolVar("")
            model.Add(upper < level).OnlyEnforceIf(below)
            model.Add(upper >= level).OnlyEnforceIf(below.Not())
            model.AddBoolOr([bend.Not(), above, below, var])
            model.AddImplication(var, bend)
            between.append(var)
        self.dogleg[net] = at
        for column, here in at.items():
            for level in range(self.levels):
                self._metal(net, column, level, self._and(here, between[level]))
                self.feet.setdefault((column, level), []).append((net, self._and(here, lower_on[level])))
                self.tops.setdefault((column, level), []).append((net, self._and(here, upper_on[level])))

    def _windows(self, metal):
        """One net in each window of two neighbouring columns on a level."""
        model = self.model
        by_window = {}
        for (net, column, level), sources in metal.items():
            for window in (column - 1, column):
                by_window.setdefault((window, level), {}).setdefault(net, []).extend(sources)
        for (window, level), nets in sorted(by_window.items()):
            if len(nets) < 2:
                continue
            present = []
            fixed = 0
            for net, sources in sorted(nets.items()):
                if any(isinstance(source, int) and source for source in sources):
                    fixed += 1
                    present.append(1)
                    continue
                var = model.NewBoolVar("")
                for source in sources:
                    model.AddImplication(source, var)
                present.append(var)
            if fixed > 1:
                raise SolveError(f"fixed Metal1 of two nets meet at column {window} level {level}")
            model.Add(sum(present) <= 1)

    def _ends(self):
        """The top of a riser under the foot of another one level up. One net's own pair in one
        column is closed up when drawn, so only other nets count there."""
        model = self.model

        def indicator(entries):
            by_net = {}
            for net, literal in entries:
                if isinstance(literal, int):
                    continue
                var = by_net.get(net)
                if var is None:
                    var = by_net[net] = model.NewBoolVar("")
                model.AddImplication(literal, var)
            return by_net

        tops = {key: indicator(entries) for key, entries in self.tops.items()}
        feet = {key: indicator(entries) for key, entries in self.feet.items()}
        for (column, level), top in tops.items():
            for other in (column - 1, column, column + 1):
                foot = feet.get((other, level + 1))
                if not top or not foot:
                    continue
                if other != column:
                    model.Add(sum(top.values()) + sum(foot.values()) <= 1)
                    continue
                for net, var in top.items():
                    others = [v for n, v in foot.items() if n != net]
                    if others:
                        model.Add(var + sum(others) <= 1)

    def _cuts(self):
        """Via1 cuts in neighbouring columns never share a level."""
        model = self.model
        for (column, level), cuts in self.vias.items():
            for index, cut in cuts:
                for second, other in self.vias.get((column + 1, level), []):
                    if second != index:
                        model.AddBoolOr([cut.Not(), other.Not()])

    def _landings(self):
        """Each port's Metal2 pin: a track centre on its lower trunk with no riser of the port close by."""
        model = self.model
        frame = self.frame
        margin = frame.m2_half + frame.m2_pad_half_x
        self.land = {}
        for net in self.ports:
            low = frame.x0 + self.bounds[net][0] * frame.half_pitch
            high = frame.x0 + self.bounds[net][1] * frame.half_pitch
            _, lo, hi, _ = self.trunk[(net, 0)]
            picks = []
            x = frame.track // 2
            while x <= high:
                if x < low:
                    x += frame.track
                    continue
                pick = model.NewBoolVar("")
                left = max(c for c in range(self.columns) if frame.x0 + c * frame.half_pitch <= x)
                right = min(c for c in range(self.columns) if frame.x0 + c * frame.half_pitch >= x)
                model.Add(lo <= left).OnlyEnforceIf(pick)
                model.Add(hi >= right).OnlyEnforceIf(pick)
                near = {c for c in range(self.columns) if abs(frame.x0 + c * frame.half_pitch - x) < margin}
                for column, here in self.dogleg.get(net, {}).items():
                    if column in near:
                        model.AddImplication(pick, here.Not())
                for index, pin in self.signal:
                    if pin.net != net:
                        continue
                    for which, joined in self.attach[index]:
                        on = self.trunk[(net, which)][0]
                        for (column, via, _, _), option in self.option[index]:
                            if column not in near or via is None:
                                continue
                            for level in range(self.levels):
                                if via != level:
                                    literal = self._and(option, joined, on[level])
                                    if not isinstance(literal, int):
                                        model.AddBoolOr([pick.Not(), literal.Not()])
                picks.append((x, pick))
                x += frame.track
            if not picks:
                raise SolveError(f"port {net} has no track centre within reach")
            model.AddExactlyOne(pick for _, pick in picks)
            self.land[net] = picks

    # SOLVE
    def solve(self):
        """(routing, pins in place), None when none exists, or SolveError when the limit ran out."""
        solver = decide(self.model, self.conflicts, self.seed, "routing", self.tally, "channel")
        self.solver = solver
        return None if solver is None else self._read(solver)

    def _read(self, solver):
        """The routing, and the pins that stand in the slice with their columns in it."""
        def value(literal):
            return literal if isinstance(literal, int) else solver.Value(literal)

        active, number = [], {}
        for index, pin in enumerate(self.pins):
            shift = next((shift for placed, shift in self.places[index] if value(placed)), None)
            if shift is not None:
                number[index] = len(active)
                active.append(replace(pin, column=pin.column + shift))

        routing = Routing()
        for (net, which), (on, lo, hi, present) in self.trunk.items():
            if not value(present):
                continue
            level = next(l for l, var in enumerate(on) if solver.Value(var))
            routing.trunks.setdefault(net, []).append((level, solver.Value(lo), solver.Value(hi)))
            if which == 0:
                routing.levels[net] = level
        for net, at in self.dogleg.items():
            for column, here in at.items():
                if solver.Value(here):
                    levels = sorted(level for level, _, _ in routing.trunks[net])
                    routing.doglegs[net] = (column, levels[0], levels[-1])
        for index, pin in self.signal:
            if index not in number:
                continue
            which = next(w for w, joined in self.attach[index] if value(joined))
            level = next(l for l, var in enumerate(self.trunk[(pin.net, which)][0]) if solver.Value(var))
            (column, via, cells, pad), _ = next(item for item in self.option[index] if value(item[1]))
            placed = active[number[index]]
            routing.metal1[number[index]] = sorted(cells)
            if pin.kind == "gate":
                routing.gate_levels[(placed.column, pin.net)] = pad
            if via is None:
                continue
            routing.vias[number[index]] = (column, via)
            if via != level:
                routing.risers[number[index]] = (column, min(via, level), max(via, level))
        # gate contacts of nets with no trunk keep their first row
        for pin in active:
            if pin.kind == "gate" and (pin.column, pin.net) not in routing.gate_levels:
                routing.gate_levels[(pin.column, pin.net)] = pin.levels[0]
        for net, picks in self.land.items():
            x = next(x for x, pick in picks if solver.Value(pick))
            routing.pins[net] = (x, routing.levels[net])
        return routing, active
