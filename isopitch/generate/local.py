from dataclasses import dataclass

from ortools.sat.python import cp_model

from .solver import SolveError, decide, set_bound

KINDS = ("nmos", "pmos")


@dataclass(frozen=True)
class Edge:
    """What one side of a local result shows to its neighbour in a row."""

    net: str = None
    width: int = 0
    split: bool = False           # the edge slot holds a split gate, so its neighbours need narrow PMOS


@dataclass
class LocalResult:
    group: str
    slots: int
    fingers: dict                 # finger name -> (slot, flipped)
    by_finger: dict

    def mirrored(self):
        fingers = {name: (self.slots - 1 - slot, not flipped) for name, (slot, flipped) in self.fingers.items()}
        return LocalResult(self.group, self.slots, fingers, self.by_finger)

    def row(self, kind):
        return {slot: (self.by_finger[name], flipped) for name, (slot, flipped) in self.fingers.items()
                if self.by_finger[name].kind == kind}

    def edge(self, kind, side):
        """Facing net, width and split flag of the edge slot on one side (0 left, 1 right)."""
        slot = 0 if side == 0 else self.slots - 1
        row = self.row(kind)
        other = self.row("pmos" if kind == "nmos" else "nmos")
        split = False
        if kind == "pmos" and slot in row and slot in other:
            split = row[slot][0].gate != other[slot][0].gate
        if slot not in row:
            return Edge(split=split)
        finger, flipped = row[slot]
        net = finger.ends(flipped)[0 if side == 0 else 1]
        return Edge(net, finger.width, split)

    def wide_edge(self, side, narrow):
        row = self.row("pmos")
        slot = 0 if side == 0 else self.slots - 1
        return slot in row and not narrow(row[slot][0].width)

    def key(self):
        return tuple(sorted(self.fingers.items()))

    def splits(self):
        """Slots whose NMOS and PMOS take different gates."""
        nmos, pmos = self.row("nmos"), self.row("pmos")
        return sum(1 for slot in nmos if slot in pmos and nmos[slot][0].gate != pmos[slot][0].gate)


def narrow_test(frame):
    def narrow(width):
        return frame.p_narrow_bottom is not None and frame.p_top - width >= frame.p_narrow_bottom
    return narrow


class LocalPlacer:
    """Order of one group's fingers in its own slots, as a CP-SAT decision problem."""

    def __init__(self, frame, group, slots, inner, conflicts, seed=1, tally=None):
        self.frame = frame
        self.group = group
        self.fingers = list(group.fingers)
        self.slots = slots
        self.inner = set(inner)
        self.conflicts = conflicts
        self.seed = seed
        self.tally = tally
        self.model = cp_model.CpModel()
        self.slot = {}
        self.flip = {}
        self._build()

    def _build(self):
        model = self.model
        narrow = narrow_test(self.frame)
        for finger in self.fingers:
            self.slot[finger.name] = model.NewIntVar(0, self.slots - 1, f"slot_{finger.name}")
            self.flip[finger.name] = model.NewBoolVar(f"flip_{finger.name}")

        rows = {kind: [f for f in self.fingers if f.kind == kind] for kind in KINDS}
        for row in rows.values():
            if row:
                model.AddAllDifferent([self.slot[f.name] for f in row])

        # fingers of one device are interchangeable
        by_device = {}
        for finger in self.fingers:
            by_device.setdefault(finger.device, []).append(finger)
        for members in by_device.values():
            for first, second in zip(members, members[1:]):
                model.Add(self.slot[first.name] < self.slot[second.name])

        # both edge slots hold a finger, so a gap is always the global problem's
        for edge in (0, self.slots - 1):
            here = [self._at(f, edge) for f in self.fingers]
            model.AddBoolOr(here)

        # neighbours in a row share their diffusion net
        for row in rows.values():
            for left in row:
                for right in row:
                    if left is right:
                        continue
                    next_to = self._next_to(left, right)
                    for flip_left in (0, 1):
                        for flip_right in (0, 1):
                            if left.ends(flip_left)[1] != right.ends(flip_right)[0]:
                                model.AddBoolOr([next_to.Not(),
                                                 self._is(self.flip[left.name], flip_left).Not(),
                                                 self._is(self.flip[right.name], flip_right).Not()])

        # the two fingers of an inner stack node share it uncontacted
        for net in sorted(self.inner):
            pair = [f for f in self.fingers if net in (f.source, f.drain)]
            if len(pair) != 2 or pair[0].kind != pair[1].kind:
                continue
            first, second = pair
            model.AddBoolOr([self._next_to(first, second), self._next_to(second, first)])

        # one poly per slot: equal gates, or a split slot with narrow PMOS around it
        wide = [f for f in rows["pmos"] if not narrow(f.width)]
        splits = []
        for nmos in rows["nmos"]:
            for pmos in rows["pmos"]:
                if nmos.gate == pmos.gate:
                    continue
                same = self._same(nmos, pmos)
                splits.append(same)
                if pmos in wide:
                    model.Add(same == 0)
                    continue
                for other in wide:
                    for step in (-1, 1):
                        apart = model.NewBoolVar("")
                        model.Add(self.slot[other.name] == self.slot[pmos.name] + step).OnlyEnforceIf(apart)
                        model.Add(self.slot[other.name] != self.slot[pmos.name] + step).OnlyEnforceIf(apart.Not())
                        model.AddBoolOr([same.Not(), apart.Not()])

        # split slots stay within a bound that the enumeration raises while INFEASIBLE
        self.split_ceiling = min(len(rows["nmos"]), len(rows["pmos"]))
        self.split_bound = model.NewIntVar(0, self.split_ceiling, "split_bound")
        model.Add(sum(splits) <= self.split_bound)

    def set_split_bound(self, bound):
        set_bound(self.model, self.split_bound, bound)

    def _is(self, var, value):
        return var if value else var.Not()

    def _at(self, finger, slot):
        var = self.model.NewBoolVar("")
        self.model.Add(self.slot[finger.name] == slot).OnlyEnforceIf(var)
        self.model.Add(self.slot[finger.name] != slot).OnlyEnforceIf(var.Not())
        return var

    def _next_to(self, left, right):
        var = self.model.NewBoolVar("")
        self.model.Add(self.slot[right.name] == self.slot[left.name] + 1).OnlyEnforceIf(var)
        self.model.Add(self.slot[right.name] != self.slot[left.name] + 1).OnlyEnforceIf(var.Not())
        return var

    def _same(self, first, second):
        var = self.model.NewBoolVar("")
        self.model.Add(self.slot[first.name] == self.slot[second.name]).OnlyEnforceIf(var)
        self.model.Add(self.slot[first.name] != self.slot[second.name]).OnlyEnforceIf(var.Not())
        return var

    def exclude(self, fingers):
        literals = []
        for name, (slot, flipped) in fingers.items():
            literals.append(self._at(self._finger(name), slot).Not())
            literals.append(self._is(self.flip[name], flipped).Not())
        self.model.AddBoolOr(literals)

    def _finger(self, name):
        return next(f for f in self.fingers if f.name == name)

    def solve(self):
        solver = decide(self.model, self.conflicts, self.seed, f"local placement of {self.group.name}",
                        self.tally, "local")
        if solver is None:
            return None
        fingers = {f.name: (solver.Value(self.slot[f.name]), bool(solver.Value(self.flip[f.name])))
                   for f in self.fingers}
        return LocalResult(self.group.name, self.slots, fingers, {f.name: f for f in self.fingers})


def local_results(frame, group, inner, count, conflicts, spare=1, tally=None):
    """Up to `count` local results at the least width that has one, and up to `count` more
    at each of the `spare` widths above it, where an inner gap lets a net cross the row.

    At each width the results come with the fewest split slots first: the bound on split
    slots starts at none and rises by one while the problem is INFEASIBLE, because a split
    slot's two gate contacts leave no line across its column in the gap. Each result is
    found under exclusion cuts of the ones before and of their mirror images, since the
    global problem turns every basic cell both ways. Returns the results and the number
    of local solves.
    """
    rows = max(group.count("nmos"), group.count("pmos"))
    total = len(group.fingers)
    results = []
    solves = 0
    least = None
    slots = rows
    while slots <= total + rows:
        placer = LocalPlacer(frame, group, slots, inner, conflicts, tally=tally)
        found = 0
        bound = 0
        placer.set_split_bound(bound)
        while found < count:
            solves += 1
            result = placer.solve()
            if result is None:
                if bound >= placer.split_ceiling:
                    break
                bound += 1
                placer.set_split_bound(bound)
                continue
            results.append(result)
            found += 1
            placer.exclude(result.fingers)
            placer.exclude(result.mirrored().fingers)
        if results and least is None:
            least = slots
        if least is not None and slots >= least + spare:
            break
        slots += 1
    if not results:
        raise SolveError(f"local placement of {group.name}: no order of its fingers up to {slots} slots")
    return results, solves
