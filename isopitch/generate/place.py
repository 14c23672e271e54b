import heapq
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .local import KINDS, narrow_test
from .solver import SolveError, decide, set_bound


@dataclass
class Placement:
    slots: int
    fingers: dict                    # finger name -> (slot, flipped)
    by_finger: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)   # group name -> (first slot, option index, mirrored)
    span_sum: int = 0

    def row(self, kind):
        return {slot: (self.by_finger[name], flipped)
                for name, (slot, flipped) in self.fingers.items()
                if self.by_finger[name].kind == kind}


def slots_for_width(frame, width_nm):
    """Gate slots that fit in a slice of this width."""
    room = width_nm - 2 * frame.x0
    return max(0, room // (2 * frame.half_pitch))


def width_for_slots(frame, slots):
    span = 2 * frame.x0 + 2 * slots * frame.half_pitch
    return -(-span // frame.track) * frame.track


def column_x(frame, column):
    return frame.x0 + column * frame.half_pitch


def band_columns(frame, columns, free_tracks):
    """Columns whose Metal1 pad would reach into the Metal1-free band of a free track."""
    reach = frame.band_half + frame.m1_pad_half
    result = set()
    for track in free_tracks:
        centre = frame.track // 2 + track * frame.track
        result.update(c for c in range(columns) if abs(column_x(frame, c) - centre) < reach)
    return result


def banned_slots(frame, slots, free_tracks):
    """Slots whose gate or diffusion columns fall in the band of a free track."""
    banned = set()
    for column in band_columns(frame, 2 * slots + 1, free_tracks):
        if column % 2:
            banned.add(column // 2)
        else:
            banned.update({column // 2 - 1, column // 2})
    return {slot for slot in banned if 0 <= slot < slots}


def compatible(frame, left, right):
    """Whether two local results may abut, sharing the diffusion column between them."""
    narrow = narrow_test(frame)
    for kind in KINDS:
        a, b = left.edge(kind, 1), right.edge(kind, 0)
        if a.net is not None and b.net is not None and a.net != b.net:
            return False
    if left.edge("pmos", 1).split and right.wide_edge(0, narrow):
        return False
    if right.edge("pmos", 0).split and left.wide_edge(1, narrow):
        return False
    return True


@dataclass(frozen=True)
class Span:
    """Columns of one net's outermost pins inside one local result."""

    low: int
    high: int


def _lines(low, high, width, space):
    """Lines of one layer, each `width` wide and `space` apart, whose edges stay in [low, high]."""
    if high - low < width:
        return 0
    return (high - low + space) // (width + space)


def gap_lines(frame, rules, n_width, p_width, gate):
    """Horizontal lines that can pass one column, on Metal2, Metal1 and poly.

    n_width and p_width are the widest NMOS and PMOS fingers at the column (0 for none); at
    a gate column (`gate`) they are the slot's fingers and their poly reaches past the Activ
    by the end cap. Metal2 keeps its levels and Metal1 the whole height inside the edge
    clearance, because no contact pad is forced to any height. Poly passes where neither
    Activ nor a gate stands, clear by Gat.d and Gat.b.
    """
    metal2 = len(frame.levels)
    half = rules.nm("M1_b") // 2
    metal1 = _lines(half, frame.height - half, rules.nm("M1_a"), rules.nm("M1_b"))
    # Activ and gate poly across the column, bottom to top, each with the clearance that poly keeps
    blocks = [(0, frame.tap_activ + frame.gate_activ), (frame.height - frame.tap_activ - frame.gate_activ,
                                                        frame.height)]
    reach = frame.endcap + rules.nm("Gat_b") if gate else frame.gate_activ
    if n_width:
        blocks.append((frame.n_bottom - reach, frame.n_bottom + n_width + reach))
    if p_width:
        blocks.append((frame.p_top - p_width - reach, frame.p_top + reach))
    blocks.sort()
    poly, floor = 0, 0
    for low, high in blocks:
        poly += _lines(floor, low, rules.nm("Gat_a"), rules.nm("Gat_b"))
        floor = max(floor, high)
    return metal2 + metal1 + poly


@dataclass
class GapBound:
    """Gap crossings for the global problem.

    nets: nets with gates in both rows. gates[kind][(group, option)]: {net: Span} of that
    kind's gate columns in the local result. capacity[(group, option)]: {column: lines} of
    the result's inner columns. widest: lines at a column without fingers.
    """

    nets: list
    gates: dict
    capacity: dict
    widest: int

    @classmethod
    def of(cls, frame, rules, options):
        gates = {"nmos": {}, "pmos": {}}
        capacity = {}
        kinds = {}
        for name, choices in options.items():
            for k, (result, _) in enumerate(choices):
                for kind in ("nmos", "pmos"):
                    table = {}
                    for slot, (finger, _) in result.row(kind).items():
                        low, high = table.get(finger.gate, (2 * slot + 1, 2 * slot + 1))
                        table[finger.gate] = (min(low, 2 * slot + 1), max(high, 2 * slot + 1))
                        kinds.setdefault(finger.gate, set()).add(kind)
                    gates[kind][(name, k)] = {net: Span(*value) for net, value in table.items()}
                capacity[(name, k)] = local_capacity(frame, rules, result)
        nets = sorted(net for net, seen in kinds.items() if len(seen) == 2)
        widest = gap_lines(frame, rules, 0, 0, False)
        return cls(nets, gates, capacity, widest)

    def binds(self):
        """Whether any column could hold fewer lines than there are nets to cross it."""
        least = min((lines for table in self.capacity.values() for lines in table.values()),
                    default=self.widest)
        return len(self.nets) > least


def local_capacity(frame, rules, result):
    """Lines that pass each column of a local result with its own fingers in place."""
    rows = {kind: result.row(kind) for kind in ("nmos", "pmos")}
    table = {}
    for column in range(2 * result.slots + 1):
        if column % 2:
            slot = column // 2
            widths = [rows[kind][slot][0].width if slot in rows[kind] else 0 for kind in ("nmos", "pmos")]
            table[column] = gap_lines(frame, rules, *widths, True)
        else:
            widths = [max([rows[kind][slot][0].width for slot in (column // 2 - 1, column // 2)
                           if slot in rows[kind]], default=0) for kind in ("nmos", "pmos")]
            table[column] = gap_lines(frame, rules, *widths, False)
    return table


class GlobalPlacer:
    """Order, orientation and local result of every group along the slice, as one CP-SAT
    decision problem.

    Abutting groups share the diffusion column between them. Two bounds stand for the
    router, both decided, never optimised: the sum of net spans stays within `span_bound`,
    which the build raises one step at a time while the problem is INFEASIBLE, and no
    column carries more gap crossings than its capacity (`gap`).
    """

    def __init__(self, frame, groups, options, spans, slots, banned=(), gap=None,
                 conflicts=20000, seed=1, tally=None):
        self.frame = frame
        self.groups = groups
        self.options = options          # group name -> [(result as placed, mirrored)]
        self.spans = spans              # (group name, option index) -> {net: Span}
        self.slots = slots
        self.gap = gap                  # GapBound or None
        self.conflicts = conflicts
        self.seed = seed
        self.tally = tally
        self.model = cp_model.CpModel()
        self.start = {}
        self.pick = {}
        self._build(set(banned))

    def _build(self, banned):
        model = self.model
        names = [group.name for group in self.groups]
        width = {}
        for name in names:
            options = self.options[name]
            self.pick[name] = [model.NewBoolVar("") for _ in options]
            model.AddExactlyOne(self.pick[name])
            least = min(result.slots for result, _ in options)
            self.start[name] = model.NewIntVar(0, max(0, self.slots - least), f"start_{name}")
            width[name] = sum(pick * result.slots for pick, (result, _) in zip(self.pick[name], options))
            model.Add(self.start[name] + width[name] <= self.slots)
        width_var = {name: model.NewIntVar(0, self.slots, "") for name in names}
        end_var = {name: model.NewIntVar(0, self.slots, "") for name in names}
        for name in names:
            model.Add(width_var[name] == width[name])
            model.Add(end_var[name] == self.start[name] + width[name])
        end = end_var

        # order as a path through the groups, abutting only between compatible edges
        arcs = []
        touches = []
        self.follows = {}
        self.first = {}
        for index, name in enumerate(names, start=1):
            first, last = model.NewBoolVar(""), model.NewBoolVar("")
            self.first[name] = first
            arcs.append((0, index, first))
            arcs.append((index, 0, last))
        for a, left in enumerate(names, start=1):
            for b, right in enumerate(names, start=1):
                if left == right:
                    continue
                arc = self.follows[(left, right)] = model.NewBoolVar("")
                arcs.append((a, b, arc))
                touch = model.NewBoolVar("")
                touches.append(touch)
                model.AddImplication(touch, arc)
                model.Add(self.start[right] == end[left]).OnlyEnforceIf(touch)
                model.Add(self.start[right] >= end[left] + 1).OnlyEnforceIf([arc, touch.Not()])
                for i, (result_a, _) in enumerate(self.options[left]):
                    for j, (result_b, _) in enumerate(self.options[right]):
                        if not compatible(self.frame, result_a, result_b):
                            model.AddBoolOr([touch.Not(), self.pick[left][i].Not(), self.pick[right][j].Not()])
        if len(names) > 1:
            model.AddCircuit(arcs)
            # every junction that does not abut costs a slot
            model.Add(sum(width_var.values()) + len(names) - 1 - sum(touches) <= self.slots)
        model.AddNoOverlap([model.NewIntervalVar(self.start[name], width_var[name], end_var[name], "")
                            for name in names])

        # free tracks fall between groups
        for slot in sorted(banned):
            for name in names:
                after = model.NewBoolVar("")
                model.Add(self.start[name] >= slot + 1).OnlyEnforceIf(after)
                model.Add(end[name] <= slot).OnlyEnforceIf(after.Not())

        # SPAN OF EVERY NET
        columns = 2 * self.slots + 1
        nets = sorted({net for table in self.spans.values() for net in table})
        self.span = {}
        for net in nets:
            lo, hi = self._extent(names, columns, self.spans, net, net)
            size = model.NewIntVar(0, columns, f"span_{net}")
            model.AddMaxEquality(size, [hi - lo, 0])
            self.span[net] = size
        self.total = model.NewIntVar(0, columns * max(1, len(nets)), "span_sum")
        model.Add(self.total == sum(self.span.values()))
        self.span_ceiling = columns * max(1, len(nets))
        self.bound = model.NewIntVar(0, self.span_ceiling, "span_bound")
        model.Add(self.total <= self.bound)

        # GAP CROSSINGS
        if self.gap is not None:
            self._gap(names, columns)

    def _extent(self, names, columns, tables, net, label):
        """Lowest and highest pin column of one net over the groups, from their picks."""
        model = self.model
        lows, highs = [], []
        for name in names:
            here = [(pick, tables[(name, k)].get(net)) for k, pick in enumerate(self.pick[name])]
            if not any(span for _, span in here):
                continue
            # a group may hold the net in some of its results only
            present = model.NewBoolVar("")
            model.Add(sum(pick for pick, span in here if span) == present)
            low = model.NewIntVar(0, columns, "")
            high = model.NewIntVar(0, columns, "")
            model.Add(low == 2 * self.start[name] + sum(pick * span.low for pick, span in here if span)
                      ).OnlyEnforceIf(present)
            model.Add(high == 2 * self.start[name] + sum(pick * span.high for pick, span in here if span)
                      ).OnlyEnforceIf(present)
            model.Add(low == columns).OnlyEnforceIf(present.Not())
            model.Add(high == 0).OnlyEnforceIf(present.Not())
            lows.append(low)
            highs.append(high)
        lo = model.NewIntVar(0, columns, f"lo_{label}")
        hi = model.NewIntVar(0, columns, f"hi_{label}")
        model.AddMinEquality(lo, lows)
        model.AddMaxEquality(hi, highs)
        return lo, hi

    def _gap(self, names, columns):
        """A net whose NMOS gates all stand on one side of a column and its PMOS gates all on
        the other crosses that column; the crossings at a column stay within its capacity."""
        model = self.model
        gap = self.gap
        intervals, demands = [], []
        for net in gap.nets:
            n_lo, n_hi = self._extent(names, columns, gap.gates["nmos"], net, f"{net}_n")
            p_lo, p_hi = self._extent(names, columns, gap.gates["pmos"], net, f"{net}_p")
            first = model.NewIntVar(0, columns + 1, "")
            last = model.NewIntVar(0, columns, "")
            model.AddMinEquality(first, [n_hi + 1, p_hi + 1])
            model.AddMaxEquality(last, [n_lo, p_lo])
            size = model.NewIntVar(0, columns, "")
            model.AddMaxEquality(size, [last - first, 0])
            stop = model.NewIntVar(0, 2 * columns + 1, "")
            model.Add(stop == first + size)
            intervals.append(model.NewIntervalVar(first, size, stop, f"cross_{net}"))
            demands.append(1)
        # a column's own fingers take lines from the widest gap; shared edge columns keep it
        for name in names:
            for k, pick in enumerate(self.pick[name]):
                result, _ = self.options[name][k]
                for column, lines in gap.capacity[(name, k)].items():
                    if 0 < column < 2 * result.slots and lines < gap.widest:
                        at = model.NewIntVar(0, columns, "")
                        model.Add(at == 2 * self.start[name] + column)
                        intervals.append(model.NewOptionalIntervalVar(at, 1, at + 1, pick, ""))
                        demands.append(gap.widest - lines)
        model.AddCumulative(intervals, demands, gap.widest)

    def set_span_bound(self, bound):
        """Allow a sum of net spans of at most `bound` columns."""
        set_bound(self.model, self.bound, bound)

    def solve(self, order=None):
        """A placement, None when none exists, or SolveError when the limit ran out.

        order: [(group name, option index), ...] from the left, which the placement must keep.
        """
        self.model.ClearAssumptions()
        if order:
            names = [name for name, _ in order]
            literals = [self.pick[name][k] for name, k in order] + [self.first[names[0]]]
            if len(names) > 1:
                literals += [self.follows[pair] for pair in zip(names, names[1:])]
            self.model.AddAssumptions(literals)
        solver = decide(self.model, self.conflicts, self.seed, "placement", self.tally, "global")
        if solver is None:
            return None
        fingers = {}
        by_finger = {}
        chosen = {}
        for group in self.groups:
            name = group.name
            option = next(k for k, pick in enumerate(self.pick[name]) if solver.Value(pick))
            local, mirrored = self.options[name][option]
            first = solver.Value(self.start[name])
            for finger, (slot, flipped) in local.fingers.items():
                fingers[finger] = (first + slot, flipped)
            by_finger.update(local.by_finger)
            chosen[name] = (first, option, mirrored)
        return Placement(self.slots, fingers, by_finger, chosen, solver.Value(self.total))


def order_fits(frame, order, options, slots, banned=()):
    """Whether the groups fit the slots in this order, each at its earliest start clear of the
    banned slots; an earliest start never leaves less room for the groups after it."""
    end, previous = 0, None
    for name, k in order:
        result = options[name][k][0]
        start = end if previous is None or compatible(frame, previous, result) else end + 1
        while any(slot in banned for slot in range(start, start + result.slots)):
            start += 1
        end, previous = start + result.slots, result
        if end > slots:
            return False
    return True


class SpanOrders:
    """Orders of the groups with a local result each: fewest split slots first, and among
    equal counts in nondecreasing floor of their span sum.

    The floor is the sum of net spans with free tracks set aside, so no placement of an
    order goes below it. A dynamic programme over the set of groups placed from the left,
    ending in one group with one local result, gives the least cost of every such prefix;
    a best-first walk back from the full set then yields whole orders cheapest first, and
    drops a suffix that leaves too few slots for the groups still to come. The span sum
    is counted column by column as the nets that pass each unit step: a net passes when
    it has a pin on both sides. Neighbours abut when their edges are compatible and keep
    one empty slot between them otherwise. A net counts as present in a group only when
    all of its local results hold it.
    """

    def __init__(self, frame, groups, options, spans, slots=None, states=None):
        self.frame = frame
        self.slots = slots
        self.states = states            # partial orders the walk may hold before it gives up
        self.names = [group.name for group in groups]
        self.options = options
        self.spans = spans
        count = len(self.names)
        nets = sorted({net for table in spans.values() for net in table})
        self.bit = {net: 1 << i for i, net in enumerate(nets)}
        held = []
        for name in self.names:
            tables = [set(spans[(name, k)]) for k in range(len(options[name]))]
            held.append(sum(self.bit[net] for net in set.intersection(*tables)))
        self.full = (1 << count) - 1
        self.mask_nets = [0] * (1 << count)
        for mask in range(1, 1 << count):
            low = (mask & -mask).bit_length() - 1
            self.mask_nets[mask] = self.mask_nets[mask & (mask - 1)] | held[low]
        self._fits = {}
        # split slots come first: one costs more than any sum of spans
        self.split_weight = 2 * sum(self.options[name][0][0].slots + 1 for name in self.names) * (len(nets) + 1)
        self._build()

    def _steps(self, index, k, mask):
        """Unit steps passed inside group `index` placed after the groups of `mask`, and in one
        empty slot before it."""
        name = self.names[index]
        left = self.mask_nets[mask]
        right = self.mask_nets[self.full & ~(mask | (1 << index))]
        result, _ = self.options[name][k]
        table = self.spans[(name, k)]
        columns = 2 * result.slots
        inside = gap = 0
        for net, flag in self.bit.items():
            on_left, on_right = bool(left & flag), bool(right & flag)
            span = table.get(net)
            if span is None:
                if on_left and on_right:
                    inside += columns
                    gap += 2
                continue
            inside += (columns if on_right else span.high) - (0 if on_left else span.low)
            if on_left:
                gap += 2
        return inside, gap

    def _fit(self, other, j, index, k):
        key = (other, j, index, k)
        if key not in self._fits:
            self._fits[key] = compatible(self.frame, self.options[self.names[other]][j][0],
                                         self.options[self.names[index]][k][0])
        return self._fits[key]

    def _split_cost(self, index, k):
        return self.split_weight * self.options[self.names[index]][k][0].splits()


    def _build(self):
        count = len(self.names)
        # best[mask][(index, k)]: least floor with the groups of mask placed, ending in (index, k)
        best = [dict() for _ in range(1 << count)]
        for index in range(count):
            for k in range(len(self.options[self.names[index]])):
                best[1 << index][(index, k)] = self._steps(index, k, 0)[0] + self._split_cost(index, k)
        for mask in range(1, 1 << count):
            ends = best[mask]
            if not ends:
                continue
            lowest = min(ends.values())
            for index in range(count):
                if mask & (1 << index):
                    continue
                after = mask | (1 << index)
                for k in range(len(self.options[self.names[index]])):
                    inside, gap = self._steps(index, k, mask)
                    inside += self._split_cost(index, k)
                    value = lowest + gap + inside
                    for (other, j), cost in ends.items():
                        if cost + inside < value and self._fit(other, j, index, k):
                            value = cost + inside
                    if value < best[after].get((index, k), value + 1):
                        best[after][(index, k)] = value
        self.best = best
        self.floor = min(best[self.full].values()) % self.split_weight

    def __iter__(self):
        """(floor, [(group name, option index), ...] from the left), cheapest first; ties in a
        fixed order."""
        count = len(self.names)
        least = [min(result.slots for result, _ in self.options[name]) for name in self.names]
        room = [0] * (1 << count)
        for mask in range(1, 1 << count):
            low = (mask & -mask).bit_length() - 1
            room[mask] = room[mask & (mask - 1)] + least[low]
        heap = []
        for (index, k), cost in sorted(self.best[self.full].items()):
            heap.append((cost, len(heap), self.full, (index, k), (), self._width(index, k)))
        heapq.heapify(heap)
        serial = len(heap)
        while heap:
            bound, _, mask, (index, k), suffix, used = heapq.heappop(heap)
            tail = ((index, k),) + suffix
            rest = mask & ~(1 << index)
            if self.slots is not None and used + room[rest] > self.slots:
                continue
            if not rest:
                yield bound % self.split_weight, [(self.names[i], j) for i, j in tail]
                continue
            # the cost of this state less its best prefix is what the suffix adds
            added = bound - self.best[mask][(index, k)]
            inside, gap = self._steps(index, k, rest)
            inside += self._split_cost(index, k)
            for (other, j), cost in sorted(self.best[rest].items()):
                fit = self._fit(other, j, index, k)
                width = used + self._width(other, j) + (0 if fit else 1)
                if self.slots is not None and width + room[rest & ~(1 << other)] > self.slots:
                    continue
                edge = inside if fit else inside + gap
                serial += 1
                if self.states is not None and serial > self.states:
                    raise SolveError(f"the walk over orders by span reached its count of {self.states} "
                                     "partial orders")
                heapq.heappush(heap, (cost + edge + added, serial, rest, (other, j), tail, width))

    def _width(self, index, k):
        return self.options[self.names[index]][k][0].slots


