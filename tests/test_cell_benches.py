import pytest
from conftest import extracted
from test_flop_benches import LIBERTIES, STORE_BOUND, MissingFigure, entry, liberty_cell, pin_of, run_bench, within

from isopitch.characterise.tables import SETTLED, STANDING

# POINTS AND BOUNDS
ENABLE_SLEW = 1.5      # ns, TE_B transition
DELAY_FLOOR = 0.002    # ns, the specification's re-simulation floor on a delay or transition

# A trial run of the enable bench at tt, 1.5 ns and 0.001 pF read a cell_rise of 9.1 ps
# where the Liberty held -2.3 ps.
ENABLE_PS = 9.1


def pin_capacitance(cell, pin, name):
    value = pin_of(cell, pin).value(name)
    if value is None:
        raise MissingFigure(f"{cell.name} {pin}: no {name}")
    return float(value)


def enable_entry(cell, name, slew, load):
    where = f"{cell.name} Z three_state_enable {name}"
    for timing in pin_of(cell, "Z").children("timing"):
        if timing.value("related_pin") == "TE_B" and timing.value("timing_type") == "three_state_enable":
            for table in timing.children(name):
                return entry(table, where, input_net_transition=slew, total_output_net_capacitance=load)
    raise MissingFigure(f"{where}: no table")


def delay_agrees(measured, table):
    return abs(table - measured) <= max((STORE_BOUND - 1) * abs(measured), DELAY_FLOOR)


# PIN CAPACITANCE

CAPACITANCE = [
    ("isopitch_srmux_1", "LOAD", "srmux_load_cap.sp", ("rise", "fall")),
    ("isopitch_tffr_1", "RESET_B", "tffr_reset_cap.sp", ("rise", "fall")),
    ("isopitch_hitlatch_1", "GATE", "hitlatch_gate_cap.sp", ("rise",)),
]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("name, pin, deck, edges", CAPACITANCE, ids=[f"{name}-{pin}" for name, pin, *_ in CAPACITANCE])
def test_pin_capacitance_in_its_heaviest_state(tmp_path, corners, corner_name, name, pin, deck, edges):
    """rise_capacitance and fall_capacitance against the charge from the pin's source
    over a 0.08 ns ramp and 0.3 ns after it, in the state named by the deck."""
    corner = corners[corner_name]
    vdd = corner.vdd
    wanted = [f"c_{edge}" for edge in edges]
    values = run_bench(deck, tmp_path, corner, extracted(name), wanted)
    # the flip-flops' outputs stand; the latch's Q rises as GATE opens
    if "q_top" in values:
        assert values["q_top"] < (1 - STANDING) * vdd and values["q_bottom"] > -STANDING * vdd
    if "qn_bottom" in values:
        assert values["qn_bottom"] > STANDING * vdd
    if "q_before" in values:
        assert abs(values["q_before"]) <= SETTLED * vdd and abs(values["q_after"] - vdd) <= SETTLED * vdd
    cell = liberty_cell(LIBERTIES[corner_name], name)
    misses = []
    for edge in edges:
        table = pin_capacitance(cell, pin, f"{edge}_capacitance") * 1e3
        measured = values[f"c_{edge}"]
        if not within(measured, table, STORE_BOUND):
            misses.append(f"{edge}: Liberty {table:.2f} fF, bench {measured:.2f} fF")
    assert not misses, "; ".join(misses)


# ENABLE ARC

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("slew, load", [(ENABLE_SLEW, 0.001), (ENABLE_SLEW, 0.006), (0.6, 0.001)])
def test_enable_arc_from_a_held_output(tmp_path, corners, corner_name, slew, load):
    """three_state_enable of Z related to TE_B, with Z held at the other rail from the
    operating point until 0.5 ns before the edge: at the slowest edge, and at the
    sign-off's grid point."""
    corner = corners[corner_name]
    vdd = corner.vdd
    wanted = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    values = run_bench("coldrv_enable.sp", tmp_path, corner, extracted("isopitch_coldrv_2"),
                       wanted + ["z1_held", "z0_held", "z1_end", "z0_end"], te_slew=slew, load=load)
    assert abs(values["z1_held"]) <= SETTLED * vdd and abs(values["z0_held"] - vdd) <= SETTLED * vdd
    assert abs(values["z1_end"] - vdd) <= SETTLED * vdd and abs(values["z0_end"]) <= SETTLED * vdd
    cell = liberty_cell(LIBERTIES[corner_name], "isopitch_coldrv_2")
    misses = []
    for name in wanted:
        table = enable_entry(cell, name, slew, load)
        measured = values[name] * 1e9
        if not delay_agrees(measured, table):
            misses.append(f"{name}: Liberty {table * 1e3:.1f} ps, bench {measured * 1e3:.1f} ps")
    assert not misses, "; ".join(misses)


def test_delay_bound():
    measured = ENABLE_PS * 1e-3
    # the floor near zero
    assert delay_agrees(measured, measured + 0.99 * DELAY_FLOOR)
    assert not delay_agrees(measured, measured + 1.01 * DELAY_FLOOR)
    assert not delay_agrees(measured, measured - 1.01 * DELAY_FLOOR)
    assert not delay_agrees(measured, -2.3e-3)
    # the share further out
    slow = 0.1026
    assert delay_agrees(slow, slow * 1.049) and delay_agrees(slow, slow / 1.049 * 1.0)
    assert not delay_agrees(slow, slow * 1.051)
    assert not delay_agrees(slow, slow * 0.949)
    assert not delay_agrees(slow, 2 * slow) and not delay_agrees(slow, slow / 2)


def test_missing_capacitance_fails():
    cell = liberty_cell(LIBERTIES["tt"], "isopitch_tffr_1")
    with pytest.raises(MissingFigure):
        pin_capacitance(cell, "RESET_B", "rise_capacitance_range")
    with pytest.raises(MissingFigure):
        enable_entry(cell, "cell_rise", ENABLE_SLEW, 0.001)
