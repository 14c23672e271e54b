import klayout.db as db

from . import layers
from .place import column_x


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


def tap_boxes(frame, x, edge):
    """Cont and Via1 from a rail's tap strip and rail to a Metal1 pad inside the slice."""
    def span(low, high):
        return (low, high) if edge == 0 else (frame.height - high, frame.height - low)

    half_cut = frame.cont // 2
    half_via = frame.via // 2
    low, high = span(*frame.tap_pad)
    return [(layers.CONT, (x - half_cut, span(*frame.tap_cont)[0], x + half_cut, span(*frame.tap_cont)[1])),
            (layers.VIA1, (x - half_via, span(*frame.tap_via)[0], x + half_via, span(*frame.tap_via)[1])),
            (layers.METAL1, (x - frame.tap_pad_half, low, x + frame.tap_pad_half, high))]


def draw_tap(canvas, frame, x, edge):
    for spec, box in tap_boxes(frame, x, edge):
        canvas.box(spec, *box)


def draw_fill(canvas, frame, width, tap_tracks):
    draw_frame(canvas, frame, width)
    for track in tap_tracks:
        x = frame.track // 2 + track * frame.track
        draw_tap(canvas, frame, x, 0)
        draw_tap(canvas, frame, x, frame.height)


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
