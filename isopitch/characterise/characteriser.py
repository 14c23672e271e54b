import itertools
from dataclasses import dataclass, field

from .logic import Function, states
from .spice import Deck, ramp
from .spec import Output
from .tables import (CONSTRAINT_SLEWS, CAPACITANCE_SLEW, DELAY_LEVEL, DRIVER_OFF, LOADS, PULL_LEAD, PULL_S,
                     RUN_BUDGET, SEARCH_DECKS, SEARCH_RANGE, SEARCH_RELATIVE, SEARCH_RESOLUTION, SEARCH_SETTLE,
                     SEED_WINDOW, SETTLED, FIRST_BRACKET, SLEW_HIGH, SLEW_LOW, SLEWS, STANDING, PULSE_RANGE, Arc, CellResult,
                     CharacteriseError, Constraint, Table, full_ramp, settle_time)


# INSTANCES

class Bench:
    """One deck of many instances of a cell, each with its own supply."""

    def __init__(self, spec, netlist, title, vdd):
        self.spec = spec
        self.vdd = vdd
        self.deck = Deck(title, netlist, 0.0)
        self.count = 0
        self.deck.add("vss vss 0 0")

    def instance(self, drives, load_pf, output_source=None):
        """drives: pin -> PWL text or 0/1. Returns the instance index."""
        index = self.count
        self.count += 1
        nodes = []
        for port in self.spec.ports:
            if port == "VDD":
                nodes.append(f"vdd{index}")
            elif port == "VSS":
                nodes.append("vss")
            else:
                nodes.append(f"{port.lower()}{index}")
        self.deck.add(f"vdd{index} vdd{index} 0 {{vdd}}")
        for pin, drive in drives.items():
            value = f"pwl({drive})" if isinstance(drive, str) else f"{drive * self.vdd:g}"
            self.deck.add(f"v{pin.lower()}{index} {pin.lower()}{index} 0 {value}")
        self.deck.add(f"x{index} {' '.join(nodes)} {self.spec.name}")
        for pin in self.spec.outputs:
            if output_source and pin in output_source:
                self.deck.add(f"v{pin.lower()}{index} {pin.lower()}{index} 0 pwl({output_source[pin]})")
            else:
                self.deck.add(f"c{pin.lower()}{index} {pin.lower()}{index} 0 {load_pf:g}p")
            self.deck.probe(f"v({pin.lower()}{index})")
        self.deck.probe(f"i(vdd{index})")
        return index

    def probe_source(self, pin, index):
        self.deck.probe(f"i(v{pin.lower()}{index})")

    def finish(self, tstop, slew):
        self.deck.tstop_ns = tstop
        self.deck.step_ns = min(0.01, max(0.002, full_ramp(slew) / 4))
        return self.deck


QUIET_READ = (0.25, 0.05)   # ns before a window, span of the quiet current reading


def energy_pj(trace, index, start, end, vdd):
    """Energy from the instance's supply over a window, less its leakage."""
    supply = f"i(vdd{index})"
    early, late = QUIET_READ
    quiet = -trace.integral(supply, start - early, start - late) / (early - late)
    drawn = -trace.integral(supply, start, end)
    return (drawn - quiet * (end - start)) * vdd * 1e-9 * 1e12


def output_edge(trace, node, time_50, full, rising, before, vdd, where):
    """Delay and transition of the output edge that follows an input ramp
    centred on time_50 and lasting `full`."""
    after = time_50 - full / 2
    half = trace.cross(node, DELAY_LEVEL * vdd, rising, after=after, before=before)
    low = trace.cross(node, SLEW_LOW * vdd, rising, after=after, before=before)
    high = trace.cross(node, SLEW_HIGH * vdd, rising, after=after, before=before)
    if half is None or low is None or high is None:
        sense = "rise" if rising else "fall"
        raise CharacteriseError(f"{where}: {node} does not {sense} after the edge at {time_50:g} ns")
    return half - time_50, abs(high - low)


def final_value(trace, node, tstop):
    return trace.at(node, tstop - 0.01)


def settled(value, level, vdd):
    return abs(value - level * vdd) <= SETTLED * vdd


def stands(peak, level, vdd):
    return abs(peak - level * vdd) < STANDING * vdd


# ARCS

def side_states(spec, pin, output, fixed=None):
    """States of the other inputs in which the pin moves the enabled output,
    with the output value after the pin rises."""
    others = [name for name in spec.inputs if name != pin]
    found = []
    for values in states(others, fixed):
        if output.three_state and output.three_state(values | {pin: 0}):
            continue
        low, high = output.function(values | {pin: 0}), output.function(values | {pin: 1})
        if low != high:
            found.append((values, high))
    return found


def sense_of(found):
    senses = {high for _, high in found}
    if senses == {1}:
        return "positive_unate"
    if senses == {0}:
        return "negative_unate"
    return "non_unate"


def measure_tables(rows, edges):
    """rows[slew] -> {(state, load, edge): (delay, transition, energy)};
    gives the worst over states of each table entry."""
    tables = {}
    for edge in edges:
        for name, key in ((f"cell_{edge}", 0), (f"{edge}_transition", 1), (f"{edge}_power", 2)):
            values = []
            for row in rows:
                entries = []
                for load in range(len(LOADS)):
                    found = [value[key] for (state, index, which), value in row.items()
                             if index == load and which == edge]
                    if not found:
                        raise CharacteriseError(f"no {edge} edge measured at load {LOADS[load]} pF")
                    entries.append(max(found))
                values.append(entries)
            tables[name] = Table(values)
    return tables


class Characteriser:
    def __init__(self, spec, netlist, corner, runner, typical=None):
        """typical: the cell's tables at another corner, (pin, related pin, timing_type,
        table) -> rows, from which the constraint searches start."""
        self.spec = spec
        self.netlist = netlist
        self.corner = corner
        self.vdd = corner.vdd
        self.runner = runner
        self.budget = RUN_BUDGET[spec.kind]
        self.typical = typical
        self.scale = None

    def scale_from(self, arcs):
        """Delays here over the typical ones, at the first entry of every delay table."""
        if self.typical is None:
            return
        ratios = []
        for arc in arcs:
            for name in ("cell_rise", "cell_fall"):
                rows = self.typical.get((arc.output, arc.related, arc.timing_type, name))
                if rows and name in arc.tables and rows[0][0] > 0:
                    ratios.append(arc.tables[name].values[0][0] / rows[0][0])
        if not ratios:
            raise CharacteriseError(f"{self.spec.name}: the typical tables have none of its delays")
        self.scale = sum(ratios) / len(ratios)

    def start(self, pin, related, timing_type, name, d, g):
        """Where a constraint search starts: the typical entry times the delay ratio."""
        if self.scale is None:
            return None
        rows = self.typical.get((pin, related, timing_type, name))
        if rows is None:
            raise CharacteriseError(f"{self.spec.name}: the typical tables have no {timing_type} "
                                    f"{name} of {pin} to {related}")
        return rows[d][g] * self.scale

    def run(self, named_decks):
        if self.runner.count + len(named_decks) > self.budget:
            raise CharacteriseError(f"{self.spec.name}: {self.runner.count + len(named_decks)} runs "
                                    f"pass the budget of {self.budget} for a {self.spec.kind} cell")
        return self.runner.run(named_decks)

    def bench(self, title):
        return Bench(self.spec, self.netlist, title, self.vdd)

    def edge(self, trace, output_pin, index, load, time_50, full, rising, end, stop, where):
        """Delay, transition and internal energy of one output edge; the load's
        C V^2 comes off a rising edge."""
        node = f"v({output_pin.lower()}{index})"
        delay, transition = output_edge(trace, node, time_50, full, rising, end, self.vdd, where)
        energy = energy_pj(trace, index, time_50 - full / 2 - 0.05, stop, self.vdd)
        if rising:
            energy -= LOADS[load] * self.vdd ** 2
        return delay, transition, energy

    # combinational arcs

    def combinational(self, pin, output_pin, output=None, fixed=None):
        output = output or self.spec.outputs[output_pin]
        found = side_states(self.spec, pin, output, fixed)
        if not found:
            return None
        named = []
        layout = []
        for s, slew in enumerate(SLEWS):
            bench = self.bench(f"{self.spec.name} {pin} to {output_pin}, slew {slew} ns")
            full = full_ramp(slew)
            gap = settle_time(slew)
            rise_at = 1.0 + full
            fall_at = rise_at + gap
            tstop = fall_at + gap
            instances = []
            for state, (values, high) in enumerate(found):
                for load, load_pf in enumerate(LOADS):
                    drives = {name: values[name] for name in self.spec.inputs if name != pin}
                    drives[pin] = ramp([(rise_at, 1, full), (fall_at, 0, full)], self.vdd)
                    index = bench.instance(drives, load_pf)
                    instances.append((state, load, index, high))
            named.append((f"{pin}_{output_pin}_{s}", bench.finish(tstop, slew)))
            layout.append((instances, rise_at, fall_at, tstop))
        traces = self.run(named)

        rows = []
        for (instances, rise_at, fall_at, tstop), trace, (where, _) in zip(layout, traces, named):
            row = {}
            full = full_ramp(SLEWS[len(rows)])
            for state, load, index, high in instances:
                for time_50, end, pin_rising in ((rise_at, fall_at, True), (fall_at, tstop, False)):
                    output_rising = high if pin_rising else not high
                    edge = "rise" if output_rising else "fall"
                    # each window stops where the next input ramp starts
                    stop = end - full / 2 - 0.05 if pin_rising else end - 0.05
                    row[(state, load, edge)] = self.edge(trace, output_pin, index, load, time_50, full,
                                                         output_rising, end, stop, where)
            rows.append(row)
        arc = Arc(output_pin, pin, "combinational", sense_of(found))
        arc.tables = measure_tables(rows, ("rise", "fall"))
        return arc

    # three-state arcs

    def three_state(self, pin, output_pin):
        """Enable arcs start from an operating point with the output held at the
        other rail and let it go just before the edge, disable arcs hold the output
        at mid-rail and time the driver's current."""
        output = self.spec.outputs[output_pin]
        others = [name for name in self.spec.inputs if name != pin]
        enabled = {value: [] for value in (0, 1)}
        for values in states(others):
            if output.three_state(values | {pin: 1}) and not output.three_state(values | {pin: 0}):
                enabled[output.function(values | {pin: 0})].append(values)
        if not enabled[0] or not enabled[1]:
            raise CharacteriseError(f"{self.spec.name}: {pin} enables {output_pin} to one level only")

        named, layout = [], []
        for s, slew in enumerate(SLEWS):
            bench = self.bench(f"{self.spec.name} {pin} enables {output_pin}, slew {slew} ns")
            full = full_ramp(slew)
            on_at = 2.0 + full
            tstop = on_at + settle_time(slew)
            release = on_at - full / 2 - PULL_LEAD
            instances = []
            for level in (1, 0):
                for state, values in enumerate(enabled[level]):
                    for load, load_pf in enumerate(LOADS):
                        drives = {name: values[name] for name in others}
                        drives[pin] = ramp([(on_at, 0, full)], self.vdd, start=1)
                        index = bench.instance(drives, load_pf)
                        node = f"{output_pin.lower()}{index}"
                        bench.deck.add(f"vpull{index} pull{index} 0 pwl(0n {PULL_S:g} "
                                       f"{release - 0.05:g}n {PULL_S:g} {release:g}n 0)")
                        bench.deck.add(f"bpull{index} {node} 0 "
                                       f"i=v(pull{index})*(v({node})-{(1 - level) * self.vdd:g})")
                        instances.append((level, state, load, index))
            named.append((f"{pin}_{output_pin}_enable_{s}", bench.finish(tstop, slew)))
            layout.append((instances, on_at, tstop))

        disable = self.bench(f"{self.spec.name} {pin} disables {output_pin}")
        off_at = 1.0 + full_ramp(SLEWS[-1])
        disable_stop = off_at + settle_time(SLEWS[-1])
        drivers = []
        for s, slew in enumerate(SLEWS):
            for level in (1, 0):
                values = enabled[level][0]
                drives = {name: values[name] for name in others}
                drives[pin] = ramp([(off_at, 1, full_ramp(slew))], self.vdd, start=0)
                index = disable.instance(drives, 0.0, output_source={output_pin: f"0n {self.vdd / 2:g}"})
                disable.probe_source(output_pin, index)
                drivers.append((s, level, index))
        named.append((f"{pin}_{output_pin}_disable", disable.finish(disable_stop, SLEWS[0])))
        traces = self.run(named)

        rows = []
        for s, ((instances, on_at, tstop), trace, (where, _)) in enumerate(zip(layout, traces, named)):
            row = {}
            for level, state, load, index in instances:
                edge = "rise" if level else "fall"
                row[(state, load, edge)] = self.edge(trace, output_pin, index, load, on_at, full_ramp(SLEWS[s]),
                                                     bool(level), tstop, tstop - 0.05, where)
            rows.append(row)
        arc = Arc(output_pin, pin, "three_state_enable", "negative_unate")
        arc.tables = measure_tables(rows, ("rise", "fall"))

        trace = traces[-1]
        off = {}
        for s, level, index in drivers:
            current = f"i(v{output_pin.lower()}{index})"
            before = trace.at(current, off_at - full_ramp(SLEWS[s]) / 2 - 0.05)
            if abs(before) < 1e-7:
                raise CharacteriseError(f"{self.spec.name}: {output_pin} drives no current "
                                        f"before {pin} disables it")
            after = trace.cross(current, before * DRIVER_OFF, before < 0, after=off_at - 0.5)
            if after is None:
                raise CharacteriseError(f"{self.spec.name}: {pin} does not turn {output_pin} off")
            # rise is the 0 to Z edge, fall the 1 to Z edge
            off[("fall" if level else "rise", s)] = after - off_at
        disable_arc = Arc(output_pin, pin, "three_state_disable", "positive_unate")
        for edge in ("rise", "fall"):
            table = Table([[off[(edge, s)]] * len(LOADS) for s in range(len(SLEWS))])
            disable_arc.tables[f"cell_{edge}"] = table
            disable_arc.tables[f"{edge}_transition"] = table
        return [arc, disable_arc]

    # latch arcs

    def latch_edge(self, output_pin):
        enable, data = self.spec.latch["enable"], self.spec.latch["data_in"]
        named, layout = [], []
        for s, slew in enumerate(SLEWS):
            bench = self.bench(f"{self.spec.name} {enable} opens to {output_pin}, slew {slew} ns")
            full = full_ramp(slew)
            gap = settle_time(slew)
            close_at = 1.0 + full
            data_at = close_at + full / 2 + 0.5
            open_at = close_at + full + 1.5
            tstop = open_at + gap
            instances = []
            for level in (1, 0):
                for load, load_pf in enumerate(LOADS):
                    drives = {
                        data: ramp([(data_at, level, 0.02)], self.vdd, start=1 - level),
                        enable: ramp([(close_at, 0, full), (open_at, 1, full)], self.vdd, start=1),
                    }
                    index = bench.instance(drives, load_pf)
                    instances.append((level, load, index))
            named.append((f"{enable}_{output_pin}_{s}", bench.finish(tstop, slew)))
            layout.append((instances, open_at, tstop))
        traces = self.run(named)

        rows = []
        for s, ((instances, open_at, tstop), trace, (where, _)) in enumerate(zip(layout, traces, named)):
            row = {}
            for level, load, index in instances:
                edge = "rise" if level else "fall"
                row[(0, load, edge)] = self.edge(trace, output_pin, index, load, open_at, full_ramp(SLEWS[s]),
                                                 bool(level), tstop, tstop - 0.05, where)
            rows.append(row)
        arc = Arc(output_pin, enable, "rising_edge", "non_unate")
        arc.tables = measure_tables(rows, ("rise", "fall"))
        return arc

    # pins and leakage

    def state_events(self, values, at):
        """Per input, its start level and the ramps that bring a latch to
        IQ = values['IQ'] before `at`; other inputs hold their level."""
        events = {name: (values[name], []) for name in self.spec.inputs if name in values}
        if self.spec.latch and "IQ" in values:
            enable, data = self.spec.latch["enable"], self.spec.latch["data_in"]
            stored = values["IQ"]
            events[data] = (stored, [(at, values.get(data, stored), 0.02)])
            events[enable] = (1, [(at - 0.5, values.get(enable, 0), 0.02)])
        return events

    def state_drives(self, values, at):
        return {name: ramp(ramps, self.vdd, start=start) if ramps else start
                for name, (start, ramps) in self.state_events(values, at).items()}

    def pins_and_leakage(self):
        bench = self.bench(f"{self.spec.name} pin capacitance, passive energy and leakage")
        full = full_ramp(CAPACITANCE_SLEW)
        prepare = 1.5
        rise_at = prepare + 1.0 + full
        fall_at = rise_at + 3.0
        tstop = fall_at + 3.0
        capacitance, passive, leakage = [], [], []

        for pin in self.spec.inputs:
            for values in self._pin_states(pin):
                drives = self.state_drives(values, prepare)
                drives[pin] = self._toggle(values, pin, prepare, rise_at, fall_at, full)
                index = bench.instance(drives, LOADS[0])
                bench.probe_source(pin, index)
                capacitance.append((pin, index))
        for pin, output in self.spec.outputs.items():
            if output.three_state:
                for values in states(self.spec.inputs):
                    if output.three_state(values):
                        index = bench.instance(
                            dict(values), LOADS[0],
                            output_source={pin: ramp([(rise_at, 1, full), (fall_at, 0, full)], self.vdd)})
                        bench.probe_source(pin, index)
                        capacitance.append((pin, index))

        ends = [tstop]
        for pin in self.spec.inputs:
            for values in self._quiet_states(pin):
                for s, slew in enumerate(SLEWS):
                    full_s = full_ramp(slew)
                    start = prepare + 1.0 + full_s
                    end = start + 4.0 + full_s
                    drives = self.state_drives(values, prepare)
                    drives[pin] = self._toggle(values, pin, prepare, start, end, full_s)
                    index = bench.instance(drives, LOADS[0])
                    passive.append((pin, s, index, start, end))
                    ends.append(end + 4.0 + full_s)
        still = self.bench(f"{self.spec.name} leakage")
        still.deck.operating_point = True
        for when in self.spec.leakage:
            values = self._when_state(when)
            index = still.instance({name: values[name] for name in self.spec.inputs}, LOADS[0])
            for pin in self.spec.inputs:
                still.probe_source(pin, index)
            if "IQ" in values:
                for pin in self.spec.outputs:
                    still.deck.add(f".nodeset v({pin.lower()}{index})={values['IQ'] * self.vdd:g}")
            leakage.append((when, index, values))
        trace, quiescent = self.run([("pins", bench.finish(max(ends), CAPACITANCE_SLEW)),
                                     ("leakage", still.deck)])
        where = "pins"

        cap = {}
        for pin, index in capacitance:
            source = f"i(v{pin.lower()}{index})"
            rise = -trace.integral(source, rise_at - full, fall_at - full) * 1e-9 / self.vdd * 1e12
            fall = trace.integral(source, fall_at - full, fall_at + 2.9) * 1e-9 / self.vdd * 1e12
            if rise <= 0 or fall <= 0:
                raise CharacteriseError(f"{where}: {pin} draws no charge ({rise:g}, {fall:g} pF)")
            old = cap.get(pin, (0.0, 0.0))
            cap[pin] = (max(old[0], rise), max(old[1], fall))

        energy = {}
        for pin, s, index, start, end in passive:
            full_s = full_ramp(SLEWS[s])
            rise = energy_pj(trace, index, start - full_s / 2 - 0.05, end - full_s / 2 - 0.05, self.vdd)
            fall = energy_pj(trace, index, end - full_s / 2 - 0.05, end + 3.9, self.vdd)
            rises, falls = energy.setdefault(pin, ([None] * len(SLEWS), [None] * len(SLEWS)))
            rises[s] = rise if rises[s] is None else max(rises[s], rise)
            falls[s] = fall if falls[s] is None else max(falls[s], fall)

        return cap, energy, self.leakage_power(quiescent, leakage, where)

    def leakage_power(self, quiescent, leakage, where):
        """pW of every source of each (when, index, input levels) at an operating point;
        the supply is not the only one that leaks."""
        power = []
        for when, index, values in leakage:
            watts = -quiescent.at(f"i(vdd{index})", 0.0) * self.vdd
            watts -= sum(quiescent.at(f"i(v{pin.lower()}{index})", 0.0) * values[pin] * self.vdd
                         for pin in self.spec.inputs)
            if watts <= 0:
                raise CharacteriseError(f"{where}: leakage at {when} is {watts:g}")
            power.append((when, watts * 1e12))
        return power

    def _toggle(self, values, pin, prepare, rise_at, fall_at, full):
        """The pin's drive: whatever sets the stored state, then one toggle."""
        start, ramps = self.state_events(values, prepare).get(pin, (0, []))
        level = values.get(pin, 0)
        return ramp(ramps + [(rise_at, 1 - level, full), (fall_at, level, full)], self.vdd, start=start)

    def _pin_states(self, pin):
        """States from which a pin's capacitance is read: every level of the other
        inputs, and each stored level of a latch that is closed before the pin moves."""
        others = [name for name in self.spec.inputs if name != pin]
        found = []
        for values in states(others):
            values = values | {pin: 0}
            if self.spec.latch and not values[self.spec.latch["enable"]]:
                found += [values | {"IQ": stored} for stored in (0, 1)]
            else:
                found.append(values)
        return found

    def _quiet_states(self, pin):
        """States in which the pin moves no output."""
        quiet = []
        if self.spec.latch:
            enable, data = self.spec.latch["enable"], self.spec.latch["data_in"]
            if pin == data:
                quiet = [{enable: 0, data: 0, "IQ": stored} for stored in (0, 1)]
            elif pin == enable:
                quiet = [{enable: 0, data: stored, "IQ": stored} for stored in (0, 1)]
            return quiet
        for values in self._pin_states(pin):
            moved = False
            for output in self.spec.outputs.values():
                low, high = values | {pin: 0}, values | {pin: 1}
                off = output.three_state and output.three_state(low) and output.three_state(high)
                if not off and (output.function(low) != output.function(high)
                                or (output.three_state and output.three_state(low) != output.three_state(high))):
                    moved = True
            if not moved:
                quiet.append(values)
        return quiet

    def _when_state(self, when):
        function = Function(when)
        choices = function.assignments()
        if not choices:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} is never true")
        values = {}
        for name, value in choices[0].items():
            values["IQ" if name in self.spec.outputs else name] = value
        missing = [name for name in self.spec.inputs if name not in values]
        if missing:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} leaves {', '.join(missing)} open")
        if self.spec.latch and values.get(self.spec.latch["enable"]) == 1:
            values.pop("IQ", None)
        elif self.spec.latch and "IQ" not in values:
            raise CharacteriseError(f"{self.spec.name}: leakage state {when} leaves the stored level open")
        return values

    # constraint searches

    def bisect(self, searches, place, output_pin, seeds=None, title="constraints", starts=None):
        """Runs every search to its tolerance. place(bench, key, offset) adds one
        instance and gives (index, expected level, time from which the output must
        stand or None, end). A seeded search starts once its seed has closed, with a
        bracket around the seed's value; one with a start value begins around it."""
        seeds = seeds or {}
        starts = starts or {}
        by_key = {search.key: search for search in searches}
        for key, value in starts.items():
            by_key[key].centre(value)
        waiting = {search.key for search in searches if search.key in seeds and search.key not in starts}
        steps = itertools.count()
        while True:
            for key in sorted(waiting, key=str):
                seed = by_key[seeds[key]]
                if not seed.open:
                    by_key[key].centre(seed.high)
                    waiting.discard(key)
            asks = [(search.key, offset) for search in searches if search.key not in waiting
                    for offset in search.asks()]
            if not asks:
                if waiting:
                    raise CharacteriseError(f"{self.spec.name}: seeds of {sorted(waiting, key=str)} never close")
                break
            verdicts = self._judge(asks, place, output_pin, next(steps), title)
            for search in searches:
                mine = {offset: verdict for (key, offset), verdict in verdicts.items() if key == search.key}
                if mine:
                    search.learn(mine)
        return {search.key: search.high for search in searches}

    def _judge(self, points, place, output_pin, step, title):
        # decks of similar length: the longest instance sets a deck's stop time
        planned = []
        for key, offset in points:
            bench = self.bench("sizing")
            planned.append((place(bench, key, offset)[3], key, offset))
        planned.sort(key=lambda item: (item[0], str(item[1]), item[2]))
        size = -(-len(planned) // SEARCH_DECKS)
        chunks = [planned[i:i + size] for i in range(0, len(planned), size)]
        named, layout = [], []
        for c, chunk in enumerate(chunks):
            bench = self.bench(f"{self.spec.name} {title}, step {step}, part {c}")
            placed = [(key, offset) + place(bench, key, offset) for _, key, offset in chunk]
            tstop = max(end for *_, end in placed)
            deck = bench.finish(tstop, CONSTRAINT_SLEWS[0])
            deck.step_ns = 0.01
            named.append((f"{title}_{step}_{c}", deck))
            layout.append((placed, tstop))
        traces = self.run(named)
        verdicts = {}
        for (placed, tstop), trace in zip(layout, traces):
            for key, offset, index, expect, watch, _ in placed:
                node = f"v({output_pin.lower()}{index})"
                verdict = settled(final_value(trace, node, tstop), expect, self.vdd)
                if watch is not None:
                    # an output that holds must not move half its swing on the way
                    peak = trace.extreme(node, watch, tstop, highest=not expect)
                    verdict = verdict and stands(peak, expect, self.vdd)
                verdicts[(key, offset)] = verdict
        return verdicts

    # latch constraints

    def constraints(self, output_pin):
        enable, data = self.spec.latch["enable"], self.spec.latch["data_in"]
        searches, seeds = [], {}
        sizes = range(len(CONSTRAINT_SLEWS))
        for kind in ("setup", "hold"):
            for level in (1, 0):
                for d in sizes:
                    for g in sizes:
                        searches.append(Search((kind, level, d, g), *FIRST_BRACKET[kind]))
                        if (d, g) != (0, 0):
                            seeds[(kind, level, d, g)] = (kind, level, 0, 0)
        for level in (1, 0):
            for g in sizes:
                searches.append(Search(("pulse", level, 0, g), *FIRST_BRACKET["pulse"], *PULSE_RANGE))
                if g:
                    seeds[("pulse", level, 0, g)] = ("pulse", level, 0, 0)

        def place(bench, key, offset):
            kind, level, d, g = key
            d_full, g_full = full_ramp(CONSTRAINT_SLEWS[d]), full_ramp(CONSTRAINT_SLEWS[g])
            if kind == "pulse":
                close_at = 1.0
                data_at = 2.0
                open_at = 3.0 + g_full
                gate = Stimulus({enable: 1})
                gate.move(enable, 0, close_at, 0.02)
                gate.pulse(enable, open_at, offset, g_full)
                drives = {
                    data: ramp([(data_at, level, 0.02)], self.vdd, start=1 - level),
                    enable: gate.drives(self.vdd)[enable],
                }
                expect, watch, end = level, None, open_at + offset + SEARCH_SETTLE + g_full
            else:
                # setup moves the data edge ahead of the closing edge, hold after it
                close_at = 1.0 + max(0.0, offset if kind == "setup" else -offset) + d_full + g_full
                data_at = close_at - offset if kind == "setup" else close_at + offset
                drives = {
                    data: ramp([(data_at, level, d_full)], self.vdd, start=1 - level),
                    enable: ramp([(close_at, 0, g_full)], self.vdd, start=1),
                }
                expect = level if kind == "setup" else 1 - level
                watch = None if kind == "setup" else close_at - g_full / 2
                end = max(data_at + d_full / 2, close_at + g_full / 2) + SEARCH_SETTLE
            index = bench.instance(drives, LOADS[0])
            return index, expect, watch, end

        starts = {}
        for search in searches:
            kind, level, d, g = search.key
            if kind == "pulse":
                where = (enable, enable, "min_pulse_width", "rise_constraint")
            else:
                where = (data, enable, f"{kind}_falling", "rise_constraint" if level else "fall_constraint")
            value = self.start(*where, d, g)
            if value is not None:
                starts[search.key] = value
        found = self.bisect(searches, place, output_pin, seeds, starts=starts)
        results = []
        for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
            constraint = Constraint(data, enable, timing_type)
            for level, name in ((1, "rise_constraint"), (0, "fall_constraint")):
                constraint.tables[name] = Table(
                    [[found[(kind, level, d, g)] for g in sizes] for d in sizes])
            results.append(constraint)
        width = Constraint(enable, enable, "min_pulse_width")
        width.tables["rise_constraint"] = Table(
            [[max(found[("pulse", level, 0, g)] for level in (1, 0)) for g in sizes]])
        results.append(width)
        return results

    # whole cell

    def characterise(self, area):
        result = CellResult(self.spec, area)
        if self.spec.fill:
            return result
        for output_pin, output in self.spec.outputs.items():
            if self.spec.latch:
                enable, data = self.spec.latch["enable"], self.spec.latch["data_in"]
                # transparent: the enable is held open through the deck
                result.arcs.append(self.combinational(data, output_pin, Output(Function(data)),
                                                      fixed={enable: 1}))
                result.arcs.append(self.latch_edge(output_pin))
                self.scale_from(result.arcs)
                result.constraints += self.constraints(output_pin)
                continue
            for pin in self.spec.inputs:
                if output.three_state and pin in output.three_state.names:
                    result.arcs += self.three_state(pin, output_pin)
                elif pin in output.function.names:
                    arc = self.combinational(pin, output_pin)
                    if arc:
                        result.arcs.append(arc)
        result.capacitance, result.passive, result.leakage = self.pins_and_leakage()
        result.runs = self.runner.count
        return result


class Stimulus:
    """Levels of every input from t = 0 and the edges that follow, as PWL."""

    def __init__(self, levels):
        self.points = {pin: [(0.0, level)] for pin, level in levels.items()}
        self.level = dict(levels)

    def last(self, pin):
        return self.points[pin][-1][0]

    def still_from(self):
        """End of the last edge of any input."""
        return max(self.last(pin) for pin in self.points)

    def move(self, pin, level, at, full):
        """An edge to `level` whose 50 % point is at `at` (ns)."""
        if self.level[pin] == level:
            return
        begin = at - full / 2
        if begin <= self.last(pin):
            raise CharacteriseError(f"edge of {pin} at {at:g} ns overlaps the one before")
        self.points[pin] += [(begin, self.level[pin]), (begin + full, level)]
        self.level[pin] = level

    def pulse(self, pin, at, width, full):
        """A pulse away from the pin's level and back, `width` between its 50 % points;
        one narrower than its ramp is a triangle through the same points."""
        old = self.level[pin]
        rise = at - full / 2
        fall = at + width - full / 2
        if rise <= self.last(pin):
            raise CharacteriseError(f"pulse of {pin} at {at:g} ns overlaps the edge before")
        if width <= 0:
            return
        if fall >= rise + full:
            self.points[pin] += [(rise, old), (rise + full, 1 - old), (fall, 1 - old), (fall + full, old)]
        else:
            peak_time = (rise + fall + full) / 2
            share = (peak_time - rise) / full
            peak = old + (1 - 2 * old) * share
            self.points[pin] += [(rise, old), (peak_time, peak), (fall + full, old)]

    def drives(self, vdd):
        found = {}
        for pin, points in self.points.items():
            if len(points) == 1:
                found[pin] = points[0][1]
            else:
                found[pin] = " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in points)
        return found


@dataclass
class Search:
    """The least offset that passes, by bisection. Both ends of the bracket are
    simulated first; a bracket that does not hold the threshold moves by twice its
    width, within the floor and the ceiling."""
    key: tuple
    low: float
    high: float
    floor: float = SEARCH_RANGE[0]
    ceiling: float = SEARCH_RANGE[1]
    known: dict = field(default_factory=dict)

    @property
    def tolerance(self):
        return max(SEARCH_RESOLUTION, SEARCH_RELATIVE * abs(self.high))

    @property
    def bracketed(self):
        return self.known.get(self.low) is False and self.known.get(self.high) is True

    @property
    def open(self):
        return not (self.bracketed and self.high - self.low <= self.tolerance)

    @property
    def middle(self):
        return round((self.low + self.high) / 2, 7)

    def centre(self, value):
        """A first bracket around a value found at a neighbouring point."""
        half = max(SEED_WINDOW[0], SEED_WINDOW[1] * abs(value))
        self.low = round(max(self.floor, value - half), 7)
        self.high = round(min(self.ceiling, value + half), 7)
        if self.high <= self.low:
            raise CharacteriseError(f"{self.key}: no bracket around {value} ns")

    def asks(self):
        ends = [offset for offset in (self.low, self.high) if offset not in self.known]
        if ends:
            return ends
        return [self.middle] if self.open else []

    def learn(self, verdicts):
        """verdicts: offset -> passed, for the offsets that asks() gave."""
        middle = self.middle
        self.known.update(verdicts)
        low, high = self.known.get(self.low), self.known.get(self.high)
        width = self.high - self.low
        if low is True and high is False:
            raise CharacteriseError(f"{self.key}: passes at {self.low} ns and fails at {self.high} ns")
        if low is True:
            if self.low <= self.floor:
                raise CharacteriseError(f"{self.key}: passes at the floor of {self.floor} ns")
            self.low, self.high = round(max(self.floor, self.low - 2 * width), 7), self.low
        elif high is False:
            if self.high >= self.ceiling:
                raise CharacteriseError(f"{self.key}: fails at the ceiling of {self.ceiling} ns")
            self.low, self.high = self.high, round(min(self.ceiling, self.high + 2 * width), 7)
        elif middle in verdicts:
            if verdicts[middle]:
                self.high = middle
            else:
                self.low = middle
