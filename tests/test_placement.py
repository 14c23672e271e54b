import dataclasses
import itertools
from pathlib import Path

import pytest

from isopitch import build
from isopitch.build import Limits, build_cell, generate
from isopitch.check.checker import check
from isopitch.generate.groups import channel_groups
from isopitch.generate.local import local_results
from isopitch.generate.netlist import NetlistError, read_cdl
from isopitch.generate.place import GapBound, GlobalPlacer, SpanOrders, banned_slots, gap_lines, slots_for_width
from isopitch.generate.solver import SolveError
from isopitch.generate.wiring import inner_nets
from isopitch.plan import plan_from_data

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def cell(name):
    return read_cdl(CASES / f"{name}.cdl")


def local_options(frame, cell_):
    """Groups, their local results each with its mirror image, and the net spans of each, as
    generate builds them."""
    groups = channel_groups(cell_)
    options, spans, _ = build.local_options(frame, groups, inner_nets(cell_))
    return groups, options, spans


def least_span(placer, order):
    """Span sum of the order placed under the least bound that admits it."""
    for bound in range(placer.span_ceiling + 1):
        placer.set_span_bound(bound)
        placement = placer.solve(order)
        if placement is not None:
            return placement.span_sum
    return None


# SPAN BOUND
def test_span_bound_rises_once(frame, rules):
    # free track 2 of six tracks bans the middle two of four slots, so the groups stand two
    # slots apart where their floor counts one
    assert banned_slots(frame, slots_for_width(frame, 6 * frame.track), [2]) == {1, 2}
    layout = generate(cell("place_span_step"), frame, rules, 6, free_tracks=[2])
    assert (layout.span_steps, layout.span_sum) == (1, 5)


def test_order_wider_than_the_slice_raises_no_bound(frame, rules):
    # two slots hold only the split result; the split-free results take three
    layout = generate(cell("place_clocked_inverter"), frame, rules, 4)
    assert layout.span_steps == 0


# ORDERS BY SPAN
@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_order_comes_first_in_either_input_order(frame, reverse):
    groups, options, spans = local_options(frame, cell("place_chain"))
    if reverse:
        groups = groups[::-1]

    # eight tracks hold every order of the chain with its empty slots
    placer = GlobalPlacer(frame, groups, options, spans, slots_for_width(frame, 8 * frame.track))
    floor, first = next(iter(SpanOrders(frame, groups, options, spans)))

    assert [name for name, _ in first][1] == "g1"
    assert least_span(placer, first) == floor == 6
    assert least_span(placer, [("g1", 0), ("g0", 0), ("g2", 0)]) == 12


def test_orders_come_in_nondecreasing_floor(frame):
    groups, options, spans = local_options(frame, read_cdl(CELLS / "isopitch_tffr_1.cdl"))
    floors = [floor for floor, _ in itertools.islice(SpanOrders(frame, groups, options, spans), 6)]
    assert floors == sorted(floors)
    assert floors[0] < floors[-1]


def test_orders_take_fewer_split_slots_before_a_smaller_floor(frame):
    groups, options, spans = local_options(frame, cell("place_slave_pair"))
    keys = [(sum(options[name][k][0].splits() for name, k in order), floor)
            for floor, order in SpanOrders(frame, groups, options, spans)]
    assert keys == sorted(keys)
    assert min(floor for _, floor in keys) < keys[0][1]


# GAP CROSSINGS
@pytest.mark.parametrize("capacity, placed", [(1, False), (2, True)])
def test_two_crossings_at_one_column_need_two_lines(frame, rules, capacity, placed):
    groups, options, spans = local_options(frame, cell("place_crossing"))
    gap = GapBound.of(frame, rules, options)
    assert gap.nets == ["a", "b"]

    placer = GlobalPlacer(frame, groups, options, spans, 4, gap=dataclasses.replace(gap, widest=capacity))
    assert (placer.solve([("g0", 0), ("g1", 0)]) is not None) == placed


def test_poly_line_is_lost_just_past_a_fit(frame, rules):
    # over a 450 nm NMOS gate, poly keeps from 650 + 450 + 180 end cap + 180 space = 1460 nm up
    # to the tap's 3450 nm: 1990 nm, seven lines of 130 nm and six spaces of 180 nm exactly
    assert gap_lines(frame, rules, 450, 0, True) - gap_lines(frame, rules, 455, 0, True) == 1


def test_gate_column_holds_fewer_lines_than_a_diffusion_column(frame, rules):
    assert gap_lines(frame, rules, 740, 750, True) < gap_lines(frame, rules, 740, 750, False)


# SPLIT SLOTS
def test_toggle_select_is_one_group_without_a_split_slot(frame):
    toggle = read_cdl(CELLS / "isopitch_tffr_1.cdl")
    select = next(group for group in channel_groups(toggle) if "MN2" in {f.device for f in group.fingers})
    assert sorted({finger.device for finger in select.fingers}) == ["MN2", "MN3", "MP2", "MP3"]

    results, _ = local_results(frame, select, inner_nets(toggle), Limits().local_results, Limits().conflicts)
    assert results[0].splits() == 0


def test_clocked_inverter_takes_its_least_split_count_first(frame):
    clocked = cell("place_clocked_inverter")
    group, = channel_groups(clocked)
    results, _ = local_results(frame, group, inner_nets(clocked), Limits().local_results, Limits().conflicts)
    by_slots = {}
    for result in results:
        by_slots.setdefault(result.slots, []).append(result.splits())

    assert by_slots[2][0] == 1
    assert all(counts[0] == min(counts) for counts in by_slots.values())


# SLAVE STAGE
def test_slave_stage_with_its_inverter_builds_and_passes_the_checker(rules, tmp_path):
    # nine tracks route in a few seconds; eight route too, in about ten
    plan = plan_from_data({"parameters": {"pitch": 9}, "row": [{"name": "row", "slices": [
        {"cell": "place_slave_pair", "x": 0, "tracks": 9}]}]})
    assert build_cell("place_slave_pair", CASES / "place_slave_pair.cdl", plan, rules, tmp_path)["tracks"] == 9
    findings = check(tmp_path / "place_slave_pair.gds", "place_slave_pair",
                     tmp_path / "place_slave_pair.constraints.json", rules)
    assert findings == []


# SIZES
def test_garbled_width_fails():
    with pytest.raises(NetlistError, match="place_garbled_width.cdl:5: MP0: cannot read w=0.4x2u as a number"):
        read_cdl(CASES / "place_garbled_width.cdl")


def test_walk_over_orders_stops_at_its_count(frame, rules):
    with pytest.raises(SolveError, match="UNKNOWN at 8 tracks, the walk over orders by span reached its count of 2"):
        generate(cell("place_chain"), frame, rules, 8, limits=Limits(order_states=2))
