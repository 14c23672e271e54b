import klayout.db as db

from . import layers
from .place import column_x
from .route import diffusion_levels


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def layer(self, spec):
        if spec not in self._index:
            self._index[spec] = self.layout.layer(*spec)
        return self._index[spec]

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    def region(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        # merge each drawn layer so the output has no overlapping pieces
        for spec, index in sorted(self._index.items()):
            shapes = self.cell.shapes(index)
            if spec[1] == 25:
                continue
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def draw_frame(canvas, frame, width):
    height = frame.height
    canvas.box(layers.BOUNDARY, 0, 0, width, height)

    # rails
    for edge in (0, height):
        canvas.box(layers.METAL2, 0, edge - frame.rail_half, width, edge + frame.rail_half)
        canvas.box(layers.ACTIV, 0, edge - frame.tap_activ, width, edge + frame.tap_activ)

    # implants and well
    canvas.box(layers.PSD, -frame.psd_side, -frame.ptap_psd, width + frame.psd_side, frame.ptap_psd)
    canvas.box(layers.PSD, -frame.psd_pmos_side, frame.psd_bottom, width + frame.psd_pmos_side, frame.psd_top)
    canvas.box(layers.NWELL, -frame.nwell_side, frame.nwell_bottom,
               width + frame.nwell_side, height + frame.nwell_top)

    # supply labels on the rails
    canvas.label(layers.METAL2_LABEL, "VSS", width // 2, 0)
    canvas.label(layers.METAL2_LABEL, "VDD", width // 2, height)


def draw_tap(canvas, frame, x, edge):
    """Cont and Via1 from a rail's tap strip and rail to a Metal1 pad inside the slice."""
    def span(low, high):
        return (low, high) if edge == 0 else (frame.height - high, frame.height - low)

    half_cut = frame.cont // 2
    half_via = frame.via // 2
    canvas.box(layers.CONT, x - half_cut, *span(*frame.tap_cont)[:1], x + half_cut, span(*frame.tap_cont)[1])
    canvas.box(layers.VIA1, x - half_via, span(*frame.tap_via)[0], x + half_via, span(*frame.tap_via)[1])
    low, high = span(*frame.tap_pad)
    canvas.box(layers.METAL1, x - frame.tap_pad_half, low, x + frame.tap_pad_half, high)


def draw_fill(canvas, frame, width, tap_tracks):
    draw_frame(canvas, frame, width)
    for track in tap_tracks:
        x = frame.track // 2 + track * frame.track
        draw_tap(canvas, frame, x, 0)
        draw_tap(canvas, frame, x, frame.height)


def draw_slice(canvas, frame, width, placement, pins, routing):
    draw_frame(canvas, frame, width)
    draw_devices(canvas, frame, placement, routing)
    draw_pins(canvas, frame, pins, routing)
    draw_metal2(canvas, frame, pins, routing)


def activ_region(frame, placement, kind):
    """Diffusion of one row. Beside a narrower neighbour that shares its diffusion, a finger's
    Activ steps back to Gat.d from the neighbour's poly, where the neighbour's gate has no Activ."""
    hp = frame.half_pitch
    reach = hp + frame.cont // 2 + frame.cont_activ
    row = placement.row(kind)
    region = db.Region()
    for slot, (finger, _) in row.items():
        x = column_x(frame, 2 * slot + 1)
        span = (frame.n_bottom, frame.n_bottom + finger.width) if kind == "nmos" \
            else (frame.p_top - finger.width, frame.p_top)
        shape = db.Region(db.Box(x - reach, span[0], x + reach, span[1]))
        for step in (-1, 1):
            neighbour = row.get(slot + step)
            if neighbour is None or neighbour[0].width >= finger.width:
                continue
            edge = x + step * (2 * hp - frame.gate_length // 2 - frame.gate_activ)
            if kind == "nmos":
                trim = (frame.n_bottom + neighbour[0].width, span[1])
            else:
                trim = (span[0], frame.p_top - neighbour[0].width)
            left, right = sorted((edge, x + step * reach))
            shape -= db.Region(db.Box(left, trim[0], right, trim[1]))
        region += shape
    return region


def draw_devices(canvas, frame, placement, routing):
    half_gate = frame.gate_length // 2
    rows = {kind: placement.row(kind) for kind in ("nmos", "pmos")}
    for kind in rows:
        canvas.region(layers.ACTIV, activ_region(frame, placement, kind))

    for slot in range(placement.slots):
        column = 2 * slot + 1
        x = column_x(frame, column)
        nmos = rows["nmos"].get(slot)
        pmos = rows["pmos"].get(slot)
        if not nmos and not pmos:
            continue
        pads = sorted(frame.levels[level] for (c, _), level in routing.gate_levels.items() if c == column)
        spans = []
        if nmos:
            spans.append((frame.n_bottom - frame.endcap, pads[0] + frame.poly_pad_half))
        if pmos:
            pad = pads[-1]
            spans.append((pad - frame.poly_pad_half, frame.p_top + frame.endcap))
        if nmos and pmos and nmos[0].gate == pmos[0].gate:
            spans = [(spans[0][0], spans[1][1])]
        for low, high in spans:
            canvas.box(layers.GATPOLY, x - half_gate, low, x + half_gate, high)
        for pad in pads:
            canvas.box(layers.GATPOLY, x - frame.poly_pad_half, pad - frame.poly_pad_half,
                       x + frame.poly_pad_half, pad + frame.poly_pad_half)
            canvas.box(layers.CONT, x - frame.cont // 2, pad - frame.cont // 2,
                       x + frame.cont // 2, pad + frame.cont // 2)


def draw_pins(canvas, frame, pins, routing):
    pad = frame.m1_pad_half
    for pin in pins:
        x = column_x(frame, pin.column)
        if pin.kind == "gate":
            y = frame.levels[routing.gate_levels[(pin.column, pin.net)]]
            canvas.box(layers.METAL1, x - pad, y - pad, x + pad, y + pad)
            continue
        draw_diffusion_pin(canvas, frame, pin, x)

    # Metal1 that the router adds: runs up or down a contact's column, and jogs
    for index, cells in routing.metal1.items():
        pin = pins[index]
        own = {(pin.column, level) for level in pin.levels} if pin.kind != "gate" else set()
        cells = set(cells)
        for column, level in cells:
            x, y = column_x(frame, column), frame.levels[level]
            canvas.box(layers.METAL1, x - pad, y - pad, x + pad, y + pad)
            if (column, level + 1) in cells | own:
                canvas.box(layers.METAL1, x - frame.m1_wire_half, y, x + frame.m1_wire_half,
                           frame.levels[level + 1])
            if (column, level - 1) in own:
                canvas.box(layers.METAL1, x - frame.m1_wire_half, frame.levels[level - 1],
                           x + frame.m1_wire_half, y)
            if (column + 1, level) in cells:
                canvas.box(layers.METAL1, x, y - pad, column_x(frame, column + 1), y + pad)


def draw_diffusion_pin(canvas, frame, pin, x):
    pad = frame.m1_pad_half
    cuts, _ = diffusion_levels(frame, pin.row, pin.width)
    for low, high in cuts:
        canvas.box(layers.CONT, x - frame.cont // 2, low, x + frame.cont // 2, high)
    low = min(c[0] for c in cuts) - pad + frame.cont // 2
    high = max(c[1] for c in cuts) + pad - frame.cont // 2
    canvas.box(layers.METAL1, x - frame.cont // 2, low, x + frame.cont // 2, high)
    for level in pin.levels:
        y = frame.levels[level]
        canvas.box(layers.METAL1, x - pad, y - pad, x + pad, y + pad)
    for level in pin.levels[:-1]:
        canvas.box(layers.METAL1, x - frame.m1_wire_half, frame.levels[level],
                   x + frame.m1_wire_half, frame.levels[level + 1])
    if pin.kind == "strap":
        edge = 0 if pin.row == "nmos" else frame.height
        draw_tap(canvas, frame, x, edge)
        if edge == 0:
            canvas.box(layers.METAL1, x - frame.m1_wire_half, frame.tap_pad[0], x + frame.m1_wire_half, high)
        else:
            canvas.box(layers.METAL1, x - frame.m1_wire_half, low, x + frame.m1_wire_half,
                       frame.height - frame.tap_pad[0])


def metal2_regions(frame, pins, routing):
    """Metal2 of each routed net: its trunk and the risers of its pins, closed up where two
    of its own pieces stand closer than Mn.b."""
    pad = frame.m2_pad_half_x
    half = frame.m2_half
    by_net = {}
    for net, trunks in routing.trunks.items():
        for level, first, last in trunks:
            y = frame.levels[level]
            by_net.setdefault(net, db.Region()).insert(
                db.Box(column_x(frame, first) - pad, y - half, column_x(frame, last) + pad, y + half))
    for net, (column, low, high) in routing.doglegs.items():
        x = column_x(frame, column)
        by_net[net].insert(db.Box(x - half, frame.levels[low] - pad, x + half, frame.levels[high] + pad))
    for index, (column, low, high) in routing.risers.items():
        x = column_x(frame, column)
        by_net[pins[index].net].insert(db.Box(x - half, frame.levels[low] - pad, x + half, frame.levels[high] + pad))
    gap = -(-frame.m2_space // 2)
    return {net: region.merged().sized(gap).sized(-gap) for net, region in by_net.items()}


def draw_metal2(canvas, frame, pins, routing):
    for region in metal2_regions(frame, pins, routing).values():
        canvas.region(layers.METAL2, region)
    half = frame.via // 2
    for index, (column, level) in routing.vias.items():
        x = column_x(frame, column)
        y = frame.levels[level]
        canvas.box(layers.VIA1, x - half, y - half, x + half, y + half)

    # port labels on their Metal2 pins
    for net, (x, level) in sorted(routing.pins.items()):
        canvas.label(layers.METAL2_LABEL, net, x, frame.levels[level])
