import argparse
import dataclasses
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .characterise.characteriser import Characteriser
from .characterise.flop import FlopCharacteriser
from .characterise.logic import LogicError
from .characterise.spec import lef_area, read_specs
from .characterise.spice import Runner, SpiceError, read_corners
from .characterise.tables import CharacteriseError
from .generate.netlist import NetlistError
from .views.liberty import write_library
from .views.verilog import LOAD_VARIABLES, SLEW_VARIABLES, LibertyError, check_units, read_liberty

# POINTS
SLEW = 0.08                 # ns, 20 to 80 %
LOADS = (0.006, 0.06)       # pF, external load on the output
EDGES = ("rise", "fall")
TRANSITIONS = (0.02, 0.6)   # ns, constrained and clock pin alike

# FLIP-FLOP PINS
CLOCK = "CLK"
CLEAR = "RESET_B"
DATA = "D"

# FILES
LIMITS = "signoff/isopitch.limits.toml"
SIGNOFF_CONFIG = "signoff/isopitch.toml"
KIT_FUNCTIONS = "benches/kit_cells.toml"
SLICE_FUNCTIONS = "cells/liberty.toml"
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
KIT_LEF = STDCELL / "lef/sg13g2_stdcell.lef"
KIT_LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LIBERTY_CORNER = "tt"

DELAY_AXES = (SLEW_VARIABLES, LOAD_VARIABLES)
CONSTRAINT_AXES = (("constrained_pin_transition",), ("related_pin_transition",))


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    slice: str
    kit: str
    output: str
    arcs: tuple     # (related pin, timing_type)

    @property
    def title(self):
        return f"{self.slice} and {self.kit}"

    @property
    def kit_cells(self):
        return (self.kit,)


@dataclass(frozen=True)
class Gate:
    cell: str
    output: str
    inputs: tuple           # (slice pin, gate pin)
    from_q: str = ""        # gate pin on the flop's own Q, if any


@dataclass(frozen=True)
class FlopPair:
    slice: str
    flop: str
    outputs: tuple          # outputs that both sides have
    data: tuple             # data pins of the slice
    clear: bool = False     # both sides have RESET_B
    gate: Gate = None
    states: tuple = ()      # (slice state, flop state, gate state); empty where they do not line up

    @property
    def kit(self):
        return f"{self.flop} with {self.gate.cell}" if self.gate else self.flop

    @property
    def title(self):
        return f"{self.slice} and {self.kit}"

    @property
    def kit_cells(self):
        return (self.flop, self.gate.cell) if self.gate else (self.flop,)


TFFR_STATES = (
    ("!CLK&!T&RESET_B&!Q", "!CLK&!D&RESET_B&!Q", "!A&!B"),
    ("!CLK&T&RESET_B&Q", "!CLK&!D&RESET_B&Q", "A&B"),
    ("CLK&!T&!RESET_B", "CLK&!D&!RESET_B", "!A&!B"),
)
SRMUX_STATES = (
    ("!CLK&LOAD&P&SI&Q", "!CLK&D&RESET_B&Q", "A0&A1&S"),
    ("!CLK&!LOAD&!P&!SI&!Q", "!CLK&!D&RESET_B&!Q", "!A0&!A1&!S"),
    ("CLK&LOAD&!P&SI&!Q", "CLK&!D&RESET_B&!Q", "A0&!A1&S"),
)
XOR = Gate("sg13g2_xor2_1", "X", (("T", "A"),), from_q="B")
MUX = Gate("sg13g2_mux2_1", "X", (("LOAD", "S"), ("P", "A1"), ("SI", "A0")))

# The kit run lists the toggle flip-flop's states for sg13g2_dfrbp_1 and the
# readout bit's for sg13g2_dfrbpq_1 (benches/kit_cells.toml), so the other two
# comparisons show cell leakage only.
PAIRS = (
    Pair("isopitch_coldrv_2", "sg13g2_ebufn_2", "Z", (("A", "combinational"),)),
    Pair("isopitch_hitlatch_1", "sg13g2_dlhq_1", "Q", (("D", "combinational"), ("GATE", "rising_edge"))),
    FlopPair("isopitch_tffr_1", "sg13g2_dfrbp_1", ("Q", "Q_N"), ("T",), clear=True, gate=XOR,
             states=TFFR_STATES),
    FlopPair("isopitch_tffr_1", "sg13g2_dfrbp_1", ("Q", "Q_N"), ("T",), clear=True,
             states=tuple(state[:2] for state in TFFR_STATES)),
    FlopPair("isopitch_srmux_1", "sg13g2_dfrbp_1", ("Q",), ("LOAD", "P", "SI"), gate=MUX),
    FlopPair("isopitch_tffr_1", "sg13g2_dfrbpq_1", ("Q",), ("T",), clear=True),
    FlopPair("isopitch_srmux_1", "sg13g2_dfrbpq_1", ("Q",), ("LOAD", "P", "SI"),
             states=tuple(state[:2] for state in SRMUX_STATES)),
)


# TABLES

def bilinear(index_1, index_2, rows, x, y):
    """Value of a 2-D table at (x, y). Points outside the indices are refused
    rather than extrapolated."""
    def bracket(index, value, axis):
        if not index[0] <= value <= index[-1]:
            raise ComparisonError(f"{value:g} lies outside index_{axis} "
                                  f"({index[0]:g} to {index[-1]:g})")
        if len(index) == 1:
            return 0, 0, 0.0
        upper = min(bisect_right(index, value), len(index) - 1)
        lower = upper - 1
        return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

    i0, i1, s = bracket(index_1, x, 1)
    j0, j1, t = bracket(index_2, y, 2)
    low = rows[i0][j0] * (1 - t) + rows[i0][j1] * t
    high = rows[i1][j0] * (1 - t) + rows[i1][j1] * t
    return low * (1 - s) + high * s


def table_value(group, x, y, where, axes=DELAY_AXES):
    table = group.table
    if table is None:
        raise ComparisonError(f"{where}: {group.kind} has no values")
    if len(table.variables) != 2 or table.variables[0] not in axes[0] \
            or table.variables[1] not in axes[1]:
        shape = "slew by load" if axes == DELAY_AXES else "constrained by related transition"
        raise ComparisonError(f"{where}: {group.kind} is not a {shape} table")
    try:
        return bilinear(table.indices[0], table.indices[1], table.rows, x, y)
    except ComparisonError as error:
        raise ComparisonError(f"{where}: {group.kind}: {error}") from None


def worst(values):
    return max(values)


def worst_value(tables, x, y, where, axes=DELAY_AXES):
    return worst(table_value(table, x, y, where, axes) for table in tables)


# CELL FIGURES

def find_cell(library, name, path):
    found = [group for group in library.children("cell") if group.name == name]
    if not found:
        raise ComparisonError(f"{path}: no cell {name}")
    return found[0]


def find_pin(cell, name, path):
    found = [group for group in cell.children("pin") if group.name == name]
    if not found:
        raise ComparisonError(f"{path}: {cell.name} has no pin {name}")
    return found[0]


def pick_tables(pin, kind, related, timing_type, names, where):
    """The named tables of every matching group. Several groups for one arc
    (split by `when`) are all returned, so the caller can take the worst."""
    groups = [group for group in pin.children(kind)
              if (group.value("related_pin") or "").strip() == related
              and (kind != "timing" or (group.value("timing_type") or "combinational") == timing_type)]
    what = f"{related} to {pin.name} {timing_type}" if kind == "timing" else f"{related} to {pin.name}"
    if not groups:
        raise ComparisonError(f"{where}: no {kind} group for {what}")
    tables = {}
    for name in names:
        found = [table for group in groups for table in group.children(name)]
        if not found:
            raise ComparisonError(f"{where}: no {name} table for {what}")
        tables[name] = found
    return tables


def own_capacitance(pin, edge):
    value = pin.value(f"{edge}_capacitance") or pin.value("capacitance")
    return float(value) if value else 0.0


def input_capacitance(pin, edge, where):
    value = pin.value(f"{edge}_capacitance") or pin.value("capacitance")
    if value is None:
        raise ComparisonError(f"{where}: pin {pin.name} states no capacitance")
    return float(value)


def indexed_load(pin, edge, load, pin_in_index):
    # The kit indexes a pin that states its own capacitance by the load plus
    # that capacitance, so it is added back here.
    return load + (own_capacitance(pin, edge) if pin_in_index else 0.0)


def arc_figures(pin, related, timing_type, pin_in_index, where):
    """Delays and internal energy of one arc at SLEW and each of LOADS."""
    delays = pick_tables(pin, "timing", related, timing_type, ("cell_rise", "cell_fall"), where)
    powers = pick_tables(pin, "internal_power", related, timing_type, ("rise_power", "fall_power"), where)
    figures = {}
    energies = {}
    for load in LOADS:
        energies[load] = 0.0
        for edge in EDGES:
            index_load = indexed_load(pin, edge, load, pin_in_index)
            figures[("delay", related, pin.name, edge, load)] = worst_value(
                delays[f"cell_{edge}"], SLEW, index_load, where)
            energies[load] += worst_value(powers[f"{edge}_power"], SLEW, index_load, where)
    for load, energy in energies.items():
        figures[("energy", related, pin.name, load)] = energy
    return figures


def literals(when, where):
    text = when.replace("(", " ").replace(")", " ")
    if re.search(r"[|+^]", text):
        raise ComparisonError(f"{where}: leakage state {when} is not a product of pins")
    terms = [term.strip() for term in re.split(r"[&*]", text) if term.strip()]
    return frozenset((term.lstrip("!").strip(), not term.startswith("!")) for term in terms)


def leakage_state(states, when, where):
    """Leakage of a state. A library that splits the state further (the kit
    adds the stored level to a transparent latch) gives the worst of its parts."""
    wanted = literals(when, where)
    exact = [value for state, value in states if state == wanted]
    if exact:
        return exact[0]
    wider = [value for state, value in states if wanted < state]
    if not wider:
        raise ComparisonError(f"{where}: no leakage state {when}")
    return worst(wider)


def cell_area(cell, where):
    area = cell.value("area")
    if area is None:
        raise ComparisonError(f"{where}: no area")
    return float(area)


def cell_leakage(cell, where):
    total = cell.value("cell_leakage_power")
    if total is None:
        raise ComparisonError(f"{where}: no cell_leakage_power")
    return float(total)


def leakage_states(cell, where):
    states = []
    for group in cell.children("leakage_power"):
        if group.value("when") is None or group.value("value") is None:
            continue
        states.append((literals(group.value("when"), where), float(group.value("value"))))
    return states


def cell_figures(library, path, pair, name, states, pin_in_index=False):
    where = f"{path}: {name}"
    cell = find_cell(library, name, path)
    figures = {("area",): cell_area(cell, where)}

    pin = find_pin(cell, pair.output, path)
    for related, timing_type in pair.arcs:
        figures.update(arc_figures(pin, related, timing_type, pin_in_index, where))

    figures[("leakage", "cell")] = cell_leakage(cell, where)
    found = leakage_states(cell, where)
    for when in states:
        figures[("leakage", when)] = leakage_state(found, when, where)
    return figures


# FLIP-FLOP FIGURES

def outputs_of(cell):
    return [pin for pin in cell.children("pin") if (pin.value("direction") or "").strip('"') == "output"]


def clock_energy(cell, loads, pin_in_index, where):
    """Internal energy of one rise and one fall of every output on the clock
    arc, each output at its own load of (rise, fall)."""
    total = 0.0
    for pin in outputs_of(cell):
        powers = pick_tables(pin, "internal_power", CLOCK, "", ("rise_power", "fall_power"), where)
        for edge, load in zip(EDGES, loads[pin.name]):
            total += worst_value(powers[f"{edge}_power"], SLEW, indexed_load(pin, edge, load, pin_in_index), where)
    return total


def flop_delays(cell, pair, inner, pin_in_index, where):
    """Clock to output and clear delays at each of LOADS, Q carrying `inner`
    (rise, fall) on top of the external load."""
    figures = {}
    arcs = [(CLOCK, "rising_edge", output, EDGES) for output in pair.outputs]
    if pair.clear:
        arcs.append((CLEAR, "clear", "Q", ("fall",)))
    for related, timing_type, output, edges in arcs:
        pin = find_pin(cell, output, where)
        delays = pick_tables(pin, "timing", related, timing_type, tuple(f"cell_{edge}" for edge in edges), where)
        for load in LOADS:
            for edge in edges:
                extra = inner[EDGES.index(edge)] if output == "Q" else 0.0
                figures[("delay", related, output, edge, load)] = worst_value(
                    delays[f"cell_{edge}"], SLEW, indexed_load(pin, edge, load + extra, pin_in_index), where)
    return figures


def constraint_tables(cell, pin_name, timing_type, where):
    pin = find_pin(cell, pin_name, where)
    return pick_tables(pin, "timing", CLOCK, timing_type, ("rise_constraint", "fall_constraint"), where)


def flop_constraints(cell, pair, pins, kinds, where):
    """Setup and hold of each data pin at equal transitions, read from `pins`
    (slice pin -> flop pin)."""
    figures = {}
    for kind in kinds:
        for data in pair.data:
            tables = constraint_tables(cell, pins[data], f"{kind}_rising", where)
            for transition in TRANSITIONS:
                for edge in EDGES:
                    figures[(kind, data, edge, transition)] = worst_value(
                        tables[f"{edge}_constraint"], transition, transition, where, CONSTRAINT_AXES)
    return figures


def gate_setups(flop, gate, pair, pin_in_index, where):
    """Setup of each data pin through the gate: the gate's delay at the flop's D
    capacitance plus the flop's setup of D at the gate's output transition, for
    the worse D edge."""
    d_pin = find_pin(flop, DATA, where)
    setups = constraint_tables(flop, DATA, "setup_rising", where)
    output = find_pin(gate, pair.gate.output, where)
    figures = {}
    for data, gate_pin in pair.gate.inputs:
        names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
        tables = pick_tables(output, "timing", gate_pin, "combinational", names, where)
        for transition in TRANSITIONS:
            through = []
            for edge in EDGES:
                load = indexed_load(output, edge, input_capacitance(d_pin, edge, where), pin_in_index)
                delay = worst_value(tables[f"cell_{edge}"], transition, load, where)
                arrival = worst_value(tables[f"{edge}_transition"], transition, load, where)
                through.append(delay + worst_value(setups[f"{edge}_constraint"], arrival, transition,
                                                   where, CONSTRAINT_AXES))
            for edge in EDGES:
                figures[("setup", data, edge, transition)] = worst(through)
    return figures


def nominal_voltage(library, path):
    value = library.value("nom_voltage")
    if value is None:
        raise ComparisonError(f"{path}: no nom_voltage")
    return float(value)


def flop_figures(library, path, pair, kit, pin_in_index=False):
    """Figures of the slice (kit false) or of the kit flop with its gate."""
    flop = find_cell(library, pair.flop if kit else pair.slice, path)
    gate = find_cell(library, pair.gate.cell, path) if kit and pair.gate else None
    where = f"{path}: {flop.name}" + (f" and {gate.name}" if gate else "")
    figures = {("area",): cell_area(flop, where) + (cell_area(gate, where) if gate else 0.0)}

    # load on Q inside the pair
    q_input = find_pin(gate, pair.gate.from_q, where) if gate and pair.gate.from_q else None
    inner = tuple(input_capacitance(q_input, edge, where) if q_input else 0.0 for edge in EDGES)
    figures.update(flop_delays(flop, pair, inner, pin_in_index, where))

    # clock energy
    for load in LOADS:
        loads = {pin.name: (load, load) for pin in outputs_of(flop)}
        if q_input:
            loads["Q"] = (load + inner[0], load + inner[1])
        energy = clock_energy(flop, loads, pin_in_index, where)
        if q_input:
            energy += pair_net_energy(library, path, flop, gate, pair, pin_in_index, where)
        figures[("energy", CLOCK, None, load)] = energy

    # setup and hold; no hold through a gate
    pins = {data: DATA if kit else data for data in pair.data}
    if gate:
        figures.update(gate_setups(flop, gate, pair, pin_in_index, where))
    else:
        kinds = ("setup",) if pair.gate else ("setup", "hold")
        figures.update(flop_constraints(flop, pair, pins, kinds, where))

    # leakage
    cells = [flop] + ([gate] if gate else [])
    figures[("leakage", "cell")] = sum(cell_leakage(cell, where) for cell in cells)
    found = [leakage_states(cell, where) for cell in cells]
    for state in pair.states:
        if not kit:
            figures[("leakage", state[0])] = leakage_state(found[0], state[0], where)
            continue
        parts = state[1:len(cells) + 1]
        figures[("leakage", state[0])] = sum(leakage_state(states, when, where)
                                            for states, when in zip(found, parts))
    return figures


def pair_net_energy(library, path, flop, gate, pair, pin_in_index, where):
    """What the gate adds to one rise and one fall of Q: its internal energy
    from the pin on Q, at the flop's D capacitance, and the charge of the two
    nets between the cells (each rises once)."""
    d_pin = find_pin(flop, DATA, where)
    q_input = find_pin(gate, pair.gate.from_q, where)
    output = find_pin(gate, pair.gate.output, where)
    powers = pick_tables(output, "internal_power", pair.gate.from_q, "", ("rise_power", "fall_power"), where)
    energy = 0.0
    for edge in EDGES:
        load = indexed_load(output, edge, input_capacitance(d_pin, edge, where), pin_in_index)
        energy += worst_value(powers[f"{edge}_power"], SLEW, load, where)
    nets = input_capacitance(q_input, "rise", where) + input_capacitance(d_pin, "rise", where)
    return energy + nets * nominal_voltage(library, path) ** 2


def pair_figures(library, path, pair, kit, states, pin_in_index=False):
    if isinstance(pair, FlopPair):
        return flop_figures(library, path, pair, kit, pin_in_index)
    return cell_figures(library, path, pair, pair.kit if kit else pair.slice, states, pin_in_index)


def slice_states():
    data = tomllib.loads(need(SLICE_FUNCTIONS).read_text())
    states = {}
    for pair in PAIRS:
        states[pair.slice] = data.get(pair.slice, {}).get("leakage", [])
        if len(states[pair.slice]) != 3:
            raise ComparisonError(f"{SLICE_FUNCTIONS}: {pair.slice} does not list three leakage states")
        # a stale state map would compare states that the slice no longer lists
        listed = [state[0] for state in pair.states] if isinstance(pair, FlopPair) else []
        if listed and sorted(listed) != sorted(states[pair.slice]):
            raise ComparisonError(f"{SLICE_FUNCTIONS}: the leakage states of {pair.slice} are not those "
                                  f"that {pair.kit} is set beside ({', '.join(listed)})")
    return states


def read_library(path):
    path = need(path)
    library = read_liberty(path)
    check_units(library, path)
    unit = (library.value("leakage_power_unit") or "").replace(" ", "")
    if unit != "1pW":
        raise ComparisonError(f"{path}: leakage_power_unit is {unit!r}, not 1pW")
    return library


class Libraries:
    """Our libraries of one corner. Each cell must be in exactly one of them."""

    def __init__(self, paths):
        self.paths = [Path(path) for path in paths]
        self.libraries = [read_library(path) for path in self.paths]

    def holding(self, name):
        found = [(library, path) for library, path in zip(self.libraries, self.paths)
                 if any(group.name == name for group in library.children("cell"))]
        if not found:
            raise ComparisonError(f"{' and '.join(map(str, self.paths))}: no cell {name}")
        if len(found) > 1:
            raise ComparisonError(f"{name} is in both {found[0][1]} and {found[1][1]}")
        return found[0]


# KIT RUNS

def need(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such file")
    return path


def extract(cells, runs, jobs):
    # own folders, so that a sign-off running beside keeps its logs
    folder = Path(runs) / "extracted"
    command = ["signoff", "extract", SIGNOFF_CONFIG, "-j", str(jobs),
               "--out", str(Path(runs) / "extract"), "--to", str(folder), *cells]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise ComparisonError(f"signoff extract: {error.strerror}") from None
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines() or [f"exit {done.returncode}"]
        raise ComparisonError(f"signoff extract failed: {lines[-1]}")
    return {cell: need(folder / f"{cell}.spice") for cell in cells}


def kit_library_path(runs, corner):
    stem = Path(corner.lib).stem.removeprefix("isopitch_")
    return Path(runs) / f"kit_cells_{stem}.lib"


def characterise_cell(corner, spec, netlist, kit, runs):
    runner = Runner(Path(runs) / corner.name / spec.name, corner, 1)
    area = lef_area(kit / KIT_LEF, spec.name)
    kind = FlopCharacteriser if spec.flop else Characteriser
    result = kind(spec, netlist, corner, runner).characterise(area)
    print(f"{spec.name} {corner.name}: {result.runs} runs", flush=True)
    return result


def characterise_kit(corners, kit, netlists, runs, jobs):
    """Every kit cell at every corner, one ngspice run of each task at a time and
    `jobs` tasks at once. Writes one library a corner."""
    specs = read_specs(KIT_FUNCTIONS, kit / KIT_CDL)
    missing = sorted(set(netlists) - set(specs))
    if missing:
        raise ComparisonError(f"{KIT_FUNCTIONS}: no entry for {', '.join(missing)}")
    # the flip-flops take longest, then the latch
    order = sorted(netlists, key=lambda name: (not specs[name].flop, specs[name].kind != "sequential"))
    tasks = [(corner, name) for name in order for corner in corners]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {task: pool.submit(characterise_cell, task[0], specs[task[1]], netlists[task[1]], kit, runs)
                   for task in tasks}
        results = {task: future.result() for task, future in futures.items()}
    paths = []
    for corner in corners:
        path = kit_library_path(runs, corner)
        # the library takes its name from the corner's lib, which is ours
        write_library(path, dataclasses.replace(corner, lib=str(path)),
                      [results[(corner, name)] for name in netlists])
        paths.append(path)
    return paths


# REPORT

def read_columns(corners, ours, made, kit, made_by):
    """Figures of every pair from our libraries, the kit runs and the kit Liberty."""
    states = slice_states()
    columns, sources, counts = [], [], {}
    for corner, kit_path in zip(corners, made):
        libraries = Libraries(ours[corner.name])
        ran = read_library(kit_path)
        figures = {}
        for pair in PAIRS:
            library, path = libraries.holding(pair.slice)
            figures[pair.title] = pair_figures(library, path, pair, False, states[pair.slice])
        columns.append(Column("slice", corner.name, figures))
        columns.append(Column("kit", corner.name, {
            pair.title: pair_figures(ran, kit_path, pair, True, states[pair.slice]) for pair in PAIRS}))
        if [str(path) for path in libraries.paths] == [corner.lib]:
            sources.append((f"slice {corner.name}", f"committed {corner.lib}, made by `make lib`"))
        else:
            sources.append((f"slice {corner.name}",
                            " and ".join(map(str, libraries.paths)) + ", given with `--lib`"))
        sources.append((f"kit {corner.name}", f"{made_by}, library {kit_path}"))
        if corner.name != KIT_LIBERTY_CORNER:
            continue
        reference = read_library(kit / KIT_LIBERTY)
        columns.append(Column("kit Liberty", corner.name, {
            pair.title: pair_figures(reference, kit / KIT_LIBERTY, pair, True, states[pair.slice],
                                     pin_in_index=True)
            for pair in PAIRS}))
        cells = dict.fromkeys(name for pair in PAIRS for name in pair.kit_cells)
        counts = {name: len(find_cell(reference, name, KIT_LIBERTY).children("leakage_power"))
                  for name in cells}
        revision = (reference.value("revision") or "").strip("$ ").removeprefix("Revision: ")
        sources.append((f"kit Liberty {corner.name}",
                        f"kit Liberty {KIT_LIBERTY.stem}" + (f", revision {revision}" if revision else "")))
    return columns, sources, counts


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ComparisonError("git rev-parse --short HEAD failed") from None
    return f"{commit} with local changes" if changed else commit


@dataclass
class Column:
    role: str       # slice, kit or kit Liberty
    corner: str
    figures: dict   # pair title -> figures

    @property
    def heading(self):
        return f"{self.role} {self.corner}"


def row_label(key):
    kind = key[0]
    if kind == "area":
        return "area (um2)"
    if kind == "delay":
        _, related, output, edge, load = key
        return f"{related} to {output} {edge}, {load:g} pF (ns)"
    if kind == "energy":
        _, related, output, load = key
        arc = f"{related} to {output}" if output else related
        return f"{arc} energy, {load:g} pF (pJ)"
    if kind in ("setup", "hold"):
        _, pin, edge, transition = key
        return f"{pin} {kind}, {edge}, {transition:g} ns (ns)"
    state = key[1]
    return "leakage, cell (pW)" if state == "cell" else f"leakage, {state} (pW)"


def shown(key, value):
    return f"{value:.1f}" if key[0] == "leakage" else f"{value:.4f}"


def ratios(slice_figures, kit_figures, kind):
    return [slice_figures[key] / kit_figures[key] for key in slice_figures
            if key[0] == kind and kit_figures[key]]


def differences(slice_figures, kit_figures, kind):
    return [(slice_figures[key] - kit_figures[key]) * 1000 for key in slice_figures if key[0] == kind]


def spread(values, digits=2):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return low if low == high else f"{low} to {high}"


def deviation(ours, reference, kinds):
    return max(abs(ours[key] / reference[key] - 1) * 100 for key in reference
               if key[0] in kinds and reference[key])


def constraint_deviation(ours, reference):
    return max(abs(ours[key] - reference[key]) * 1000 for key in reference if key[0] in ("setup", "hold"))


def findings(pair, columns, corners):
    """Plain sentences on slice against kit cell, both from our runs."""
    by_corner = {}
    for column in columns:
        by_corner.setdefault(column.corner, {})[column.role] = column.figures[pair.title]
    ours, kit = by_corner[corners[0]]["slice"], by_corner[corners[0]]["kit"]
    lines = [f"- `{pair.slice}` takes {ours[('area',)]:.4f} um2 against {kit[('area',)]:.4f} um2 "
             f"for {' with '.join(f'`{name}`' for name in pair.kit_cells)} "
             f"({ours[('area',)] / kit[('area',)]:.2f} times)."]
    kit_name = "the kit pair's" if len(pair.kit_cells) > 1 else "the kit cell's"

    def over_corners(kind):
        parts = [f"{spread(ratios(by_corner[corner]['slice'], by_corner[corner]['kit'], kind))} times"
                 + (f" {kit_name}" if n == 0 else "") + f" at {corner}"
                 for n, corner in enumerate(corners)]
        return " and ".join(parts)

    def by_difference(kind):
        parts = [f"{spread(differences(by_corner[corner]['slice'], by_corner[corner]['kit'], kind), 0)} ps"
                 f" at {corner}" for corner in corners]
        return " and ".join(parts)

    lines.append(f"- Its delays are {over_corners('delay')}.")
    lines.append(f"- Its energies are {over_corners('energy')}.")
    for kind in ("setup", "hold"):
        if any(key[0] == kind for key in ours):
            lines.append(f"- Its {kind} times differ from {kit_name} by {by_difference(kind)} "
                         "(slice less kit).")
    lines.append(f"- Its leakage figures are {over_corners('leakage')}.")
    for column in columns:
        if column.role != "kit Liberty":
            continue
        reference = column.figures[pair.title]
        run = by_corner[column.corner]["kit"]
        parts = [f"{deviation(run, reference, ('delay',)):.0f} % in delay",
                 f"{deviation(run, reference, ('energy',)):.0f} % in energy",
                 f"{deviation(run, reference, ('leakage',)):.0f} % in leakage"]
        if any(key[0] in ("setup", "hold") for key in reference):
            parts.append(f"{constraint_deviation(run, reference):.0f} ps in setup and hold")
        subject = "Our runs of the pair differ" if len(pair.kit_cells) > 1 else f"Our run of `{pair.kit}` differs"
        lines.append(f"- {subject} from the kit Liberty by at most {', '.join(parts[:-1])} "
                     f"and {parts[-1]} at {column.corner}.")
    return lines


def formation(pair):
    """How the kit side of a flip-flop comparison is formed, in sentences."""
    flop = f"`{pair.flop}`"
    data = ", ".join(pair.data)
    if not pair.gate:
        lines = [f"- {flop} stands alone, without the logic in front of D that the slice holds, "
                 f"and its D is set beside each data pin of the slice ({data})."]
        if pair.clear:
            lines.append("- Both cells have RESET_B, so the clear arc RESET_B to Q is compared.")
        else:
            lines.append("- The slice has no reset, so RESET_B of the kit flip-flop is held high and its "
                         "clear arc is left out.")
        if pair.states:
            lines.append("- Leakage states are those of the slice, with D at the level that the slice's "
                         "own logic would feed it ("
                         + ", ".join(f"`{state}` as `{flop_state}`" for state, flop_state in pair.states)
                         + ").")
        else:
            lines.append(f"- The kit run lists leakage states of {flop} that do not line up with the "
                         "slice's, so only cell leakage is shown.")
        return lines

    gate = pair.gate
    gate_name = f"`{gate.cell}`"
    wiring = [f"{data_pin} on {gate_pin}" for data_pin, gate_pin in gate.inputs]
    if gate.from_q:
        wiring.append(f"Q on {gate.from_q}")
    reset = "" if pair.clear else ", RESET_B held high"
    lines = [f"- The pair is {flop} with {gate_name} in front of D ({', '.join(wiring)}, "
             f"{gate.output} on D{reset}). Its area and cell leakage are the sums of the two cells'."]
    if gate.from_q:
        lines.append(f"- CLK to Q and RESET_B to Q are the flop's at the external load plus the "
                     f"capacitance of the {gate.from_q} pin that Q drives (rise or fall capacitance by "
                     "the edge of Q). The other output is read at the external load alone.")
    else:
        lines.append("- Q drives no pin of the gate (SI comes from the previous bit), so CLK to Q is "
                     "the flop's at the external load.")
    lines.append(f"- The setup of {data} is the gate's delay at the flop's D capacitance plus the flop's "
                 "setup of D, read at the gate's output transition and the clock transition. The worse "
                 "of the two D edges is taken, so the rising and falling rows are the same figure.")
    lines.append(f"- The hold of {data} is left out, because neither library gives the gate a minimum "
                 "delay, and a hold through the gate needs one.")
    if gate.from_q:
        lines.append(f"- Energy is the flop's clock energy on every output, plus the gate's internal energy "
                     f"from {gate.from_q} at the flop's D capacitance, plus C times VDD squared of the "
                     f"two nets between the cells ({gate.from_q} rise capacitance and D rise capacitance), "
                     "which each rise once in a rise and a fall of Q.")
    else:
        lines.append("- Energy is the flop's clock energy, because no gate input moves when Q does.")
    if pair.states:
        lines.append("- Leakage states are the sum of the flop's and the gate's in the matching states ("
                     + ", ".join(f"`{state}` as `{flop_state}` and `{gate_state}`"
                                 for state, flop_state, gate_state in pair.states) + ").")
    else:
        lines.append(f"- The kit run lists leakage states of {flop} that do not line up with the "
                     "slice's, so only cell leakage is shown.")
    return lines


def report(columns, sources, corners, counts):
    lines = [
        "<!-- Generated by `make comparison` (isopitch/comparison.py). Do not edit by hand. -->",
        "",
        "# Slices beside their kit cells",
        "",
        "We set each slice beside the kit cell it stands in for. The kit cells are extracted from "
        "the kit's own layout by `signoff extract` and characterised by `isopitch.characterise` "
        "with the same decks and corners as the slices, so the slice and kit columns differ only "
        "in the cell. The kit's own Liberty is a second reference at tt. Its slow corner is at "
        "1.08 V, so it has no column at ss.",
        "",
        f"Delays are read at an input slew of {SLEW:g} ns (20 to 80 %) and external loads of "
        f"{LOADS[0]:g} and {LOADS[1]:g} pF, from 50 % to 50 %. Tables are interpolated bilinearly "
        "where a point falls between their indices. Energy is the internal energy of one output "
        "rise plus one output fall on the arc (rise_power plus fall_power of the internal_power "
        "group related to the arc's input), so it leaves out the charge of the load. A flip-flop's "
        "energy is that of its clock arc, summed over all of its outputs. Setup and hold are read "
        f"with the data pin and the clock at equal transitions of {TRANSITIONS[0]:g} and "
        f"{TRANSITIONS[1]:g} ns, the index points of our constraint tables. Leakage is "
        "cell_leakage_power and the three states of `cells/liberty.toml` where the kit cell's "
        "states line up with them. Where a library gives several groups for one figure, the worst "
        "is shown. Ratios and differences below the tables are slice against kit cell, both from "
        "our runs, over every row of a kind.",
        "",
        "A slice that holds logic in front of its flip-flop is set beside a kit flip-flop with the "
        "kit gate that does the same, and beside the bare kit flip-flop. The notes under each table "
        "say how the figures of the kit side are formed.",
        "",
    ]
    for pair in PAIRS:
        lines += [f"## {pair.title}", ""]
        lines.append("| figure | " + " | ".join(column.heading for column in columns) + " |")
        lines.append("|---|" + "---:|" * len(columns))
        for key in columns[0].figures[pair.title]:
            cells = [shown(key, column.figures[pair.title][key]) for column in columns]
            lines.append(f"| {row_label(key)} | " + " | ".join(cells) + " |")
        lines.append("")
        if isinstance(pair, FlopPair):
            lines += formation(pair)
            lines.append("")
        lines += findings(pair, columns, corners)
        lines.append("")
    lines += ["## Sources", ""]
    lines += [f"- {heading}: {source}" for heading, source in sources]
    lines += [
        "",
        "Five points differ in the kit Liberty:",
        "",
        "- It indexes the load of `sg13g2_ebufn_2` Z as the external load plus the pin's own rise "
        "or fall capacitance, so its tables are read at that sum. Our characteriser indexes the "
        "external load alone.",
        "- Its cell_leakage_power is the mean of its own states ("
        + ", ".join(f"{count} for `{name}`" for name, count in counts.items())
        + "), where ours is the mean of the three listed.",
        "- It splits the states of a transparent latch by Q, and those of a flip-flop by Q_N and "
        "of a gate by its output. Such a state is read as the worst of its parts (`D&GATE` from "
        "`D&GATE&Q`).",
        "- Its constraint tables start at 0.0186 ns, so they are interpolated at our points.",
        "- The clock energy of `sg13g2_dfrbp_1` grows with the load by about C times VDD squared on "
        "each output, as if it held the charge of the load, where that of `sg13g2_dfrbpq_1` and of our "
        "runs stays flat. Its energy rows are read as they stand.",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def our_libraries(corners, given):
    """Our libraries at each corner: the committed one, or those given with --lib."""
    chosen = {corner.name: [corner.lib] for corner in corners}
    named = {}
    for entry in given:
        corner, _, path = entry.partition("=")
        if corner not in chosen or not path:
            raise ComparisonError(f"--lib {entry}: expected CORNER=PATH with CORNER one of "
                                  f"{', '.join(chosen)}")
        named.setdefault(corner, []).append(path)
    chosen.update(named)
    for paths in chosen.values():
        for path in paths:
            need(path)
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isopitch.comparison")
    parser.add_argument("--out", default="doc/comparison.md", help="Markdown report to write")
    parser.add_argument("--runs", default="build/comparison", help="run folders and kit libraries go here")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=PATH",
                        help="our Liberty at a corner in place of the committed one; "
                             "repeat it to read several libraries at one corner")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ComparisonError("PDK_ROOT is not set")
        kit = Path(root)
        for path in (LIMITS, SIGNOFF_CONFIG, KIT_FUNCTIONS, kit / KIT_CDL, kit / KIT_LEF, kit / KIT_LIBERTY):
            need(path)
        corners = [corner for corner in read_corners(LIMITS) if corner.name in ("tt", "ss")]
        if [corner.name for corner in corners] != ["tt", "ss"]:
            raise ComparisonError(f"{LIMITS}: needs the corners tt and ss, in that order")
        ours = our_libraries(corners, args.lib)
        commit = git_commit()
        date = datetime.date.today().isoformat()

        jobs = max(1, args.jobs)
        kit_cells = list(dict.fromkeys(name for pair in PAIRS for name in pair.kit_cells))
        netlists = extract(kit_cells, args.runs, jobs)
        made = characterise_kit(corners, kit, netlists, args.runs, jobs)

        made_by = f"characterised at commit {commit} on {date}, runs in {args.runs}"
        columns, sources, counts = read_columns(corners, ours, made, kit, made_by)

        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(columns, sources, [corner.name for corner in corners], counts))
    except (ComparisonError, CharacteriseError, SpiceError, NetlistError, LogicError, LibertyError,
            tomllib.TOMLDecodeError) as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
