import re

import pytest

from isopitch.characterise import characteriser, flop
from isopitch.characterise.flop import QUIET_LEAD, FlopCharacteriser, Stimulus, measured_at, pin_energy
from isopitch.characterise.logic import Function
from isopitch.characterise.spec import CellSpec, Output, read_specs
from isopitch.characterise.spice import Corner, Trace
from isopitch.characterise.tables import (LOADS, RUN_BUDGET, SEARCH_RELATIVE, SEARCH_RESOLUTION, SLEW_HIGH, SLEW_LOW,
                                          SLEWS, CharacteriseError, full_ramp)

VDD = 1.2
TT = Corner("tt", "tt", VDD, 25.0)


def tff_spec():
    spec = CellSpec("char_tff", "", ["CLK", "T", "RB", "Q", "QN", "VDD", "VSS"], ["CLK", "T", "RB"],
                    leakage=["!CLK&!T&RB&!Q", "!CLK&T&RB&Q", "CLK&!T&!RB"],
                    flop={"clocked_on": "CLK", "next_state": "T^IQ", "clear": "!RB"})
    spec.outputs = {"Q": Output(Function("IQ")), "QN": Output(Function("IQN"))}
    return spec


def mux_spec():
    spec = CellSpec("char_muxff", "", ["CLK", "S", "A", "B", "Q", "VDD", "VSS"], ["CLK", "S", "A", "B"],
                    leakage=["!CLK&S&A&B&Q", "!CLK&!S&!A&!B&!Q", "CLK&S&!A&B&!Q"],
                    flop={"clocked_on": "CLK", "next_state": "(S&A)|(!S&B)"})
    spec.outputs = {"Q": Output(Function("IQ"))}
    return spec


# STIMULUS

def test_stimulus_edge_and_pulse():
    stim = Stimulus({"A": 0, "B": 1})
    stim.move("A", 1, 1.0, 0.2)
    stim.pulse("B", 2.0, 0.5, 0.2)
    drives = stim.drives(VDD)
    assert drives["A"] == "0n 0 0.9n 0 1.1n 1.2"
    # B falls through its 50 % point at 2.0 ns and rises through it at 2.5 ns
    assert drives["B"] == "0n 1.2 1.9n 1.2 2.1n 0 2.4n 0 2.6n 1.2"


def test_stimulus_pulse_narrower_than_its_ramp_is_a_triangle():
    stim = Stimulus({"A": 0})
    stim.pulse("A", 1.0, 0.1, 0.4)
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(*[iter(stim.drives(VDD)["A"].split())] * 2)]
    # through half the swing at 1.0 and 1.1 ns, peak at 1.05 ns, 0.25 ns up a 0.4 ns ramp: 0.625 of it
    assert points == [(0.0, 0.0), (0.8, 0.0), (1.05, pytest.approx(0.625 * VDD)), (1.3, 0.0)]


def test_stimulus_edges_that_overlap_fail():
    stim = Stimulus({"A": 0})
    stim.move("A", 1, 1.0, 0.2)
    with pytest.raises(CharacteriseError, match="overlaps"):
        stim.move("A", 0, 1.1, 0.2)


# STATES

def test_sensitised_states_of_a_toggle_and_a_select():
    tff = FlopCharacteriser(tff_spec(), "none", TT, None)
    # T decides the next state whatever is stored: one state for each level stored
    assert tff._sensitised("T", 1, "setup") == [((), 1), ((), 0)]
    mux = FlopCharacteriser(mux_spec(), "none", TT, None)
    # A matters only while S is high, and then stores its own level
    [(values, stored)] = mux._sensitised("A", 1, "setup")
    assert dict(values)["S"] == 1 and stored == 0
    # a select pin stores either level
    assert len(mux._sensitised("S", 1, "hold")) == 2


def test_data_for_a_stored_level():
    tff = FlopCharacteriser(tff_spec(), "none", TT, None)
    assert tff.data_for(1, 0) == {"T": 1}
    assert tff.data_for(1, 1) == {"T": 0}
    mux = FlopCharacteriser(mux_spec(), "none", TT, None)
    values = mux.data_for(1, None)
    assert mux.next(values, 0) == mux.next(values, 1) == 1


def test_leakage_state_under_clear_must_store_zero():
    tff = FlopCharacteriser(tff_spec(), "none", TT, None)
    assert tff._leakage_state("CLK&!T&!RB") == ({"CLK": 1, "T": 0, "RB": 0}, 0)
    with pytest.raises(CharacteriseError, match="stores 1 under clear"):
        tff._leakage_state("CLK&!T&!RB&Q")
    with pytest.raises(CharacteriseError, match="leaves the stored level open"):
        tff._leakage_state("CLK&!T&RB")


def test_clear_of_two_pins_fails():
    spec = tff_spec()
    spec.flop = dict(spec.flop, clear="!RB&!T")
    with pytest.raises(CharacteriseError, match="not one pin at one level"):
        FlopCharacteriser(spec, "none", TT, None)


@pytest.mark.parametrize("entry, message", [
    ('flop = { clocked_on = "CLK" }', "needs clocked_on and next_state"),
    ('flop = { clocked_on = "X", next_state = "D" }', "clock X is not an input"),
    ('flop = { clocked_on = "CLK", next_state = "D&Z" }', "next_state reads a pin"),
    ('flop = { clocked_on = "CLK", next_state = "D&" }', "ends too early"),
])
def test_bad_flop_spec_fails(tmp_path, entry, message):
    (tmp_path / "char_dff.cdl").write_text(
        ".SUBCKT char_dff CLK D Q VDD VSS\n*.PININFO CLK:I D:I Q:O VDD:B VSS:B\n"
        "MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n")
    (tmp_path / "spec.toml").write_text(
        f'[char_dff]\n{entry}\noutputs = {{ Q = {{ function = "IQ" }} }}\n'
        'leakage = ["D&Q", "!D&!Q", "CLK&Q"]\n')
    with pytest.raises(CharacteriseError, match=message):
        read_specs(tmp_path / "spec.toml", tmp_path)


# CONSTRAINTS OF AN IDEAL FLIP-FLOP

def pwl(text):
    numbers = text.split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(numbers[::2], numbers[1::2])]


def crossings(points):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        half = VDD / 2
        if (v0 < half <= v1) or (v0 > half >= v1):
            found.append((t0 + (half - v0) * (t1 - t0) / (v1 - v0), int(v1 > v0)))
    return found


def deck_drives(deck):
    """PWL points of every input source of a deck: instance -> pin -> [(ns, V)]."""
    drives = {}
    for line in deck.lines:
        words = line.split(maxsplit=3)
        match = re.fullmatch(r"v([a-z_]+?)(\d+)", words[0])
        if match and match[1] != "dd" and len(words) == 4:
            value = words[3]
            points = pwl(value[4:-1]) if value.startswith("pwl(") else [(0.0, float(value))]
            drives.setdefault(int(match[2]), {})[match[1].upper()] = points
    return drives


class DeckRunner:
    """Stands in for ngspice: counts the decks and gives each the trace of trace()."""

    count = 0

    def run(self, named_decks):
        self.count += len(named_decks)
        return [self.trace(deck) for _, deck in named_decks]


class IdealFlop(DeckRunner):
    """Stands in for ngspice: a flip-flop that takes a data edge as new when it comes
    setup[(level, stored)] ns before the clock edge and as old when it comes hold[...]
    ns after it, a release of the clear that comes recovery ns before the edge or
    removal ns after it, and clock or clear pulses of their least widths. Anything in
    between leaves the output at mid-rail."""

    def __init__(self, spec, setup, hold, recovery=0.0, removal=0.0, widths=None):
        self.spec = spec
        self.next_state = Function(spec.flop["next_state"])
        self.setup, self.hold = setup, hold
        self.recovery, self.removal = recovery, removal
        self.widths = widths or {}

    def trace(self, deck):
        drives = deck_drives(deck)
        values = []
        for probe in deck.probes:
            match = re.fullmatch(r"v\(([a-z_]+?)(\d+)\)", probe)
            if not match:
                values.append(0.0)
                continue
            state = self.final(drives[int(match[2])])
            level = state if match[1] == "q" else (None if state is None else 1 - state)
            values.append(VDD / 2 if level is None else level * VDD)
        return Trace(deck.probes, [[0.0, *values], [deck.tstop_ns, *values]], "ideal")

    def final(self, drives):
        edges = {pin: crossings(points) for pin, points in drives.items()}
        start = {pin: int(points[0][1] > VDD / 2) for pin, points in drives.items()}
        rb = edges["RB"] if self.spec.flop.get("clear") else None
        state = 0 if rb is not None and not start["RB"] else None
        events = sorted([(t, "CLK", level) for t, level in edges["CLK"]] +
                        [(t, "RB", level) for t, level in rb or []])
        for time, pin, level in events:
            if pin == "RB" and level == 0:
                # a clear pulse shorter than its least width does nothing
                release = next((t for t, new in rb if new == 1 and t > time), None)
                if release is None or release - time >= self.widths.get("clear", 0):
                    state = 0
            elif pin == "CLK" and level == 1:
                state = self.clock(time, edges, start, state, rb)
        return state

    def clock(self, tc, edges, start, state, rb):
        if rb is not None:
            if any(tc - self.recovery < t < tc + self.removal for t, new in rb if new == 1):
                return None
            level = start["RB"]
            for t, new in rb:
                if t <= tc:
                    level = new
            if not level:
                return state
        stored = 0 if state is None else state
        values = {}
        for pin in self.spec.inputs:
            if pin in ("CLK", "RB"):
                continue
            level = start[pin]
            for t, new in edges.get(pin, []):
                if t <= tc - self.setup[(new, stored)]:
                    level = new
                elif t < tc + self.hold[(new, stored)]:
                    return None
            values[pin] = level
        if state is None and "IQ" in self.next_state.names:
            return None
        new = self.next_state(values | {"IQ": stored, "IQN": 1 - stored})
        # a clock pulse shorter than its least width for the new level stores nothing
        falls = [t for t, level in edges["CLK"] if level == 0]
        if any(0 < tc - t < self.width("low", new) for t in falls):
            return state
        if any(0 < t - tc < self.width("high", new) for t in falls):
            return state
        return new

    def width(self, kind, new):
        value = self.widths.get(kind, 0)
        return value[new] if isinstance(value, dict) else value


def tables(found):
    return {(item.pin, item.timing_type, name): [value for row in table.values for value in row]
            for item in found for name, table in item.tables.items()}


def near(values, expected):
    """Each reported value passes, and lies within the search's tolerance of the threshold."""
    return all(expected - 1e-9 <= value <= expected + max(SEARCH_RESOLUTION, SEARCH_RELATIVE * abs(value))
               for value in values)


@pytest.mark.parametrize("first, second", [(0.12, 0.2), (0.2, 0.12)])
def test_toggle_constraints_take_the_worst_stored_level(first, second):
    spec = tff_spec()
    setup = {(1, 0): first, (1, 1): second, (0, 0): 0.05, (0, 1): 0.05}
    hold = {(1, 0): -0.03, (1, 1): -0.03, (0, 0): 0.02, (0, 1): 0.02}
    runner = IdealFlop(spec, setup, hold, recovery=0.04, removal=0.06,
                       widths={"high": 0.2, "low": 0.3, "clear": 0.15})
    found = tables(FlopCharacteriser(spec, "none", TT, runner).constraints())
    assert near(found[("T", "setup_rising", "rise_constraint")], max(first, second))
    assert near(found[("T", "setup_rising", "fall_constraint")], 0.05)
    assert near(found[("T", "hold_rising", "rise_constraint")], -0.03)
    assert near(found[("T", "hold_rising", "fall_constraint")], 0.02)
    assert near(found[("RB", "recovery_rising", "rise_constraint")], 0.04)
    assert near(found[("RB", "removal_rising", "rise_constraint")], 0.06)
    assert near(found[("CLK", "min_pulse_width", "rise_constraint")], 0.2)
    assert near(found[("CLK", "min_pulse_width", "fall_constraint")], 0.3)
    assert near(found[("RB", "min_pulse_width", "fall_constraint")], 0.15)
    assert runner.count <= RUN_BUDGET["sequential"]


@pytest.mark.parametrize("store_one, store_zero", [(0.2, 0.35), (0.35, 0.2)])
def test_clock_pulses_take_the_wider_stored_level(store_one, store_zero):
    spec = tff_spec()
    setup = {(1, 0): 0.1, (1, 1): 0.1, (0, 0): 0.05, (0, 1): 0.05}
    hold = {(1, 0): -0.03, (1, 1): -0.03, (0, 0): 0.02, (0, 1): 0.02}
    runner = IdealFlop(spec, setup, hold, widths={"high": {1: store_one, 0: store_zero},
                                                  "low": {1: store_zero, 0: store_one}, "clear": 0.15})
    found = tables(FlopCharacteriser(spec, "none", TT, runner).constraints())
    assert near(found[("CLK", "min_pulse_width", "rise_constraint")], 0.35)
    assert near(found[("CLK", "min_pulse_width", "fall_constraint")], 0.35)


def test_select_constraints_store_either_level():
    spec = mux_spec()
    setup = {(1, 0): 0.1, (1, 1): 0.1, (0, 0): 0.1, (0, 1): 0.1}
    hold = {(1, 0): 0.01, (1, 1): 0.01, (0, 0): 0.01, (0, 1): 0.01}
    runner = IdealFlop(spec, setup, hold, widths={"high": 0.2, "low": 0.2})
    found = tables(FlopCharacteriser(spec, "none", TT, runner).constraints())
    for pin in ("S", "A", "B"):
        assert near(found[(pin, "setup_rising", "rise_constraint")], 0.1)
        assert near(found[(pin, "hold_rising", "fall_constraint")], 0.01)


def test_constraint_runs_past_the_budget_fail(monkeypatch):
    monkeypatch.setitem(RUN_BUDGET, "sequential", 4)
    spec = tff_spec()
    flat = {(level, stored): 0.1 for level in (0, 1) for stored in (0, 1)}
    runner = IdealFlop(spec, flat, flat, widths={})
    with pytest.raises(CharacteriseError, match="pass the budget of 4"):
        FlopCharacteriser(spec, "none", TT, runner).constraints()


# QUIET READING BEFORE A MEASURED EDGE

READ_BEFORE_RAMP = 0.3   # ns, energy_pj's reading starts 0.25 ns before a window that opens 0.05 ns ahead of its ramp


@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
def test_measured_edge_reads_after_the_last_input_edge(slew):
    stim = Stimulus({"CLK": 0, "D": 0})
    stim.move("D", 1, 2.0, 0.02)
    full = full_ramp(slew)
    read = measured_at(stim, full) - full / 2 - READ_BEFORE_RAMP
    assert read == pytest.approx(2.01 + QUIET_LEAD)


@pytest.mark.parametrize("settled, edge, start", [(6.0, 2.0, 6.0), (2.0, 6.0, 6.01)],
                         ids=["outputs-settle-later", "input-moves-later"])
def test_measured_edge_waits_for_the_later_of_outputs_and_inputs(settled, edge, start):
    stim = Stimulus({"CLK": 0, "D": 0})
    stim.move("D", 1, edge, 0.02)
    full = full_ramp(SLEWS[2])
    assert measured_at(stim, full, settled) - full / 2 - READ_BEFORE_RAMP == pytest.approx(start + QUIET_LEAD)


@pytest.mark.parametrize("make_spec", [tff_spec, mux_spec], ids=["toggle-with-clear", "select-without-clear"])
def test_every_clock_deck_reads_quiet_current_where_the_cell_has_settled(make_spec):
    """In each deck, the quiet reading before a measured edge comes QUIET_LEAD after the
    end of every input edge before it, and after the edge before it has settled."""
    cell = FlopCharacteriser(make_spec(), "none", TT, None)
    for slew in SLEWS:
        full = full_ramp(slew)
        for loads in flop.LOAD_GROUPS:
            deck, instances, gap = cell.clock_deck(slew, loads, "timing")
            drives = deck_drives(deck)
            for _, index, events in instances:
                ends = sorted(end for points in drives[index].values() for (end, _) in points[1:][1::2])
                before = None
                for kind, _, at, _ in events:
                    read = at - full / 2 - READ_BEFORE_RAMP
                    last = max(end for end in ends if end < at - full / 2 + 1e-4)
                    assert read - last >= QUIET_LEAD - 1e-4, f"{kind} at {at:g} ns, slew {slew}: {read - last:.3f} ns"
                    if before is not None:
                        assert read >= before + gap - 1e-4, f"{kind} at {at:g} ns, slew {slew}: reads before the last settles"
                    before = at


# CLOCK ARCS AGAINST A CLOSED FORM

class EdgeRunner(DeckRunner):
    """Stands in for ngspice on the clock decks: each output takes a straight ramp of
    `ramp` ns that starts `delay` ns after the 50 % point of the input edge that moves
    it, with its own delay for each output and edge."""

    def __init__(self, spec, delays, ramp):
        self.flop = IdealFlop(spec, *[{(l, s): 0.0 for l in (0, 1) for s in (0, 1)}] * 2)
        self.delays = delays
        self.ramp = ramp

    def trace(self, deck):
        drives = deck_drives(deck)
        times = sorted({0.0, deck.tstop_ns} | {round(t + k * 0.001, 6) for index in drives
                                                 for points in drives[index].values()
                                                 for t, _ in points for k in range(0, 3000, 5)})
        times = [t for t in times if t <= deck.tstop_ns]
        columns = []
        for probe in deck.probes:
            match = re.fullmatch(r"v\(([a-z_]+?)(\d+)\)", probe)
            if not match:
                columns.append([1e-9] * len(times))
                continue
            columns.append([self.level(match[1], drives[int(match[2])], t) for t in times])
        return Trace(deck.probes, [[t, *row] for t, row in zip(times, zip(*columns))], "edges")

    def level(self, pin, drives, time):
        # the output before and after each clock or clear edge, from the ideal flip-flop
        cut = {name: [(t, v) for t, v in points if t <= time] for name, points in drives.items()}
        edges = sorted((t, name, level) for name in ("CLK", "RB") for t, level in crossings(drives[name])
                       if t <= time)
        value = self.flop.final({name: points if points else [(0.0, 0.0)] for name, points in cut.items()})
        level = value if pin == "q" else 1 - value
        if not edges:
            return level * VDD
        t, name, _ = edges[-1]
        before = self.flop.final({n: [(x, v) for x, v in pts if x < t - 1e-4] or pts[:1]
                                  for n, pts in drives.items()})
        old = before if pin == "q" else 1 - before
        if old == level:
            return level * VDD
        start = t + self.delays[(pin, "rise" if level else "fall")]
        share = min(1.0, max(0.0, (time - start) / self.ramp))
        return (old + (level - old) * share) * VDD


def test_clock_and_clear_delays_against_a_closed_form(monkeypatch):
    monkeypatch.setattr(flop, "SLEWS", (SLEWS[0],))
    monkeypatch.setattr(flop, "LOAD_GROUPS", ((LOADS[0],),))
    monkeypatch.setattr(flop, "LOADS", (LOADS[0],))
    monkeypatch.setattr(characteriser, "LOADS", (LOADS[0],))
    spec = tff_spec()
    delays = {("q", "rise"): 0.15, ("q", "fall"): 0.11, ("qn", "rise"): 0.23, ("qn", "fall"): 0.19}
    ramp = 0.1
    runner = EdgeRunner(spec, delays, ramp)
    arcs = {(arc.output, arc.related, arc.timing_type): arc
            for arc in FlopCharacteriser(spec, "none", TT, runner).clock_arcs()}
    transition = ramp * (SLEW_HIGH - SLEW_LOW)
    # the 50 % point of a ramp that starts `delay` after the input's is half a ramp later
    for pin, output in (("q", "Q"), ("qn", "QN")):
        arc = arcs[(output, "CLK", "rising_edge")]
        for edge in ("rise", "fall"):
            assert arc.tables[f"cell_{edge}"].values[0][0] == pytest.approx(delays[(pin, edge)] + ramp / 2, abs=2e-3)
            assert arc.tables[f"{edge}_transition"].values[0][0] == pytest.approx(transition, abs=2e-3)
    clear = arcs[("Q", "RB", "clear")]
    assert set(clear.tables) == {"cell_fall", "fall_transition", "fall_power"}
    assert clear.tables["cell_fall"].values[0][0] == pytest.approx(delays[("q", "fall")] + ramp / 2, abs=2e-3)
    preset = arcs[("QN", "RB", "preset")]
    assert preset.sense == "negative_unate" and clear.sense == "positive_unate"
    assert preset.tables["cell_rise"].values[0][0] == pytest.approx(delays[("qn", "rise")] + ramp / 2, abs=2e-3)


@pytest.mark.parametrize("entries", [[(0.03, 0.02), (0.001, 0.004)], [(0.001, 0.004), (0.03, 0.02)]])
def test_pin_energy_of_the_clock_is_the_greater(entries):
    assert pin_energy(entries, greatest=True) == (0.03, 0.02)


@pytest.mark.parametrize("entries", [[(0.03, 0.02), (0.001, 0.004)], [(0.001, 0.004), (0.03, 0.02)]])
def test_pin_energy_of_a_data_pin_is_the_mean(entries):
    assert pin_energy(entries, greatest=False) == pytest.approx((0.0155, 0.012))


def test_pin_energy_without_a_state_fails():
    with pytest.raises(CharacteriseError, match="no state"):
        pin_energy([], greatest=False)



# PIN CAPACITANCE

def test_capacitance_states_of_a_toggle_and_a_select():
    tff = FlopCharacteriser(tff_spec(), "none", TT, None)
    # T decides at either stored level; with the clock high the edge keeps what is stored
    assert tff._capacitance_states("T") == [(0, False, {"T": 0}), (0, True, {"T": 0}),
                                            (1, False, {"T": 0}), (1, True, {"T": 0})]
    # the clear with T at either level
    assert tff._capacitance_states("RB") == [(0, False, {"T": 0}), (0, False, {"T": 1})]
    assert tff._capacitance_states("CLK") == [(0, False, {"T": 0}), (1, False, {"T": 0})]
    mux = FlopCharacteriser(mux_spec(), "none", TT, None)
    # S decides where A and B differ, and the open master follows A with S high
    found = mux._capacitance_states("S")
    assert {(stored, high, data["A"], data["B"]) for stored, high, data in found} == {
        (stored, high, a, 1 - a) for stored in (0, 1) for high in (False, True) for a in (0, 1)}
    for stored, high, data in found:
        assert not high or mux.next(data, stored) == stored


def level_at(points, time):
    level = points[0][1]
    for t, value in points:
        if t <= time:
            level = value
    return int(level > VDD / 2)


class PinRunner(DeckRunner):
    """Stands in for ngspice on the pin and leakage decks: each edge of an input draws
    weight(pin, levels, stored) fF at VDD from its source, as a triangle 0.04 ns wide on
    its 50 % point, with the levels of every input then; each supply draws 1 uA."""

    WIDTH = 0.04

    def __init__(self, spec, weight):
        self.flop = IdealFlop(spec, *[{(l, s): 0.0 for l in (0, 1) for s in (0, 1)}] * 2)
        self.weight = weight

    def trace(self, deck):
        drives = deck_drives(deck)
        stop = max(deck.tstop_ns or 0.0, 1.0)
        pulses = {}
        for probe in deck.probes:
            match = re.fullmatch(r"i\(v([a-z_]+?)(\d+)\)", probe)
            if not match or match[1] == "dd":
                continue
            pin, index = match[1].upper(), int(match[2])
            for at, rising in crossings(drives[index][pin]):
                levels = {name: level_at(points, at) for name, points in drives[index].items()}
                stored = self.flop.final({name: [p for p in points if p[0] < at] or points[:1]
                                          for name, points in drives[index].items()})
                # A ns of charge, drawn from the source on a rising edge
                charge = self.weight(pin, levels, stored) * 1e-6 * VDD
                pulses.setdefault(probe, []).append((at, -charge if rising else charge))
        times = sorted({0.0, stop} | {round(at + k * self.WIDTH / 2, 6) for found in pulses.values()
                                      for at, _ in found for k in (-1, 0, 1)})
        columns = []
        for probe in deck.probes:
            if probe.startswith("i(vdd"):
                columns.append([-1e-6] * len(times))
            elif probe in pulses:
                columns.append([sum(2 * charge / self.WIDTH * max(0.0, 1 - abs(t - at) / (self.WIDTH / 2))
                                    for at, charge in pulses[probe]) for t in times])
            else:
                columns.append([0.0] * len(times))
        return Trace(deck.probes, [[t, *row] for t, row in zip(times, zip(*columns))], "pins")


def heavy_t_when_stored(stored_heavy):
    def weight(pin, levels, stored):
        if pin == "T":
            return 5.0 if not levels["CLK"] and stored == stored_heavy else 3.0
        if pin == "RB":
            return 4.0 if levels["T"] == stored_heavy else 2.0
        return 1.0
    return weight


@pytest.mark.parametrize("stored_heavy", [0, 1], ids=["heavy-where-energy-is-read", "heavy-elsewhere"])
def test_flop_capacitance_is_the_greatest_over_its_states(stored_heavy):
    """T is heaviest with the clock low at one stored level, the clear with T at one
    level; the energy states read a stored 0 and T low."""
    cell = FlopCharacteriser(tff_spec(), "none", TT, PinRunner(tff_spec(), heavy_t_when_stored(stored_heavy)))
    capacitance, _, _ = cell.pins_and_leakage()
    assert capacitance["T"] == pytest.approx((0.005, 0.005), rel=1e-3)
    assert capacitance["RB"] == pytest.approx((0.004, 0.004), rel=1e-3)
    assert capacitance["CLK"] == pytest.approx((0.001, 0.001), rel=1e-3)
