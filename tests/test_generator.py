from pathlib import Path

import pytest

from isopitch import build
from isopitch.build import Infeasible, Limits, generate
from isopitch.generate.groups import Finger, channel_groups
from isopitch.generate.layout import activ_region
from isopitch.generate.local import local_results
from isopitch.generate.netlist import read_cdl
from isopitch.generate.place import Placement, compatible
from isopitch.generate.router import Counts, RouterLimits, Unrouted
from isopitch.generate.solver import SolveError
from isopitch.generate.wiring import contact_cuts, diffusion_pins, inner_nets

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


# DIFFUSION PINS AND EDGES
@pytest.mark.parametrize("widths", [(740, 420), (420, 740)])
def test_shared_column_takes_the_narrower_finger(frame, widths):
    first = finger("a", "nmos", drain="Y", width=widths[0])
    second = finger("b", "nmos", gate="B", source="Y", drain="VSS", width=widths[1])
    placement = Placement(2, {"a": (0, 0), "b": (1, 0)}, {"a": first, "b": second})
    shared = [pin for pin in diffusion_pins(frame, set(), placement) if pin.column == 2]
    assert [pin.width for pin in shared] == [420]
    assert shared[0].cuts == contact_cuts(frame, "nmos", 420)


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


# FIXED WIDTH
def test_fits_only_at_a_wider_width(frame, rules):
    # a count of eight local results is not reached by these inverters, so three tracks is a proof
    unequal = cell("solver_unequal")
    limits = Limits(local_results=8)
    log = []
    with pytest.raises(Infeasible, match="solver_unequal: INFEASIBLE at 3 tracks.*; widen the plan"):
        generate(unequal, frame, rules, 3, limits=limits, log=log)
    assert log == [(3, "INFEASIBLE", 0)]
    result = generate(unequal, frame, rules, 5, limits=limits, log=log)
    assert result.tracks == 5
    assert log[-1][:2] == (5, "ROUTED")


def test_exhausted_limit_stops_the_build(frame, rules):
    with pytest.raises(SolveError, match="solver_tristate: placement UNKNOWN at 7 tracks"):
        generate(cell("solver_tristate"), frame, rules, 7, limits=Limits(conflicts=1))


def test_exhausted_local_limit_stops_the_build(frame, rules):
    with pytest.raises(SolveError, match="local placement of g0 UNKNOWN"):
        generate(cell("solver_tristate"), frame, rules, 7, limits=Limits(conflicts=0))


# ORDERS THAT DO NOT ROUTE
# One round and no window, so every order of the buffer clashes.
CLASHING = RouterLimits(rounds=1, windows=0)


def test_orders_past_their_count_stop_the_build(frame, rules):
    with pytest.raises(SolveError, match="UNKNOWN at 6 tracks, 3 orders did not route and the limit on orders ran out"):
        generate(cell("solver_buffer"), frame, rules, 6, limits=Limits(placements=3, router=CLASHING))


def test_orders_taken_past_their_count_stop_the_build(frame, rules):
    with pytest.raises(SolveError, match="UNKNOWN at 6 tracks, 1 orders by span were taken, 1 of them were placed"):
        generate(cell("solver_buffer"), frame, rules, 6, limits=Limits(orders=1, router=CLASHING))


def test_orders_that_run_out_are_unknown(frame, rules):
    log = []
    with pytest.raises(SolveError, match="UNKNOWN at 4 tracks, the 2 orders that exist did not route"):
        generate(cell("solver_buffer"), frame, rules, 4, limits=Limits(router=CLASHING), log=log)
    assert [status for _, status, *_ in log] == ["UNROUTED", "UNROUTED"]


def second_result_only(frame, monkeypatch, cell_):
    """Orders that use a first local result of any group, at either width, do not route."""
    inner = inner_nets(cell_)
    groups = {group.name: group for group in channel_groups(cell_)}
    first = set()
    for group in groups.values():
        for result in local_results(frame, group, inner, 1, Limits().conflicts)[0]:
            first.update({result.key(), result.mirrored().key()})
    seen = []
    route = build.route_slice

    def router(frame_, rules_, cell__, placement, *rest, **options):
        keys = []
        for name, (start, _, _) in placement.groups.items():
            fingers = {finger.name: placement.fingers[finger.name] for finger in groups[name].fingers}
            keys.append(tuple(sorted((finger, (slot - start, flipped)) for finger, (slot, flipped) in fingers.items())))
        seen.append(keys)
        if any(key in first for key in keys):
            raise Unrouted(set(), Counts())
        return route(frame_, rules_, cell__, placement, *rest, **options)

    monkeypatch.setattr(build, "route_slice", router)
    return first, seen


def test_cell_routes_only_with_its_second_local_result(frame, rules, monkeypatch):
    buffer = cell("solver_buffer")
    first, seen = second_result_only(frame, monkeypatch, buffer)
    # orders come cheapest first, and every one with a first result is tried before
    result = generate(buffer, frame, rules, 6, limits=Limits(local_results=2, placements=100))
    assert result.placements_tried == len(seen) > 1
    assert not set(seen[-1]) & first


def test_order_that_does_not_route_is_never_a_proof(frame, rules, monkeypatch):
    # with one local result a group, every order holds a first result and fails to route
    buffer = cell("solver_buffer")
    _, seen = second_result_only(frame, monkeypatch, buffer)
    with pytest.raises(SolveError, match="UNKNOWN at 6 tracks.* did not route"):
        generate(buffer, frame, rules, 6, limits=Limits(local_results=1))
    assert seen


# ORDER ONLY
def test_width_where_the_groups_cannot_be_ordered_is_infeasible(frame, rules):
    # two pass gates share no net, so they need a gap that the least width lacks
    gates = cell("solver_two_pass_gates")
    limits = Limits(local_results=8)
    least = build.least_tracks(frame, gates, limits)
    log = []
    with pytest.raises(Infeasible, match=f"INFEASIBLE at {least} tracks"):
        generate(gates, frame, rules, least, limits=limits, log=log)
    assert log == [(least, "INFEASIBLE", 0)]

    # one track more holds the gap, but no order of the pass gates routes there
    assert generate(gates, frame, rules, least + 2, limits=limits).tracks == least + 2
