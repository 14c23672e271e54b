from .characterise import (CONSTRAINT_SLEWS, LOADS, PULSE_RANGE, SEARCH_RANGE, SEARCH_SETTLE, SLEWS,
                           Arc, CharacteriseError, Characteriser, Constraint, Search, Stimulus, Table,
                           energy_pj, full_ramp, measure_tables, output_edge)
from .logic import Function, states

QUICK = 0.02       # ns, full ramp of the edges that prepare a state
PREP_START = 0.2   # ns, first preparing edge
PREP_GAP = 0.3     # ns between preparing edges
LEAD = 0.6         # ns from a data edge to a measured edge, so that the quiet current before it is read
CLOCK_HIGH = 0.5   # ns, clock pulse that stores a prepared state
QUIET = 3.0        # ns from the last edge to a leakage reading
PIN_HOLD = 1.5     # ns a pin stays after each edge of its toggle
LOAD_GROUPS = (LOADS[:3], LOADS[3:])   # loads of one deck share its settling time
SETTLE_BASE = 1.0      # ns, and
SETTLE_PER_PF = 20.0   # ns a pF of the deck's largest load, after a measured edge


def settle(slew, loads):
    """ns from a clock or clear edge's 50 % point to the next edge. The slices' outputs
    come within 2 % of the rail 2.5 ns after their own 50 % point at 0.2 pF (slow corner),
    and a deck holds only loads of one group."""
    return SETTLE_BASE + full_ramp(slew) + SETTLE_PER_PF * max(loads)


class FlopCharacteriser(Characteriser):
    """Edge-triggered cells: clock to output, clear, setup, hold, recovery, removal,
    pulse widths, pins and leakage."""

    def __init__(self, spec, netlist, corner, runner):
        super().__init__(spec, netlist, corner, runner)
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
            at += PREP_GAP
            stim.move(self.clock, 1, at, QUICK)
            stim.move(self.clock, 0, at + CLOCK_HIGH, QUICK)
            at += CLOCK_HIGH + PREP_GAP
        for pin, level in data.items():
            stim.move(pin, level, at, QUICK)
        return at + PREP_GAP

    # clock and clear arcs

    def clock_arcs(self):
        """Per slew and group of loads one deck: from a stored 1 the clock edge stores 0,
        the next one 1, and where the cell has a clear, it clears with the clock low and
        again, after a third edge, with the clock high. The slower clear counts."""
        outputs = list(self.spec.outputs)
        to_zero, to_one = self.data_for(0, 1), self.data_for(1, 0)
        named, layout = [], []
        for s, slew in enumerate(SLEWS):
            full = full_ramp(slew)
            for group, loads in enumerate(LOAD_GROUPS):
                gap = settle(slew, loads)
                bench = self.bench(f"{self.spec.name} clock edges, slew {slew} ns, loads {group}")
                instances = []
                for load_pf in loads:
                    stim = self.stimulus()
                    ready = self.prepare(stim, 1, to_zero)
                    # events: kind, side state (the clock level under a clear), 50 % time, level stored
                    events = []
                    # the stored 1 settles on the load first
                    at = ready + gap
                    stim.move(self.clock, 1, at, full)
                    events.append(("clock", 0, at, 0))
                    stim.move(self.clock, 0, at + gap, full)
                    at += gap + full + PREP_GAP
                    for pin, level in to_one.items():
                        stim.move(pin, level, at, QUICK)
                    at += LEAD + full
                    stim.move(self.clock, 1, at, full)
                    events.append(("clock", 0, at, 1))
                    at += gap
                    if self.clear_pin:
                        # clock low, then clock high
                        stim.move(self.clock, 0, at, full)
                        at += full + LEAD
                        stim.move(self.clear_pin, self.clear_active, at, full)
                        events.append(("clear", 0, at, 0))
                        at += gap
                        stim.move(self.clear_pin, 1 - self.clear_active, at, full)
                        at += full + LEAD
                        stim.move(self.clock, 1, at, full)
                        events.append(("clock", 0, at, 1))
                        at += gap
                        stim.move(self.clear_pin, self.clear_active, at, full)
                        events.append(("clear", 1, at, 0))
                        at += gap
                    index = bench.instance(stim.drives(self.vdd), load_pf)
                    instances.append((LOADS.index(load_pf), index, events))
                tstop = max(events[-1][2] for _, _, events in instances) + gap
                named.append((f"clock_{s}_{group}", bench.finish(tstop, slew)))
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

    # constraints

    def constraints(self):
        searches, seeds, places = [], {}, {}
        sizes = range(len(CONSTRAINT_SLEWS))

        def table(name, states_, bounds, build, constrained=sizes):
            # entry (d, g) of each state, seeded by the state's first entry
            for state in states_:
                for d in constrained:
                    for g in sizes:
                        key = (name, state, d, g)
                        searches.append(Search(key, *bounds, *bounds))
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
            table((self.clock, level), [None], PULSE_RANGE, self._clock_pulse, constrained=[0])
        if self.clear_pin:
            table((self.clear_pin, self.clear_active), [None], PULSE_RANGE, self._clear_pulse, constrained=[0])

        def place(bench, key, offset):
            return places[key](bench, key, offset)

        found = self.bisect(searches, place, self.q, seeds)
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
                width.tables[name] = Table([[found[((pin, level), None, 0, g)] for g in sizes]])
            results.append(width)
        return results

    def _sensitised(self, pin, level, kind):
        """Side levels and stored level for which the pin's edge decides the stored
        level, one for each level that the flop then stores."""
        found = {}
        others = [name for name in self.data if name != pin]
        for values in states(others):
            for stored in (0, 1):
                new, old = self.next(values | {pin: level}, stored), self.next(values | {pin: 1 - level}, stored)
                if new == old:
                    continue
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
        clock_at = PREP_START + PREP_GAP + max(0.0, lead) + d_full + g_full
        stim.move(pin, 1 - self.clear_active, clock_at - lead, d_full)
        stim.move(self.clock, 1, clock_at, g_full)
        expect = 1 if kind == "recovery" else 0
        watch = None if expect else clock_at - g_full / 2
        end = max(clock_at - lead + d_full / 2, clock_at + g_full / 2) + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, expect, watch, end

    def _clock_pulse(self, bench, key, width):
        """A high pulse must store a new level; a low pulse between two rising edges must
        let the second store one."""
        (_, level), _, _, g = key
        g_full = full_ramp(CONSTRAINT_SLEWS[g])
        stim = self.stimulus()
        if level:
            ready = self.prepare(stim, 0, self.data_for(1, 0))
        else:
            ready = self.prepare(stim, 0, self.data_for(0, 0))
            stim.move(self.clock, 1, ready, QUICK)
            ready += PREP_GAP
            for pin, value in self.data_for(1, 0).items():
                stim.move(pin, value, ready, QUICK)
            ready += PREP_GAP
        at = ready + g_full
        stim.pulse(self.clock, at, width, g_full)
        end = at + width + g_full + SEARCH_SETTLE
        index = bench.instance(stim.drives(self.vdd), LOADS[0])
        return index, 1, None, end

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
        """Capacitance and passive energy of each input where no output moves, and
        leakage read at the end of a quiet transient."""
        full_c = full_ramp(SLEWS[1])
        bench = self.bench(f"{self.spec.name} pin capacitance, passive energy and leakage")
        capacitance, passive, leakage, ends = [], [], [], []
        for pin in self.spec.inputs:
            for stored in self._quiet_levels(pin):
                for s, slew in enumerate(SLEWS):
                    full = full_ramp(slew)
                    stim = self.stimulus()
                    ready = self.prepare(stim, stored, self._quiet_data(pin, stored))
                    start = ready + LEAD + full
                    away = 1 - stim.level[pin]
                    stim.move(pin, away, start, full)
                    back = start + PIN_HOLD + full
                    stim.move(pin, 1 - away, back, full)
                    index = bench.instance(stim.drives(self.vdd), LOADS[0])
                    bench.probe_source(pin, index)
                    passive.append((pin, s, index, start, back, away))
                    if slew == SLEWS[1]:
                        capacitance.append((pin, index, start, back, full_c))
                    ends.append(back + PIN_HOLD + full)
        for when in self.spec.leakage:
            values, stored = self._leakage_state(when)
            stim = self.stimulus()
            data = {pin: values[pin] for pin in self.data}
            ready = self.prepare(stim, stored, data)
            if values[self.clock]:
                stim.move(self.clock, 1, ready, QUICK)
            if self.clear_pin and values[self.clear_pin] == self.clear_active:
                stim.move(self.clear_pin, self.clear_active, ready + PREP_GAP, QUICK)
            index = bench.instance(stim.drives(self.vdd), LOADS[0])
            leakage.append((when, index))
            ends.append(ready + PREP_GAP + QUIET)
        tstop = max(ends)
        [trace] = self.run([("pins", bench.finish(tstop, SLEWS[1]))])
        where = "pins"

        cap = {}
        for pin, index, start, back, full in capacitance:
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

        energy = {}
        for pin, s, index, start, back, away in passive:
            full = full_ramp(SLEWS[s])
            first = energy_pj(trace, index, start - full / 2 - 0.05, back - full / 2 - 0.05, self.vdd)
            second = energy_pj(trace, index, back - full / 2 - 0.05, back + full / 2 + PIN_HOLD - 0.05, self.vdd)
            rise, fall = (first, second) if away else (second, first)
            rises, falls = energy.setdefault(pin, ([None] * len(SLEWS), [None] * len(SLEWS)))
            rises[s] = rise if rises[s] is None else max(rises[s], rise)
            falls[s] = fall if falls[s] is None else max(falls[s], fall)

        power = []
        for when, index in leakage:
            watts = -trace.at(f"i(vdd{index})", tstop - 0.01) * self.vdd
            if watts <= 0:
                raise CharacteriseError(f"{where}: leakage at {when} is {watts:g}")
            power.append((when, watts * 1e12))
        return cap, energy, power

    def _quiet_levels(self, pin):
        return (0, 1) if pin == self.clock else (0,)

    def _quiet_data(self, pin, stored):
        """Data levels at which the pin can move without moving an output: the clock
        with data that stores what is stored, any other pin with the clock low."""
        if pin == self.clock:
            return self.data_for(stored, stored)
        return {name: 0 for name in self.data}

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
        from .characterise import CellResult
        result = CellResult(self.spec, area)
        result.arcs = self.clock_arcs()
        result.constraints = self.constraints()
        result.capacitance, result.passive, result.leakage = self.pins_and_leakage()
        result.runs = self.runner.count
        return result
