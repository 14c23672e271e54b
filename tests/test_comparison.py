from pathlib import Path

import pytest

from isopitch.characterise.spice import Corner
from isopitch.comparison import (ComparisonError, FlopPair, Gate, Libraries, Pair, bilinear, cell_figures,
                                 flop_figures, leakage_state, literals, our_libraries, read_library)

CASES = Path(__file__).parent / "cases"
ARCS = CASES / "cmp_arcs.lib"
FLOPS = CASES / "cmp_flops.lib"
DRIVER = Pair("case_slice", "cmp_driver", "Z", (("A", "combinational"),))
STATES = ["!A&!TE_B", "A&!TE_B"]
XOR = Gate("cmp_xor", "X", (("T", "A"),), from_q="B")
TOGGLE_STATES = (("!CLK&!T&RESET_B&!Q", "!CLK&!D&RESET_B&!Q", "!A&!B"),
                 ("!CLK&T&RESET_B&Q", "!CLK&!D&RESET_B&Q", "A&B"))
TOGGLE = FlopPair("case_tffr", "cmp_dfrbp", ("Q", "Q_N"), ("T",), clear=True, gate=XOR, states=TOGGLE_STATES)
BARE = FlopPair("case_tffr", "cmp_dfrbp", ("Q", "Q_N"), ("T",), clear=True,
                states=tuple(state[:2] for state in TOGGLE_STATES))


@pytest.fixture(scope="module")
def library():
    return read_library(ARCS)


def figures(library, cell, pin_in_index=False, states=STATES):
    return cell_figures(library, ARCS, DRIVER, cell, states, pin_in_index)


# INTERPOLATION

SLEWS = (0.02, 0.08, 0.25)
LOADS = (0.001, 0.006, 0.02)
ROWS = [[1.0, 2.0, 6.0],
        [3.0, 4.0, 9.0],
        [5.0, 7.0, 11.0]]


def test_point_on_an_index():
    assert bilinear(SLEWS, LOADS, ROWS, 0.08, 0.006) == pytest.approx(4.0)
    assert bilinear(SLEWS, LOADS, ROWS, 0.25, 0.02) == pytest.approx(11.0)


def test_point_between_indices():
    # halfway on both axes of the first square: the mean of 1, 2, 3 and 4
    assert bilinear(SLEWS, LOADS, ROWS, 0.05, 0.0035) == pytest.approx(2.5)
    # on the slew index 0.08, a quarter of the way from 0.006 to 0.02 pF
    assert bilinear(SLEWS, LOADS, ROWS, 0.08, 0.0095) == pytest.approx(5.25)


def test_point_outside_is_refused():
    with pytest.raises(ComparisonError, match="outside index_2"):
        bilinear(SLEWS, LOADS, ROWS, 0.08, 0.3)


# ARCS

def test_picks_the_arc_of_the_related_pin(library):
    found = figures(library, "cmp_driver")

    assert found[("area",)] == 2.5
    # cell_rise runs from 0.1 at 0.001 pF to 1.1 at 0.101 pF; the TE_B arc is 0.7 and 0.8
    assert found[("delay", "A", "Z", "rise", 0.006)] == pytest.approx(0.15)
    assert found[("delay", "A", "Z", "rise", 0.06)] == pytest.approx(0.69)
    assert found[("delay", "A", "Z", "fall", 0.06)] == pytest.approx(0.2)
    assert found[("energy", "A", "Z", 0.006)] == pytest.approx(0.03)
    assert found[("leakage", "cell")] == 10
    assert found[("leakage", "A&!TE_B")] == 9


def test_pin_capacitance_in_the_index(library):
    found = figures(library, "cmp_driver", pin_in_index=True)

    # read at the load plus rise_capacitance 0.004 pF
    assert found[("delay", "A", "Z", "rise", 0.006)] == pytest.approx(0.19)
    assert found[("delay", "A", "Z", "rise", 0.06)] == pytest.approx(0.73)


@pytest.mark.parametrize("cell", ["cmp_split_first", "cmp_split_second"])
def test_split_arc_gives_the_worst(library, cell):
    found = figures(library, cell, states=[])

    assert found[("delay", "A", "Z", "rise", 0.006)] == pytest.approx(0.5)
    assert found[("delay", "A", "Z", "fall", 0.006)] == pytest.approx(0.4)


def test_missing_table_fails(library):
    with pytest.raises(ComparisonError, match="no cell_fall table for A to Z"):
        figures(library, "cmp_no_fall")


def test_missing_internal_power_fails(library):
    with pytest.raises(ComparisonError, match="no internal_power group for A to Z"):
        figures(library, "cmp_no_power")


def test_missing_cell_fails(library):
    with pytest.raises(ComparisonError, match="no cell sg13g2_ebufn_2"):
        figures(library, "sg13g2_ebufn_2")


# LEAKAGE STATES

def test_state_split_by_the_stored_level():
    states = [(literals("D&GATE&Q", "case"), 5.0), (literals("(!D * !GATE * !Q)", "case"), 3.0)]

    assert leakage_state(states, "D&GATE", "case") == 5.0
    assert leakage_state(states, "!D&!GATE&!Q", "case") == 3.0
    with pytest.raises(ComparisonError, match="no leakage state D&!GATE"):
        leakage_state(states, "D&!GATE", "case")


@pytest.mark.parametrize("order", [1, -1])
def test_wider_states_give_the_worst(order):
    states = [(literals("!D&!GATE&Q", "case"), 4.0), (literals("!D&!GATE&!Q", "case"), 3.0)][::order]

    assert leakage_state(states, "!D&!GATE", "case") == 4.0


# FLIP-FLOPS

@pytest.fixture(scope="module")
def flops():
    return read_library(FLOPS)


def pair_of(flops, pair):
    return flop_figures(flops, FLOPS, pair, True)


def test_slice_side_reads_its_own_pins(flops):
    found = flop_figures(flops, FLOPS, BARE, False)

    assert found[("area",)] == 40
    # CLK to Q rises 0.1 ns over 0.1 pF from 0.2 ns at 1 fF
    assert found[("delay", "CLK", "Q", "rise", 0.006)] == pytest.approx(0.205)
    assert found[("delay", "RESET_B", "Q", "fall", 0.06)] == pytest.approx(0.309)
    assert found[("setup", "T", "rise", 0.02)] == pytest.approx(0.11)
    assert found[("setup", "T", "fall", 0.6)] == pytest.approx(0.46)
    assert found[("hold", "T", "fall", 0.6)] == pytest.approx(-0.09)
    assert found[("leakage", "!CLK&T&RESET_B&Q")] == 70


def test_bare_flop_sets_d_beside_the_data_pin(flops):
    found = pair_of(flops, BARE)

    assert found[("area",)] == 50
    assert found[("delay", "CLK", "Q", "rise", 0.006)] == pytest.approx(0.205)
    assert found[("setup", "T", "rise", 0.02)] == pytest.approx(0.1)
    assert found[("hold", "T", "rise", 0.6)] == pytest.approx(-0.08)
    assert found[("leakage", "cell")] == 105
    # the kit state also names Q_N
    assert found[("leakage", "!CLK&T&RESET_B&Q")] == 110


def test_pair_area_and_leakage_are_sums(flops):
    found = pair_of(flops, TOGGLE)

    assert found[("area",)] == 50 + 14
    assert found[("leakage", "cell")] == 105 + 24
    assert found[("leakage", "!CLK&!T&RESET_B&!Q")] == 100 + 20
    assert found[("leakage", "!CLK&T&RESET_B&Q")] == 110 + 30


def test_pair_q_carries_the_gate_pin(flops):
    found = pair_of(flops, TOGGLE)

    # B is 4 fF rising and 2 fF falling
    assert found[("delay", "CLK", "Q", "rise", 0.006)] == pytest.approx(0.2 + 0.009)
    assert found[("delay", "CLK", "Q", "fall", 0.006)] == pytest.approx(0.1 + 0.007)
    assert found[("delay", "RESET_B", "Q", "fall", 0.06)] == pytest.approx(0.25 + 0.061)
    # Q_N drives no gate
    assert found[("delay", "CLK", "Q_N", "rise", 0.006)] == pytest.approx(0.155)


def test_pair_energy_adds_the_gate_and_the_nets(flops):
    found = pair_of(flops, TOGGLE)

    flop = (0.01 + 0.009 * 0.1) + 0.03 + 0.005 + 0.005
    # B to X at the D capacitance, 2 fF rising and 3 fF falling
    gate = (0.004 + 0.001 * 0.1) + 0.006
    nets = (0.004 + 0.002) * 1.2 ** 2
    assert found[("energy", "CLK", None, 0.006)] == pytest.approx(flop + gate + nets)


def test_pair_setup_takes_the_worse_d_edge(flops):
    found = pair_of(flops, TOGGLE)

    # Rising X: the !B group is slower (0.1 + 1 fF), its transition 0.31 ns sets up in
    # 0.2 at a 0.02 ns clock and 0.3 at 0.6 ns. Falling X: the B group is slower
    # (0.09 + 2 fF, 0.22 + 2 fF), its transition 0.31 ns sets up in 0.25 and 0.35.
    rise_at_fast, fall_at_fast = 0.101 + 0.2, 0.092 + 0.25
    rise_at_slow, fall_at_slow = 0.301 + 0.3, 0.222 + 0.35
    for edge in ("rise", "fall"):
        assert found[("setup", "T", edge, 0.02)] == pytest.approx(fall_at_fast)
        assert found[("setup", "T", edge, 0.6)] == pytest.approx(rise_at_slow)
    assert rise_at_fast < fall_at_fast and rise_at_slow > fall_at_slow


def test_pair_has_no_hold(flops):
    for side in (True, False):
        found = flop_figures(flops, FLOPS, TOGGLE, side)
        assert not [key for key in found if key[0] == "hold"]


def test_gate_off_q_leaves_q_at_the_external_load(flops):
    beside = Gate("cmp_xor", "X", (("T", "A"),))
    found = pair_of(flops, FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T",), gate=beside))

    assert found[("delay", "CLK", "Q", "rise", 0.006)] == pytest.approx(0.205)
    assert found[("energy", "CLK", None, 0.006)] == pytest.approx((0.01 + 0.005 * 0.1) + 0.03 + 0.01)


@pytest.mark.parametrize("pair, message", [
    (FlopPair("case_tffr", "cmp_dfrbp_no_setup_fall", ("Q",), ("T",)),
     "no fall_constraint table for CLK to D"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T",),
              gate=Gate("cmp_xor_no_transition", "X", (("T", "A"),))),
     "no rise_transition table for A to X"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T",), gate=Gate("cmp_xor", "X", (("T", "A"),), from_q="C")),
     "cmp_xor has no pin C"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q", "QB"), ("T",)), "cmp_dfrbp has no pin QB"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T",), gate=XOR,
              states=(("!CLK&!T&RESET_B&!Q", "!CLK&!D&RESET_B&!Q", "!A&B&!X"),)),
     "no leakage state !A&B&!X"),
])
def test_missing_in_the_kit_fails(flops, pair, message):
    with pytest.raises(ComparisonError, match=message):
        pair_of(flops, pair)


@pytest.mark.parametrize("pair, message", [
    (FlopPair("case_tffr_no_clear", "cmp_dfrbp", ("Q",), ("T",), clear=True),
     "no timing group for RESET_B to Q clear"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T", "E")), "case_tffr has no pin E"),
    (FlopPair("case_tffr", "cmp_dfrbp", ("Q",), ("T",), states=(("CLK&T&!RESET_B", "CLK&!D&!RESET_B"),)),
     "no leakage state CLK&T&!RESET_B"),
])
def test_missing_in_the_slice_fails(flops, pair, message):
    with pytest.raises(ComparisonError, match=message):
        flop_figures(flops, FLOPS, pair, False)


# LIBRARIES

def test_each_cell_in_exactly_one_library():
    libraries = Libraries([ARCS, FLOPS])

    assert libraries.holding("cmp_xor")[1] == FLOPS
    with pytest.raises(ComparisonError, match="no cell nocell"):
        libraries.holding("nocell")
    with pytest.raises(ComparisonError, match="cmp_driver is in both"):
        Libraries([ARCS, ARCS]).holding("cmp_driver")


def test_libraries_given_on_the_command_line():
    corners = [Corner("tt", "tt", 1.2, 25, lib=str(ARCS)), Corner("ss", "ss", 1.2, 125, lib=str(ARCS))]

    assert our_libraries(corners, []) == {"tt": [str(ARCS)], "ss": [str(ARCS)]}
    assert our_libraries(corners, [f"tt={ARCS}", f"tt={FLOPS}"]) == {"tt": [str(ARCS), str(FLOPS)],
                                                                     "ss": [str(ARCS)]}
    with pytest.raises(ComparisonError, match="CORNER one of tt, ss"):
        our_libraries(corners, [f"ff={FLOPS}"])
    with pytest.raises(ComparisonError, match="no such file"):
        our_libraries(corners, [f"ss={CASES / 'nofile.lib'}"])
