import argparse
import json
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ortools.sat.python import cp_model

from .generate import layout
from .generate.frame import make_frame
from .generate.groups import channel_groups, fingers_of
from .generate.local import local_results
from .generate.netlist import NetlistError, read_cdl
from .generate.place import (GlobalPlacer, Placement, Span, banned_slots, column_x, compatible, slots_for_width,
                    width_for_slots)
from .generate.route import SUPPLIES, ChannelRouter, inner_nets, make_pins
from .generate.rules import RuleError, RuleTable
from .generate.solver import SolveError, Tally, and_of, negate, or_of
from .plan import PlanError, read_plan


class Miss(Exception):
    """No layout exists up to the pitch: a listed miss with its measured width."""


@dataclass(frozen=True)
class Limits:
    local_results: int = 4        # local results a group at each width, mirror images not counted
    placements: int = 100         # placements tried at one width before the build stops
    conflicts: int = 100000       # each local and global solve
    routing_conflicts: int = 100000


@dataclass
class Layout:
    cell: str
    tracks: int
    placement: object
    pins: list
    routing: object
    placements_tried: int
    groups: list
    tally: object


def local_spans(frame, inner, result):
    """Columns of the outermost pins of each net in one local result."""
    spans = {}
    for pin in make_pins(frame, inner, Placement(result.slots, result.fingers, result.by_finger)):
        if pin.net in SUPPLIES:
            continue
        low, high = spans.get(pin.net, (pin.column, pin.column))
        spans[pin.net] = (min(low, pin.column), max(high, pin.column))
    return {net: Span(*value) for net, value in spans.items()}


def global_nets(cell, spans):
    """Nets that need a trunk whatever the placement: ports, nets with pins in two groups, and
    nets with pins in two columns of every local result of their group."""
    routed = {port for port in cell.ports if port not in SUPPLIES}
    options, members, split = {}, {}, {}
    for (group, _), by_net in spans.items():
        options[group] = options.get(group, 0) + 1
        for net, span in by_net.items():
            members.setdefault(net, set()).add(group)
            split.setdefault((net, group), []).append(span.high > span.low)
    for net, groups in members.items():
        if len(groups) > 1:
            routed.add(net)
            continue
        group = next(iter(groups))
        found = split[(net, group)]
        if len(found) == options[group] and all(found):
            routed.add(net)
    return routed


def crossing_nets(cell):
    """Nets that join an NMOS and a PMOS diffusion and drive no gate. Such a net crosses the
    row of gate contacts at an empty gate column or at an end of the row."""
    rows = {}
    for device in cell.devices:
        for net in (device.source, device.drain):
            rows.setdefault(net, set()).add(device.kind)
    gates = {device.gate for device in cell.devices}
    return {net for net, kinds in rows.items()
            if len(kinds) == 2 and net not in gates and net not in SUPPLIES}


def generate(cell, frame, max_tracks, free_tracks=(), limits=Limits(), router=None, log=None):
    """Smallest width with a routed layout; widths rise one track at a time.

    Local results of every group are found first. At each width the global problem
    orders the groups with their local results, and the channel router places the gaps
    and routes; an order that does not route is excluded and the global problem solved
    again. The width rises only when the global
    problem is INFEASIBLE; a solve that runs out of conflicts, or placements past their
    count, stop the build.
    """
    for finger in fingers_of(cell):
        widest = frame.n_top - frame.n_bottom if finger.kind == "nmos" else frame.p_width_max
        if finger.width > widest:
            raise ValueError(f"{cell.name}: finger {finger.name} of {finger.width} nm is wider than "
                             f"the {finger.kind} row allows ({widest} nm)")
    route = router or route_order
    log = [] if log is None else log
    tally = Tally()
    inner = inner_nets(cell)
    groups = channel_groups(cell)

    # LOCAL RESULTS
    options, spans = {}, {}
    for group in groups:
        try:
            results, _ = local_results(frame, group, inner, limits.local_results, limits.conflicts,
                                       tally=tally)
        except SolveError as error:
            raise SolveError(f"{cell.name}: {error}") from None
        choices = []
        for result in results:
            choices.append((result, False))
            mirror = result.mirrored()
            if mirror.key() != result.key():
                choices.append((mirror, True))
        options[group.name] = choices
        for index, (placed, _) in enumerate(choices):
            spans[(group.name, index)] = local_spans(frame, inner, placed)
    routed = global_nets(cell, spans)
    # the formulation keeps an empty slot for every crossing net beyond one at each row end
    crossings = max(0, len(crossing_nets(cell)) - 2)

    # GLOBAL PROBLEM, ONE WIDTH AT A TIME
    least = sum(min(result.slots for result, _ in options[group.name]) for group in groups) + crossings
    tracks = width_for_slots(frame, least) // frame.track
    while tracks <= max_tracks:
        slots = slots_for_width(frame, tracks * frame.track)
        free = tuple(t for t in free_tracks if t < tracks)
        banned = banned_slots(frame, slots, free)
        # without the Metal2 levels the problem is smaller and proves INFEASIBLE sooner,
        # and a width where the groups cannot even be ordered has no layout
        try:
            ordered = GlobalPlacer(frame, groups, options, spans, set(), slots, banned, len(frame.levels),
                                   limits.conflicts, tally=tally, empty=crossings).solve()
        except SolveError as error:
            raise SolveError(f"{cell.name}: {error} at {tracks} tracks (order only)") from None
        if ordered is None:
            log.append((tracks, "INFEASIBLE", 0))
            tracks += 1
            continue
        placer = GlobalPlacer(frame, groups, options, spans, routed, slots, banned, len(frame.levels),
                              limits.conflicts, tally=tally, empty=crossings)
        for attempt in range(1, limits.placements + 1):
            try:
                placement = placer.solve()
            except SolveError as error:
                raise SolveError(f"{cell.name}: {error} at {tracks} tracks") from None
            if placement is None:
                log.append((tracks, "INFEASIBLE", attempt - 1))
                break
            order = [options[name][option][0] for name, (_, option, _) in
                     sorted(placement.groups.items(), key=lambda item: item[1][0])]
            try:
                answer = route(frame, cell, order, slots, banned, inner, limits, tally)
            except SolveError as error:
                raise SolveError(f"{cell.name}: {error} at {tracks} tracks") from None
            if answer is not None:
                placement, pins, routing = answer
                log.append((tracks, "OPTIMAL", attempt))
                return Layout(cell.name, tracks, placement, pins, routing, attempt, groups, tally)
            placer.exclude_order(placement)
        else:
            raise SolveError(f"{cell.name}: UNKNOWN, {limits.placements} placements at {tracks} tracks "
                             "did not route and the limit on placements ran out")
        tracks += 1
    raise Miss(f"{cell.name}: no layout up to {max_tracks} tracks")


def route_order(frame, cell, order, slots, banned, inner, limits, tally=None):
    """Route groups in a fixed order and with fixed local results, choosing the gaps between
    them in the channel problem. Returns (placement, pins, routing) or None."""
    model = cp_model.CpModel()
    count = len(order)
    widths = [result.slots for result in order]
    needs_gap = [0 if compatible(frame, order[i], order[i + 1]) else 1 for i in range(count - 1)]
    slack = slots - sum(widths) - sum(needs_gap)
    if slack < 0:
        return None

    # offsets
    offsets, starts = [], []
    least = 0
    for index, width in enumerate(widths):
        here = {}
        for first in range(least, least + slack + 1):
            if not any(first <= slot < first + width for slot in banned):
                here[first] = model.NewBoolVar("")
        if not here:
            return None
        model.AddExactlyOne(here.values())
        offsets.append(here)
        starts.append(sum(first * var for first, var in here.items()))
        least += width + (needs_gap[index] if index < count - 1 else 0)
    abut = []
    for index in range(count - 1):
        gap = starts[index + 1] - starts[index] - widths[index]
        model.Add(gap >= needs_gap[index])
        if needs_gap[index]:
            abut.append(0)
            continue
        touch = model.NewBoolVar("")
        model.Add(gap == 0).OnlyEnforceIf(touch)
        model.Add(gap >= 1).OnlyEnforceIf(touch.Not())
        abut.append(touch)

    # pins of each group, with a version for each way its edges can meet a neighbour
    pins, places = [], {}
    for index, result in enumerate(order):
        left = abut[index - 1] if index > 0 else 0
        right = abut[index] if index < count - 1 else 0
        versions = {}
        for touch_left in ((0, 1) if not isinstance(left, int) else (0,)):
            for touch_right in ((0, 1) if not isinstance(right, int) else (0,)):
                neighbours = (order[index - 1] if touch_left else None, order[index + 1] if touch_right else None)
                literal = and_of(model, [left if touch_left else negate(left),
                                         right if touch_right else negate(right)])
                for pin in pins_in_context(frame, inner, result, *neighbours):
                    versions.setdefault(pin, []).append(literal)
        for pin, literals in versions.items():
            present = or_of(model, literals)
            places[len(pins)] = [(and_of(model, [present, var]), 2 * first)
                                 for first, var in offsets[index].items()]
            pins.append(pin)

    router = ChannelRouter(frame, 2 * slots + 1, pins, cell.ports, conflicts=limits.routing_conflicts,
                           tally=tally, places=places, model=model)
    answer = router.solve()
    if answer is None:
        return None
    routing, placed_pins = answer
    fingers, by_finger = {}, {}
    for index, result in enumerate(order):
        first = next(f for f, var in offsets[index].items() if router.solver.Value(var))
        for name, (slot, flipped) in result.fingers.items():
            fingers[name] = (first + slot, flipped)
        by_finger.update(result.by_finger)
    return Placement(slots, fingers, by_finger), placed_pins, routing


def pins_in_context(frame, inner, result, left=None, right=None):
    """Pins of one local result, with the facing edge fingers of abutting neighbours in place,
    so that a shared column takes the narrower finger and a gate contact sees its neighbour."""
    fingers = {name: (slot + 1, flipped) for name, (slot, flipped) in result.fingers.items()}
    by_finger = dict(result.by_finger)
    for neighbour, slot, edge in ((left, 0, -1), (right, result.slots + 1, 0)):
        if neighbour is None:
            continue
        for kind in ("nmos", "pmos"):
            row = neighbour.row(kind)
            edge_slot = neighbour.slots - 1 if edge == -1 else 0
            if edge_slot in row:
                finger, flipped = row[edge_slot]
                fingers[finger.name] = (slot, flipped)
                by_finger[finger.name] = finger
    context = Placement(result.slots + 2, fingers, by_finger)
    pins = []
    for pin in make_pins(frame, inner, context):
        column = pin.column - 2
        if 0 <= column <= 2 * result.slots:
            pins.append(replace(pin, column=column))
    return pins


def constraints(frame, cell, result, free_tracks, width):
    nets = {}
    shared = []
    for pin in result.pins:
        x = column_x(frame, pin.column)
        if pin.kind == "gate":
            level = result.routing.gate_levels[(pin.column, pin.net)]
            nets.setdefault(pin.net, []).append([x, frame.levels[level], "GatPoly"])
        else:
            nets.setdefault(pin.net, []).append([x, frame.levels[pin.levels[0]], "Metal1"])
    for kind in ("nmos", "pmos"):
        row = result.placement.row(kind)
        for slot, (finger, flipped) in sorted(row.items()):
            if slot + 1 in row:
                net = finger.ends(flipped)[1]
                narrow = min(finger.width, row[slot + 1][0].width)
                span = [frame.n_bottom, frame.n_bottom + narrow] if kind == "nmos" \
                    else [frame.p_top - narrow, frame.p_top]
                shared.append({"x": column_x(frame, 2 * slot + 2), "row": kind, "net": net,
                               "gates": [column_x(frame, 2 * slot + 1), column_x(frame, 2 * slot + 3)],
                               "y": span})
    for supply, y in (("VSS", 0), ("VDD", frame.height)):
        nets.setdefault(supply, []).append([width // 2, y, "Metal2"])
    pins = {port: "Metal2" for port in cell.ports if port not in SUPPLIES}
    columns = [column_x(frame, c) for c in range(2 * result.placement.slots + 1)]
    return {"cell": cell.name, "track_nm": frame.track, "height_nm": frame.height,
            "free_tracks": sorted(free_tracks), "ports": cell.ports, "pins": pins,
            "nets": {net: points for net, points in sorted(nets.items())},
            "levels": list(frame.levels), "columns": columns, "shared": shared}


def counts(result):
    tally = result.tally
    return {"groups": len(result.groups),
            "basic_cells": sum(group.basic_cells for group in result.groups),
            "local_solves": tally.solves.get("local", 0),
            "global_solves": tally.solves.get("global", 0),
            "channel_solves": tally.solves.get("channel", 0),
            "conflicts": sum(tally.conflicts.values())}


def build_cell(name, cdl, plan, rules, out_dir, fill_tracks=None):
    params = plan.parameters
    params.require_built()
    frame = make_frame(rules, params.track_nm, params.height_nm, params.nmos_width)
    placed = [s for r in plan.rows for s in r.slices if s.cell == name]
    free = plan.free_tracks(name) if placed else []
    allowed = min((s.tracks for s in placed), default=params.pitch)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    canvas = layout.Canvas(name)
    cell = read_cdl(cdl, name)

    if not cell.devices:
        if fill_tracks is None:
            raise ValueError(f"{name} has no devices, so its width must be given in tracks")
        tracks = fill_tracks
        width = tracks * frame.track
        taps = [t for t in range(tracks) if t not in free]
        layout.draw_fill(canvas, frame, width, taps)
        report = {"cell": name, "track_nm": frame.track, "height_nm": frame.height,
                  "free_tracks": free, "ports": cell.ports, "pins": {},
                  "nets": {"VSS": [[width // 2, 0, "Metal2"]],
                           "VDD": [[width // 2, frame.height, "Metal2"]]},
                  "levels": list(frame.levels), "columns": [], "shared": []}
        summary = {"tracks": tracks, "placements_tried": 0}
    else:
        result = generate(cell, frame, allowed, free)
        width = result.tracks * frame.track
        free = [t for t in free if t < result.tracks]
        layout.draw_slice(canvas, frame, width, result.placement, result.pins, result.routing)
        report = constraints(frame, cell, result, free, width)
        summary = {"tracks": result.tracks, "placements_tried": result.placements_tried}
        summary.update(counts(result))

    canvas.write(out_dir / f"{name}.gds")
    (out_dir / f"{name}.constraints.json").write_text(json.dumps(report, indent=1) + "\n")
    summary.update(cell=name, width_um=width / 1000, area_um2=round(width * frame.height / 1e6, 4))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isopitch.build")
    parser.add_argument("cell")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--plan", required=True)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--tracks", type=int, help="width of a slice without devices")
    args = parser.parse_args(argv)
    try:
        plan = read_plan(args.plan)
        summary = build_cell(args.cell, args.cdl, plan, RuleTable.load(), args.out, args.tracks)
    except (NetlistError, PlanError, RuleError, SolveError, Miss, ValueError) as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{key}={value}" for key, value in summary.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
