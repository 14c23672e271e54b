import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from conftest import extracted

from isopitch.characterise import characteriser as char_module
from isopitch.characterise.characteriser import (Characteriser, Search, energy_pj, measure_tables, sense_of, settled,
                                                 side_states, stands)
from isopitch.characterise.logic import Function
from isopitch.characterise.spec import CellSpec, Output, lef_area, read_specs
from isopitch.characterise.spice import Corner, Deck, Runner, Trace
from isopitch.characterise.tables import (Arc, Table, DRIVER_OFF, LOADS, PULL_LEAD, PULL_S, RUN_BUDGET, SEARCH_RELATIVE,
                                          SEARCH_RESOLUTION, SEED_WINDOW, SETTLED, SLEWS, STANDING, CharacteriseError,
                                          full_ramp)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "char_ideal.spice"
SPEC = CASES / "char_spec_tribuf.toml"
TRIBUF = CASES / "char_tribuf.cdl"
COLDRV = "isopitch_coldrv_2"

# IDEAL CELLS
C_INTERNAL = 0.1       # pF on Z
C_INPUT = 0.005        # pF on A of char_rcbuf
R_UP, R_DOWN = 6.0, 4.0  # kOhm, so R C is in ns
R_LEAK = 1e6           # ohm from VDD to VSS


@pytest.fixture(scope="module")
def tt(corners):
    return corners["tt"]


def ideal_spec(name, function="A", inputs=("A",), outputs=("Z",), three_state=None, leakage=("A", "!A", "A")):
    spec = CellSpec(name, "", [*inputs, *outputs, "VDD", "VSS"], list(inputs), leakage=list(leakage))
    for pin in outputs:
        spec.outputs[pin] = Output(Function(function), Function(three_state) if three_state else None)
    return spec


def characteriser(spec, netlist, corner, folder):
    return Characteriser(spec, netlist, corner, Runner(folder, corner))


@pytest.fixture
def short_tables(monkeypatch):
    """One slew and the two outer loads; the last load sets the settling time, so it stays."""
    slew = SLEWS[2]
    monkeypatch.setattr(char_module, "SLEWS", (slew,))
    monkeypatch.setattr(char_module, "LOADS", (LOADS[0], LOADS[-1]))
    return slew


# LIMITS

@pytest.mark.parametrize("kind, budget", [("sequential", 100), ("combinational", 30)])
def test_run_budget(kind, budget):
    class Counter:
        def __init__(self, count):
            self.count = count

        def run(self, named_decks):
            self.count += len(named_decks)
            return [None] * len(named_decks)

    spec = ideal_spec("char_budget")
    if kind == "sequential":
        spec.latch = {"enable": "A", "data_in": "A"}
    assert RUN_BUDGET[kind] == budget

    corner = Corner("tt", "tt", 1.2, 25.0)
    deck = ("one", Deck("one", IDEAL, 1.0))
    Characteriser(spec, IDEAL, corner, Counter(budget - 1)).run([deck])
    with pytest.raises(CharacteriseError, match=f"{budget + 1} runs pass the budget of {budget}"):
        Characteriser(spec, IDEAL, corner, Counter(budget)).run([deck])
    with pytest.raises(CharacteriseError, match="pass the budget"):
        Characteriser(spec, IDEAL, corner, Counter(budget - 1)).run([deck, deck])


@pytest.mark.parametrize("level", [0, 1])
def test_settled_at_ten_percent_of_a_rail(level):
    vdd = 1.2
    margin = SETTLED * vdd
    assert SETTLED == 0.1
    assert settled(level * vdd + 0.99 * margin, level, vdd)
    assert settled(level * vdd - 0.99 * margin, level, vdd)
    assert not settled(level * vdd + 1.01 * margin, level, vdd)
    assert not settled(level * vdd - 1.01 * margin, level, vdd)


@pytest.mark.parametrize("level", [0, 1])
def test_stands_below_half_the_swing(level):
    vdd = 1.2
    toward = 1 if level == 0 else -1
    assert STANDING == 0.5
    assert stands(level * vdd + toward * 0.49 * vdd, level, vdd)
    assert not stands(level * vdd + toward * 0.51 * vdd, level, vdd)


# SEARCH

def search_to(search, threshold):
    """Bisects against an ideal cell that passes at and above the threshold."""
    steps = 0
    while search.open:
        search.learn({offset: offset >= threshold for offset in search.asks()})
        steps += 1
        assert steps < 100
    return steps


def closed(low, high):
    search = Search("key", low, high)
    search.learn({low: False, high: True})
    return not search.open


def test_search_closes_at_the_resolution_near_zero():
    assert closed(0.0, SEARCH_RESOLUTION * 0.99)
    assert not closed(0.0, SEARCH_RESOLUTION * 1.01)


@pytest.mark.parametrize("high", [0.4, -0.4])
def test_search_closes_at_a_share_of_its_passing_end(high):
    width = SEARCH_RELATIVE * abs(high)
    assert closed(high - width * 0.99, high)
    assert not closed(high - width * 1.01, high)


@pytest.mark.parametrize("threshold", [0.3141, -0.2718, 0.0004])
def test_search_closes_on_the_threshold(threshold):
    search = Search("key", -1.0, 1.0)
    search_to(search, threshold)
    assert search.low < threshold <= search.high
    assert search.high - search.low <= search.tolerance


@pytest.mark.parametrize("threshold", [-0.6, 0.9])
def test_seeded_bracket_moves_to_a_threshold_outside_it(threshold):
    search = Search("key", -1.0, 1.0)
    search.centre(0.1)
    assert search.high - search.low == pytest.approx(2 * max(SEED_WINDOW[0], SEED_WINDOW[1] * 0.1))
    search_to(search, threshold)
    assert search.low < threshold <= search.high


def test_search_that_passes_at_the_floor_fails():
    with pytest.raises(CharacteriseError, match="passes at the floor"):
        search_to(Search("key", -1.0, 1.0), -1.5)


def test_search_that_fails_at_the_ceiling_fails():
    with pytest.raises(CharacteriseError, match="fails at the ceiling"):
        search_to(Search("key", -1.0, 1.0), 1.5)


def test_search_that_passes_low_and_fails_high_fails():
    search = Search("key", -0.2, 0.2)
    with pytest.raises(CharacteriseError, match="passes at -0.2 ns and fails at 0.2 ns"):
        search.learn({-0.2: True, 0.2: False})


# WORST CASES

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_measure_tables_takes_the_worst_side_state(first, second):
    row = {}
    for load in range(len(LOADS)):
        for edge in ("rise", "fall"):
            row[(0, load, edge)] = (first, first + 10, first + 20)
            row[(1, load, edge)] = (second, second + 10, second + 20)
    tables = measure_tables([row] * len(SLEWS), ("rise", "fall"))
    for edge in ("rise", "fall"):
        assert tables[f"cell_{edge}"].values == [[2.0] * len(LOADS)] * len(SLEWS)
        assert tables[f"{edge}_transition"].values == [[12.0] * len(LOADS)] * len(SLEWS)
        assert tables[f"{edge}_power"].values == [[22.0] * len(LOADS)] * len(SLEWS)


def test_measure_tables_without_an_edge_fails():
    row = {(0, load, "rise"): (1.0, 1.0, 1.0) for load in range(len(LOADS))}
    with pytest.raises(CharacteriseError, match="no fall edge measured"):
        measure_tables([row], ("rise", "fall"))


def test_side_states_and_sense():
    spec = read_specs(SPEC, TRIBUF)["char_tribuf"]
    found = side_states(spec, "A", spec.outputs["Z"])
    assert found == [({"TE_B": 0}, 1)]
    assert sense_of(found) == "positive_unate"
    assert sense_of([({"B": 0}, 1), ({"B": 1}, 0)]) == "non_unate"
    assert sense_of([({"B": 1}, 0)]) == "negative_unate"


def test_energy_of_a_current_pulse():
    # 0.1 mA of leakage under a 1 mA triangle from 2 to 3 ns: 0.5 pC, so 0.6 pJ at 1.2 V
    times = [0.0, 2.0, 2.5, 3.0, 6.0]
    current = [-1e-4, -1e-4, -1.1e-3, -1e-4, -1e-4]
    trace = Trace(["i(vdd3)"], [[time, amps] for time, amps in zip(times, current)], "pulse")
    assert energy_pj(trace, 3, 1.5, 4.0, 1.2) == pytest.approx(0.6, rel=1e-9)


# INPUTS

def test_read_specs_of_the_library():
    specs = read_specs(ROOT / "cells" / "liberty.toml", ROOT / "cells")
    assert specs[COLDRV].kind == "combinational"
    assert specs[COLDRV].inputs == ["A", "TE_B"]
    assert specs["isopitch_hitlatch_1"].kind == "sequential"
    assert specs["isopitch_fill_1"].fill
    assert specs["isopitch_tffr_1"].kind == "sequential"
    assert specs["isopitch_tffr_1"].flop["clear"] == "!RESET_B"
    assert specs["isopitch_srmux_1"].inputs == ["CLK", "LOAD", "P", "SI"]


def test_read_specs():
    spec = read_specs(SPEC, TRIBUF)["char_tribuf"]
    assert spec.ports == ["A", "TE_B", "Z", "VDD", "VSS"]
    assert spec.outputs["Z"].function.text == "A"
    assert spec.outputs["Z"].three_state.text == "TE_B"
    assert spec.leakage == ["!A&!TE_B", "A&!TE_B", "!A&TE_B"]


def write_spec(folder, old, new):
    text = SPEC.read_text()
    assert old in text
    path = folder / "spec.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, reason", [
    ('"!A&TE_B"]', '"!A&TE_B", "A&TE_B"]', "lists 4 leakage states, not 3"),
    (', "!A&TE_B"]', "]", "lists 2 leakage states, not 3"),
    ('function = "A"', 'function = "A & C"', "reads a pin the cell does not have"),
    ('three_state = "TE_B"', 'three_state = "EN"', "reads a pin the cell does not have"),
    ('Z = { function = "A", three_state = "TE_B" }', "", "gives no function for Z"),
    ('function = "A", ', "", "char_tribuf: 'function'"),
    ('function = "A"', 'function = "(A"', "char_tribuf: '\\(A'"),
    ("Z = {", "Y = {", "Y is not an output of its CDL"),
    ("leakage = [", "leakage = [[", "spec.toml: "),
])
def test_bad_spec_fails(tmp_path, old, new, reason):
    with pytest.raises(CharacteriseError, match=reason):
        read_specs(write_spec(tmp_path, old, new), TRIBUF)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no such file"):
        read_specs(tmp_path / "liberty.toml", TRIBUF)


def test_lef_area():
    assert lef_area(CASES / "char_size_after.lef", "char_other") == pytest.approx(1.44 * 3.84)


def test_lef_without_size_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no SIZE for char_cell"):
        lef_area(CASES / "char_no_size.lef", "char_cell")
    with pytest.raises(CharacteriseError, match="no such LEF"):
        lef_area(tmp_path / "char_cell.lef", "char_cell")


def test_lef_size_of_the_next_macro_is_not_taken():
    with pytest.raises(CharacteriseError, match="no SIZE for char_cell"):
        lef_area(CASES / "char_size_after.lef", "char_cell")


# LATCH CONSTRAINTS

def pwl_points(text):
    numbers = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(numbers[::2], numbers[1::2])]


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level <= v1) or (v0 > level >= v1):
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return found


class LatchRunner:
    """Stands in for ngspice on the constraint decks of char_latch: an ideal
    latch that stores D if it settled `setup` ns before GATE fell, and takes
    a GATE pulse only if it is at least `width` ns long. Both depend on the
    level being stored."""

    def __init__(self, setup, width, vdd):
        self.setup = setup
        self.width = width
        self.vdd = vdd
        self.count = 0

    def run(self, named_decks):
        self.count += len(named_decks)
        return [self.trace(deck) for _, deck in named_decks]

    def trace(self, deck):
        drives = {}
        for line in deck.lines:
            name, *_, value = line.split(maxsplit=3)
            if value.startswith("pwl("):
                drives[name] = pwl_points(value)
        values = []
        for probe in deck.probes:
            index = re.fullmatch(r"v\(q(\d+)\)", probe)
            values.append(self.stored(drives[f"vd{index[1]}"], drives[f"vgate{index[1]}"]) * self.vdd
                          if index else 0.0)
        return Trace(deck.probes, [[0.0, *values], [deck.tstop_ns, *values]], "latch")

    def stored(self, data, gate):
        half = self.vdd / 2
        level = int(data[-1][1] > half)
        [(data_at, _)] = crossings(data, half)
        edges = crossings(gate, half)
        opened = -math.inf if gate[0][1] > half else None
        stored = 1 - level
        for time, rising in edges:
            if rising:
                opened = time
            elif opened is not None:
                if time - opened >= self.width[level]:
                    stored = level if data_at <= time - self.setup[level] else 1 - level
                opened = None
        return stored


@pytest.mark.parametrize("width", [{1: 0.4, 0: 0.7}, {1: 0.7, 0: 0.4}])
def test_constraints(width):
    spec = CellSpec("char_latch", "", ["D", "GATE", "Q", "VDD", "VSS"], ["D", "GATE"],
                    {"Q": Output(Function("IQ"))}, latch={"enable": "GATE", "data_in": "D"})
    setup = {1: 0.12, 0: -0.05}
    runner = LatchRunner(setup, width, 1.2)
    found = Characteriser(spec, IDEAL, Corner("tt", "tt", 1.2, 25.0), runner).constraints("Q")
    tables = {(item.timing_type, name): table.values for item in found for name, table in item.tables.items()}

    def near(values, expected):
        # each value passes, within the search's tolerance of the threshold
        return all(expected - 1e-9 <= value <= expected + max(SEARCH_RESOLUTION, SEARCH_RELATIVE * abs(value))
                   for row in values for value in row)

    assert near(tables[("setup_falling", "rise_constraint")], 0.12)
    assert near(tables[("setup_falling", "fall_constraint")], -0.05)
    assert near(tables[("hold_falling", "rise_constraint")], -0.12)
    assert near(tables[("hold_falling", "fall_constraint")], 0.05)
    assert near(tables[("min_pulse_width", "rise_constraint")], 0.7)


def test_latch_pin_states_take_each_stored_level():
    spec = CellSpec("char_latch", "", ["D", "GATE", "Q", "VDD", "VSS"], ["D", "GATE"],
                    {"Q": Output(Function("IQ"))}, latch={"enable": "GATE", "data_in": "D"})
    cell = Characteriser(spec, IDEAL, Corner("tt", "tt", 1.2, 25.0), None)
    # GATE opens over each stored level, with D at either level
    assert cell._pin_states("GATE") == [{"D": d, "GATE": 0, "IQ": stored} for d in (0, 1) for stored in (0, 1)]
    # D moves over each stored level while GATE is closed, and Q follows it while open
    assert cell._pin_states("D") == [{"GATE": 0, "D": 0, "IQ": 0}, {"GATE": 0, "D": 0, "IQ": 1},
                                     {"GATE": 1, "D": 0}]
    # the stored level comes from GATE closing over D before the pin moves
    events = cell.state_events({"D": 1, "GATE": 0, "IQ": 0}, 1.5)
    assert events["D"] == (0, [(1.5, 1, 0.02)])
    assert events["GATE"] == (1, [(1.0, 0, 0.02)])


def latch_typical(values):
    """Typical tables of char_latch with every entry of a kind at one value."""
    tables = {}
    for kind, pin in (("setup", "D"), ("hold", "D")):
        for name in ("rise_constraint", "fall_constraint"):
            tables[(pin, "GATE", f"{kind}_falling", name)] = [[values[kind]] * 2] * 2
    tables[("GATE", "GATE", "min_pulse_width", "rise_constraint")] = [[values["pulse"]] * 2]
    return tables


@pytest.mark.parametrize("scale", [1.0, 3.0])
def test_constraints_start_from_the_typical_tables(scale):
    spec = CellSpec("char_latch", "", ["D", "GATE", "Q", "VDD", "VSS"], ["D", "GATE"],
                    {"Q": Output(Function("IQ"))}, latch={"enable": "GATE", "data_in": "D"})
    setup, width = {1: 0.12, 0: 0.12}, {1: 0.7, 0: 0.7}
    plain = LatchRunner(setup, width, 1.2)
    Characteriser(spec, IDEAL, Corner("tt", "tt", 1.2, 25.0), plain).constraints("Q")
    started = LatchRunner(setup, width, 1.2)
    # the latch's hold is the mirror of its setup
    characteriser = Characteriser(spec, IDEAL, Corner("ss", "ss", 1.2, 125.0), started,
                                  latch_typical({"setup": 0.12, "hold": -0.12, "pulse": 0.7}))
    characteriser.scale = scale
    found = characteriser.constraints("Q")
    tables = {(item.timing_type, name): table.values for item in found for name, table in item.tables.items()}
    for key, threshold in ((("setup_falling", "rise_constraint"), 0.12), (("hold_falling", "fall_constraint"), -0.12),
                           (("min_pulse_width", "rise_constraint"), 0.7)):
        assert all(threshold - 1e-9 <= value <= threshold + SEARCH_RELATIVE * abs(value)
                   for row in tables[key] for value in row)
    # a true start saves steps; a start three times off still finds the threshold
    assert started.count < plain.count if scale == 1.0 else started.count >= plain.count / 2


def test_scale_is_the_mean_delay_ratio():
    spec = ideal_spec("char_rcbuf")
    typical = {("Z", "A", "combinational", "cell_rise"): [[0.1]], ("Z", "A", "combinational", "cell_fall"): [[0.2]]}
    arc = Arc("Z", "A", "combinational", "positive_unate",
              {"cell_rise": Table([[0.12]]), "cell_fall": Table([[0.3]])})
    characteriser = Characteriser(spec, IDEAL, Corner("ss", "ss", 1.2, 125.0), None, typical)
    characteriser.scale_from([arc])
    assert characteriser.scale == pytest.approx((1.2 + 1.5) / 2)
    typical[("Z", "A", "setup_rising", "rise_constraint")] = [[0.2, 0.3], [0.4, 0.5]]
    assert characteriser.start("Z", "A", "setup_rising", "rise_constraint", 1, 0) == pytest.approx(0.4 * 1.35)


def test_scale_without_typical_delays_fails():
    characteriser = Characteriser(ideal_spec("char_rcbuf"), IDEAL, Corner("ss", "ss", 1.2, 125.0), None, {})
    arc = Arc("Z", "A", "combinational", "positive_unate", {"cell_rise": Table([[0.12]])})
    with pytest.raises(CharacteriseError, match="typical tables have none of its delays"):
        characteriser.scale_from([arc])


def test_start_of_a_table_the_typical_library_lacks_fails():
    characteriser = Characteriser(ideal_spec("char_rcbuf"), IDEAL, Corner("ss", "ss", 1.2, 125.0), None, {})
    characteriser.scale = 1.2
    with pytest.raises(CharacteriseError, match="no hold_rising rise_constraint of D to CLK"):
        characteriser.start("D", "CLK", "hold_rising", "rise_constraint", 0, 0)


def test_no_typical_library_gives_no_start():
    characteriser = Characteriser(ideal_spec("char_rcbuf"), IDEAL, Corner("tt", "tt", 1.2, 25.0), None)
    characteriser.scale_from([])
    assert characteriser.start("D", "CLK", "hold_rising", "rise_constraint", 0, 0) is None


# IDEAL CELLS

def rc_crossing(fraction, tau, ramp):
    """Time from the start of a linear input ramp until a first-order RC
    output has moved by `fraction` of its swing."""
    time = tau * math.log(tau / ramp * math.expm1(ramp / tau) / (1 - fraction))
    assert time > ramp, "the crossing falls inside the ramp, where the closed form does not hold"
    return time


@pytest.fixture(scope="module")
def rc_arcs(tmp_path_factory, tt):
    arcs = {}
    for name, function in (("char_rcbuf", "A"), ("char_rcinv", "!A")):
        folder = tmp_path_factory.mktemp(name)
        arcs[name] = characteriser(ideal_spec(name, function), IDEAL, tt, folder).combinational("A", "Z")
    return arcs


@pytest.mark.parametrize("name, sense", [("char_rcbuf", "positive_unate"), ("char_rcinv", "negative_unate")])
def test_rc_delay_and_transition(rc_arcs, name, sense):
    arc = rc_arcs[name]
    assert (arc.related, arc.output, arc.timing_type, arc.sense) == ("A", "Z", "combinational", sense)

    slew, load = 1, 1
    ramp = full_ramp(SLEWS[slew])
    for edge, resistance in (("rise", R_UP), ("fall", R_DOWN)):
        tau = resistance * (C_INTERNAL + LOADS[load])
        delay = rc_crossing(0.5, tau, ramp) - ramp / 2
        assert arc.tables[f"cell_{edge}"].values[slew][load] == pytest.approx(delay, rel=0.02)
        assert arc.tables[f"{edge}_transition"].values[slew][load] == pytest.approx(tau * math.log(4), rel=0.02)
        assert rc_crossing(0.2, tau, ramp) > ramp


def test_rc_energy_leaves_out_the_load(rc_arcs, tt):
    # The supply charges the internal 0.1 pF and the load; the cell's own
    # share is the former. A falling output draws nothing from VDD.
    tables = rc_arcs["char_rcbuf"].tables
    slew, load = 1, 3
    assert tables["rise_power"].values[slew][load] == pytest.approx(C_INTERNAL * tt.vdd ** 2, rel=0.02)
    assert abs(tables["fall_power"].values[slew][load]) < 0.002


def test_rc_fall_energy_at_the_slowest_slew(rc_arcs):
    tables = rc_arcs["char_rcinv"].tables
    assert abs(tables["fall_power"].values[-1][0]) < 0.002


def test_input_capacitance_and_leakage(tmp_path, tt):
    capacitance, _, leakage = characteriser(ideal_spec("char_rcbuf"), IDEAL, tt, tmp_path).pins_and_leakage()
    assert list(capacitance) == ["A"]
    rise, fall = capacitance["A"]
    assert rise == pytest.approx(C_INPUT, rel=0.02)
    assert fall == pytest.approx(C_INPUT, rel=0.02)
    assert [when for when, _ in leakage] == ["A", "!A", "A"]
    for _, power in leakage:
        assert power == pytest.approx(tt.vdd ** 2 / R_LEAK * 1e12, rel=0.002)


def test_capacitance_is_the_greatest_over_states(tmp_path, tt):
    # A carries 8 fF in its first state (B low), B in its second (A high), both 5 fF otherwise
    spec = ideal_spec("char_caps", inputs=("A", "B"), outputs=(), leakage=("A&B", "!A&B", "A&!B"))
    capacitance, _, _ = characteriser(spec, IDEAL, tt, tmp_path).pins_and_leakage()
    for pin in ("A", "B"):
        rise, fall = capacitance[pin]
        assert rise == pytest.approx(0.008, rel=0.02)
        assert fall == pytest.approx(0.008, rel=0.02)


def tribuf_spec(name):
    return ideal_spec(name, "A", inputs=("A", "TE_B"), three_state="TE_B",
                      leakage=("!A&!TE_B", "A&!TE_B", "!A&TE_B"))


def test_driver_left_at_nine_percent_is_off(tmp_path, tt, short_tables):
    assert DRIVER_OFF == 0.1
    enable, disable = characteriser(tribuf_spec("char_tribuf_off9"), IDEAL, tt, tmp_path).three_state("TE_B", "Z")
    assert (enable.timing_type, enable.sense) == ("three_state_enable", "negative_unate")
    assert (disable.timing_type, disable.sense) == ("three_state_disable", "positive_unate")

    # the conductance falls with TE_B to 9 %, so the current passes 10 % at 0.9 / 0.91 of the ramp
    ramp = full_ramp(short_tables)
    for edge in ("rise", "fall"):
        assert disable.tables[f"cell_{edge}"].values[0][0] == pytest.approx(ramp * (0.9 / 0.91 - 0.5), rel=0.02)


def test_driver_left_at_eleven_percent_is_not_off(tmp_path, tt, short_tables):
    with pytest.raises(CharacteriseError, match="TE_B does not turn Z off"):
        characteriser(tribuf_spec("char_tribuf_off11"), IDEAL, tt, tmp_path).three_state("TE_B", "Z")


class Kept(Exception):
    pass


def test_enable_decks_hold_the_output_from_the_operating_point(tt, monkeypatch):
    """Each pull is at its full conductance from 0 ns, and lets go PULL_LEAD before
    the 50 % point of TE_B less half its ramp."""
    decks = []

    def keep(self, named):
        decks.extend(named)
        raise Kept

    monkeypatch.setattr(Characteriser, "run", keep)
    with pytest.raises(Kept):
        characteriser(tribuf_spec("char_tribuf_pull"), IDEAL, tt, ROOT).three_state("TE_B", "Z")
    enables = [deck for name, deck in decks if "_enable_" in name]
    assert len(enables) == len(SLEWS)
    for slew, deck in zip(SLEWS, enables):
        pulls = [line for line in deck.lines if line.startswith("vpull")]
        assert len(pulls) == 2 * len(LOADS)
        full = full_ramp(slew)
        for line in pulls:
            points = pwl_points(line)
            assert points[0] == (0.0, PULL_S)
            assert points[-1][0] == pytest.approx(2.0 + full / 2 - PULL_LEAD, abs=1e-4) and points[-1][1] == 0.0
            assert all(value == PULL_S for _, value in points[:-1])


# EXTRACTED COLUMN DRIVER

@pytest.fixture(scope="session")
def coldrv_netlist():
    return extracted(COLDRV)


@pytest.fixture(scope="module")
def coldrv_spec():
    return read_specs(ROOT / "cells" / "liberty.toml", ROOT / "cells")[COLDRV]


def ngspice(folder, corner, netlist, title, lines, control):
    """Runs a deck of our own on the extracted netlist and returns what it prints."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/osdi/psp103.osdi\n")
    deck = [f"* {title}", f".lib {kit}/models/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
            f".include {netlist}", *lines, ".control", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M)}


def test_coldrv_off_output_capacitance(tmp_path, tt, coldrv_netlist, coldrv_spec, short_tables):
    capacitance, _, _ = characteriser(coldrv_spec, coldrv_netlist, tt, tmp_path / "char").pins_and_leakage()

    # small-signal C at 100 MHz with TE_B high, averaged over six biases across the swing
    vdd = tt.vdd
    biases = [(step + 0.5) / 6 * vdd for step in range(6)]
    lines = [f"vdd vdd 0 {vdd:g}", f"vte te 0 {vdd:g}"]
    control = ["ac lin 1 100meg 100meg"]
    index = 0
    for level in (0, 1):
        for bias in biases:
            lines += [f"va{index} a{index} 0 {level * vdd:g}", f"vz{index} z{index} 0 dc {bias:g} ac 1",
                      f"x{index} a{index} te z{index} vdd 0 {COLDRV}"]
            control += [f"let c{index} = -imag(i(vz{index})) / (2 * pi * 100e6)", f"print c{index}"]
            index += 1
    printed = ngspice(tmp_path / "ac", tt, coldrv_netlist, f"{COLDRV} Z with TE_B high", lines, control)
    averages = [sum(printed[f"c{level * 6 + step}"] for step in range(6)) / 6 * 1e12 for level in (0, 1)]

    rise, fall = capacitance["Z"]
    assert rise == pytest.approx(max(averages), rel=0.1)
    assert fall == pytest.approx(max(averages), rel=0.1)


def test_coldrv_disable_delay(tmp_path, tt, coldrv_netlist, coldrv_spec, short_tables):
    _, disable = characteriser(coldrv_spec, coldrv_netlist, tt, tmp_path / "char").three_state("TE_B", "Z")

    # Z held at mid-rail, TE_B rising with its 50 % point at 2 ns
    vdd = tt.vdd
    ramp = full_ramp(short_tables)
    edge = 2.0
    start = edge - ramp / 2
    lines = [f"vdd vdd 0 {vdd:g}", f"vte te 0 pwl(0 0 {start:g}n 0 {start + ramp:g}n {vdd:g})"]
    control = ["tran 1p 4n"]
    for index, level in enumerate((0, 1)):
        lines += [f"va{index} a{index} 0 {level * vdd:g}", f"vz{index} z{index} 0 {vdd / 2:g}",
                  f"x{index} a{index} te z{index} vdd 0 {COLDRV}"]
        control += [f"meas tran held{index} find i(vz{index}) at={start - 0.05:g}n",
                    f"let target{index} = held{index} / 10",
                    f"meas tran off{index} when i(vz{index})=$&target{index} td={start:g}n cross=1",
                    f"let delay{index} = (off{index} - {edge:g}n) * 1e9",
                    f"print delay{index}"]
    printed = ngspice(tmp_path / "meas", tt, coldrv_netlist, f"{COLDRV} TE_B turns Z off", lines, control)
    low, high = printed["delay0"], printed["delay1"]

    # A low leaves Z through the NMOS stack, whose gate follows TE_B through an inverter
    assert low > 2 * high
    assert disable.tables["cell_rise"].values[0][0] == pytest.approx(low, rel=0.03, abs=0.001)
    assert disable.tables["cell_fall"].values[0][0] == pytest.approx(high, rel=0.03, abs=0.001)
