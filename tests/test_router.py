import dataclasses
import itertools
from pathlib import Path

import pytest

from isopitch.build import Infeasible, Limits, build_cell, generate, main
from isopitch.check.checker import check
from isopitch.generate.netlist import read_cdl
from isopitch.generate.place import column_x
from isopitch.generate.router import (METAL1, METAL2, POLY, WIRES, Fixed, Grid, Net, Router, RouterLimits,
                                      Terminal, Unrouted, distance, grid_rules, terminal_nodes, too_close)
from isopitch.generate.solver import SolveError
from isopitch.plan import plan_from_data

CASES = Path(__file__).parent / "cases"

SPACINGS = {POLY: "Gat_b", METAL1: "M1_b", METAL2: "Mn_b", "Cont": "Cnt_b", "Via1": "V1_b"}
AREAS = {POLY: ("Gat_e", 300), METAL1: ("M1_d", 300), METAL2: ("Mn_d", 200)}   # rule, piece width in nm


def cell(name):
    return read_cdl(CASES / f"{name}.cdl")


def gate_contact(grid, column, y):
    node = (POLY, column, grid.ys.index(y))
    return next(index for index, element in enumerate(grid.elements)
                if element.kind == "contact" and element.ends[0] == node)


def drawn(grid, layer):
    """(index, box) of the elements that draw on the layer; on a wire layer, only those drawn on it alone."""
    found = []
    for index, element in enumerate(grid.elements):
        boxes = [box for name, box in element.shapes if name == layer]
        if boxes and (layer not in WIRES or all(name == layer for name, _ in element.shapes)):
            found.append((index, boxes[0]))
    return found


def metal1_path(grid, points):
    """Nodes and wires of a Metal1 path through (column, y) corners."""
    used = set()
    for (c0, y0), (c1, y1) in zip(points, points[1:]):
        j0, j1 = grid.ys.index(y0), grid.ys.index(y1)
        if c0 == c1:
            step = 1 if j1 > j0 else -1
            nodes = [(METAL1, c0, j) for j in range(j0, j1 + step, step)]
        else:
            step = 1 if c1 > c0 else -1
            nodes = [(METAL1, c, j0) for c in range(c0, c1 + step, step)]
        for a, b in zip(nodes, nodes[1:]):
            used.add(next(index for other, index in grid.adjacent[a] if other == b))
        used.update(grid.node_element[node] for node in nodes)
    return frozenset(used)


def loops(grid, tree):
    """Elements of a route that join two nodes the route already joins."""
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    count = 0
    for index in sorted(tree):
        element = grid.elements[index]
        if element.kind == "node":
            continue
        a, b = (find(node) for node in element.ends)
        if a == b:
            count += 1
        else:
            parent[a] = b
    return count


def contacts(grid, tree):
    return sorted((grid.elements[i].ends[0][1], grid.ys[grid.elements[i].ends[0][2]]) for i in tree
                  if grid.elements[i].kind == "contact" and grid.elements[i].layer == POLY)


def cell_nets(netlist):
    return {net for device in netlist.devices for net in (device.gate, device.source, device.drain)}


def run(capsys, out, cell_name, cdl, plan, *extra):
    status = main([cell_name, "--cdl", str(cdl), "--plan", str(plan), "--out", str(out), *extra])
    return status, capsys.readouterr().err


# SPACING
@pytest.mark.parametrize("layer", SPACINGS)
def test_too_close_just_inside_and_past_each_spacing(frame, rules, layer):
    limits = grid_rules(rules, frame)
    limit = rules.nm(SPACINGS[layer])
    assert limits.spacing[layer] == limit
    box = (0, 0, 200, 200)
    for gap, close in ((limit - 5, True), (limit, False), (limit + 5, False)):
        assert too_close(layer, box, (200 + gap, 0, 400 + gap, 200), limits) is close
        assert too_close(layer, box, (0, 200 + gap, 200, 400 + gap), limits) is close


@pytest.mark.parametrize("first, second, rule", [("DiffCont", "GatPoly", "Cnt_f"), ("GatPoly", "DiffCont", "Cnt_f"),
                                                  ("DiffCont", "Cont", "Cnt_b"), ("DiffCont", "DiffCont", "Cnt_b")])
def test_diffusion_contact_keeps_its_rules_in_both_orders(frame, rules, first, second, rule):
    limits = grid_rules(rules, frame)
    limit = rules.nm(rule)
    box = (0, 0, 160, 160)
    for gap, close in ((limit - 5, True), (limit, False)):
        assert too_close(first, box, (160 + gap, 0, 320 + gap, 160), limits, second) is close
    # these hold within one net as well
    assert limits.pairs[(first, second)] == (limit, True)


@pytest.mark.parametrize("layer", SPACINGS)
def test_grid_conflicts_follow_each_spacing(frame, rules, layer):
    grid = Grid(frame, grid_rules(rules, frame), 3, Fixed())
    limit = rules.nm(SPACINGS[layer])
    table = grid.conflict if layer in WIRES else grid.cut_conflict
    inside, past = 0, None
    for (first, a), (second, b) in itertools.combinations(drawn(grid, layer), 2):
        gap = distance(a, b)
        assert (second in table[first]) == (gap < limit), (grid.elements[first], grid.elements[second], gap)
        if gap < limit:
            inside = max(inside, gap)
        elif past is None or gap < past:
            past = gap

    # the grid offers a pair on each side of the limit
    assert 0 < inside < limit <= past


# GATE CONTACT AND ACTIV
@pytest.mark.parametrize("relax_gat_d", [False, True])
def test_gate_contact_keeps_cnt_e_from_activ(frame, rules, relax_gat_d):
    # At the kit's values the contact's poly pad reaches Gat.d from the same Activ edge,
    # so the case is run again with Gat.d at zero to show that Cnt.e alone decides.
    limits = grid_rules(rules, frame)
    if relax_gat_d:
        limits = dataclasses.replace(limits, poly_activ=0)
    x, y = column_x(frame, 1), 1680
    for step, legal in ((0, True), (5, False)):
        top = y - rules.nm("Cnt_a") // 2 - rules.nm("Cnt_e") + step
        grid = Grid(frame, limits, 3, Fixed(activ=[(x - 400, top - 400, x + 400, top)]))
        assert grid.elements[gate_contact(grid, 1, y)].allowed is legal


# LEAST AREA
@pytest.mark.parametrize("layer", AREAS)
def test_piece_short_of_its_least_area_grows(frame, rules, layer):
    rule, width = AREAS[layer]
    least = rules.area_nm2(rule)
    length = least // width
    assert width * length == least
    x, y = column_x(frame, 1), 1680
    for short in (0, 5):
        piece = (x - width // 2, y - length // 2, x + width // 2, y + length // 2 - short)
        grid = Grid(frame, grid_rules(rules, frame), 3, Fixed(wires={layer: [(piece, "a")]}))
        node = (layer, 1, grid.ys.index(y))
        used = {grid.node_element[node]}
        router = Router(grid, [Net("a", [{node}], False)])
        found = router._short_pieces("a", used)
        grown = router._areas("a", used)
        if not short:
            assert found == []
            assert grown == used
        else:
            assert [(name, polygon.area()) for name, polygon in found] == [(layer, least - 5 * width)]
            assert grown > used
            assert router._short_pieces("a", grown) == []


# CHOICE
def test_choice_takes_the_shorter_of_two_paths(frame, rules):
    grid = Grid(frame, grid_rules(rules, frame), 5, Fixed())
    pins = [{(METAL1, 0, grid.ys.index(1680))}, {(METAL1, 4, grid.ys.index(1680))}]
    chosen = []
    for above, below in ((240, 480), (480, 240)):
        high = metal1_path(grid, [(0, 1680), (0, 1680 + above), (4, 1680 + above), (4, 1680)])
        low = metal1_path(grid, [(0, 1680), (0, 1680 - below), (4, 1680 - below), (4, 1680)])
        shorter = high if above < below else low
        for offered in ((high, low), (low, high)):
            router = Router(grid, [Net("a", pins, False)])
            router.candidates["a"] = list(offered)
            chosen.append(router._choose()["a"] == shorter)
    assert chosen == [True] * 4


# ROUNDS AND WINDOWS
def pad(frame, column, y):
    """Metal1 square of the least area (M1.d) around a node, as a diffusion strap stands under a pin."""
    x = column_x(frame, column)
    return (x - 150, y - 150, x + 150, y + 150)


def crossing(frame, rules, limits):
    """Net a runs along 1.68 um from column 0 to 4, net b down column 2 from 1.2 to 2.16 um,
    so one of them must leave Metal1."""
    pins = {"a": [(0, 1680), (4, 1680)], "b": [(2, 1200), (2, 2160)]}
    fixed = Fixed(wires={METAL1: [(pad(frame, c, y), net) for net, points in pins.items() for c, y in points]})
    grid = Grid(frame, grid_rules(rules, frame), 5, fixed)
    nets = [Net(net, [{(METAL1, c, grid.ys.index(y))} for c, y in points], False) for net, points in pins.items()]
    return grid, Router(grid, nets, limits)


@pytest.fixture(scope="module")
def window_route(frame, rules):
    # one round, whose choice finds the two clashing candidates, so only a window can part them
    grid, router = crossing(frame, rules, RouterLimits(rounds=1))
    return grid, router, router.route()


def test_crossing_routes_in_the_second_round(frame, rules):
    grid, router = crossing(frame, rules, RouterLimits())
    trees = router.route()
    assert router.log == [("round", 1, 1), ("round", 2, 0)]
    assert router._clashes() == {}
    assert [loops(grid, tree) for _, tree in sorted(trees.items())] == [0, 0]


def test_crossing_routes_in_an_exact_window(window_route):
    _, router, _ = window_route
    assert router.log[0] == ("round", 1, 1)
    assert [(kind, nets, solved) for kind, _, nets, solved in router.log[1:]] == [("window", ["a", "b"], True)]
    assert router.counts.choices == 1
    assert router._clashes() == {}


def test_window_route_holds_no_loop(window_route):
    grid, _, trees = window_route
    assert [loops(grid, tree) for _, tree in sorted(trees.items())] == [0, 0]


def test_rounds_and_windows_run_out(frame, rules):
    _, router = crossing(frame, rules, RouterLimits(rounds=1, windows=0))
    with pytest.raises(Unrouted, match="nets still in conflict: a b") as caught:
        router.route()
    assert caught.value.nets == ["a", "b"]
    assert router.log == [("round", 1, 1)]


def test_build_stops_with_the_nets_still_in_conflict(frame, rules):
    buffer = cell("solver_buffer")
    limits = Limits(placements=1, router=RouterLimits(rounds=1, windows=0))
    with pytest.raises(SolveError, match="^solver_buffer: UNKNOWN at 5 tracks") as caught:
        generate(buffer, frame, rules, 5, limits=limits)
    named = str(caught.value).split("nets still in conflict: ")[1].split()
    assert named and set(named) <= cell_nets(buffer)


def test_window_routes_again_what_has_a_route(frame, rules, monkeypatch):
    # Every window over a routed slice has an answer, since the routes it holds are one; each
    # answer keeps the nets' own rules, and the slice has no clash after it.
    from isopitch.generate import wiring
    kept = {}
    route = Router.route

    def keep(router):
        trees = route(router)
        router.trees = dict(trees)
        kept["router"] = router
        return trees

    monkeypatch.setattr(Router, "route", keep)
    generate(cell("solver_buffer"), frame, rules, 6)
    router = kept["router"]
    router.limits = RouterLimits(window_nets=6)
    last = len(router.grid.xs) - 1
    for window in ((0, last // 2), (last // 2, last), (0, last)):
        nets = router._window_nets(set(), window)
        solved = router._window(nets, window)
        assert solved is not None, (window, router.log[-1:])
        for net, tree in solved.items():
            router._place(net, router.trees.pop(net), -1)
            router.trees[net] = tree
            router._place(net, tree, 1)
        assert router._clashes() == {}


# SPLIT SLOT
def test_split_slot_contacts_both_gates_in_its_column(frame, rules):
    low, high = frame.gate_rows
    assert (low, high) == (1680, 2160)

    # NMOS with gate A and PMOS with gate B in the slot of column 1
    nmos_width, pmos_width = 740, 750
    half = frame.gate_length // 2
    x, left, right = column_x(frame, 1), column_x(frame, 0) - 150, column_x(frame, 2) + 150
    spans = {"A": (frame.n_bottom - frame.endcap, frame.n_bottom + nmos_width + frame.endcap),
             "B": (frame.p_top - pmos_width - frame.endcap, frame.p_top + frame.endcap)}
    fixed = Fixed(activ=[(left, frame.n_bottom, right, frame.n_bottom + nmos_width),
                         (left, frame.p_top - pmos_width, right, frame.p_top)],
                  wires={POLY: [((x - half, bottom, x + half, top), net) for net, (bottom, top) in spans.items()]})
    grid = Grid(frame, grid_rules(rules, frame), 3, fixed)

    a, b = gate_contact(grid, 1, low), gate_contact(grid, 1, high)
    assert (grid.elements[a].allowed, grid.elements[b].allowed) == ("A", "B")
    assert b not in grid.conflict[a]
    # 0.36 um apart the poly pads stand 60 nm apart
    assert gate_contact(grid, 1, high - 120) in grid.conflict[a]

    nets = [Net(net, [terminal_nodes(grid, Terminal(net, 1, span, None))], True)
            for net, span in spans.items()]
    trees = Router(grid, nets).route()
    assert contacts(grid, trees["A"]) == [(1, low)]
    assert contacts(grid, trees["B"]) == [(1, high)]


def test_split_slot_builds_and_passes_the_checker(rules, tmp_path):
    plan = plan_from_data({"parameters": {"pitch": 8}, "row": [{"name": "row", "slices": [
        {"cell": "router_split", "x": 0, "tracks": 4}, {"cell": "isopitch_fill_4", "x": 4, "tracks": 4}]}]})
    assert build_cell("router_split", CASES / "router_split.cdl", plan, rules, tmp_path)["tracks"] == 4
    findings = check(tmp_path / "router_split.gds", "router_split", tmp_path / "router_split.constraints.json", rules)
    assert findings == []


# WIDTH
def test_plan_width_too_small_is_infeasible(frame, rules, tmp_path, capsys):
    status, error = run(capsys, tmp_path, "router_pulldown", CASES / "router_pulldown.cdl",
                        CASES / "router_plan_narrow.toml")
    assert status == 1
    assert "router_pulldown: INFEASIBLE at 2 tracks" in error
    assert "widen the plan" in error
    assert generate(cell("router_pulldown"), frame, rules, 3).tracks == 3


def test_capped_enumeration_is_unknown_not_a_proof(frame, rules):
    unequal = cell("solver_unequal")
    with pytest.raises(SolveError, match="UNKNOWN at 3 tracks.* g0 g1 reached the count of 4, so this is no proof"):
        generate(unequal, frame, rules, 3)

    # each inverter has six local results, so a count of eight is not reached and the same width is a proof
    with pytest.raises(Infeasible, match="INFEASIBLE at 3 tracks"):
        generate(unequal, frame, rules, 3, limits=Limits(local_results=8))


# COMMAND LINE
@pytest.mark.parametrize("plan, message", [
    ("router_plan_no_tracks.toml", "missing key 'tracks'"),
    ("router_plan_bad_tracks.toml", "tracks = 'three' is not an integer of 1 or more"),
])
def test_plan_width_missing_or_garbled_fails(tmp_path, capsys, plan, message):
    status, error = run(capsys, tmp_path, "router_pulldown", CASES / "router_pulldown.cdl", CASES / plan)
    assert status == 1
    assert plan in error and message in error


@pytest.mark.parametrize("cell_name, extra, message", [
    ("router_split", [], "router_split is not in the plan, so its width must be given with --tracks"),
    ("router_split", ["--tracks", "0"], "--tracks 0 is no width"),
    ("router_pulldown", ["--tracks", "3"], "router_pulldown is 2 tracks in the plan, not 3"),
])
def test_command_line_width_outside_the_plan_fails(tmp_path, capsys, cell_name, extra, message):
    status, error = run(capsys, tmp_path, cell_name, CASES / f"{cell_name}.cdl", CASES / "router_plan_narrow.toml",
                        *extra)
    assert status == 1
    assert message in error


def test_garbled_command_line_width_fails(tmp_path, capsys):
    status, error = run(capsys, tmp_path, "router_split", CASES / "router_split.cdl",
                        CASES / "router_plan_narrow.toml", "--tracks", "three")
    assert status == 1
    assert "three" in error


@pytest.mark.parametrize("cdl, message", [
    (CASES / "router_missing.cdl", "router_missing.cdl:0: no such file"),
    (CASES / "router_garbled.cdl", "router_garbled.cdl:4: MN0: 2 terminals before the model"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, cdl, message):
    status, error = run(capsys, tmp_path, "router_garbled", cdl, CASES / "router_plan_narrow.toml")
    assert status == 1
    assert message in error


# NARROW
def test_narrow_below_the_command_line_width_of_a_cell_outside_the_plan(capsys, tmp_path):
    status = main(["router_split", "--cdl", str(CASES / "router_split.cdl"),
                   "--plan", str(CASES / "router_plan_narrow.toml"), "--tracks", "5", "--narrow"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert [line.split()[1:3] for line in lines] == [["4", "ROUTED"], ["3", "UNKNOWN"]]
