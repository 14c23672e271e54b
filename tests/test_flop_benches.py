import math
import re
import subprocess
from pathlib import Path

import pytest
from conftest import extracted

from isopitch.characterise.characteriser import Search
from isopitch.characterise.flop import FlopCharacteriser
from isopitch.characterise.spec import read_specs
from isopitch.characterise.spice import Runner, header, spiceinit
from isopitch.characterise.tables import CONSTRAINT_SLEWS, FIRST_BRACKET, SEARCH_RANGE, SETTLED, STANDING
from isopitch.views.verilog import read_liberty

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "isopitch_typ_1p20V_25C.lib"
LIBERTIES = {"tt": LIBERTY, "ss": ROOT / "lib" / "isopitch_slow_1p20V_125C.lib"}
CELL = "isopitch_tffr_1"

# POINTS AND BOUNDS
SHORT = 0.2            # share of a constraint moved toward its failing side
ENERGY_SLEW = 0.25     # ns, a grid point the sign-off does not use
ENERGY_LOAD = 0.06     # pF
ENERGY_BOUND = 1.15    # largest ratio either way, Liberty to bench
LEAKAGE_BOUND = 1.1    # largest ratio either way, Liberty to bench
QUIET_NS = 2000        # time of the leakage reading
STORE_BOUND = 1.05     # the specification's re-simulation bound on a table entry

# On the extracted netlist at tt, the energy bench read 21.68 and 21.24 fJ at the two
# toggling edges. A typical Liberty written by the characteriser gave 21.58 and 21.22 fJ,
# with windows that close 1.4 ns earlier.
TOGGLE_FJ = 21.68

# The leakage bench read 333.8, 407.9 and 363.8 pW in the three states at 2 us, and
# 336.5, 411.2 and 353.5 pW at 20 us. The same Liberty's operating points gave 336.5,
# 413.2 and 360.6 pW, so both readings were within 2 % of them.
QUIET_PW = 363.8


class MissingFigure(LookupError):
    pass


# LIBERTY FIGURES

def liberty_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise MissingFigure(f"{path}: no such Liberty")
    found = [group for group in read_liberty(path).children("cell") if group.name == name]
    if not found:
        raise MissingFigure(f"{path}: no cell {name}")
    return found[0]


def pin_of(cell, name):
    found = [group for group in cell.children("pin") if group.name == name]
    if not found:
        raise MissingFigure(f"{cell.name}: no pin {name}")
    return found[0]


def entry(group, where, **axes):
    """The table entry at the index values given by variable name."""
    table = group.table
    if table is None:
        raise MissingFigure(f"{where}: no values")
    position = []
    for variable, index in zip(table.variables, table.indices):
        if variable not in axes:
            raise MissingFigure(f"{where}: unexpected axis {variable}")
        hits = [i for i, point in enumerate(index) if math.isclose(point, axes[variable], rel_tol=1e-6)]
        if not hits:
            raise MissingFigure(f"{where}: no {variable} of {axes[variable]:g}")
        position.append(hits[0])
    if len(position) != len(axes):
        raise MissingFigure(f"{where}: {len(position)} axes where {len(axes)} were expected")
    row = table.rows[position[0]] if len(position) == 2 else table.rows[0]
    return row[position[-1]]


def constraint(cell, pin, timing_type, name, constrained, related):
    where = f"{cell.name} {pin} {timing_type} {name}"
    for timing in pin_of(cell, pin).children("timing"):
        if timing.value("related_pin") == "CLK" and timing.value("timing_type") == timing_type:
            for table in timing.children(name):
                return entry(table, where, constrained_pin_transition=constrained,
                             related_pin_transition=related)
    raise MissingFigure(f"{where}: no table")


def power(cell, pin, name, slew, load):
    where = f"{cell.name} {pin} internal_power {name} related to CLK"
    for group in pin_of(cell, pin).children("internal_power"):
        if group.value("related_pin") == "CLK":
            for table in group.children(name):
                return entry(table, where, input_transition_time=slew, total_output_net_capacitance=load)
    raise MissingFigure(f"{where}: no table")


def leakage(cell, when):
    for group in cell.children("leakage_power"):
        if group.value("when") == when and group.value("value") is not None:
            return float(group.value("value"))
    raise MissingFigure(f"{cell.name}: no leakage_power when {when}")


# AGREEMENT

def within(measured, table, bound):
    return measured > 0 and table > 0 and 1 / bound <= table / measured <= bound


def energy_agrees(measured, table):
    return within(measured, table, ENERGY_BOUND)


def leakage_agrees(measured, table):
    return within(measured, table, LEAKAGE_BOUND)


# BENCHES

def run_bench(name, folder, corner, netlist, wanted, **params):
    """Runs a deck of benches/ with its .param values set, and gives what it measures."""
    text = (BENCHES / name).read_text()
    for key, value in params.items():
        text, count = re.subn(rf"^\.param {key}=\S+", f".param {key}={value:.9g}", text, flags=re.M)
        if count != 1:
            pytest.fail(f"{name}: {count} lines set .param {key}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "corner.spice").write_text(header(corner) + "\n")
    (folder / "cell.spice").write_text(f".include {Path(netlist).resolve()}\n")
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    bad = [line for line in output.splitlines() if "failed" in line.lower() or line.lower().startswith("error")]
    if done.returncode != 0 or bad:
        pytest.fail(f"{folder / name}: ngspice failed: {bad[0] if bad else done.returncode}")
    values = {key.lower(): float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", output, re.M)}
    missing = [key for key in wanted if key not in values]
    if missing:
        pytest.fail(f"{folder / name}: no measurement of {', '.join(missing)}")
    return values


def works(values, index, expect, holds, vdd):
    """Q settled at the expected rail and, where it keeps its level, never moved half its swing."""
    if abs(values[f"q{index}_end"] - expect * vdd) > SETTLED * vdd:
        return False
    if holds:
        peak = values[f"q{index}_high"] if expect == 0 else values[f"q{index}_low"]
        return abs(peak - expect * vdd) < STANDING * vdd
    return True


def constraint_verdicts(folder, corner, netlist, kind, level, figure, t_slew, clk_slew):
    """Whether the flop works with the T edge at the figure and short of it, by stored level."""
    wanted = [f"q{index}_{name}" for index in range(4) for name in ("end", "high", "low")]
    values = run_bench("tffr_constraint.sp", folder, corner, netlist, wanted, hold=int(kind == "hold"), level=level,
                       figure=figure, short=SHORT, t_slew=t_slew, clk_slew=clk_slew)
    # T at the clock edge is the new level for a setup and the old one for a hold
    t_at_clock = level if kind == "setup" else 1 - level
    verdicts = {}
    for index, (point, stored) in enumerate((("figure", 0), ("figure", 1), ("short", 0), ("short", 1))):
        expect = t_at_clock ^ stored
        verdicts[(point, stored)] = works(values, index, expect, expect == stored, corner.vdd)
    return verdicts


# FIXTURES

@pytest.fixture(scope="module")
def tt(corners):
    return corners["tt"]


@pytest.fixture(scope="session")
def netlist():
    return extracted(CELL)


@pytest.fixture(scope="module")
def cell():
    return liberty_cell(LIBERTY, CELL)


# SETUP AND HOLD

@pytest.mark.parametrize("kind, level", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)],
                         ids=["setup_rising-rise_constraint", "setup_rising-fall_constraint",
                              "hold_rising-rise_constraint", "hold_rising-fall_constraint"])
def test_t_constraint_at_0p6_0p6(tmp_path, tt, netlist, cell, kind, level):
    """T to CLK, the entry at 0.6 ns on both pins."""
    name = "rise_constraint" if level else "fall_constraint"
    slew = CONSTRAINT_SLEWS[1]
    figure = constraint(cell, "T", f"{kind}_rising", name, slew, slew)
    verdicts = constraint_verdicts(tmp_path, tt, netlist, kind, level, figure, slew, slew)

    assert verdicts[("figure", 0)] and verdicts[("figure", 1)], f"{kind} {name} {figure:g} ns: {verdicts}"
    # the entry is the worse of the two stored levels, so that one at least must fail short of it
    assert not (verdicts[("short", 0)] and verdicts[("short", 1)]), f"{kind} {name} {figure:g} ns: {verdicts}"


def test_setup_search_of_t_against_the_bench(tmp_path, tt, netlist):
    """The characteriser's own search for the T setup at 0.02 ns on both pins."""
    spec = read_specs(ROOT / "cells" / "liberty.toml", ROOT / "cells")[CELL]
    flop = FlopCharacteriser(spec, netlist, tt, Runner(tmp_path / "char", tt))
    # a stored 0 sets this entry, and its search needs no clock pulse to prepare it
    state = next(state for state in flop._sensitised("T", 1, "setup") if state[1] == 0)
    key = (("setup", "T", 1), state, 0, 0)
    search = Search(key, *FIRST_BRACKET["setup"], *SEARCH_RANGE)
    figure = flop.bisect([search], flop._data_edge, flop.q)[key]

    slew = CONSTRAINT_SLEWS[0]
    verdicts = constraint_verdicts(tmp_path / "bench", tt, netlist, "setup", 1, figure, slew, slew)
    _, stored = state
    assert verdicts[("figure", stored)], f"stored {stored}, setup {figure:g} ns: {verdicts}"
    assert not verdicts[("short", stored)], f"stored {stored}, setup {figure:g} ns: {verdicts}"


# TOGGLE ENERGY

@pytest.fixture(scope="module")
def toggles(tmp_path_factory, tt, netlist):
    wanted = ["q_up", "q_down", "energy_up", "energy_down"]
    return run_bench("tffr_energy.sp", tmp_path_factory.mktemp("energy"), tt, netlist, wanted,
                     clk_slew=ENERGY_SLEW, load=ENERGY_LOAD)


@pytest.mark.parametrize("edge, stored, rising, falling", [("up", 1, "Q", "Q_N"), ("down", 0, "Q_N", "Q")],
                         ids=["Q-rise_power-plus-Q_N-fall_power", "Q_N-rise_power-plus-Q-fall_power"])
def test_toggle_energy_at_0p25_0p06(toggles, tt, cell, edge, stored, rising, falling):
    """Internal energy of a rising CLK edge at which Q toggles. The Liberty splits it
    equally between the output that rises and the one that falls."""
    assert abs(toggles[f"q_{edge}"] - stored * tt.vdd) <= SETTLED * tt.vdd
    table = (power(cell, rising, "rise_power", ENERGY_SLEW, ENERGY_LOAD)
             + power(cell, falling, "fall_power", ENERGY_SLEW, ENERGY_LOAD))
    measured = toggles[f"energy_{edge}"]
    assert energy_agrees(measured, table), f"Liberty {table * 1e3:.2f} fJ, bench {measured * 1e3:.2f} fJ"


def test_energy_bound():
    toggle = TOGGLE_FJ * 1e-3
    assert energy_agrees(toggle, toggle)
    assert energy_agrees(toggle, toggle * ENERGY_BOUND * 0.99)
    assert not energy_agrees(toggle, toggle * ENERGY_BOUND * 1.01)
    assert not energy_agrees(toggle, toggle / ENERGY_BOUND / 1.01)
    # not shared between the two outputs, or one share only
    assert not energy_agrees(toggle, 2 * toggle)
    assert not energy_agrees(toggle, toggle / 2)
    assert not energy_agrees(toggle, 0.0)


# LEAKAGE

@pytest.fixture(scope="module")
def quiet(tmp_path_factory, tt, netlist):
    wanted = [f"{name}{index}" for index in range(3) for name in ("q", "power")]
    return run_bench("tffr_leakage.sp", tmp_path_factory.mktemp("leakage"), tt, netlist, wanted, quiet=QUIET_NS)


@pytest.mark.parametrize("index, when, stored", [(0, "!CLK&!T&RESET_B&!Q", 0), (1, "!CLK&T&RESET_B&Q", 1),
                                                 (2, "CLK&!T&!RESET_B", 0)],
                         ids=["!CLK&!T&RESET_B&!Q", "!CLK&T&RESET_B&Q", "CLK&!T&!RESET_B"])
def test_leakage_after_a_long_transient(quiet, tt, cell, index, when, stored):
    """leakage_power of each state against the power of every source, read 2 us into a
    quiet transient."""
    assert abs(quiet[f"q{index}"] - stored * tt.vdd) <= SETTLED * tt.vdd
    table = leakage(cell, when)
    measured = quiet[f"power{index}"]
    assert leakage_agrees(measured, table), f"{when}: Liberty {table:.1f} pW, bench {measured:.1f} pW"


def test_leakage_bound():
    assert leakage_agrees(QUIET_PW, QUIET_PW * LEAKAGE_BOUND * 0.99)
    assert not leakage_agrees(QUIET_PW, QUIET_PW * LEAKAGE_BOUND * 1.01)
    assert not leakage_agrees(QUIET_PW, QUIET_PW / LEAKAGE_BOUND / 1.01)
    assert not leakage_agrees(QUIET_PW, 2 * QUIET_PW)
    assert not leakage_agrees(QUIET_PW, -QUIET_PW)


# READOUT BIT CLOCK ENERGY

@pytest.mark.parametrize("corner_name, slew, load", [("tt", 1.5, 0.001), ("tt", 1.5, 0.2), ("ss", 1.5, 0.001),
                                                      ("ss", 1.5, 0.2), ("ss", 0.6, 0.06)])
def test_srmux_store_one_energy(tmp_path, corners, corner_name, slew, load):
    """rise_power of Q related to CLK: the clock edge that stores 1 over a stored 0,
    with P set 12 ns before it."""
    corner = corners[corner_name]
    values = run_bench("srmux_energy.sp", tmp_path, corner, extracted("isopitch_srmux_1"),
                       ["q_before", "q_after", "energy"], clk_slew=slew, load=load)
    assert abs(values["q_before"]) <= SETTLED * corner.vdd
    assert abs(values["q_after"] - corner.vdd) <= SETTLED * corner.vdd
    table = power(liberty_cell(LIBERTIES[corner_name], "isopitch_srmux_1"), "Q", "rise_power", slew, load)
    measured = values["energy"]
    assert within(measured, table, STORE_BOUND), f"Liberty {table * 1e3:.2f} fJ, bench {measured * 1e3:.2f} fJ"


def test_store_bound():
    stored = 13.93e-3
    assert within(stored, stored * STORE_BOUND * 0.99, STORE_BOUND)
    assert not within(stored, stored * STORE_BOUND * 1.01, STORE_BOUND)
    assert not within(stored, stored / STORE_BOUND / 1.01, STORE_BOUND)
    assert not within(stored, -68.58e-3, STORE_BOUND)


# MISSING FIGURES

PARTIAL = CASES / "flop_tffr_partial.lib"


def test_partial_liberty_is_read():
    assert power(liberty_cell(PARTIAL, CELL), "Q", "rise_power", ENERGY_SLEW, ENERGY_LOAD) == 0.011
    assert leakage(liberty_cell(PARTIAL, CELL), "!CLK&T&RESET_B&Q") == 413.0


@pytest.mark.parametrize("lookup", [
    lambda cell: constraint(cell, "T", "setup_rising", "rise_constraint", 0.6, 0.6),
    lambda cell: constraint(cell, "T", "setup_rising", "fall_constraint", 0.6, 0.6),
    lambda cell: constraint(cell, "T", "hold_rising", "rise_constraint", 0.6, 0.6),
    lambda cell: power(cell, "Q", "fall_power", ENERGY_SLEW, ENERGY_LOAD),
    lambda cell: power(cell, "Q_N", "fall_power", ENERGY_SLEW, ENERGY_LOAD),
    lambda cell: power(cell, "Q", "rise_power", 0.6, ENERGY_LOAD),
    lambda cell: leakage(cell, "!CLK&!T&RESET_B&!Q"),
], ids=["entry-not-in-index", "no-fall-table", "no-hold", "no-fall-power", "no-power-on-pin", "slew-not-in-index",
        "no-leakage-state"])
def test_missing_figure_fails(lookup):
    with pytest.raises(MissingFigure):
        lookup(liberty_cell(PARTIAL, CELL))


@pytest.mark.parametrize("path, name", [(PARTIAL, "isopitch_srmux_1"), (CASES / "no_such.lib", CELL)],
                         ids=["no-cell", "no-file"])
def test_missing_cell_fails(path, name):
    with pytest.raises(MissingFigure):
        liberty_cell(path, name)
