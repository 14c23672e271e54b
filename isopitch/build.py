import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .generate import layout
from .generate.frame import make_frame
from .generate.groups import channel_groups, fingers_of
from .generate.local import local_results
from .generate.netlist import NetlistError, read_cdl
from .generate.place import (GapBound, GlobalPlacer, Placement, Span, SpanOrders, banned_slots, order_fits,
                             slots_for_width, width_for_slots)
from .generate.router import RouterLimits, Unrouted
from .generate.rules import RuleError, RuleTable
from .generate.solver import SolveError, Tally
from .generate.wiring import diffusion_pins, draw_wiring, gate_terminals, inner_nets, route_slice, wiring_constraints
from .plan import PlanError, read_plan


class Infeasible(Exception):
    """A proof that the width is too small: the groups, with every local result, cannot be ordered."""


@dataclass(frozen=True)
class Limits:
    local_results: int = 4        # local results a group at each width, mirror images not counted
    placements: int = 20          # placements routed at one width before the build stops
    span_step: int = 2            # columns by which the bound on the sum of net spans rises
    orders: int = 2000            # orders taken from the enumeration by span at one width
    order_states: int = 200000    # partial orders that the enumeration may hold
    conflicts: int = 100000       # each local and global solve
    router: RouterLimits = RouterLimits()


@dataclass
class Layout:
    cell: str
    tracks: int
    wiring: object
    placements_tried: int
    groups: list
    tally: object
    span_sum: int = 0
    span_steps: int = 0


def local_spans(frame, inner, result):
    """Columns of the outermost pins of each net in one local result."""
    placement = Placement(result.slots, result.fingers, result.by_finger)
    columns = [(pin.net, pin.column) for pin in diffusion_pins(frame, inner, placement) if not pin.supply]
    columns += [(gate.net, gate.column) for gate in gate_terminals(frame, placement)]
    spans = {}
    for net, column in columns:
        low, high = spans.get(net, (column, column))
        spans[net] = (min(low, column), max(high, column))
    return {net: Span(*value) for net, value in spans.items()}


def local_options(frame, groups, inner, limits=Limits(), tally=None):
    """Each group's local results with their mirror images, as (result, mirrored), the net
    spans of each, and the groups whose enumeration reached its count."""
    options, spans = {}, {}
    capped = []
    for group in groups:
        results, _ = local_results(frame, group, inner, limits.local_results, limits.conflicts, tally=tally)
        if len(results) >= limits.local_results:
            capped.append(group.name)
        choices = []
        for result in results:
            choices.append((result, False))
            mirror = result.mirrored()
            if mirror.key() != result.key():
                choices.append((mirror, True))
        options[group.name] = choices
        for index, (placed, _) in enumerate(choices):
            spans[(group.name, index)] = local_spans(frame, inner, placed)
    return options, spans, capped


def least_tracks(frame, cell, limits=Limits()):
    """Tracks that the groups need side by side with their narrowest local results."""
    inner = inner_nets(cell)
    slots = 0
    for group in channel_groups(cell):
        results, _ = local_results(frame, group, inner, 1, limits.conflicts)
        slots += min(result.slots for result in results)
    return width_for_slots(frame, slots) // frame.track


def generate(cell, frame, rules, tracks, free_tracks=(), limits=Limits(), log=None):
    """A routed layout at exactly this width.

    Local results of every group are found first. The global problem orders the groups with
    their local results, and the router wires each order; an order that does not route is
    excluded and the global problem solved again. INFEASIBLE at the first solve is a proof
    that the width is too small only when no group's enumeration reached its count.
    """
    for finger in fingers_of(cell):
        widest = frame.n_top - frame.n_bottom if finger.kind == "nmos" else frame.p_width_max
        if finger.width > widest:
            raise ValueError(f"{cell.name}: finger {finger.name} of {finger.width} nm is wider than "
                             f"the {finger.kind} row allows ({widest} nm)")
    log = [] if log is None else log
    tally = Tally()
    inner = inner_nets(cell)
    groups = channel_groups(cell)

    # LOCAL RESULTS
    try:
        options, spans, capped = local_options(frame, groups, inner, limits, tally)
    except SolveError as error:
        raise SolveError(f"{cell.name}: {error}") from None

    # ORDERS AT THIS WIDTH
    width = tracks * frame.track
    slots = slots_for_width(frame, width)
    free = tuple(t for t in free_tracks if t < tracks)
    banned = banned_slots(frame, slots, free)
    gap = GapBound.of(frame, rules, options)
    placer = GlobalPlacer(frame, groups, options, spans, slots, banned, gap if gap.binds() else None,
                          limits.conflicts, tally=tally)

    def solve(bound, order=None):
        placer.set_span_bound(bound)
        try:
            return placer.solve(order)
        except SolveError as error:
            raise SolveError(f"{cell.name}: {error} at {tracks} tracks, span sum {bound}") from None

    # any order at all, with no bound on the spans
    if solve(placer.span_ceiling) is None:
        log.append((tracks, "INFEASIBLE", 0))
        if capped:
            raise SolveError(f"{cell.name}: UNKNOWN at {tracks} tracks, the groups cannot be ordered "
                             f"with the local results found, but {' '.join(capped)} reached the "
                             f"count of {limits.local_results}, so this is no proof")
        raise Infeasible(f"{cell.name}: INFEASIBLE at {tracks} tracks, the groups cannot be ordered "
                         "in the slots; widen the plan")

    # orders cheapest first by their span floor; each is placed under a span bound that rises
    # from its floor one step at a time while INFEASIBLE
    unrouted = None
    attempt = 0
    steps = 0
    orders = iter(SpanOrders(frame, groups, options, spans, slots, limits.order_states))
    enumerated = 0
    while True:
        try:
            floor, order = next(orders)
        except StopIteration:
            break
        except SolveError as error:
            raise SolveError(f"{cell.name}: UNKNOWN at {tracks} tracks, {error}; {attempt} orders were "
                             f"placed and did not route") from None
        enumerated += 1
        if enumerated > limits.orders:
            break
        if not order_fits(frame, order, options, slots, banned):
            continue
        bound = floor
        placement = solve(bound, order)
        if placement is None:
            # an order that free tracks keep out of the slice at any bound is passed over
            loosest = solve(placer.span_ceiling, order)
            if loosest is None:
                continue
            while placement is None and bound < loosest.span_sum:
                bound = min(bound + limits.span_step, loosest.span_sum)
                steps += 1
                placement = solve(bound, order)
        attempt += 1
        route_log = []
        try:
            wiring = route_slice(frame, rules, cell, placement, inner, width, free, limits.router,
                                 tally=tally, log=route_log)
        except Unrouted as error:
            unrouted = error
            log.append((tracks, "UNROUTED", attempt, error.counts))
            if attempt >= limits.placements:
                raise SolveError(f"{cell.name}: UNKNOWN at {tracks} tracks, {limits.placements} orders did "
                                 f"not route and the limit on orders ran out; last {unrouted}") from None
            continue
        except SolveError as error:
            raise SolveError(f"{cell.name}: {error} at {tracks} tracks") from None
        log.append((tracks, "ROUTED", attempt, wiring.counts))
        return Layout(cell.name, tracks, wiring, attempt, groups, tally, placement.span_sum, steps)
    last = f"; last {unrouted}" if unrouted else ""
    if enumerated > limits.orders:
        raise SolveError(f"{cell.name}: UNKNOWN at {tracks} tracks, {limits.orders} orders by span were taken, "
                         f"{attempt} of them were placed and did not route{last}")
    raise SolveError(f"{cell.name}: UNKNOWN at {tracks} tracks, the {attempt} orders that exist did not "
                     f"route{last}")


def counts(result):
    tally = result.tally
    routed = result.wiring.counts
    return {"groups": len(result.groups),
            "basic_cells": sum(group.basic_cells for group in result.groups),
            "local_solves": tally.solves.get("local", 0),
            "global_solves": tally.solves.get("global", 0),
            "rounds": routed.rounds,
            "candidates": routed.candidates,
            "choices": routed.choices,
            "conflict_pairs": routed.conflict_pairs,
            "windows": routed.windows,
            "span_sum": result.span_sum,
            "span_steps": result.span_steps,
            "conflicts": sum(tally.conflicts.values())}


def slice_tracks(name, plan, tracks):
    """The width a slice is built at: the plan's, or the command line's for a cell outside the plan."""
    placed = {s.tracks for r in plan.rows for s in r.slices if s.cell == name}
    if len(placed) > 1:
        raise ValueError(f"{name} stands in the plan at {sorted(placed)} tracks; one width a cell")
    if placed:
        planned = placed.pop()
        if tracks is not None and tracks != planned:
            raise ValueError(f"{name} is {planned} tracks in the plan, not {tracks}")
        return planned
    if tracks is None:
        raise ValueError(f"{name} is not in the plan, so its width must be given with --tracks")
    if tracks < 1:
        raise ValueError(f"--tracks {tracks} is no width")
    return tracks


def build_cell(name, cdl, plan, rules, out_dir, tracks=None, limits=Limits()):
    params = plan.parameters
    params.require_built()
    frame = make_frame(rules, params.track_nm, params.height_nm, params.nmos_width)
    placed = [s for r in plan.rows for s in r.slices if s.cell == name]
    free = plan.free_tracks(name) if placed else []
    tracks = slice_tracks(name, plan, tracks)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    canvas = layout.Canvas(name)
    cell = read_cdl(cdl, name)
    width = tracks * frame.track

    if not cell.devices:
        taps = [t for t in range(tracks) if t not in free]
        layout.draw_fill(canvas, frame, width, taps)
        report = {"cell": name, "track_nm": frame.track, "height_nm": frame.height,
                  "free_tracks": free, "ports": cell.ports, "pins": {},
                  "nets": {"VSS": [[width // 2, 0, "Metal2"]],
                           "VDD": [[width // 2, frame.height, "Metal2"]]},
                  "levels": list(frame.levels), "columns": [], "shared": []}
        summary = {"tracks": tracks, "placements_tried": 0}
    else:
        result = generate(cell, frame, rules, tracks, free, limits)
        free = [t for t in free if t < tracks]
        draw_wiring(canvas, frame, width, result.wiring)
        report = wiring_constraints(frame, cell, result.wiring, free, width)
        summary = {"tracks": tracks, "placements_tried": result.placements_tried}
        summary.update(counts(result))

    canvas.write(out_dir / f"{name}.gds")
    (out_dir / f"{name}.constraints.json").write_text(json.dumps(report, indent=1) + "\n")
    summary.update(cell=name, width_um=width / 1000, area_um2=round(width * frame.height / 1e6, 4))
    return summary


def narrow(name, cdl, plan, rules, tracks=None, limits=Limits()):
    """Status of each width below the plan's (or below `tracks` for a cell outside the plan),
    down to the lower bound: (tracks, status, message)."""
    params = plan.parameters
    frame = make_frame(rules, params.track_nm, params.height_nm, params.nmos_width)
    placed = [s for r in plan.rows for s in r.slices if s.cell == name]
    top = slice_tracks(name, plan, tracks)
    free = plan.free_tracks(name) if placed else []
    cell = read_cdl(cdl, name)
    rows = []
    for width in range(top - 1, least_tracks(frame, cell, limits) - 1, -1):
        try:
            result = generate(cell, frame, rules, width, free, limits)
            rows.append((width, "ROUTED", f"order {result.placements_tried}"))
        except Infeasible as error:
            rows.append((width, "INFEASIBLE", str(error)))
            break
        except SolveError as error:
            rows.append((width, "UNKNOWN", str(error)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isopitch.build")
    parser.add_argument("cell")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--plan", required=True)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--tracks", help="width of a cell that is not in the plan")
    parser.add_argument("--narrow", action="store_true",
                        help="try each width below the plan's (or below --tracks) and report its status")
    args = parser.parse_args(argv)
    try:
        tracks = None
        if args.tracks is not None:
            if not args.tracks.strip().isdigit():
                raise ValueError(f"--tracks {args.tracks!r} is not a whole number of tracks")
            tracks = int(args.tracks)
        plan = read_plan(args.plan)
        if args.narrow:
            for width, status, message in narrow(args.cell, args.cdl, plan, RuleTable.load(), tracks):
                print(f"{args.cell} {width} {status} {message}")
            return 0
        summary = build_cell(args.cell, args.cdl, plan, RuleTable.load(), args.out, tracks)
    except (NetlistError, PlanError, RuleError, SolveError, Infeasible, ValueError) as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{key}={value}" for key, value in summary.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
