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
    canvas.box(layers.PSD, -frame.psd_side, frame.psd_bottom, width + frame.psd_side, frame.psd_top)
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
    half_gate = frame.gate_length // 2
    hp = frame.half_pitch
    reach = hp + frame.cont // 2 + frame.cont_activ
    rows = {kind: placement.row(kind) for kind in ("nmos", "pmos")}

    # diffusion and gates
    for kind, row in rows.items():
        for slot, (finger, _) in row.items():
            x = column_x(frame, 2 * slot + 1)
            if kind == "nmos":
                low, high = frame.n_bottom, frame.n_bottom + finger.width
            else:
                low, high = frame.p_top - finger.width, frame.p_top
            canvas.box(layers.ACTIV, x - reach, low, x + reach, high)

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

    # diffusion contacts and straps to the rails
    for pin in pins:
        x = column_x(frame, pin.column)
        if pin.kind == "gate":
            continue
        kind = "nmos" if pin.row == "nmos" else "pmos"
        cuts, _ = diffusion_levels(frame, kind, pin.width)
        for low, high in cuts:
            canvas.box(layers.CONT, x - frame.cont // 2, low, x + frame.cont // 2, high)
        low = min(c[0] for c in cuts) - frame.m1_pad_half + frame.cont // 2
        high = max(c[1] for c in cuts) + frame.m1_pad_half - frame.cont // 2
        canvas.box(layers.METAL1, x - frame.cont // 2, low, x + frame.cont // 2, high)
        if pin.kind == "strap":
            edge = 0 if kind == "nmos" else frame.height
            draw_tap(canvas, frame, x, edge)
            if edge == 0:
                canvas.box(layers.METAL1, x - frame.m1_wire_half, frame.tap_pad[0], x + frame.m1_wire_half, high)
            else:
                canvas.box(layers.METAL1, x - frame.m1_wire_half, low, x + frame.m1_wire_half,
                           frame.height - frame.tap_pad[0])

    # Metal1 pads of every node held by a pin or the router
    nodes = {(p.column, level): p.net for p in pins if p.kind != "gate" for level in p.levels}
    nodes.update(routing.m1_nodes)
    for (column, level), net in nodes.items():
        x = column_x(frame, column)
        y = frame.levels[level]
        canvas.box(layers.METAL1, x - frame.m1_pad_half, y - frame.m1_pad_half,
                   x + frame.m1_pad_half, y + frame.m1_pad_half)
    edges = {(p.column, low): p.net for p in pins for low in p.levels[:-1]}
    edges.update(routing.m1_edges)
    for (column, level), net in edges.items():
        x = column_x(frame, column)
        canvas.box(layers.METAL1, x - frame.m1_wire_half, frame.levels[level],
                   x + frame.m1_wire_half, frame.levels[level + 1])

    for (column, level), net in routing.m1_jogs.items():
        y = frame.levels[level]
        canvas.box(layers.METAL1, column_x(frame, column), y - frame.m1_pad_half,
                   column_x(frame, column + 1), y + frame.m1_pad_half)

    # Metal2 and Via1
    for (column, level), net in routing.m2_edges.items():
        left = column_x(frame, column) - frame.m2_pad_half_x
        right = column_x(frame, column + 2) + frame.m2_pad_half_x
        y = frame.levels[level]
        canvas.box(layers.METAL2, left, y - frame.m2_half, right, y + frame.m2_half)
    for (column, level), net in routing.m2_risers.items():
        x = column_x(frame, column)
        canvas.box(layers.METAL2, x - frame.m2_half, frame.levels[level] - frame.m2_pad_half_x,
                   x + frame.m2_half, frame.levels[level + 1] + frame.m2_pad_half_x)
    for (column, level), net in routing.vias.items():
        x = column_x(frame, column)
        y = frame.levels[level]
        canvas.box(layers.VIA1, x - frame.via // 2, y - frame.via // 2, x + frame.via // 2, y + frame.via // 2)

    # port labels on their Metal2 pins
    for net, (column, level) in sorted(routing.pins.items()):
        canvas.label(layers.METAL2_LABEL, net, column_x(frame, column), frame.levels[level])
