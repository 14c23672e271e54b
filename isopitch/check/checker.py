import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from isopitch.check.gdsread import LayoutError, load_cell
from isopitch.generate.layers import (ACTIV, CONT, DRAWN, GATPOLY, LABELS, METAL1, METAL2, NWELL, PSD,
                             VIA1)
from isopitch.generate.rules import RuleError, RuleTable, load_json

EUCLIDIAN = db.Region.Euclidian
FAR = 100_000_000  # nm, beyond any slice

PROBE_LAYERS = {"Activ": ACTIV, "GatPoly": GATPOLY, "Metal1": METAL1, "Metal2": METAL2}
SUPPLIES = ("VDD", "VSS")
ROWS = ("nmos", "pmos")
GRID_KEYS = ("levels", "columns", "shared")
SHARED_KEYS = ("x", "row", "net", "gates", "y")
TAP_REACH = 300  # nm, a Via1 centred this close to a rail edge is a tap via

LENGTHS = (
    "Act_a", "Act_b",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c", "M1_c1",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1",
    "pSD_c",
)
AREAS = ("Gat_e", "M1_d", "Mn_d")


class CheckError(Exception):
    """The check cannot run, so it has no verdict."""


@dataclass(frozen=True)
class Finding:
    rule: str
    x_um: float
    y_um: float
    message: str

    def __str__(self):
        return f"{self.rule} at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.message}"


def finding(rule, point, message):
    return Finding(rule, point.x / 1000, point.y / 1000, message)


def um(value):
    return f"{value / 1000:g}"


# INPUTS

def load_view(gds, cell):
    try:
        return load_cell(gds, cell)
    except LayoutError as error:
        raise CheckError(str(error)) from None


def load_limits(rules=None):
    try:
        table = RuleTable.load() if rules is None else rules
        limits = {name: table.nm(name) for name in LENGTHS}
        limits.update({name: table.area_nm2(name) for name in AREAS})
    except RuleError as error:
        raise CheckError(f"rule table: {error}") from None
    return limits


@dataclass(frozen=True)
class Shared:
    """Two neighbouring fingers of one row on one diffusion, as the generator placed them."""

    x: int
    row: str
    net: str
    gates: tuple  # x of the left and right gate
    y: tuple      # low and high y of the narrower finger


@dataclass(frozen=True)
class Constraints:
    cell: str
    track_nm: int
    height_nm: int
    free_tracks: tuple
    ports: tuple
    pins: dict
    nets: dict
    levels: tuple
    columns: tuple
    shared: tuple


def is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_rising(values):
    return (isinstance(values, list) and all(is_int(value) for value in values)
            and all(first < second for first, second in zip(values, values[1:])))


def is_pair(values):
    return isinstance(values, list) and len(values) == 2 and is_rising(values)


def load_constraints(path):
    path = Path(path)
    document = load_json(path, CheckError, missing="no such constraints file")

    def fail(message):
        raise CheckError(f"{path}: {message}")

    if not isinstance(document, dict):
        fail("not a JSON object")
    keys = ("cell", "track_nm", "height_nm", "free_tracks", "ports", "pins", "nets") + GRID_KEYS
    missing = [key for key in keys if key not in document]
    if missing:
        message = f"missing {', '.join(missing)}"
        if set(GRID_KEYS) <= set(missing):
            message += " (written by a generator without the routing grid, so rebuild the slice)"
        fail(message)

    # scalars
    cell = document["cell"]
    if not isinstance(cell, str) or not cell:
        fail("cell is not a name")
    for key in ("track_nm", "height_nm"):
        if not is_int(document[key]) or document[key] <= 0:
            fail(f"{key} is {document[key]!r}, not a positive whole number of nm")
    if document["track_nm"] % 2:
        fail(f"track_nm is {document['track_nm']}, so track centres are off the 1 nm grid")

    # tracks and ports
    free_tracks = document["free_tracks"]
    if not isinstance(free_tracks, list) or not all(is_int(track) for track in free_tracks):
        fail("free_tracks is not a list of track numbers")
    ports = document["ports"]
    if not isinstance(ports, list) or not all(isinstance(port, str) and port for port in ports):
        fail("ports is not a list of names")
    pins = document["pins"]
    if not isinstance(pins, dict):
        fail("pins is not an object")
    for port, layer in pins.items():
        if port not in ports:
            fail(f"pin {port} is not one of the ports")
        if layer not in DRAWN:
            fail(f"pin {port} is on unknown layer {layer!r} (Metal1 or Metal2)")

    # probes
    nets = document["nets"]
    if not isinstance(nets, dict):
        fail("nets is not an object")
    probes = {}
    for net, points in nets.items():
        if not isinstance(points, list) or not points:
            fail(f"net {net} has no probe points")
        probes[net] = []
        for point in points:
            if (not isinstance(point, list) or len(point) != 3
                    or not is_int(point[0]) or not is_int(point[1])):
                fail(f"net {net}: probe {point!r} is not [x_nm, y_nm, layer]")
            if point[2] not in PROBE_LAYERS:
                fail(f"net {net}: probe {point!r} is on unknown layer {point[2]!r}")
            probes[net].append((point[0], point[1], point[2]))

    # routing grid
    height = document["height_nm"]
    levels = document["levels"]
    if not is_rising(levels) or not levels:
        fail("levels is not a rising list of y in nm")
    if levels[0] <= 0 or levels[-1] >= height:
        fail(f"levels {levels} are not all inside the cell height of {height} nm")
    columns = document["columns"]
    if not is_rising(columns):
        fail("columns is not a rising list of x in nm")
    if columns and columns[0] < 0:
        fail(f"column {columns[0]} is left of the cell")

    # shared diffusions
    entries = document["shared"]
    if not isinstance(entries, list):
        fail("shared is not a list")
    shared = []
    for index, entry in enumerate(entries):
        where = f"shared entry {index}"
        if not isinstance(entry, dict):
            fail(f"{where} is not an object")
        absent = [key for key in SHARED_KEYS if key not in entry]
        if absent:
            fail(f"{where} has no {', '.join(absent)}")
        x, row, net, gates, span = (entry[key] for key in SHARED_KEYS)
        if not is_int(x) or x not in columns:
            fail(f"{where}: x {x!r} is not one of the columns")
        if row not in ROWS:
            fail(f"{where}: row {row!r} is neither nmos nor pmos")
        if not isinstance(net, str) or not net:
            fail(f"{where}: net {net!r} is not a name")
        if (not is_pair(gates) or not gates[0] < x < gates[1]
                or any(gate not in columns for gate in gates)):
            fail(f"{where}: gates {gates!r} are not two columns either side of x {x}")
        if not is_pair(span) or span[0] < 0 or span[1] > height:
            fail(f"{where}: y {span!r} is not [low, high] in nm inside the cell")
        shared.append(Shared(x, row, net, tuple(gates), tuple(span)))

    return Constraints(cell, document["track_nm"], height, tuple(free_tracks),
                       tuple(ports), dict(pins), probes, tuple(levels), tuple(columns),
                       tuple(shared))


# CONNECTIVITY

class Conductors:
    """Drawn pieces of every conducting layer, grouped by what joins them."""

    JOINS = {"Cont": ("Activ", "GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2")}

    def __init__(self, view):
        # Activ under GatPoly is a channel, so only the diffusion beside the gates conducts.
        poly = view.region(GATPOLY)
        regions = {
            "Activ": view.region(ACTIV) - poly,
            "GatPoly": poly,
            "Cont": view.region(CONT),
            "Metal1": view.region(METAL1),
            "Via1": view.region(VIA1),
            "Metal2": view.region(METAL2),
        }
        self.pieces = []
        self.layer_pieces = {}
        for layer, region in regions.items():
            for polygon in region.each():
                self.layer_pieces.setdefault(layer, []).append(len(self.pieces))
                self.pieces.append((layer, polygon))
        self.parent = list(range(len(self.pieces)))

        # cuts join the pieces they overlap
        for cut_layer, sides in self.JOINS.items():
            for cut in self.layer_pieces.get(cut_layer, []):
                cut_polygon = self.pieces[cut][1]
                cut_region = db.Region(cut_polygon)
                for side in sides:
                    for number in self.layer_pieces.get(side, []):
                        polygon = self.pieces[number][1]
                        if not polygon.bbox().overlaps(cut_polygon.bbox()):
                            continue
                        if not (cut_region & db.Region(polygon)).is_empty():
                            self.join(cut, number)

    def find(self, number):
        while self.parent[number] != number:
            self.parent[number] = self.parent[self.parent[number]]
            number = self.parent[number]
        return number

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def piece_at(self, layer, x, y):
        point = db.Point(x, y)
        for number in self.layer_pieces.get(layer, []):
            polygon = self.pieces[number][1]
            if polygon.bbox().contains(point) and polygon.inside(point):
                return number
        return None

    def group_pieces(self, root, layer):
        return [self.pieces[number][1] for number in self.layer_pieces.get(layer, [])
                if self.find(number) == root]

    def region(self, layer, roots):
        region = db.Region()
        for number in self.layer_pieces.get(layer, []):
            if self.find(number) in roots:
                region.insert(self.pieces[number][1])
        return region


def port_labels(view, port):
    points = []
    for layer, label_layer in LABELS.items():
        points += [(x, y, layer) for text, x, y in view.labels(label_layer) if text == port]
    return points


# RULE TABLE CHECKS

def edge_pair_findings(rule, pairs, what, limit):
    return [finding(rule, pair.bbox().center(),
                    f"{what} {pair.distance()} nm, below {limit} nm")
            for pair in pairs.each()]


def polygon_findings(rule, region, message):
    return [finding(rule, polygon.bbox().center(), message) for polygon in region.each()]


def width_space(region, layer, width_rule, space_rule, limits):
    width, space = limits[width_rule], limits[space_rule]
    found = edge_pair_findings(width_rule, region.width_check(width, False, EUCLIDIAN),
                               f"{layer} width", width)
    found += edge_pair_findings(space_rule, region.space_check(space, False, EUCLIDIAN),
                                f"{layer} space", space)
    return found


def separation(region, other, what, rule, limits):
    pairs = region.separation_check(other, limits[rule], False, EUCLIDIAN)
    return edge_pair_findings(rule, pairs, what, limits[rule])


def square_cuts(cuts, layer, rule, limits):
    size = limits[rule]
    found = []
    for polygon in cuts.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != size or box.height() != size:
            found.append(finding(rule, box.center(),
                                 f"{layer} is {um(box.width())} by {um(box.height())} um,"
                                 f" not a {um(size)} um square"))
    return found


def enclosure(outer, cuts, outer_layer, cut_layer, rule, limits):
    found = polygon_findings(rule, cuts - outer, f"{cut_layer} not covered by {outer_layer}")
    if limits[rule] > 0:
        pairs = outer.enclosing_check(cuts, limits[rule], False, EUCLIDIAN)
        found += edge_pair_findings(rule, pairs, f"{outer_layer} enclosure of {cut_layer}",
                                    limits[rule])
    return found


def endcaps(metal, cuts, metal_layer, cut_layer, rule, limits):
    # A cut that metal does not cover is reported by the enclosure rule alone.
    cap = limits[rule]
    found = []
    for polygon in cuts.inside(metal).each():
        box = polygon.bbox()
        across = db.Region(box.enlarged(db.Vector(cap, 0))) - metal
        along = db.Region(box.enlarged(db.Vector(0, cap))) - metal
        if not across.is_empty() and not along.is_empty():
            found.append(finding(rule, box.center(),
                                 f"{metal_layer} reaches {um(cap)} um past the {cut_layer}"
                                 " on no two opposite sides"))
    return found


def small_areas(region, layer, rule, limits):
    return [finding(rule, polygon.bbox().center(),
                    f"{layer} area {polygon.area() / 1e6:g} um2, below {limits[rule] / 1e6:g} um2")
            for polygon in region.with_area(0, limits[rule], False).each()]


def rule_findings(view, limits):
    activ = view.region(ACTIV)
    poly = view.region(GATPOLY)
    cont = view.region(CONT)
    metal1 = view.region(METAL1)
    via1 = view.region(VIA1)
    metal2 = view.region(METAL2)
    found = []

    # Activ and GatPoly
    found += width_space(activ, "Activ", "Act_a", "Act_b", limits)
    found += width_space(poly, "GatPoly", "Gat_a", "Gat_b", limits)
    extension = limits["Gat_c"]
    found += edge_pair_findings("Gat_c", poly.enclosing_check(activ, extension, False, EUCLIDIAN),
                                "GatPoly extension over Activ", extension)
    found += polygon_findings("Gat_c", poly.inside(activ), "GatPoly ends inside Activ")
    found += separation(poly, activ, "GatPoly space to Activ", "Gat_d", limits)
    found += small_areas(poly, "GatPoly", "Gat_e", limits)

    # Cont
    on_activ = cont.overlapping(activ)
    on_poly = cont.overlapping(poly)
    found += square_cuts(cont, "Cont", "Cnt_a", limits)
    found += polygon_findings("Cnt_g", cont.not_overlapping(activ).not_overlapping(poly),
                              "Cont on neither Activ nor GatPoly")
    found += polygon_findings("Cnt_j", cont & activ & poly, "Cont on GatPoly over Activ")
    found += edge_pair_findings("Cnt_b", cont.space_check(limits["Cnt_b"], False, EUCLIDIAN),
                                "Cont space", limits["Cnt_b"])
    found += enclosure(activ, on_activ, "Activ", "Cont", "Cnt_c", limits)
    found += enclosure(poly, on_poly, "GatPoly", "Cont", "Cnt_d", limits)
    found += separation(cont & poly, activ, "Cont on GatPoly space to Activ", "Cnt_e", limits)
    found += separation(cont & activ, poly, "Cont on Activ space to GatPoly", "Cnt_f", limits)

    # Metal1
    found += width_space(metal1, "Metal1", "M1_a", "M1_b", limits)
    found += enclosure(metal1, cont, "Metal1", "Cont", "M1_c", limits)
    found += endcaps(metal1, cont, "Metal1", "Cont", "M1_c1", limits)
    found += small_areas(metal1, "Metal1", "M1_d", limits)

    # Via1
    found += square_cuts(via1, "Via1", "V1_a", limits)
    found += edge_pair_findings("V1_b", via1.space_check(limits["V1_b"], False, EUCLIDIAN),
                                "Via1 space", limits["V1_b"])
    found += enclosure(metal1, via1, "Metal1", "Via1", "V1_c", limits)
    found += endcaps(metal1, via1, "Metal1", "Via1", "V1_c1", limits)

    # Metal2
    found += width_space(metal2, "Metal2", "Mn_a", "Mn_b", limits)
    found += enclosure(metal2, via1, "Metal2", "Via1", "Mn_c", limits)
    found += endcaps(metal2, via1, "Metal2", "Via1", "Mn_c1", limits)
    found += small_areas(metal2, "Metal2", "Mn_d", limits)

    # pSD
    # Activ in NWell that no pSD touches is an N+ tap, so it is left out as in the kit deck.
    p_activ = (activ & view.region(NWELL)).interacting(view.region(PSD))
    found += enclosure(view.region(PSD), p_activ, "pSD", "P+ Activ in NWell", "pSD_c", limits)
    return found


# OUTLINE, EDGES AND TRACKS

def half_up(length):
    return (length + 1) // 2


def outline_findings(view, constraints):
    box = view.box
    found = []
    if box.left != 0 or box.bottom != 0:
        found.append(finding("outline", box.p1,
                             f"boundary starts at ({um(box.left)}, {um(box.bottom)}) um,"
                             " not at the origin"))
    width = box.width()
    if width <= 0 or width % constraints.track_nm:
        found.append(finding("outline", box.center(),
                             f"width {um(width)} um is not a whole number of"
                             f" {um(constraints.track_nm)} um tracks"))
    if box.height() != constraints.height_nm:
        found.append(finding("outline", box.center(),
                             f"height {um(box.height())} um, not {um(constraints.height_nm)} um"))
    return found


def edge_findings(view, constraints, limits):
    # Bands are rounded up to the next nm, so a shape at less than half the space is never missed.
    height = constraints.height_nm
    found = []
    for layer, name, space_rule in ((METAL1, "Metal1", "M1_b"), (VIA1, "Via1", "V1_b")):
        clearance = half_up(limits[space_rule])
        bands = db.Region()
        bands.insert(db.Box(-FAR, -FAR, FAR, clearance))
        bands.insert(db.Box(-FAR, height - clearance, FAR, FAR))
        found += polygon_findings("edge", view.region(layer) & bands,
                                  f"{name} within {um(clearance)} um of the top or bottom edge"
                                  f" (half of {space_rule})")
    return found


def track_centres(track, length):
    return range(track // 2, length, track)


def free_track_findings(view, constraints, limits):
    track = constraints.track_nm
    width = view.box.width()
    half = half_up(limits["M1_a"] + 2 * limits["M1_b"])
    metal1 = view.region(METAL1)
    found = []
    for number in constraints.free_tracks:
        centre = track // 2 + number * track
        if number < 0 or centre >= width:
            found.append(finding("free_track", db.Point(max(centre, 0), 0),
                                 f"free track {number} is outside the cell"))
            continue
        band = db.Region(db.Box(centre - half, 0, centre + half, constraints.height_nm))
        message = f"Metal1 within {um(half)} um of free track {number} at x {um(centre)} um"
        found += polygon_findings("free_track", metal1 & band, message)
    return found


def pin_run(polygon, layer, constraints, width, limits):
    """Whether a pin piece holds a run centred on a track, with room for a Via1 and its endcaps."""
    via_half = half_up(limits["V1_a"])
    if layer == "Metal2":
        along, across, horizontal = via_half + limits["Mn_c1"], via_half + limits["Mn_c"], True
    else:
        along, across, horizontal = via_half + limits["V1_c1"], via_half + limits["V1_c"], False

    piece = db.Region(polygon)
    bbox = polygon.bbox()
    track = constraints.track_nm
    for x in track_centres(track, width):
        if not bbox.left <= x <= bbox.right:
            continue
        for y in track_centres(track, constraints.height_nm):
            if not bbox.bottom <= y <= bbox.top:
                continue
            if horizontal:
                landing = db.Box(x - along, y - across, x + along, y + across)
                strip = db.Box(landing.left, bbox.bottom, landing.right, bbox.top)
            else:
                landing = db.Box(x - across, y - along, x + across, y + along)
                strip = db.Box(bbox.left, landing.bottom, bbox.right, landing.top)
            if not (db.Region(landing) - piece).is_empty():
                continue

            # the cross-section through the landing must be one straight run centred on the track
            for section in (piece & db.Region(strip)).each():
                if not section.inside(db.Point(x, y)):
                    continue
                box = section.bbox()
                if section.is_box() and (box.bottom + box.top == 2 * y if horizontal
                                         else box.left + box.right == 2 * x):
                    return True
    return False


def pin_findings(view, constraints, conductors, limits):
    width = view.box.width()
    found = []
    for port, layer in constraints.pins.items():
        points = [(x, y) for text, x, y in view.labels(LABELS[layer]) if text == port]
        if not points:
            found.append(finding("pin", view.box.center(), f"pin {port} has no label on {layer}"))
            continue
        for x, y in points:
            number = conductors.piece_at(layer, x, y)
            if number is None:
                found.append(finding("pin", db.Point(x, y), f"label {port} is on no drawn {layer}"))
                continue
            pieces = conductors.group_pieces(conductors.find(number), layer)
            if not any(pin_run(polygon, layer, constraints, width, limits) for polygon in pieces):
                direction = "horizontal" if layer == "Metal2" else "vertical"
                found.append(finding("pin", db.Point(x, y),
                                     f"pin {port} has no {direction} {layer} run centred on a track"
                                     " with room for a Via1 and its endcaps"))
    return found


def net_findings(view, constraints, conductors):
    found = []
    groups = {}

    # probes, with every port label as a probe of its port's net
    probes = {net: list(points) for net, points in constraints.nets.items()}
    for port in constraints.ports:
        labels = port_labels(view, port)
        if not labels:
            found.append(finding("label", view.box.center(), f"port {port} has no label"))
        probes.setdefault(port, []).extend(labels)

    for net, points in probes.items():
        first = None
        for x, y, layer in points:
            number = conductors.piece_at(layer, x, y)
            where = f"({um(x)}, {um(y)}) um on {layer}"
            if number is None:
                extra = " outside a gate" if layer == "Activ" else ""
                found.append(finding("probe", db.Point(x, y),
                                     f"net {net}: {where} is on no drawn {layer}{extra}"))
                continue
            root = conductors.find(number)
            groups.setdefault(root, {}).setdefault(net, (x, y))
            if first is None:
                first = (root, where)
            elif root != first[0]:
                found.append(finding("open", db.Point(x, y),
                                     f"net {net}: {where} is not joined to {first[1]}"))

    # one finding for each pair of nets that meet in a group
    reported = set()
    for nets in groups.values():
        names = sorted(nets)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                if (first, second) in reported:
                    continue
                reported.add((first, second))
                x, y = nets[second]
                found.append(finding("short", db.Point(x, y),
                                     f"nets {first} and {second} are joined"))
    return found


# ROUTING GRID

def at_grid(doubled, grid):
    """Whether a centre, given as twice its coordinate in nm, is one of the grid values."""
    return doubled % 2 == 0 and doubled // 2 in grid


def via_grid_findings(view, constraints):
    height = constraints.height_nm
    columns, levels = set(constraints.columns), set(constraints.levels)
    taps = columns | set(track_centres(constraints.track_nm, view.box.width()))
    found = []
    for polygon in view.region(VIA1).each():
        box = polygon.bbox()
        x2, y2 = box.left + box.right, box.bottom + box.top
        where = f"({um(x2 / 2)}, {um(y2 / 2)}) um"
        if min(abs(y2), abs(y2 - 2 * height)) <= 2 * TAP_REACH:
            if not at_grid(x2, taps):
                found.append(finding("grid", box.center(),
                                     f"tap Via1 at {where} is on neither a track centre nor"
                                     " a column"))
        elif not (at_grid(x2, columns) and at_grid(y2, levels)):
            found.append(finding("grid", box.center(),
                                 f"Via1 at {where} is not on a column and a level"))
    return found


def full_spans(polygon, band, horizontal):
    """Stretches of a band in which the polygon covers the band from side to side."""
    holes = [hole.bbox() for hole in (db.Region(band) - db.Region(polygon)).each()]
    if horizontal:
        start, end = band.left, band.right
        blocked = sorted((hole.left, hole.right) for hole in holes)
    else:
        start, end = band.bottom, band.top
        blocked = sorted((hole.bottom, hole.top) for hole in holes)
    spans = []
    for low, high in blocked:
        if low > start:
            spans.append((start, low))
        start = max(start, high)
    if end > start:
        spans.append((start, end))
    return spans


def grid_pieces(polygon, constraints, half):
    """Every trunk centred on a level and every riser centred on a column that fit in the polygon."""
    box = polygon.bbox()
    pieces = db.Region()
    for y in constraints.levels:
        if box.bottom <= y - half and y + half <= box.top:
            band = db.Box(box.left, y - half, box.right, y + half)
            for left, right in full_spans(polygon, band, True):
                pieces.insert(db.Box(left, y - half, right, y + half))
    for x in constraints.columns:
        if box.left <= x - half and x + half <= box.right:
            band = db.Box(x - half, box.bottom, x + half, box.top)
            for bottom, top in full_spans(polygon, band, False):
                pieces.insert(db.Box(x - half, bottom, x + half, top))
    return pieces


def edge_grid_findings(polygon, constraints, offsets):
    # Closing a gap moves no edge and turns none around, so every edge of a merged polygon is
    # still the edge of a trunk or a riser: half a width or a pad reach from a level or column.
    found = []
    seen = set()
    for edge in polygon.each_edge():
        dx, dy = edge.dx(), edge.dy()
        if dx and dy:
            key = ("slanted", edge.p1.x, edge.p1.y)
            message = "Metal2 edge is neither horizontal nor vertical"
        elif dy == 0:
            side, sign = ("top", 1) if dx > 0 else ("bottom", -1)
            coordinate = edge.p1.y
            if any(coordinate == level + sign * offset
                   for level in constraints.levels for offset in offsets):
                continue
            key = (side, coordinate)
            away = "above" if sign > 0 else "below"
            message = (f"Metal2 {side} edge at y {um(coordinate)} um is not"
                       f" {' or '.join(um(offset) for offset in offsets)} um {away} a level")
        else:
            side, sign = ("left", -1) if dy > 0 else ("right", 1)
            coordinate = edge.p1.x
            if any(coordinate == column + sign * offset
                   for column in constraints.columns for offset in offsets):
                continue
            key = (side, coordinate)
            away = "right of" if sign > 0 else "left of"
            message = (f"Metal2 {side} edge at x {um(coordinate)} um is not"
                       f" {' or '.join(um(offset) for offset in offsets)} um {away} a column")
        if key not in seen:
            seen.add(key)
            found.append(finding("grid", edge.bbox().center(), message))
    return found


def metal2_grid_findings(view, constraints, limits):
    height, width = constraints.height_nm, view.box.width()
    half = max(limits["Mn_a"], limits["V1_a"] + 2 * limits["Mn_c"]) // 2
    reach = half_up(limits["V1_a"]) + limits["Mn_c1"]
    gap = half_up(limits["Mn_b"])
    found = []
    for polygon in view.region(METAL2).each():
        box = polygon.bbox()

        # rails
        if box.bottom <= 0 <= box.top or box.bottom <= height <= box.top:
            if not polygon.is_box() or box.left > 0 or box.right < width:
                found.append(finding("grid", box.center(),
                                     "Metal2 on a rail is not one box across the cell"))
            continue

        # Pieces of one net that stand closer than Mn_b are joined, so the polygon must be the
        # closing of the trunks and risers found in it, with nothing left over.
        joined = grid_pieces(polygon, constraints, half).sized(gap).sized(-gap)
        found += polygon_findings("grid", db.Region(polygon) - joined,
                                  "Metal2 is part of no trunk centred on a level"
                                  " and no riser centred on a column")
        found += edge_grid_findings(polygon, constraints, (half, reach))
    return found


def grid_findings(view, constraints, limits):
    # Fill slices have no columns and nothing routed.
    if not constraints.columns:
        return []
    return via_grid_findings(view, constraints) + metal2_grid_findings(view, constraints, limits)


# GATE COLUMNS

def gate_findings(view, constraints):
    # Every piece of GatPoly over Activ forms a transistor and must be a gate strip on an odd
    # column. Fill slices have no columns.
    if not constraints.columns:
        return []
    gates = set(constraints.columns[1::2])
    poly = view.region(GATPOLY)
    found = []
    for channel in (view.region(ACTIV) & poly).each():
        box = channel.bbox()
        where = (f"GatPoly over Activ at x {um(box.left)} to {um(box.right)} um,"
                 f" y {um(box.bottom)} to {um(box.top)} um")
        if not channel.is_box():
            found.append(finding("gate", box.center(), f"{where} is not a box"))
            continue
        if not at_grid(box.left + box.right, gates):
            found.append(finding("gate", box.center(), f"{where} is not centred on a gate column"))
            continue

        # A wire across the diffusion carries on past the channel sideways, where a gate has
        # source and drain.
        sides = db.Region()
        sides.insert(db.Box(box.left - 1, box.bottom, box.left, box.top))
        sides.insert(db.Box(box.right, box.bottom, box.right + 1, box.top))
        if not (sides & poly).is_empty():
            found.append(finding("gate", box.center(),
                                 f"{where} runs on sideways, so it is not a gate strip"))
    return found


# SHARED DIFFUSIONS

def shared_findings(view, constraints, limits):
    activ = view.region(ACTIV)
    poly = view.region(GATPOLY)
    cont = view.region(CONT)
    found = []
    for entry in constraints.shared:
        found += shared_entry_findings(entry, activ, poly, cont, limits)
    return found


def polygon_at(region, point):
    for polygon in region.each():
        if polygon.bbox().contains(point) and polygon.inside(point):
            return polygon
    return None


def shared_entry_findings(entry, activ, poly, cont, limits):
    left, right = entry.gates
    low, high = entry.y
    middle = (low + high) // 2
    where = f"{entry.row} diffusion of {entry.net} shared at x {um(entry.x)} um"
    found = []

    # one diffusion from gate to gate
    span = db.Region(db.Box(left, low, right, high))
    if not (span - activ).is_empty():
        found.append(finding("shared", db.Point(entry.x, middle),
                             f"{where}: Activ does not fill x {um(left)} to {um(right)} um"
                             f" over y {um(low)} to {um(high)} um"))
    diffusion = activ.overlapping(span)
    if diffusion.is_empty():
        return found

    # contacts within the narrower finger
    pitch = min(entry.x - left, right - entry.x)
    inner = (low + limits["Cnt_c"], high - limits["Cnt_c"])
    for cut in cont.overlapping(diffusion).each():
        box = cut.bbox()
        if abs(box.left + box.right - 2 * entry.x) >= pitch:
            continue
        if box.bottom < inner[0] or box.top > inner[1]:
            found.append(finding("shared", box.center(),
                                 f"{where}: Cont spans y {um(box.bottom)} to {um(box.top)} um,"
                                 f" outside {um(inner[0])} to {um(inner[1])} um"
                                 " (the narrower finger less Cnt_c)"))

    # Activ under each gate poly only in the gate's own channel
    channels = []
    for gate in entry.gates:
        point = db.Point(gate, middle)
        strip = polygon_at(poly, point)
        if strip is None:
            found.append(finding("shared", point, f"{where}: no GatPoly at gate x {um(gate)} um"))
            continue
        # poly may join this gate to the other one, whose channel is not this gate's business
        column = db.Region(db.Box(gate - pitch // 2, -FAR, gate + pitch // 2, FAR))
        under = diffusion & db.Region(strip) & column
        channel = polygon_at(under, point)
        if channel is None:
            found.append(finding("shared", point,
                                 f"{where}: no channel under the gate at x {um(gate)} um"))
            continue
        box = channel.bbox()
        if not channel.is_box():
            found.append(finding("shared", box.center(),
                                 f"{where}: the channel at x {um(gate)} um is not a box"))
        band = db.Region(db.Box(-FAR, box.bottom, FAR, box.top))
        found += polygon_findings("shared", under - band,
                                  f"{where}: Activ under the gate poly at x {um(gate)} um"
                                  " beyond its channel")
        channels.append((box.bottom, box.top))

    if len(channels) == 2:
        covers = all(bottom <= low and top >= high for bottom, top in channels)
        if not covers or (low, high) not in channels:
            spans = " and ".join(f"{um(bottom)} to {um(top)}" for bottom, top in channels)
            found.append(finding("shared", db.Point(entry.x, middle),
                                 f"{where}: the channels span y {spans} um, but one must span"
                                 f" the narrower finger at {um(low)} to {um(high)} um"
                                 " and the other cover it"))
    return found


def constraints_for(path, cell):
    constraints = load_constraints(path)
    if constraints.cell != cell:
        raise CheckError(f"{path}: constraints are for cell {constraints.cell}, not {cell}")
    return constraints


def check_view(view, constraints, limits):
    conductors = Conductors(view)
    found = rule_findings(view, limits)
    found += outline_findings(view, constraints)
    found += edge_findings(view, constraints, limits)
    found += free_track_findings(view, constraints, limits)
    found += pin_findings(view, constraints, conductors, limits)
    found += net_findings(view, constraints, conductors)
    found += grid_findings(view, constraints, limits)
    found += gate_findings(view, constraints)
    found += shared_findings(view, constraints, limits)
    return found


def check(gds, cell, constraints_path, rules=None):
    constraints = constraints_for(constraints_path, cell)
    limits = load_limits(rules)
    return check_view(load_view(gds, cell), constraints, limits)


# ABUTMENT

@dataclass(frozen=True)
class Neighbour:
    """Wiring of one cell, its metal split into VDD, VSS and every other net, with its Via1."""

    name: str
    box: db.Box
    wires: dict
    via1: db.Region

    @classmethod
    def from_view(cls, view):
        conductors = Conductors(view)
        roots = {}
        for supply in SUPPLIES:
            roots[supply] = set()
            for x, y, layer in port_labels(view, supply):
                number = conductors.piece_at(layer, x, y)
                if number is not None:
                    roots[supply].add(conductors.find(number))
        shared = roots["VDD"] & roots["VSS"]

        # A group that carries both supply labels is already a short, so it counts as a signal.
        wires = {"GatPoly": {"signal": view.region(GATPOLY)}}
        for layer in ("Metal1", "Metal2"):
            by_net = {supply: conductors.region(layer, roots[supply] - shared)
                      for supply in SUPPLIES}
            by_net["signal"] = view.region(DRAWN[layer]) - by_net["VDD"] - by_net["VSS"]
            wires[layer] = by_net
        return cls(view.name, view.box, wires, view.region(VIA1))

    def transformed(self, trans):
        wires = {layer: {net: region.transformed(trans) for net, region in by_net.items()}
                 for layer, by_net in self.wires.items()}
        return Neighbour(self.name, self.box.transformed(trans), wires,
                         self.via1.transformed(trans))


def placements(a, b):
    """Transformations that put b against a, by name."""
    shift_x = a.left - b.left
    shift_y = a.bottom - b.bottom
    return (
        ("above, mirrored", db.Trans(db.Trans.M0, db.Vector(shift_x, a.top + b.top))),
        ("below, mirrored", db.Trans(db.Trans.M0, db.Vector(shift_x, a.bottom + b.bottom))),
        ("right", db.Trans(db.Vector(a.right - b.left, shift_y))),
        ("right, mirrored", db.Trans(db.Trans.M90, db.Vector(a.right + b.right, shift_y))),
    )


def too_close(first, second, limit):
    found = [polygon.bbox().center() for polygon in (first & second).each()]
    found += [pair.bbox().center()
              for pair in first.separation_check(second, limit, False, EUCLIDIAN).each()]
    return found


def junction_findings(a, b, placement, limits):
    where = f"{a.name} with {b.name} {placement}"
    found = []
    for layer, rule in (("GatPoly", "Gat_b"), ("Metal1", "M1_b"), ("Metal2", "Mn_b")):
        for net_a, region_a in a.wires[layer].items():
            for net_b, region_b in b.wires[layer].items():
                if net_a == net_b and net_a in SUPPLIES:
                    continue
                message = (f"{where}: {layer} of {net_a} in {a.name} within {um(limits[rule])} um"
                           f" ({rule}) of {net_b} in {b.name}")
                found += [finding("abutment", point, message)
                          for point in too_close(region_a, region_b, limits[rule])]
    message = f"{where}: Via1 within {um(limits['V1_b'])} um (V1_b) of Via1 in {b.name}"
    found += [finding("abutment", point, message)
              for point in too_close(a.via1, b.via1, limits["V1_b"])]
    return found


def check_abutment(views, rules=None):
    return abutment_findings(views, load_limits(rules))


def abutment_findings(views, limits):
    cells = [Neighbour.from_view(view) for view in views]
    if not cells:
        raise CheckError("abutment check needs at least one cell")
    found = []
    for a in cells:
        for b in cells:
            for placement, trans in placements(a.box, b.box):
                found += junction_findings(a, b.transformed(trans), placement, limits)
    return found


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m isopitch.check.checker",
        description="Check a slice's GDS against the constraints its generator posed.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("constraints")
    parser.add_argument("--abut", action="append", default=[], metavar="GDS:CELL",
                        help="another slice to abut against this one (repeatable)")
    args = parser.parse_args(argv)

    try:
        constraints = constraints_for(args.constraints, args.cell)
        limits = load_limits()
        view = load_view(args.gds, args.cell)
        views = [view]
        for other in args.abut:
            gds, colon, cell = other.rpartition(":")
            if not colon or not gds or not cell:
                raise CheckError(f"--abut {other}: expected GDS:CELL")
            views.append(load_view(gds, cell))
        found = check_view(view, constraints, limits)
        found += abutment_findings(views, limits)
    except CheckError as error:
        print(f"CHECK ERROR {args.cell}: {error}", file=sys.stderr)
        return 2

    for item in found:
        print(item)
    if found:
        print(f"CHECK FAIL {args.cell} ({len(found)} findings)")
        return 1
    print(f"CHECK PASS {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
