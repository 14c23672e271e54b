from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SUPPLIES = ("VDD", "VSS")


class SolveError(Exception):
    """The solver ran out of its limit, so nothing can be said of this width."""


def decide(model, conflicts, seed, what):
    """Solver holding a solution, None when the model is INFEASIBLE, SolveError otherwise."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = conflicts
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        return None
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise SolveError(f"{what} {solver.StatusName(status)}")
    return solver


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


@dataclass
class Placement:
    slots: int
    fingers: dict                    # finger name -> (slot, flipped)
    by_finger: dict = field(default_factory=dict)

    def row(self, kind):
        return {slot: (self.by_finger[name], flipped)
                for name, (slot, flipped) in self.fingers.items()
                if self.by_finger[name].kind == kind}


def fingers_of(cell):
    fingers = []
    for device in cell.devices:
        width = device.w_nm // device.fingers
        for index in range(device.fingers * device.m):
            fingers.append(Finger(
                name=f"{device.name}.{index}", device=device.name, kind=device.kind,
                gate=device.gate, source=device.source, drain=device.drain, width=width))
    return fingers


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


class Placer:
    """Device order in one row of N and one row of P gate slots, as a CP-SAT decision problem."""

    def __init__(self, frame, fingers, slots, free_tracks=(), conflicts=20000, seed=1, inner=()):
        self.frame = frame
        self.fingers = fingers
        self.inner = set(inner)
        self.slots = slots
        self.conflicts = conflicts
        self.seed = seed
        self.model = cp_model.CpModel()
        self.slot = {}
        self.flip = {}
        self._build(banned_slots(frame, slots, free_tracks))

    def _build(self, banned):
        model = self.model
        frame = self.frame
        allowed = [slot for slot in range(self.slots) if slot not in banned]
        for finger in self.fingers:
            self.slot[finger.name] = model.NewIntVarFromDomain(
                cp_model.Domain.FromValues(allowed), f"slot_{finger.name}")
            self.flip[finger.name] = model.NewBoolVar(f"flip_{finger.name}")

        rows = {kind: [f for f in self.fingers if f.kind == kind] for kind in ("nmos", "pmos")}
        for row in rows.values():
            if row:
                model.AddAllDifferent([self.slot[f.name] for f in row])

        # fingers of one device are interchangeable
        by_device = {}
        for finger in self.fingers:
            by_device.setdefault(finger.device, []).append(finger)
        for group in by_device.values():
            for first, second in zip(group, group[1:]):
                model.Add(self.slot[first.name] < self.slot[second.name])

        # neighbours in a row share their diffusion
        for row in rows.values():
            for left in row:
                for right in row:
                    if left is right:
                        continue
                    next_to = self._next_to(left, right)
                    # a narrower finger's gate would pass the wider diffusion closer than Gat.d
                    if left.width != right.width:
                        model.Add(next_to == 0)
                        continue
                    for flip_left in (0, 1):
                        for flip_right in (0, 1):
                            if left.ends(flip_left)[1] != right.ends(flip_right)[0]:
                                model.AddBoolOr([
                                    next_to.Not(),
                                    self._is(self.flip[left.name], flip_left).Not(),
                                    self._is(self.flip[right.name], flip_right).Not()])

        # the two fingers of an inner stack node share it uncontacted
        for net in sorted(self.inner):
            pair = [f for f in self.fingers if net in (f.source, f.drain)]
            if len(pair) != 2 or pair[0].kind != pair[1].kind:
                continue
            first, second = pair
            one = self._next_to(first, second)
            other = self._next_to(second, first)
            model.AddBoolOr([one, other])

        # one poly per slot: equal gates, or a split slot with a narrow PMOS
        wide = [f for f in rows["pmos"] if frame.p_narrow_bottom is None
                or frame.p_top - f.width < frame.p_narrow_bottom]
        for nmos in rows["nmos"]:
            for pmos in rows["pmos"]:
                if nmos.gate == pmos.gate:
                    continue
                same = self._same(nmos, pmos)
                if pmos in wide:
                    model.Add(same == 0)
                    continue
                for other in wide:
                    for step in (-1, 1):
                        apart = model.NewBoolVar("")
                        model.Add(self.slot[other.name] == self.slot[pmos.name] + step).OnlyEnforceIf(apart)
                        model.Add(self.slot[other.name] != self.slot[pmos.name] + step).OnlyEnforceIf(apart.Not())
                        model.AddBoolOr([same.Not(), apart.Not()])

    def _is(self, var, value):
        return var if value else var.Not()

    def _next_to(self, left, right):
        var = self.model.NewBoolVar(f"next_{left.name}_{right.name}")
        self.model.Add(self.slot[right.name] == self.slot[left.name] + 1).OnlyEnforceIf(var)
        self.model.Add(self.slot[right.name] != self.slot[left.name] + 1).OnlyEnforceIf(var.Not())
        return var

    def _same(self, first, second):
        var = self.model.NewBoolVar(f"same_{first.name}_{second.name}")
        self.model.Add(self.slot[first.name] == self.slot[second.name]).OnlyEnforceIf(var)
        self.model.Add(self.slot[first.name] != self.slot[second.name]).OnlyEnforceIf(var.Not())
        return var

    def exclude(self, placement):
        """Forbid one placement, so the next solve gives another."""
        literals = []
        for name, (slot, flipped) in placement.fingers.items():
            at = self.model.NewBoolVar("")
            self.model.Add(self.slot[name] == slot).OnlyEnforceIf(at)
            self.model.Add(self.slot[name] != slot).OnlyEnforceIf(at.Not())
            literals.append(at.Not())
            literals.append(self._is(self.flip[name], flipped).Not())
        self.model.AddBoolOr(literals)

    def solve(self):
        """A placement, None when none exists, or SolveError when the limit ran out."""
        solver = decide(self.model, self.conflicts, self.seed, "placement")
        if solver is None:
            return None
        fingers = {f.name: (solver.Value(self.slot[f.name]), solver.Value(self.flip[f.name]))
                   for f in self.fingers}
        return Placement(self.slots, fingers, {f.name: f for f in self.fingers})
