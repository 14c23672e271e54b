import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import layout
from .frame import make_frame
from .netlist import NetlistError, read_cdl
from .place import (SUPPLIES, Placer, SolveError, band_columns, column_x, fingers_of, slots_for_width,
                    width_for_slots)
from .plan import PlanError, read_plan
from .route import Pin, Router, diffusion_levels
from .rules import RuleError, RuleTable


REACH = 2                     # columns a net may run past its outermost pins on the first try


class Miss(Exception):
    """No layout exists up to the pitch: a listed miss with its measured width."""


@dataclass
class Layout:
    cell: str
    tracks: int
    placement: object
    pins: list
    routing: object
    placements_tried: int


def inner_nets(cell):
    """Stack nodes: two diffusion terminals, no gate, not a port."""
    count = {}
    for device in cell.devices:
        for net in (device.source, device.drain):
            count[net] = count.get(net, 0) + device.fingers * device.m
    gates = {device.gate for device in cell.devices}
    return {net for net, n in count.items() if n == 2 and net not in gates and net not in cell.ports}


def make_pins(frame, cell, placement):
    inner = inner_nets(cell)

    pins = []
    for kind in ("nmos", "pmos"):
        row = placement.row(kind)
        supply = "VSS" if kind == "nmos" else "VDD"
        for k in range(placement.slots + 1):
            left = row.get(k - 1)
            right = row.get(k)
            ends = []
            if left:
                ends.append((left[0].ends(left[1])[1], left[0].width))
            if right:
                ends.append((right[0].ends(right[1])[0], right[0].width))
            if not ends:
                continue
            net = ends[0][0]
            width = max(w for _, w in ends)
            if len(ends) == 2 and net in inner:
                continue
            if net in SUPPLIES and net != supply:
                raise SolveError(f"{net} on a {kind} diffusion")
            _, levels = diffusion_levels(frame, kind, width)
            if not levels:
                raise SolveError(f"a {width} nm {kind} finger reaches no grid level")
            pins.append(Pin(net=net, column=2 * k, levels=levels, row=kind, width=width,
                            kind="strap" if net == supply else "diffusion"))

    lower = frame.levels.index(frame.gate_rows[0])
    upper = frame.levels.index(frame.gate_rows[1]) if len(frame.gate_rows) > 1 else None
    nrow, prow = placement.row("nmos"), placement.row("pmos")

    def narrow(slot):
        finger = prow.get(slot)
        return finger is None or frame.p_top - finger[0].width >= frame.p_narrow_bottom

    for slot in range(placement.slots):
        nmos, pmos = nrow.get(slot), prow.get(slot)
        column = 2 * slot + 1
        gates = []
        if nmos and pmos and nmos[0].gate != pmos[0].gate:
            gates = [(nmos[0].gate, lower, ()), (pmos[0].gate, upper, ())]
        elif nmos or pmos:
            either = upper is not None and all(narrow(s) for s in (slot - 1, slot, slot + 1))
            gates = [((nmos or pmos)[0].gate, lower, ((upper,),) if either else ())]
        for net, level, choices in gates:
            if net in SUPPLIES:
                raise SolveError(f"gate tied to {net} needs a tie cell")
            pins.append(Pin(net=net, column=column, levels=(level,), kind="gate", choices=choices))
    return pins


def lower_tracks(frame, fingers):
    """Width that holds the longer row with no break."""
    rows = [sum(1 for f in fingers if f.kind == kind) for kind in ("nmos", "pmos")]
    return width_for_slots(frame, max(rows)) // frame.track


def generate(cell, frame, max_tracks, free_tracks=(), conflicts=20000, placements=200,
             router=None, log=None):
    """Smallest width with a routed layout; widths rise one track at a time.

    At each width, placements that do not route are excluded one by one, and the
    width rises only when placement with those exclusions is INFEASIBLE. A solver
    that runs out of its limit, or placements past their count, stop the build.
    """
    fingers = fingers_of(cell)
    for finger in fingers:
        widest = frame.n_top - frame.n_bottom if finger.kind == "nmos" else frame.p_width_max
        if finger.width > widest:
            raise ValueError(f"{cell.name}: finger {finger.name} of {finger.width} nm is wider than "
                             f"the {finger.kind} row allows ({widest} nm)")
    tracks = lower_tracks(frame, fingers)
    route = router or route_placement
    log = [] if log is None else log
    proven = set()
    while tracks <= max_tracks:
        slots = slots_for_width(frame, tracks * frame.track)
        free = tuple(t for t in free_tracks if t < tracks)
        if (slots, free) in proven:
            log.append((tracks, "INFEASIBLE", 0))
            tracks += 1
            continue
        placer = Placer(frame, fingers, slots, free, conflicts=conflicts, inner=inner_nets(cell))
        for attempt in range(1, placements + 1):
            try:
                placement = placer.solve()
            except SolveError as error:
                raise SolveError(f"{cell.name}: {error} at {tracks} tracks") from None
            if placement is None:
                proven.add((slots, free))
                log.append((tracks, "INFEASIBLE", attempt - 1))
                break
            pins = make_pins(frame, cell, placement)
            try:
                routing = route(frame, cell, placement, pins, tracks, free, conflicts)
            except SolveError as error:
                raise SolveError(f"{cell.name}: {error} at {tracks} tracks") from None
            if routing is not None:
                log.append((tracks, "OPTIMAL", attempt))
                return Layout(cell.name, tracks, placement, pins, routing, attempt)
            placer.exclude(placement)
        else:
            raise SolveError(f"{cell.name}: UNKNOWN, {placements} placements at {tracks} tracks "
                             "did not route and the limit on placements ran out")
        tracks += 1
    raise Miss(f"{cell.name}: no layout up to {max_tracks} tracks")


def route_placement(frame, cell, placement, pins, tracks, free_tracks, conflicts):
    columns = 2 * placement.slots + 1
    blocked = band_columns(frame, columns, free_tracks)
    # a routing close to the pins first; the verdict is the one without that bound
    for reach in (REACH, None):
        router = Router(frame, columns, pins, cell.ports, blocked, conflicts=conflicts * 5, reach=reach)
        try:
            routing = router.solve()
        except SolveError:
            if reach is None:
                raise
            continue
        if routing is not None or reach is None:
            return routing


def constraints(frame, cell, result, free_tracks, width):
    nets = {}
    for pin in result.pins:
        x = column_x(frame, pin.column)
        if pin.kind == "gate":
            level = result.routing.gate_levels[(pin.column, pin.net)]
            nets.setdefault(pin.net, []).append([x, frame.levels[level], "GatPoly"])
        else:
            _, levels = diffusion_levels(frame, pin.row, pin.width)
            nets.setdefault(pin.net, []).append([x, frame.levels[levels[0]], "Metal1"])
    for supply, y in (("VSS", 0), ("VDD", frame.height)):
        nets.setdefault(supply, []).append([width // 2, y, "Metal2"])
    pins = {port: "Metal2" for port in cell.ports if port not in SUPPLIES}
    return {"cell": cell.name, "track_nm": frame.track, "height_nm": frame.height,
            "free_tracks": sorted(free_tracks), "ports": cell.ports, "pins": pins,
            "nets": {net: points for net, points in sorted(nets.items())}}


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
                           "VDD": [[width // 2, frame.height, "Metal2"]]}}
        summary = {"tracks": tracks, "placements_tried": 0}
    else:
        result = generate(cell, frame, allowed, free)
        width = result.tracks * frame.track
        free = [t for t in free if t < result.tracks]
        layout.draw_slice(canvas, frame, width, result.placement, result.pins, result.routing)
        report = constraints(frame, cell, result, free, width)
        summary = {"tracks": result.tracks, "placements_tried": result.placements_tried}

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
