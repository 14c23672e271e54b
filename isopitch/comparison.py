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
from .characterise.logic import LogicError
from .characterise.spec import lef_area, read_specs
from .characterise.spice import Runner, SpiceError, read_corners
from .characterise.tables import CharacteriseError
from .generate.netlist import NetlistError
from .views.liberty import write_library
from .views.verilog import LOAD_VARIABLES, SLEW_VARIABLES, LibertyError, check_units, read_liberty

# POINTS
SLEW = 0.08             # ns, 20 to 80 %
LOADS = (0.006, 0.06)   # pF, external load on the output
EDGES = ("rise", "fall")

# FILES
LIMITS = "signoff/isopitch.limits.toml"
SIGNOFF_CONFIG = "signoff/isopitch.toml"
KIT_FUNCTIONS = "benches/kit_cells.toml"
SLICE_FUNCTIONS = "cells/liberty.toml"
EXTRACTED = Path("build/extracted")
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
KIT_LEF = STDCELL / "lef/sg13g2_stdcell.lef"
KIT_LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LIBERTY_CORNER = "tt"


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    slice: str
    kit: str
    output: str
    arcs: tuple     # (related pin, timing_type)


PAIRS = (
    Pair("isopitch_coldrv_2", "sg13g2_ebufn_2", "Z", (("A", "combinational"),)),
    Pair("isopitch_hitlatch_1", "sg13g2_dlhq_1", "Q", (("D", "combinational"), ("GATE", "rising_edge"))),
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


def table_value(group, slew, load, where):
    table = group.table
    if table is None:
        raise ComparisonError(f"{where}: {group.kind} has no values")
    if len(table.variables) != 2 or table.variables[0] not in SLEW_VARIABLES \
            or table.variables[1] not in LOAD_VARIABLES:
        raise ComparisonError(f"{where}: {group.kind} is not a slew by load table")
    try:
        return bilinear(table.indices[0], table.indices[1], table.rows, slew, load)
    except ComparisonError as error:
        raise ComparisonError(f"{where}: {group.kind}: {error}") from None


def worst(values):
    return max(values)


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


def arc_figures(pin, related, timing_type, pin_in_index, where):
    """Delays and internal energy of one arc at SLEW and each of LOADS."""
    delays = pick_tables(pin, "timing", related, timing_type, ("cell_rise", "cell_fall"), where)
    powers = pick_tables(pin, "internal_power", related, timing_type, ("rise_power", "fall_power"), where)
    figures = {}
    energies = {}
    for load in LOADS:
        energies[load] = 0.0
        for edge in EDGES:
            # The kit indexes a pin that states its own capacitance by the
            # load plus that capacitance, so it is added back here.
            index_load = load + (own_capacitance(pin, edge) if pin_in_index else 0.0)
            figures[("delay", related, edge, load)] = worst(
                table_value(table, SLEW, index_load, where) for table in delays[f"cell_{edge}"])
            energies[load] += worst(
                table_value(table, SLEW, index_load, where) for table in powers[f"{edge}_power"])
    for load, energy in energies.items():
        figures[("energy", related, load)] = energy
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


def cell_figures(library, path, pair, name, leakage_states, pin_in_index=False):
    where = f"{path}: {name}"
    cell = find_cell(library, name, path)
    figures = {}
    area = cell.value("area")
    if area is None:
        raise ComparisonError(f"{where}: no area")
    figures[("area",)] = float(area)

    pin = find_pin(cell, pair.output, path)
    for related, timing_type in pair.arcs:
        figures.update(arc_figures(pin, related, timing_type, pin_in_index, where))

    total = cell.value("cell_leakage_power")
    if total is None:
        raise ComparisonError(f"{where}: no cell_leakage_power")
    figures[("leakage", "cell")] = float(total)
    states = []
    for group in cell.children("leakage_power"):
        if group.value("when") is None or group.value("value") is None:
            continue
        states.append((literals(group.value("when"), where), float(group.value("value"))))
    for when in leakage_states:
        figures[("leakage", when)] = leakage_state(states, when, where)
    return figures


def slice_states():
    data = tomllib.loads(need(SLICE_FUNCTIONS).read_text())
    states = {}
    for pair in PAIRS:
        states[pair.slice] = data.get(pair.slice, {}).get("leakage", [])
        if len(states[pair.slice]) != 3:
            raise ComparisonError(f"{SLICE_FUNCTIONS}: {pair.slice} does not list three leakage states")
    return states


def read_library(path):
    path = need(path)
    library = read_liberty(path)
    check_units(library, path)
    unit = (library.value("leakage_power_unit") or "").replace(" ", "")
    if unit != "1pW":
        raise ComparisonError(f"{path}: leakage_power_unit is {unit!r}, not 1pW")
    return library


# KIT RUNS

def need(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: no such file")
    return path


def extract(cells):
    try:
        done = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, *cells],
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise ComparisonError(f"signoff extract: {error.strerror}") from None
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines() or [f"exit {done.returncode}"]
        raise ComparisonError(f"signoff extract failed: {lines[-1]}")
    return {cell: need(EXTRACTED / f"{cell}.spice") for cell in cells}


def kit_library_path(runs, corner):
    stem = Path(corner.lib).stem.removeprefix("isopitch_")
    return Path(runs) / f"kit_cells_{stem}.lib"


def characterise_corner(corner, specs, netlists, kit, runs, jobs):
    results = []
    for name, spec in specs.items():
        runner = Runner(Path(runs) / corner.name / name, corner, jobs)
        area = lef_area(kit / KIT_LEF, name)
        result = Characteriser(spec, netlists[name], corner, runner).characterise(area)
        print(f"{name} {corner.name}: {result.runs} runs", flush=True)
        results.append(result)
    path = kit_library_path(runs, corner)
    # the library takes its name from the corner's lib, which is ours
    write_library(path, dataclasses.replace(corner, lib=str(path)), results)
    return path


def characterise_kit(corners, kit, netlists, runs, jobs):
    specs = read_specs(KIT_FUNCTIONS, kit / KIT_CDL)
    # the latch comes first, as it takes longest
    specs = dict(sorted(specs.items(), key=lambda item: item[1].kind != "sequential"))
    workers = min(len(corners), jobs)
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(characterise_corner, corner, specs, netlists, kit, runs,
                               max(1, jobs // workers)) for corner in corners]
        return [future.result() for future in futures]


# REPORT

def read_columns(corners, made, kit, made_by):
    """Figures of every pair from our libraries, the kit runs and the kit Liberty."""
    states = slice_states()
    columns, sources, counts = [], [], {}
    for corner, kit_path in zip(corners, made):
        ours = read_library(corner.lib)
        ran = read_library(kit_path)
        columns.append(Column("slice", corner.name, {
            pair.slice: cell_figures(ours, corner.lib, pair, pair.slice, states[pair.slice])
            for pair in PAIRS}))
        columns.append(Column("kit", corner.name, {
            pair.slice: cell_figures(ran, kit_path, pair, pair.kit, states[pair.slice])
            for pair in PAIRS}))
        sources.append((f"slice {corner.name}", f"committed {corner.lib}, made by `make lib`"))
        sources.append((f"kit {corner.name}", f"{made_by}, library {kit_path}"))
        if corner.name != KIT_LIBERTY_CORNER:
            continue
        reference = read_library(kit / KIT_LIBERTY)
        columns.append(Column("kit Liberty", corner.name, {
            pair.slice: cell_figures(reference, kit / KIT_LIBERTY, pair, pair.kit, states[pair.slice],
                                     pin_in_index=True)
            for pair in PAIRS}))
        counts = {pair.kit: len(find_cell(reference, pair.kit, KIT_LIBERTY).children("leakage_power"))
                  for pair in PAIRS}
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
    figures: dict   # slice name -> figures

    @property
    def heading(self):
        return f"{self.role} {self.corner}"


def row_label(key, pair):
    kind = key[0]
    if kind == "area":
        return "area (um2)"
    if kind == "delay":
        _, related, edge, load = key
        return f"{related} to {pair.output} {edge}, {load:g} pF (ns)"
    if kind == "energy":
        _, related, load = key
        return f"{related} to {pair.output} energy, {load:g} pF (pJ)"
    state = key[1]
    return "leakage, cell (pW)" if state == "cell" else f"leakage, {state} (pW)"


def shown(key, value):
    return f"{value:.1f}" if key[0] == "leakage" else f"{value:.4f}"


def ratios(slice_figures, kit_figures, kind):
    return [slice_figures[key] / kit_figures[key] for key in slice_figures
            if key[0] == kind and kit_figures[key]]


def spread(values):
    low, high = min(values), max(values)
    return f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"


def deviation(ours, reference, kinds):
    return max(abs(ours[key] / reference[key] - 1) * 100 for key in reference
               if key[0] in kinds and reference[key])


def findings(pair, columns, corners):
    """Plain sentences on the ratios of slice to kit cell, both from our runs."""
    by_corner = {}
    for column in columns:
        by_corner.setdefault(column.corner, {})[column.role] = column.figures[pair.slice]
    ours, kit = by_corner[corners[0]]["slice"], by_corner[corners[0]]["kit"]
    lines = [f"- `{pair.slice}` takes {ours[('area',)]:.4f} um2 against {kit[('area',)]:.4f} um2 "
             f"for `{pair.kit}` ({ours[('area',)] / kit[('area',)]:.2f} times)."]

    def over_corners(kind):
        parts = [f"{spread(ratios(by_corner[corner]['slice'], by_corner[corner]['kit'], kind))} times"
                 + (" the kit cell's" if n == 0 else "") + f" at {corner}"
                 for n, corner in enumerate(corners)]
        return " and ".join(parts)

    lines.append(f"- Its delays are {over_corners('delay')}.")
    lines.append(f"- Its energies are {over_corners('energy')}.")
    lines.append(f"- Its leakage figures are {over_corners('leakage')}.")
    for column in columns:
        if column.role == "kit Liberty":
            reference = column.figures[pair.slice]
            run = by_corner[column.corner]["kit"]
            lines.append(f"- Our run of `{pair.kit}` differs from the kit Liberty by at most "
                         f"{deviation(run, reference, ('delay',)):.0f} % in delay, "
                         f"{deviation(run, reference, ('energy',)):.0f} % in energy and "
                         f"{deviation(run, reference, ('leakage',)):.0f} % in leakage at {column.corner}.")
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
        "group related to the arc's input), so it leaves out the charge of the load. Leakage is "
        "cell_leakage_power and the three states of `cells/liberty.toml`. Where a library gives "
        "several groups for one figure, the worst is shown. Ratios below the tables are slice over "
        "kit cell, both from our runs, over every row of a kind.",
        "",
    ]
    for pair in PAIRS:
        lines += [f"## {pair.slice} and {pair.kit}", ""]
        lines.append("| figure | " + " | ".join(column.heading for column in columns) + " |")
        lines.append("|---|" + "---:|" * len(columns))
        for key in columns[0].figures[pair.slice]:
            cells = [shown(key, column.figures[pair.slice][key]) for column in columns]
            lines.append(f"| {row_label(key, pair)} | " + " | ".join(cells) + " |")
        lines.append("")
        lines += findings(pair, columns, corners)
        lines.append("")
    lines += ["## Sources", ""]
    lines += [f"- {heading}: {source}" for heading, source in sources]
    lines += [
        "",
        "Three points differ in the kit Liberty:",
        "",
        "- It indexes the load of `sg13g2_ebufn_2` Z as the external load plus the pin's own rise "
        "or fall capacitance, so its tables are read at that sum. Our characteriser indexes the "
        "external load alone.",
        "- Its cell_leakage_power is the mean of its own states ("
        + ", ".join(f"{count} for `{name}`" for name, count in counts.items())
        + "), where ours is the mean of the three listed.",
        "- It splits the states of a transparent latch by Q. Such a state is read as the worst of "
        "its parts (`D&GATE` from `D&GATE&Q`).",
    ]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="isopitch.comparison")
    parser.add_argument("--out", default="doc/comparison.md", help="Markdown report to write")
    parser.add_argument("--runs", default="build/comparison", help="run folders and kit libraries go here")
    parser.add_argument("--jobs", type=int, default=1)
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
        for corner in corners:
            need(corner.lib)
        commit = git_commit()
        date = datetime.date.today().isoformat()

        netlists = extract([pair.kit for pair in PAIRS])
        made = characterise_kit(corners, kit, netlists, args.runs, max(1, args.jobs))

        made_by = f"characterised by `make comparison` at commit {commit} on {date}, runs in {args.runs}"
        columns, sources, counts = read_columns(corners, made, kit, made_by)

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
