import random

import klayout.db as db
import pytest

from isopitch.generate import layers
from isopitch.check.gdsread import LayoutError, load_cell
from isopitch.views.lef import main, write_lef, write_site_lef

CELL = "isopitch_probe_1"
WIDTH = 2880
HEIGHT = 3840
PORTS = ["A", "Z", "VDD", "VSS"]
DIRECTIONS = {"A": "input", "Z": "output", "VDD": "inout", "VSS": "inout"}

LABEL_SPOTS = {
    "A": (layers.METAL1_LABEL, 240, 1900),
    "Z": (layers.METAL2_LABEL, 2600, 1900),
    "VDD": (layers.METAL2_LABEL, 1440, HEIGHT),
    "VSS": (layers.METAL2_LABEL, 1440, 0),
}


# LAYOUT BUILDER

class Slice:
    def __init__(self, name=CELL, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.cell = self.layout.create_cell(name)

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, left, bottom, right, top, cell=None):
        (cell or self.cell).shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def polygon(self, layer, points):
        polygon = db.Polygon([db.Point(x, y) for x, y in points])
        self.cell.shapes(self.layer(layer)).insert(polygon)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def probe(labels=("A", "Z", "VDD", "VSS"), boundary=True):
    """Small slice with rails, tap pads in a subcell, two signal ports and two unlabelled nets."""
    layout = Slice()
    if boundary:
        layout.box(layers.BOUNDARY, 0, 0, WIDTH, HEIGHT)

    # rails
    layout.box(layers.METAL2, 0, -305, WIDTH, 305)
    layout.box(layers.METAL2, 0, HEIGHT - 305, WIDTH, HEIGHT + 305)

    # tap pads, one subcell placed under each rail
    tap = layout.layout.create_cell("probe_tap")
    layout.box(layers.METAL1, 0, 0, 290, 220, cell=tap)
    layout.box(layers.VIA1, 50, 20, 240, 210, cell=tap)
    layout.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(1000, 90)))
    layout.cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Trans.M0, 1000, HEIGHT - 90)))

    # input A on Metal1
    layout.box(layers.METAL1, 125, 700, 355, 3100)

    # output Z from Metal1 through Via1 to Metal2
    layout.box(layers.METAL1, 1565, 700, 1795, 3100)
    layout.box(layers.VIA1, 1585, 1805, 1775, 1995)
    layout.box(layers.METAL2, 1500, 1780, 2800, 2020)

    # internal nets
    layout.polygon(
        layers.METAL1,
        [(620, 700), (620, 3100), (850, 3100), (850, 1300), (1200, 1300), (1200, 1070), (850, 1070), (850, 700)],
    )
    layout.box(layers.METAL2, 400, 2600, 1300, 2840)

    for name in labels:
        layer, x, y = LABEL_SPOTS[name]
        layout.label(layer, name, x, y)
    return layout


def read_lef(path):
    """Pins in file order, their USE and DIRECTION, and the shapes of every PIN and the OBS by layer."""
    pins = []
    uses = {}
    directions = {}
    shapes = {}
    owner = None
    layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
            pins.append(owner)
        elif words[0] == "USE" and owner:
            uses[owner] = words[1]
        elif words[0] == "DIRECTION" and owner:
            directions[owner] = words[1]
        elif words == ["OBS"]:
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            values = [round(float(word) * 1000) for word in words[1:-1]]
            points = [db.Point(values[index], values[index + 1]) for index in range(0, len(values), 2)]
            if words[0] == "RECT":
                shape = db.Polygon(db.Box(points[0], points[1]))
            else:
                shape = db.Polygon(points)
            shapes.setdefault(owner, {}).setdefault(layer, []).append((words[0], shape))
    return pins, uses, directions, shapes


def lef_of(tmp_path, layout, ports=PORTS, directions=DIRECTIONS, name="probe"):
    gds = layout.write(tmp_path / f"{name}.gds")
    out = tmp_path / f"{name}.lef"
    write_lef(gds, CELL, ports, directions, out)
    return gds, out


# PINS

@pytest.mark.parametrize("labels", [("A", "Z", "VDD", "VSS"), ("VSS", "VDD", "Z", "A")])
@pytest.mark.parametrize("ports", [["A", "Z", "VDD", "VSS"], ["VSS", "Z", "VDD", "A"]])
def test_pins_follow_port_order(tmp_path, labels, ports):
    _, out = lef_of(tmp_path, probe(labels), ports=ports)
    pins, _, _, _ = read_lef(out)
    assert pins == ports


def test_power_ground_and_directions(tmp_path):
    _, out = lef_of(tmp_path, probe())
    _, uses, directions, _ = read_lef(out)
    assert uses == {"A": "SIGNAL", "Z": "SIGNAL", "VDD": "POWER", "VSS": "GROUND"}
    assert directions == {"A": "INPUT", "Z": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_macro_header(tmp_path):
    _, out = lef_of(tmp_path, probe())
    text = out.read_text()
    assert text.startswith('# Generated by isopitch.views.lef; do not edit.\n'
                           'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    head = (
        f"MACRO {CELL}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN {CELL} 0 0 ;\n"
        "  SIZE 2.88 BY 3.84 ;\n  SYMMETRY X Y ;\n  SITE IsopitchSite ;\n"
    )
    assert head in text
    assert text.endswith(f"END {CELL}\n\nEND LIBRARY\n")


# SHAPES

def test_every_metal_shape_is_under_a_pin_or_obs(tmp_path):
    gds, out = lef_of(tmp_path, probe())
    _, _, _, shapes = read_lef(out)
    view = load_cell(gds, CELL)

    for layer, drawn in (("Metal1", layers.METAL1), ("Metal2", layers.METAL2)):
        written = [shape for by_layer in shapes.values() for shape in by_layer.get(layer, [])]
        assert all(kind == "RECT" for kind, _ in written)
        area = sum(shape.area() for _, shape in written)
        assert area == view.region(drawn).area()
        union = db.Region([shape for _, shape in written])
        assert (union ^ view.region(drawn)).is_empty()


def test_tap_pads_belong_to_the_supplies(tmp_path):
    _, out = lef_of(tmp_path, probe())
    _, _, _, shapes = read_lef(out)
    vss = db.Region([shape for _, shape in shapes["VSS"]["Metal1"]])
    vdd = db.Region([shape for _, shape in shapes["VDD"]["Metal1"]])
    assert vss.area() == 290 * 220
    assert vss.bbox() == db.Box(1000, 90, 1290, 310)
    assert vdd.bbox() == db.Box(1000, HEIGHT - 310, 1290, HEIGHT - 90)


def test_unlabelled_nets_go_to_obs(tmp_path):
    _, out = lef_of(tmp_path, probe())
    _, _, _, shapes = read_lef(out)
    metal1 = db.Region([shape for _, shape in shapes["OBS"]["Metal1"]])
    metal2 = db.Region([shape for _, shape in shapes["OBS"]["Metal2"]])
    assert metal1.bbox() == db.Box(620, 700, 1200, 3100)
    assert metal2.bbox() == db.Box(400, 2600, 1300, 2840)
    assert "Metal2" in shapes["Z"] and "Metal1" in shapes["Z"]


def test_rails_keep_their_extent_past_size(tmp_path):
    _, out = lef_of(tmp_path, probe())
    text = out.read_text()
    assert "  SIZE 2.88 BY 3.84 ;\n" in text
    vss = text[text.index("  PIN VSS"):text.index("  END VSS")]
    vdd = text[text.index("  PIN VDD"):text.index("  END VDD")]
    assert "LAYER Metal2 ;\n        RECT 0 -0.305 2.88 0.305 ;\n" in vss
    assert "LAYER Metal2 ;\n        RECT 0 3.535 2.88 4.145 ;\n" in vdd


def test_sloped_metal_is_written_as_polygon(tmp_path):
    layout = probe()
    layout.polygon(layers.METAL1, [(2000, 700), (2000, 1300), (2300, 1300), (2500, 1100), (2500, 700)])
    gds, out = lef_of(tmp_path, layout)
    _, _, _, shapes = read_lef(out)
    kinds = sorted(kind for kind, _ in shapes["OBS"]["Metal1"])
    assert "POLYGON" in kinds and "RECT" in kinds
    area = sum(shape.area() for by_layer in shapes.values() for _, shape in by_layer.get("Metal1", []))
    assert area == load_cell(gds, CELL).region(layers.METAL1).area()


def test_output_is_identical_on_two_runs(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    _, one = lef_of(first, probe())
    _, two = lef_of(second, probe(("VSS", "VDD", "Z", "A")))
    assert one.read_bytes() == two.read_bytes()


# LABEL AND PORT ERRORS

@pytest.mark.parametrize("texts", [("A", "B"), ("B", "A")])
def test_two_labels_on_one_net_are_a_short(tmp_path, texts):
    layout = probe(("Z", "VDD", "VSS"))
    layout.label(layers.METAL1_LABEL, texts[0], 240, 1000)
    layout.label(layers.METAL1_LABEL, texts[1], 240, 2800)
    with pytest.raises(LayoutError, match="A and B"):
        lef_of(tmp_path, layout, ports=["A", "B", "Z", "VDD", "VSS"], directions={**DIRECTIONS, "B": "input"})


def test_short_through_a_via(tmp_path):
    layout = probe()
    layout.box(layers.VIA1, 1585, 200, 1775, 290)
    layout.box(layers.METAL1, 1565, 150, 1795, 700)
    with pytest.raises(LayoutError, match="VSS and Z"):
        lef_of(tmp_path, layout)


def test_port_without_label_fails(tmp_path):
    with pytest.raises(LayoutError, match="port A"):
        lef_of(tmp_path, probe(("Z", "VDD", "VSS")))


def test_labelled_net_that_is_not_a_port_fails(tmp_path):
    with pytest.raises(LayoutError, match="net Z that is not a port"):
        lef_of(tmp_path, probe(), ports=["A", "VDD", "VSS"])


def test_label_on_the_metal_edge_is_accepted(tmp_path):
    layout = probe(("Z", "VDD", "VSS"))
    layout.label(layers.METAL1_LABEL, "A", 355, 3100)
    _, out = lef_of(tmp_path, layout)
    assert read_lef(out)[0] == PORTS


def test_label_just_off_the_metal_fails(tmp_path):
    layout = probe(("Z", "VDD", "VSS"))
    layout.label(layers.METAL1_LABEL, "A", 356, 3100)
    with pytest.raises(LayoutError, match="label A .* is on no drawn Metal1"):
        lef_of(tmp_path, layout)


def test_label_on_the_wrong_metal_fails(tmp_path):
    layout = probe(("A", "VDD", "VSS"))
    layout.label(layers.METAL1_LABEL, "Z", 2600, 1900)
    with pytest.raises(LayoutError, match="label Z .* is on no drawn Metal1"):
        lef_of(tmp_path, layout)


def test_bad_direction_fails(tmp_path):
    with pytest.raises(ValueError, match="port Z"):
        lef_of(tmp_path, probe(), directions={**DIRECTIONS, "Z": "tristate"})


# FILE ERRORS

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        write_lef(tmp_path / "absent.gds", CELL, PORTS, DIRECTIONS, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(2048))
    with pytest.raises(LayoutError, match="garbled.gds: KLayout cannot read"):
        write_lef(garbled, CELL, PORTS, DIRECTIONS, tmp_path / "out.lef")


def test_missing_cell_fails(tmp_path):
    gds = probe().write(tmp_path / "probe.gds")
    with pytest.raises(LayoutError, match="no cell named isopitch_other_1"):
        load_cell(gds, "isopitch_other_1")


def test_cell_without_boundary_fails(tmp_path):
    with pytest.raises(LayoutError, match="no boundary on 189/4"):
        lef_of(tmp_path, probe(boundary=False))


def test_boundary_that_is_not_a_box_fails(tmp_path):
    layout = probe()
    layout.box(layers.BOUNDARY, WIDTH, 0, WIDTH + 480, 1920)
    with pytest.raises(LayoutError, match="not a single box"):
        lef_of(tmp_path, layout)


def test_boundary_off_the_origin_fails(tmp_path):
    layout = probe(boundary=False)
    layout.box(layers.BOUNDARY, 480, 0, WIDTH, HEIGHT)
    with pytest.raises(LayoutError, match="not at the origin"):
        lef_of(tmp_path, layout)


def test_other_database_unit_fails(tmp_path):
    layout = Slice(dbu=0.0005)
    layout.box(layers.BOUNDARY, 0, 0, 2 * WIDTH, 2 * HEIGHT)
    gds = layout.write(tmp_path / "fine.gds")
    with pytest.raises(LayoutError, match="database unit is 0.0005 um"):
        load_cell(gds, CELL)


# CONNECTIVITY

def test_view_of_the_probe(tmp_path):
    gds = probe().write(tmp_path / "probe.gds")
    view = load_cell(gds, CELL)
    assert view.name == CELL
    assert view.box == db.Box(0, 0, WIDTH, HEIGHT)
    assert view.labels(layers.METAL2_LABEL) == [("VDD", 1440, HEIGHT), ("VSS", 1440, 0), ("Z", 2600, 1900)]
    assert view.region(layers.VIA1).count() == 3

    nets = view.nets()
    assert sorted(nets) == ["A", "VDD", "VSS", "Z", "_1", "_2"]
    assert nets["_1"]["Metal1"].bbox() == db.Box(620, 700, 1200, 3100)
    assert nets["_2"]["Metal2"].bbox() == db.Box(400, 2600, 1300, 2840)
    assert nets["Z"]["Via1"].count() == 1
    assert view.opens() == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unlabelled_nets_are_numbered_from_the_lowest_left(tmp_path, order):
    pieces = [(2000, 700, 2200, 1500), (2400, 700, 2600, 1500), (2000, 600, 2200, 650)]
    layout = Slice()
    layout.box(layers.BOUNDARY, 0, 0, WIDTH, HEIGHT)
    for index in order:
        layout.box(layers.METAL1, *pieces[index])
    layout.box(layers.METAL2, *pieces[2])
    view = load_cell(layout.write(tmp_path / "pieces.gds"), CELL)
    nets = view.nets()
    assert list(nets) == ["_1", "_2", "_3"]
    assert nets["_1"]["Metal2"].bbox() == db.Box(*pieces[2])
    assert nets["_2"]["Metal1"].bbox() == db.Box(*pieces[0])
    assert nets["_3"]["Metal1"].bbox() == db.Box(*pieces[1])


@pytest.mark.parametrize("overlap, joined", [(0, False), (1, True)])
def test_via_must_overlap_the_metal(tmp_path, overlap, joined):
    layout = Slice()
    layout.box(layers.BOUNDARY, 0, 0, WIDTH, HEIGHT)
    layout.box(layers.METAL1, 1000, 700, 1230, 1500)
    layout.box(layers.METAL2, 700, 1600 - overlap, 1600, 1900)
    layout.box(layers.VIA1, 1020, 1410, 1210, 1600)
    layout.label(layers.METAL1_LABEL, "A", 1100, 1000)
    nets = load_cell(layout.write(tmp_path / "via.gds"), CELL).nets()
    assert (not nets["A"]["Metal2"].is_empty()) == joined
    assert len(nets) == (1 if joined else 2)


def test_one_label_on_two_pieces_is_an_open(tmp_path):
    layout = probe()
    layout.box(layers.METAL1, 2300, 700, 2530, 1500)
    layout.label(layers.METAL1_LABEL, "A", 2400, 1000)
    gds, out = lef_of(tmp_path, layout)
    view = load_cell(gds, CELL)
    assert view.opens() == ["A"]
    assert view.nets()["A"]["Metal1"].count() == 2
    _, _, _, shapes = read_lef(out)
    assert db.Region([shape for _, shape in shapes["A"]["Metal1"]]).count() == 2


def test_stack_must_end_on_metal(tmp_path):
    view = load_cell(probe().write(tmp_path / "probe.gds"), CELL)
    with pytest.raises(ValueError, match="must alternate"):
        view.nets(("Metal1", "Via1"))
    assert sorted(view.nets(("Metal1",))) == ["A", "_1", "_2", "_3", "_4"]


# SITE

def test_site_lef(tmp_path):
    out = tmp_path / "site.lef"
    write_site_lef(out)
    assert out.read_text() == (
        "# Generated by isopitch.views.lef; do not edit.\n"
        'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
        "SITE IsopitchSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.84 ;\nEND IsopitchSite\n\n"
        "END LIBRARY\n"
    )


def test_site_lef_of_a_double_row(tmp_path):
    out = tmp_path / "site.lef"
    write_site_lef(out, height_nm=7680)
    assert "  SIZE 0.48 BY 7.68 ;\n" in out.read_text()


@pytest.mark.parametrize("size", [0, -480, 0.48])
def test_site_lef_rejects_a_bad_size(tmp_path, size):
    with pytest.raises(ValueError, match="track_nm"):
        write_site_lef(tmp_path / "site.lef", track_nm=size)


# COMMAND LINE

PROBE_CDL = f""".subckt {CELL} A Z VDD VSS
*.pininfo A:I Z:O VDD:B VSS:B
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ends {CELL}
"""


def test_command_line(tmp_path):
    gds = probe(("VSS", "Z", "VDD", "A")).write(tmp_path / "probe.gds")
    cdl = tmp_path / "probe.cdl"
    cdl.write_text(PROBE_CDL)
    out = tmp_path / "cli.lef"
    assert main([str(gds), CELL, str(cdl), str(out)]) == 0
    write_lef(gds, CELL, PORTS, DIRECTIONS, tmp_path / "api.lef")
    assert out.read_bytes() == (tmp_path / "api.lef").read_bytes()


def test_command_line_reports_a_missing_port(tmp_path, capsys):
    gds = probe(("Z", "VDD", "VSS")).write(tmp_path / "probe.gds")
    cdl = tmp_path / "probe.cdl"
    cdl.write_text(PROBE_CDL)
    assert main([str(gds), CELL, str(cdl), str(tmp_path / "cli.lef")]) == 1
    assert "port A" in capsys.readouterr().err
    assert not (tmp_path / "cli.lef").exists()
