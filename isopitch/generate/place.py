from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .local import KINDS, narrow_test
from .solver import decide


@dataclass
class Placement:
    slots: int
    fingers: dict                    # finger name -> (slot, flipped)
    by_finger: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)   # group name -> (first slot, option index, mirrored)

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


class GlobalPlacer:
    """Order, orientation and local result of every group along the slice, as one CP-SAT
    decision problem.

    Abutting groups share the diffusion column between them, and at no column do more
    nets pass than there are Metal2 levels. Gaps, levels and risers are left to the
    channel router, whose verdict excludes an order with its local results.
    """

    def __init__(self, frame, groups, options, spans, routed, slots, banned=(), levels=6,
                 conflicts=20000, seed=1, tally=None, empty=0):
        self.frame = frame
        self.groups = groups
        self.options = options          # group name -> [(result as placed, mirrored)]
        self.spans = spans              # (group name, option index) -> {net: Span}
        self.routed = routed            # nets that need a trunk
        self.slots = slots
        self.levels = levels
        self.conflicts = conflicts
        self.seed = seed
        self.tally = tally
        self.empty = empty            # empty slots the slice must keep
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
        model.Add(sum(width.values()) + self.empty <= self.slots)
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
        for index, name in enumerate(names, start=1):
            first, last = model.NewBoolVar(""), model.NewBoolVar("")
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

        # a net with pins on both sides of a column has Metal2 there, one net a level
        columns = 2 * self.slots + 1
        inside = []
        for net in sorted(self.routed):
            lows, highs = [], []
            for name in names:
                here = [(pick, self.spans[(name, k)].get(net)) for k, pick in enumerate(self.pick[name])]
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
            lo = model.NewIntVar(0, columns, f"lo_{net}")
            hi = model.NewIntVar(0, columns, f"hi_{net}")
            model.AddMinEquality(lo, lows)
            model.AddMaxEquality(hi, highs)
            size = model.NewIntVar(0, columns, "")
            model.AddMaxEquality(size, [hi - lo - 1, 0])
            first = model.NewIntVar(1, columns + 1, "")
            model.Add(first == lo + 1)
            last = model.NewIntVar(1, 2 * columns + 1, "")
            model.Add(last == first + size)
            inside.append(model.NewIntervalVar(first, size, last, ""))
        if inside:
            model.AddCumulative(inside, [1] * len(inside), self.levels)

    def exclude_order(self, placement):
        """Forbid an order of the groups with their local results, whatever the gaps between them."""
        names = [name for name, _ in sorted(placement.groups.items(), key=lambda item: item[1][0])]
        literals = [self.pick[name][option].Not() for name, (_, option, _) in placement.groups.items()]
        literals += [self.follows[pair].Not() for pair in zip(names, names[1:])]
        self.model.AddBoolOr(literals)

    def solve(self):
        """A placement, None when none exists, or SolveError when the limit ran out."""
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
        return Placement(self.slots, fingers, by_finger, chosen)
