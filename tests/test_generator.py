from pathlib import Path

import pytest

from isopitch.build import Limits, Miss, generate, route_order
from isopitch.generate.frame import make_frame
from isopitch.generate.groups import Finger, channel_groups
from isopitch.generate.layout import activ_region
from isopitch.generate.local import local_results
from isopitch.generate.netlist import read_cdl
from isopitch.generate.place import Placement, compatible
from isopitch.generate.route import ChannelRouter, Pin, inner_nets, make_pins
from isopitch.generate.solver import SolveError

CASES = Path(__file__).parent / "cases"


def cell(name):
    return read_cdl(CASES / f"{name}.cdl")


def finger(name, kind, gate="A", source="VSS", drain="Y", width=740):
    return Finger(name, name, kind, gate, source, drain, width)


# GROUPS
def test_four_fingers_a_row_fit_one_compute_section():
    groups = channel_groups(cell("group_nand4"))
    assert [group.basic_cells for group in groups] == [1]


def test_group_just_past_four_fingers_spans_two_basic_cells():
    groups = channel_groups(cell("group_nand5"))
    assert [group.basic_cells for group in groups] == [2]


def test_large_group_is_cut_at_its_transmission_gate():
    groups = channel_groups(cell("group_latch"))
    devices = sorted(sorted({f.device for f in group.fingers}) for group in groups)
    assert devices == [["MN0", "MP0"], ["MN1", "MP1"], ["MN2", "MP2"], ["MN3", "MN4", "MP3", "MP4"]]


def test_small_group_keeps_its_transmission_gate():
    # the same latch with one NMOS finger less is a group of four a row, which is not cut
    text = (CASES / "group_latch.cdl").read_text().replace(" m=2", "")
    groups = channel_groups(read_cdl(text))
    assert sorted(len(group.fingers) for group in groups) == [2, 8]


# LOCAL RESULTS
def test_local_results_are_not_mirror_images_of_each_other(frame):
    buffer = cell("solver_buffer")
    group = channel_groups(buffer)[0]
    results, _ = local_results(frame, group, inner_nets(buffer), 8, 20000)
    keys = [result.key() for result in results]
    assert len(set(keys)) == len(keys)
    assert not {result.mirrored().key() for result in results} & set(keys[1:]) - {keys[0]}


def test_local_results_stop_at_their_count(frame):
    # one result at the least width and one at the spare width above it
    buffer = cell("solver_buffer")
    group = channel_groups(buffer)[0]
    results, _ = local_results(frame, group, inner_nets(buffer), 1, 20000)
    assert [result.slots for result in results] == [1, 2]


# PINS AND EDGES
@pytest.mark.parametrize("widths", [(740, 420), (420, 740)])
def test_shared_column_takes_the_narrower_finger(frame, widths):
    first = finger("a", "nmos", drain="Y", width=widths[0])
    second = finger("b", "nmos", gate="B", source="Y", drain="VSS", width=widths[1])
    placement = Placement(2, {"a": (0, 0), "b": (1, 0)}, {"a": first, "b": second})
    shared = [p for p in make_pins(frame, set(), placement) if p.column == 2]
    assert [p.width for p in shared] == [420]
    assert shared[0].levels == (0,)


@pytest.mark.parametrize("widths", [(740, 420), (420, 740)])
def test_wider_activ_steps_back_from_the_narrower_gate(frame, widths):
    first = finger("a", "nmos", drain="Y", width=widths[0])
    second = finger("b", "nmos", gate="B", source="Y", drain="VSS", width=widths[1])
    placement = Placement(2, {"a": (0, 0), "b": (1, 0)}, {"a": first, "b": second})
    region = activ_region(frame, placement, "nmos")
    narrow_gate = frame.x0 + (1 if widths[0] < widths[1] else 3) * frame.half_pitch
    # above the narrower finger no Activ comes within Gat.d of its poly
    band_low = frame.n_bottom + min(widths)
    poly = frame.gate_length // 2 + frame.gate_activ
    import klayout.db as db
    near = db.Region(db.Box(narrow_gate - poly, band_low, narrow_gate + poly, frame.n_bottom + max(widths)))
    assert (region & near).is_empty()
    # and one piece of Activ still joins both gates
    assert len(list(region.merged().each())) == 1


def test_pmos_implant_encloses_an_edge_finger(frame, rules):
    # hand calculation: pSD.c 180 nm, less the Activ margin at the edge, 255 - 80 - 70 = 105 nm
    assert frame.psd_pmos_side == 180 - 105


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_abutment_needs_equal_facing_nets(frame, order):
    buffer = cell("solver_buffer")
    groups = channel_groups(buffer)
    results = [local_results(frame, group, inner_nets(buffer), 1, 20000)[0][0] for group in groups]
    left, right = results[order[0]], results[order[1]]
    facing = [(left.edge(kind, 1).net, right.edge(kind, 0).net) for kind in ("nmos", "pmos")]
    expected = all(a is None or b is None or a == b for a, b in facing)
    assert compatible(frame, left, right) == expected


# CHANNEL
def crossed_pins(frame):
    """Two nets that leave two columns in opposite vertical orders: a below b at the first,
    b below a at the second."""
    low = (0, 1)
    high = (3, 4, 5)
    return [Pin("a", 2, low, "diffusion", "nmos", 740), Pin("b", 2, high, "diffusion", "pmos", 1120),
            Pin("a", 8, high, "diffusion", "pmos", 1120), Pin("b", 8, low, "diffusion", "nmos", 740)]


def test_vertical_constraint_cycle_has_no_single_trunk_routing(frame):
    router = ChannelRouter(frame, 15, crossed_pins(frame), [], doglegs=False)
    assert router.solve() is None


def test_vertical_constraint_cycle_routes_with_a_dogleg(frame):
    routing, pins = ChannelRouter(frame, 15, crossed_pins(frame), []).solve()
    assert routing.doglegs
    assert {pin.net for pin in pins} == {"a", "b"}


# WIDTH POLICY
def test_fits_only_at_a_wider_width(frame):
    log = []
    result = generate(cell("solver_unequal"), frame, 30, log=log)
    assert log == [(4, "INFEASIBLE", 2), (5, "OPTIMAL", 1)]
    assert result.tracks == 5


def test_no_width_up_to_the_pitch_is_a_miss(frame):
    with pytest.raises(Miss, match="no layout up to 4 tracks"):
        generate(cell("solver_unequal"), frame, 4)


def test_exhausted_limit_stops_the_build(frame):
    with pytest.raises(SolveError, match="solver_tristate: placement UNKNOWN at 7 tracks"):
        generate(cell("solver_tristate"), frame, 30, limits=Limits(conflicts=1))


def test_exhausted_local_limit_stops_the_build(frame):
    with pytest.raises(SolveError, match="local placement of g0 UNKNOWN"):
        generate(cell("solver_tristate"), frame, 30, limits=Limits(conflicts=0))


def test_orders_past_their_count_stop_the_build(frame):
    def router(*args):
        return None

    with pytest.raises(SolveError, match="UNKNOWN, 3 placements at 5 tracks"):
        generate(cell("solver_buffer"), frame, 30, router=router, limits=Limits(placements=3))


def second_result_only(frame, cell_):
    """A channel that routes only orders that use no first local result, at any width, of any group."""
    inner = inner_nets(cell_)
    first = set()
    for group in channel_groups(cell_):
        for result in local_results(frame, group, inner, 1, Limits().conflicts)[0]:
            first.update({result.key(), result.mirrored().key()})
    seen = []

    def router(frame_, cell__, order, *rest):
        seen.append([result.key() for result in order])
        if any(result.key() in first for result in order):
            return None
        return route_order(frame_, cell__, order, *rest)
    return router, seen


def test_cell_routes_only_with_its_second_local_result(frame):
    buffer = cell("solver_buffer")
    router, seen = second_result_only(frame, buffer)
    log = []
    result = generate(buffer, frame, 30, router=router, log=log, limits=Limits(local_results=2))
    assert result.tracks == log[-1][0]
    assert len(seen) > 1


def test_width_rises_when_every_counted_local_result_fails(frame):
    # with one local result a group, no order passes this channel, so each width is
    # INFEASIBLE in turn and the build ends as a miss, never as UNKNOWN
    buffer = cell("solver_buffer")
    router, _ = second_result_only(frame, buffer)
    log = []
    with pytest.raises(Miss):
        generate(buffer, frame, 6, router=router, log=log, limits=Limits(local_results=1))
    assert [status for _, status, _ in log] == ["INFEASIBLE"] * len(log)


# ORDER ONLY, AND RUNS THAT DO NOT ROUTE
def test_width_where_the_groups_cannot_be_ordered_is_infeasible(frame):
    # two pass gates share no net, so they need a gap that the least width lacks
    log = []
    result = generate(cell("solver_two_pass_gates"), frame, 30, log=log)
    assert log[0][1:] == ("INFEASIBLE", 0)
    assert result.tracks > log[0][0]
