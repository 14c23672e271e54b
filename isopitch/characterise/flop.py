from .characteriser import QUIET_READ, Characteriser, Search, Stimulus, energy_pj, measure_tables, output_edge
from .logic import Function, states
from .tables import (CONSTRAINT_SLEWS, FIRST_BRACKET, LOADS, PULSE_RANGE, SEARCH_RANGE, SEARCH_SETTLE, SLEWS, Arc, CellResult,
                     CharacteriseError, Constraint, Table, full_ramp)

QUICK = 0.02       # ns, full ramp of the edges that prepare a state
PREP_START = 0.2   # ns, first preparing edge
PREP_GAP = 0.3     # ns between preparing edges
DATA_LEAD = 0.6    # ns from a preparing data edge to the clock edge that stores it
QUIET_LEAD = 1.5   # ns from the last edge of any input to the quiet reading before a measured edge
READ_AHEAD = QUIET_READ[0] + 0.05   # ns from the quiet reading to the measured ramp, whose window opens 0.05 ns early
CLOCK_HIGH = 0.5   # ns, clock pulse that stores a prepared state
QUIET = 3.0        # ns from the last edge to a leakage reading
PIN_HOLD = 1.5     # ns a pin stays after each edge of its toggle
LOAD_GROUPS = (LOADS[:3], LOADS[3:4], LOADS[4:])   # loads of one deck share its settling time
PIN_DECKS = 2      # decks that share the pin and leakage instances
SETTLE_BASE = 1.0      # ns, and
SETTLE_PER_PF = 20.0   # ns a pF of the deck's largest load, after a measured edge


def settle(slew, loads):
    """ns from a clock or clear edge's 50 % point to the next edge. The slices' outputs
    come within 2 % of the rail 2.5 ns after their own 50 % point at 0.2 pF (slow corner),
    and a deck holds only loads of one group."""
    return SETTLE_BASE + full_ramp(slew) + SETTLE_PER_PF * max(loads)


def measured_at(stim, full, settled=0.0):
    """50 % time of the earliest measured edge after every input edge so far and after
    the outputs have settled at `settled`. The cell is quiet when energy_pj reads its
    quiet current, however slow the measured ramp."""
    return max(settled, stim.still_from()) + QUIET_LEAD + READ_AHEAD + full / 2


def pin_energy(entries, greatest):
    """Rise and fall energy of an input from its (rise, fall) in each state read: the
    greater for the clock, whose states are the stored levels, and the mean for a data
    pin, whose states are the clock's two levels."""
    if not entries:
        raise CharacteriseError("no state to take a pin's energy from")
    if greatest:
        return tuple(max(entry[edge] for entry in entries) for edge in (0, 1))
    return tuple(sum(entry[edge] for entry in entries) / len(entries) for edge in (0, 1))


class FlopCharacteriser(Characteriser):
    """Edge-triggered cells: clock to output, clear, setup, hold, recovery, removal,
    pulse widths, pins and leakage."""

    def __init__(self, spec, netlist, corner, runner, typical=None):
        super().__init__(spec, netlist, corner, runner, typical)
        flop = spec.flop
        self.clock = flop["clocked_on"]
        self.next_state = Function(flop["next_state"])
        self.clear_pin, self.clear_active = None, None
        if flop.get("clear"):
            choices = Function(flop["clear"]).assignments()
            if len(choices) != 1 or len(choices[0]) != 1:
                raise CharacteriseError(f"{spec.name}: clear '{flop['clear']}' is not one pin at one level")
            [(self.clear_pin, self.clear_active)] = choices[0].items()
        self.data = [pin for pin in spec.inputs if pin not in (self.clock, self.clear_pin)]
        self.q = next((pin for pin, out in spec.outputs.items() if out.function.text.strip() == "IQ"), None)
        if self.q is None:
            raise CharacteriseError(f"{spec.name}: no output gives IQ")

    # states

    def next(self, values, stored):
        return self.next_state({**values, "IQ": stored, "IQN": 1 - stored})

    def data_for(self, stored, current):
        """Data levels that make the next clock edge store `stored`."""
        for values in states(self.data):
            if all(self.next(values, now) == stored for now in ((current,) if current is not None else (0, 1))):
                return values
        raise CharacteriseError(f"{self.spec.name}: no data stores {stored}")

    def stimulus(self):
        levels = {pin: 0 for pin in self.spec.inputs}
        if self.clear_pin:
            levels[self.clear_pin] = self.clear_active
        return Stimulus(levels)

    def prepare(self, stim, stored, data):
        """Releases the clear, stores `stored` with a clock pulse where needed and sets
        the data; the clock ends low. Gives the time from which the cell is ready."""
        at = PREP_START
        current = None
        if self.clear_pin:
            stim.move(self.clear_pin, 1 - self.clear_active, at, QUICK)
            at += PREP_GAP
            current = 0
        if current != stored:
            for pin, level in self.data_for(stored, current).items():
                stim.move(pin, level, at, QUICK)
            at += DATA_LEAD
            stim.move(self.clock, 1, at, QUICK)
            stim.move(self.clock, 0, at + CLOCK_HIGH, QUICK)
            at += CLOCK_HIGH + PREP_GAP
        for pin, level in data.items():
            stim.move(pin, level, at, QUICK)
        return at + DATA_LEAD

    # clock and clear arcs

    def clock_deck(self, slew, loads, title):
        """One deck of the clock and clear edges at one input transition: from a stored 1
        the clock edge stores 0 and the next one 1. Where the cell has a clear, it then
        clears a stored 1 in every state of the clock and the data pins. Gives the deck,
        its instances and the time each edge gets."""
        to_zero, to_one = self.data_for(0, 1), self.data_for(1, 0)
        clear_states = list(states([self.clock] + self.data)) if self.clear_pin else []
        full = full_ramp(slew)
        gap = settle(slew, loads)
        bench = self.bench(title)
        instances = []
        for load_pf in loads:
            stim = self.stimulus()
            ready = self.prepare(stim, 1, to_zero)
            # events: kind, side state, 50 % time, level stored
            events = []
            # the stored 1 settles on the load first
            at = max(ready + gap, measured_at(stim, full))
            stim.move(self.clock, 1, at, full)
            events.append(("clock", 0, at, 0))
            stim.move(self.clock, 0, at + gap, full)
            at += gap + full + PREP_GAP
            for pin, level in to_one.items():
                stim.move(pin, level, at, QUICK)
            at = measured_at(stim, full)
            stim.move(self.clock, 1, at, full)
            events.append(("clock", 0, at, 1))
            at += gap
            stored = 1
            for state, values in enumerate(clear_states):
                at = self._clear_event(stim, at, stored, values, full, gap)
                events.append(("clear", state, at, 0))
                at += gap
                stim.move(self.clear_pin, 1 - self.clear_active, at, QUICK)
                at += PREP_GAP
                stored = 0
            index = bench.instance(stim.drives(self.vdd), load_pf)
            instances.append((LOADS.index(load_pf), index, events))
        tstop = max(events[-1][2] for _, _, events in instances) + gap
        return bench.finish(tstop, slew), instances, gap

    def clock_arcs(self):
        """Clock and clear arcs, a deck per input transition and group of loads; the
        slowest clear state counts."""
        outputs = list(self.spec.outputs)
        named, layout = [], []
        for s, slew in enumerate(SLEWS):
            for group, loads in enumerate(LOAD_GROUPS):
                title = f"{self.spec.name} clock edges, slew {slew} ns, loads {group}"
                deck, instances, gap = self.clock_deck(slew, loads, title)
                named.append((f"clock_{s}_{group}", deck))
                layout.append((s, instances, gap))
        traces = self.run(named)

        rows = {(kind, pin): [dict() for _ in SLEWS] for kind in ("clock", "clear") for pin in outputs}
        for (s, instances, gap), trace, (where, _) in zip(layout, traces, named):
            full = full_ramp(SLEWS[s])
            for load, index, events in instances:
                for kind, state, at, stored in events:
                    # each window closes before the next edge of any input
                    end = at + gap - full / 2 - 0.05
                    # the outputs share the energy of an edge; a rising one charged its load
                    energy = energy_pj(trace, index, at - full / 2 - 0.05, end, self.vdd)
                    energy -= LOADS[load] * self.vdd ** 2 * sum(
                        1 for pin in outputs if (stored if pin == self.q else 1 - stored))
                    for pin in outputs:
                        level = stored if pin == self.q else 1 - stored
                        node = f"v({pin.lower()}{index})"
                        delay, transition = output_edge(trace, node, at, full, bool(level), end, self.vdd, where)
                        edge = "rise" if level else "fall"
                        rows[(kind, pin)][s][(state, load, edge)] = (delay, transition, energy / len(outputs))
        arcs = []
        for pin in outputs:
            arc = Arc(pin, self.clock, "rising_edge", "non_unate")
            arc.tables = measure_tables(rows[("clock", pin)], ("rise", "fall"))
            arcs.append(arc)
        if self.clear_pin:
            for pin in outputs:
                edge = "fall" if pin == self.q else "rise"
                kind, sense = ("clear", "positive_unate") if pin == self.q else ("preset", "negative_unate")
                if self.clear_active:
                    sense = "negative_unate" if sense == "positive_unate" else "positive_unate"
                arc = Arc(pin, self.clear_pin, kind, sense)
                arc.tables = measure_tables(rows[("clear", pin)], (edge,))
                arcs.append(arc)
        return arcs

    def _clear_event(self, stim, at, stored, values, full, gap):
        """Brings the cell to a stored 1 with the clock and data at `values`, then starts
        the clear ramp; gives its 50 % time."""
        if not stored:
            if stim.level[self.clock]:
                stim.move(self.clock, 0, at, QUICK)
                at += PREP_GAP
            for pin, level in self.data_for(1, 0).items():
                stim.move(pin, level, at, QUICK)
            at += DATA_LEAD
            stim.move(self.clock, 1, at, QUICK)
            # the stored 1 settles on the load
            at += gap
        if stim.level[self.clock] != values[self.clock]:
            if values[self.clock]:
                for pin, level in self.data_for(1, 1).items():
                    stim.move(pin, level, at, QUICK)
                at += DATA_LEAD
            stim.move(self.clock, values[self.clock], at, QUICK)
            at += PREP_GAP
        for pin in self.data:
            stim.move(pin, values[pin], at, QUICK)
        at = measured_at(stim, full, at)
        stim.move(self.clear_pin, self.clear_active, at, full)
        return at

    # constraints

    def constraints(self):
        searches, seeds, places = [], {}, {}
        sizes = range(len(CONSTRAINT_SLEWS))

        def table(name, states_, bounds, build, constrained=sizes):
            # entry (d, g) of each state, seeded by the state's first entry
            first = FIRST_BRACKET[name[0] if len(name) == 3 else "pulse"]
            for state in states_:
                for d in constrained:
                    for g in sizes:
                        key = (name, state, d, g)
                        searches.append(Search(key, *first, *bounds))
                        places[key] = build
                        if (d, g) != (0, 0):
                            seeds[key] = (name, state, 0, 0)

        for pin in self.data:
            for level in (1, 0):
                for kind in ("setup", "hold"):
                    table((kind, pin, level), self._sensitised(pin, level, kind), SEARCH_RANGE, self._data_edge)
        if self.clear_pin:
            for kind in ("recovery", "removal"):
                table((kind, self.clear_pin, 1 - self.clear_active), [None], SEARCH_RANGE, self._release)
        # a pulse width depends on the pin's own transition only
        for level in (1, 0):
            table((self.clock, level), [1, 0], PULSE_RANGE, self._clock_pulse, constrained=[0])
        if self.clear_pin:
            table((self.clear_pin, self.clear_active), [None], PULSE_RANGE, self._clear_pulse, constrained=[0])

        def place(bench, key, offset):
            return places[key](bench, key, offset)

        starts = {}
        for key in places:
            value = self.start(*self._table_of(key))
            if value is not None:
                starts[key] = value
        found = self.bisect(searches, place, self.q, seeds, starts=starts)
        states_of = {}   # table -> its states, in order
        for name, state, _, _ in found:
            states_of.setdefault(name, {})[state] = True
        results = []
        for pin in self.data + ([self.clear_pin] if self.clear_pin else []):
            kinds = (("setup", "setup_rising"), ("hold", "hold_rising"))
            if pin == self.clear_pin:
                kinds = (("recovery", "recovery_rising"), ("removal", "removal_rising"))
            for kind, timing_type in kinds:
                constraint = Constraint(pin, self.clock, timing_type)
                for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                    table_states = states_of.get((kind, pin, level))
                    if not table_states:
                        continue
                    # each entry is the worst over the states
                    constraint.tables[name] = Table(
                        [[max(found[((kind, pin, level), state, d, g)] for state in table_states)
                          for g in sizes] for d in sizes])
                results.append(constraint)
        for pin, levels in ((self.clock, (1, 0)), (self.clear_pin, (self.clear_active,))):
            if pin is None:
                continue
            width = Constraint(pin, pin, "min_pulse_width")
            for level in levels:
                name = "rise_constraint" if level else "fall_constraint"
                # the clock's widths are the greater of storing a 1 and a 0
                width.tables[name] = Table([[max(found[((pin, level), state, 0, g)] for state in states_of[(pin, level)])
                                             for g in sizes]])
            results.append(width)
        return results

    def _table_of(self, key):
        """Pin, related pin, timing_type, table and entry of a search."""
        name, _, d, g = key
        if len(name) == 2:
            pin, level = name
            return pin, pin, "min_pulse_width", "rise_constraint" if level else "fall_constraint", d, g
        kind, pin, level = name
        return pin, self.clock, f"{kind}_rising", "rise_constraint" if level else "fall_constraint", d, g

    def _deciding(self, pin):
        """Levels of the other data pins and stored level at which the pin decides the
        next state."""
        for values in states([name for name in self.data if name != pin]):
            for stored in (0, 1):
                if self.next(values | {pin: 0}, stored) != self.next(values | {pin: 1}, stored):
                    yield values, stored

    def _sensitised(self, pin, level, kind):
        """Side levels and stored level for which the pin's edge decides the stored
        level, one for each level that the flop then stores."""
        found = {}
        for values, stored in self._deciding(pin):
            new, old = self.next(values | {pin: level}, stored), self.next(values | {pin: 1 - level}, stored)
            # setup stores the new level when met, hold keeps the old one; the output
            # moves when a setup is met and stands when a hold is
            kept = new if kind == "setup" else old
            rank = (stored == kept) if kind == "setup" else (stored != kept)
            choice = (rank, tuple(sorted(values.items())), stored)
            if kept not in found or choice < found[kept]:
                found[kept] = choice
        if not found:
            raise CharacteriseError(f"{self.spec.name}: {pin} never decides the next state")
        return [found[kept][1:] for kept in sorted(found)]

    def _data_edge(self, bench, key, offset):
        (kind, pin, level), (values, stored), d, g = key
        values = dict(values)
        d_full, g_full = full_ramp(CONSTRAINT_SLEWS[d]), full_ramp(CONSTRAINT_SLEWS[g])
        stim = self.stimulus()
        ready = self.prepare(stim, stored, values | {pin: 1 - level})
        # setup moves the pin's edge ahead of the clock edge, hold after it
        lead = offset if kind == "setup" else -offset
        clock_at = ready + max(0.0, lead) + d_full + g_full
        pin_at = clock_at - lead
        stim.move(pin, level, pin_at, d_full)
        stim.move(self.clock, 1, clock_at, g_full)
        new, old = self.next(values | {pin: level}, stored), self.next(values | {pin: 1 - level}, stored)
        expect = new if kind == "setup" else old
        watch = clock_at - g_full / 2 if expect == stored else None
        end = max(pin_at + d_full / 2, clock_at + g_full / 2) + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, expect, watch, end

    def _release(self, bench, key, offset):
        """Recovery: the clear lets go ahead of the clock edge, which then stores a 1.
        Removal: it lets go after the edge, which must not store."""
        (kind, pin, _), _, d, g = key
        d_full, g_full = full_ramp(CONSTRAINT_SLEWS[d]), full_ramp(CONSTRAINT_SLEWS[g])
        stim = self.stimulus()
        for name, level in self.data_for(1, 0).items():
            stim.move(name, level, PREP_START, QUICK)
        lead = offset if kind == "recovery" else -offset
        clock_at = PREP_START + DATA_LEAD + max(0.0, lead) + d_full + g_full
        stim.move(pin, 1 - self.clear_active, clock_at - lead, d_full)
        stim.move(self.clock, 1, clock_at, g_full)
        expect = 1 if kind == "recovery" else 0
        watch = None if expect else clock_at - g_full / 2
        end = max(clock_at - lead + d_full / 2, clock_at + g_full / 2) + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, expect, watch, end

    def _clock_pulse(self, bench, key, width):
        """A high pulse must store the new level `stored`; a low pulse between two rising
        edges must let the second store it."""
        (_, level), stored, _, g = key
        g_full = full_ramp(CONSTRAINT_SLEWS[g])
        stim = self.stimulus()
        if level:
            ready = self.prepare(stim, 1 - stored, self.data_for(stored, 1 - stored))
        else:
            ready = self.prepare(stim, 1 - stored, self.data_for(1 - stored, 1 - stored))
            stim.move(self.clock, 1, ready, QUICK)
            ready += PREP_GAP
            for pin, value in self.data_for(stored, 1 - stored).items():
                stim.move(pin, value, ready, QUICK)
            ready += DATA_LEAD
        at = ready + g_full
        stim.pulse(self.clock, at, width, g_full)
        end = at + width + g_full + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, stored, None, end

    def _clear_pulse(self, bench, key, width):
        """An active pulse on the clear must clear a stored 1."""
        _, _, _, g = key
        g_full = full_ramp(CONSTRAINT_SLEWS[g])
        stim = self.stimulus()
        ready = self.prepare(stim, 1, self.data_for(1, 1))
        at = ready + g_full
        stim.pulse(self.clear_pin, at, width, g_full)
        end = at + width + g_full + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, 0, None, end

    # pins and leakage

    def pins_and_leakage(self):
        """Capacitance and passive energy of each input where no output moves, in
        PIN_DECKS decks, and leakage at an operating point started from the state that a
        transient leaves."""
        full_c = full_ramp(SLEWS[1])
        benches = [self.bench(f"{self.spec.name} pin capacitance, passive energy and leakage, part {part}")
                   for part in range(PIN_DECKS)]
        ends = [[] for _ in benches]
        capacitance, passive, leakage = [], [], []
        placed = 0

        def place(drives, end):
            nonlocal placed
            part = placed % len(benches)
            placed += 1
            ends[part].append(end)
            return part, benches[part].instance(drives, LOADS[0])

        def toggle(pin, stored, clock_high, data, slew):
            full = full_ramp(slew)
            stim = self.stimulus()
            ready = self.prepare(stim, stored, data)
            if clock_high:
                # the clock edge stores what is stored, and the master then holds
                stim.move(self.clock, 1, ready, QUICK)
            start = measured_at(stim, full)
            away = 1 - stim.level[pin]
            stim.move(pin, away, start, full)
            back = measured_at(stim, full)
            stim.move(pin, 1 - away, back, full)
            part, index = place(stim.drives(self.vdd), back + PIN_HOLD + full)
            benches[part].probe_source(pin, index)
            return part, index, start, back, away

        for pin in self.spec.inputs:
            read = []
            for stored, clock_high in self._quiet_states(pin):
                data = self.data_for(stored, stored) if clock_high else self._quiet_data(pin, stored)
                read.append((stored, clock_high, data))
                for s, slew in enumerate(SLEWS):
                    part, index, start, back, away = toggle(pin, stored, clock_high, data, slew)
                    passive.append((pin, s, part, index, start, back, away))
                    if slew == SLEWS[1]:
                        capacitance.append((pin, part, index, start, back, full_c))
            # the capacitance is the greatest over these and the pin's other states
            for state in self._capacitance_states(pin):
                if state not in read:
                    part, index, start, back, _ = toggle(pin, *state, SLEWS[1])
                    capacitance.append((pin, part, index, start, back, full_c))
        # each leakage state is set by a transient; an operating point then starts from
        # its every node, because a transient reading stays far from the static current
        states_bench = self.bench(f"{self.spec.name} leakage states")
        states_bench.deck.save_state = True
        still = self.bench(f"{self.spec.name} leakage")
        still.deck.operating_point = True
        settled_at = []
        for when in self.spec.leakage:
            values, stored = self._leakage_state(when)
            stim = self.stimulus()
            data = {pin: values[pin] for pin in self.data}
            ready = self.prepare(stim, stored, data)
            if values[self.clock]:
                stim.move(self.clock, 1, ready, QUICK)
            if self.clear_pin and values[self.clear_pin] == self.clear_active:
                stim.move(self.clear_pin, self.clear_active, ready + PREP_GAP, QUICK)
            index = states_bench.instance(stim.drives(self.vdd), LOADS[0])
            still.instance({pin: values[pin] for pin in self.spec.inputs}, LOADS[0])
            for pin in self.spec.inputs:
                still.probe_source(pin, index)
            leakage.append((when, index, values))
            settled_at.append(ready + PREP_GAP + QUIET)
        stops = [max(part_ends) for part_ends in ends]
        decks = [(f"pins_{part}", bench.finish(stop, SLEWS[1]))
                 for part, (bench, stop) in enumerate(zip(benches, stops))]
        *traces, state = self.run(decks + [("leakage_states", states_bench.finish(max(settled_at), QUICK))])
        outputs = {f"{pin.lower()}{index}" for _, index, _ in leakage for pin in self.spec.outputs}
        for name, value in sorted(state.state.items()):
            node = name[2:-1] if name.startswith("v(") else ""
            inside = node.startswith("x") and "." in node and "#" not in node
            if inside or node in outputs:
                still.deck.add(f".nodeset v({node})={value:.6g}")
        [quiescent] = self.run([("leakage", still.deck)])
        where = "pins"

        cap = {}
        for pin, part, index, start, back, full in capacitance:
            trace = traces[part]
            source = f"i(v{pin.lower()}{index})"
            # charge from the source on each edge, over the swing
            first = -trace.integral(source, start - full, back - full) * 1e-9 / self.vdd * 1e12
            second = -trace.integral(source, back - full, back + PIN_HOLD) * 1e-9 / self.vdd * 1e12
            away = first > 0
            if first * second >= 0 or min(abs(first), abs(second)) <= 0:
                raise CharacteriseError(f"{where}: {pin} draws no charge ({first:g}, {second:g} pF)")
            rise, fall = (abs(first), abs(second)) if away else (abs(second), abs(first))
            old = cap.get(pin, (0.0, 0.0))
            cap[pin] = (max(old[0], rise), max(old[1], fall))

        found = {}
        for pin, s, part, index, start, back, away in passive:
            trace = traces[part]
            full = full_ramp(SLEWS[s])
            first = energy_pj(trace, index, start - full / 2 - 0.05, back - full / 2 - 0.05, self.vdd)
            second = energy_pj(trace, index, back - full / 2 - 0.05, back + full / 2 + PIN_HOLD - 0.05, self.vdd)
            found.setdefault((pin, s), []).append((first, second) if away else (second, first))
        energy = {}
        for (pin, s), entries in found.items():
            rises, falls = energy.setdefault(pin, ([None] * len(SLEWS), [None] * len(SLEWS)))
            rises[s], falls[s] = pin_energy(entries, greatest=pin == self.clock)

        return cap, energy, self.leakage_power(quiescent, leakage, where)

    def _quiet_states(self, pin):
        """Stored level and clock level of each state in which a pin's energy is read:
        the clock at each stored level, a data pin with the clock low and high, the
        clear with the clock low."""
        if pin == self.clock:
            return ((0, False), (1, False))
        if pin in self.data:
            return ((0, False), (0, True))
        return ((0, False),)

    def _quiet_data(self, pin, stored):
        """Data levels at which the pin can move without moving an output: the clock
        with data that stores what is stored, any other pin with the clock low. A data
        pin is moved where it decides the next state, so that the open master follows it."""
        if pin == self.clock:
            return self.data_for(stored, stored)
        levels = {name: 0 for name in self.data}
        if pin in self.data:
            [(values, _), *_] = self._sensitised(pin, 1, "setup")
            levels.update(dict(values))
        return levels

    def _capacitance_states(self, pin):
        """Stored level, clock level and data levels of each state in which a pin's
        capacitance is read: the clock at each stored level; a data pin in each state in
        which it decides the next state, with the clock low, and with the clock high over
        a stored level that the edge keeps; the clear with the clock low and the data
        pins at every level."""
        if pin == self.clock:
            return [(stored, False, self.data_for(stored, stored)) for stored in (0, 1)]
        if pin not in self.data:
            return [(0, False, values) for values in states(self.data)]
        found = []
        for values, stored in self._deciding(pin):
            found.append((stored, False, values | {pin: 0}))
            keep = 0 if self.next(values | {pin: 0}, stored) == stored else 1
            found.append((stored, True, values | {pin: keep}))
        return found

    def _leakage_state(self, when):
        function = Function(when)
        choices = function.assignments()
        if not choices:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} is never true")
        values, stored = {}, None
        for name, value in choices[0].items():
            if name in self.spec.outputs:
                level = value if name == self.q else 1 - value
                stored = level
            else:
                values[name] = value
        missing = [name for name in self.spec.inputs if name not in values]
        if missing:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} leaves {', '.join(missing)} open")
        if self.clear_pin and values[self.clear_pin] == self.clear_active:
            stored = 0 if stored is None else stored
            if stored:
                raise CharacteriseError(f"{self.spec.name}: leakage state {when} stores 1 under clear")
        if stored is None:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} leaves the stored level open")
        return values, stored

    # whole cell

    def characterise(self, area):
        result = CellResult(self.spec, area)
        result.arcs = self.clock_arcs()
        self.scale_from(result.arcs)
        result.constraints = self.constraints()
        result.capacitance, result.passive, result.leakage = self.pins_and_leakage()
        result.runs = self.runner.count
        return result
