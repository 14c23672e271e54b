import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from isopitch.check import checker
from isopitch.check.checker import CheckError, check, check_abutment
from isopitch.check.gdsread import load_cell
from isopitch.generate.layers import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL1_LABEL, METAL2,
                             METAL2_LABEL, NWELL, PSD, VIA1)
from isopitch.generate.rules import RuleTable, default_path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [720, 1200, 1680, 2160, 2640, 3120]


# REFERENCE SLICE
# Three tracks wide with free track 0. Several spacings sit exactly at their limit
# (Cnt_f, Cnt_d, Cnt_e, Gat_d, M1_b, M1_c1, V1_c, V1_c1, Mn_c), so a 5 nm step breaks them.

def reference():
    shapes = {
        BOUNDARY: [(0, 0, 1440, 3840)],
        METAL2: [
            (0, -305, 1440, 305),      # VSS rail
            (0, 3535, 1440, 4145),     # VDD rail
            (300, 1580, 1040, 1780),   # pin A on track (720, 1680)
        ],
        ACTIV: [(400, 500, 1200, 900)],
        GATPOLY: [
            (910, 320, 1040, 970),     # gate
            (910, 970, 1285, 1270),    # contact pad, 70 nm above Activ
        ],
        CONT: [
            (640, 620, 800, 780),      # on Activ, 110 nm from the gate
            (1055, 1040, 1215, 1200),  # on GatPoly, 140 nm from Activ
        ],
        METAL1: [
            (615, 570, 825, 1825),     # wire from the Activ contact up to Via1
            (1005, 990, 1265, 1450),   # gate pad, 180 nm from the wire
        ],
        VIA1: [(625, 1585, 815, 1775)],
    }
    labels = {
        METAL2_LABEL: [("VSS", 720, 0), ("VDD", 720, 3840), ("A", 720, 1680)],
        METAL1_LABEL: [("G", 1135, 1120)],
    }
    return shapes, labels


def constraints(cell="ref", **changes):
    document = {
        "cell": cell, "track_nm": 480, "height_nm": 3840,
        "free_tracks": [0],
        "ports": ["A", "G", "VDD", "VSS"],
        "pins": {"A": "Metal2"},
        "nets": {
            "A": [[720, 1680, "Metal2"], [720, 700, "Activ"]],
            "G": [[975, 700, "GatPoly"], [1135, 1120, "Metal1"]],
            "D": [[1120, 700, "Activ"]],
        },
        "levels": LEVELS, "columns": [], "shared": [],
    }
    document.update(changes)
    return document


def write_gds(path, name, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    for layer, texts in labels.items():
        index = layout.layer(*layer)
        for text, x, y in texts:
            cell.shapes(index).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


def replace(shapes, layer, old, new):
    boxes = shapes[layer]
    boxes[boxes.index(old)] = new


@pytest.fixture(scope="module")
def table():
    return RuleTable.load()


def run(tmp_path, table, shapes, labels, document=None, name="ref"):
    gds = write_gds(tmp_path / f"{name}.gds", name, shapes, labels)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(document or constraints(name)))
    return check(gds, name, path, table)


def rules_of(findings):
    return {item.rule for item in findings}


def test_reference_passes(tmp_path, table):
    assert run(tmp_path, table, *reference()) == []


# RULE TABLE
# Each case draws a change at the limit (step 0) or one 5 nm grid step past it (step 5).

def activ_width(shapes, step):
    shapes[ACTIV].append((200, 2000, 350 - step, 2400))


def activ_space(shapes, step):
    shapes[ACTIV].append((40 + step, 500, 190 + step, 900))


def poly_width(shapes, step):
    shapes[GATPOLY].append((200, 2200, 330 - step, 3000))


def poly_space(shapes, step):
    shapes[GATPOLY].append((985, 1450 - step, 1285, 1800 - step))


def poly_extension(shapes, step):
    replace(shapes, GATPOLY, (910, 320, 1040, 970), (910, 320 + step, 1040, 970))


def poly_to_activ(shapes, step):
    shapes[GATPOLY].append((200 + step, 300, 330 + step, 1100))


def cont_space(shapes, step):
    shapes[CONT] += [(1100, 2300, 1260, 2460), (1100, 2640 - step, 1260, 2800 - step)]
    shapes[GATPOLY].append((1030, 2230, 1330, 2870))
    shapes[METAL1].append((1050, 2250, 1310, 2850))


def activ_enclosure(shapes, step):
    replace(shapes, ACTIV, (400, 500, 1200, 900), (400, 550 + step, 1200, 900))


def poly_enclosure(shapes, step):
    replace(shapes, GATPOLY, (910, 970, 1285, 1270), (910, 970, 1285 - step, 1270))


def cont_poly_to_activ(shapes, step):
    # Cnt_e is Gat_d plus Cnt_d, so the step also breaks Cnt_d.
    replace(shapes, CONT, (1055, 1040, 1215, 1200), (1055, 1040 - step, 1215, 1200 - step))


def cont_activ_to_poly(shapes, step):
    replace(shapes, CONT, (640, 620, 800, 780), (640 + step, 620, 800 + step, 780))


def metal1_width(shapes, step):
    shapes[METAL1].append((1100, 2300, 1260 - step, 2900))


def metal1_space(shapes, step):
    replace(shapes, METAL1, (1005, 990, 1265, 1450), (1005 - step, 990, 1265, 1450))


def metal1_cover(shapes, step):
    replace(shapes, METAL1, (1005, 990, 1265, 1450), (1005, 990, 1215 - step, 1450))


def metal1_endcap(shapes, step):
    replace(shapes, METAL1, (1005, 990, 1265, 1450), (1005 + step, 990 + step, 1265, 1450))


def metal1_area(shapes, step):
    shapes[METAL1].append((1100, 2300, 1400, 2600 - step))


def via_stack(shapes, vias):
    shapes[VIA1] += vias
    shapes[METAL1].append((1000, 2150, 1400, 3000))
    shapes[METAL2].append((1000, 2150, 1400, 3000))


def via_size(shapes, step):
    via_stack(shapes, [(1100, 2300, 1290 + step, 2490 + step)])


def via_shrink(shapes, step):
    via_stack(shapes, [(1100, 2300, 1290 - step, 2490 - step)])


def via_space(shapes, step):
    via_stack(shapes, [(1100, 2300, 1290, 2490), (1100, 2710 - step, 1290, 2900 - step)])


def via_metal1_enclosure(shapes, step):
    replace(shapes, METAL1, (615, 570, 825, 1825), (615, 570, 825 - step, 1825))


def via_metal1_endcap(shapes, step):
    replace(shapes, METAL1, (615, 570, 825, 1825), (615, 570, 825, 1825 - step))


def metal2_width(shapes, step):
    shapes[METAL2].append((1100, 2300, 1300 - step, 3100))


def metal2_space(shapes, step):
    shapes[METAL2].append((300, 1990 - step, 1040, 2190 - step))


def metal2_enclosure(shapes, step):
    replace(shapes, VIA1, (625, 1585, 815, 1775), (625, 1585 + step, 815, 1775 + step))
    replace(shapes, METAL1, (615, 570, 825, 1825), (615, 570, 825, 1825 + step))


def metal2_endcap(shapes, step):
    shapes[VIA1].append((1100, 2300, 1290, 2490))
    shapes[METAL1].append((1040, 2240, 1350, 2550))
    shapes[METAL2].append((500, 2295, 1340 - step, 2495))


def metal2_area(shapes, step):
    shapes[METAL2].append((1100, 2300, 1300, 3020 - step))


def poly_area(shapes, step):
    # two overlapping boxes that merge into an L of 0.09 um2
    shapes[GATPOLY] += [(200, 2300, 350, 2750), (200, 2600, 500 - step, 2750)]


# The notch cases are one merged polygon each. Region.space_check measures notches too.

def poly_notch(shapes, step):
    shapes[GATPOLY] += [(200, 2200, 330, 2900), (510 - step, 2200, 640 - step, 2900),
                        (200, 2770, 640 - step, 2900)]


def metal1_notch(shapes, step):
    shapes[METAL1] += [(950, 2200, 1400, 2360), (950, 2540 - step, 1400, 2700),
                       (1240, 2200, 1400, 2700)]


def metal2_notch(shapes, step):
    shapes[METAL2] += [(600, 2200, 1400, 2400), (600, 2610 - step, 1400, 2810),
                       (1200, 2200, 1400, 2810)]


def metal1_end_to_side(shapes, step):
    shapes[METAL1] += [(615, 2100, 775, 3000), (955 - step, 2300, 1400, 2520)]


def metal1_side_to_end(shapes, step):
    shapes[METAL1] += [(615, 2580, 1400, 2740), (1100, 1830, 1260, 2400 + step)]


def metal1_bent_area(shapes, step):
    shapes[METAL1] += [(1000, 2300, 1400, 2500), (1000, 2500, 1200, 2550 - step)]


RULE_CASES = [
    ("Act_a", activ_width),
    ("Act_b", activ_space),
    ("Gat_a", poly_width),
    ("Gat_b", poly_space),
    ("Gat_c", poly_extension),
    ("Gat_d", poly_to_activ),
    ("Cnt_b", cont_space),
    ("Cnt_c", activ_enclosure),
    ("Cnt_d", poly_enclosure),
    ("Cnt_e", cont_poly_to_activ),
    ("Cnt_f", cont_activ_to_poly),
    ("M1_a", metal1_width),
    ("M1_b", metal1_space),
    ("M1_c", metal1_cover),
    ("M1_c1", metal1_endcap),
    ("M1_d", metal1_area),
    ("V1_a", via_size),
    ("V1_a", via_shrink),
    ("V1_b", via_space),
    ("V1_c", via_metal1_enclosure),
    ("V1_c1", via_metal1_endcap),
    ("Mn_a", metal2_width),
    ("Mn_b", metal2_space),
    ("Mn_c", metal2_enclosure),
    ("Mn_c1", metal2_endcap),
    ("Mn_d", metal2_area),
    ("Gat_e", poly_area),
    ("Gat_b", poly_notch),
    ("M1_b", metal1_notch),
    ("Mn_b", metal2_notch),
    ("M1_b", metal1_end_to_side),
    ("M1_b", metal1_side_to_end),
    ("M1_d", metal1_bent_area),
]
RULE_IDS = [f"{rule}-{change.__name__}" for rule, change in RULE_CASES]


@pytest.mark.parametrize("rule, change", RULE_CASES, ids=RULE_IDS)
def test_rule_at_limit_passes(tmp_path, table, rule, change):
    shapes, labels = reference()
    change(shapes, 0)
    assert run(tmp_path, table, shapes, labels) == []


@pytest.mark.parametrize("rule, change", RULE_CASES, ids=RULE_IDS)
def test_rule_past_limit_fails(tmp_path, table, rule, change):
    shapes, labels = reference()
    change(shapes, 5)
    found = rules_of(run(tmp_path, table, shapes, labels))
    if rule == "Cnt_e":
        assert found == {"Cnt_e", "Cnt_d"}
    else:
        assert found == {rule}


@pytest.mark.parametrize("size", [155, 165])
def test_cont_not_exact_square(tmp_path, table, size):
    shapes, labels = reference()
    replace(shapes, CONT, (640, 620, 800, 780), (800 - size, 620, 800, 780))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"Cnt_a"}


def test_poly_ending_inside_activ(tmp_path, table):
    shapes, labels = reference()
    shapes[ACTIV].append((100, 2000, 400, 2900))
    shapes[GATPOLY].append((185, 2100, 315, 2800))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"Gat_c"}


# GATE CONTACTS
# A 300 nm gate across Activ at y 2000 to 2600 takes its contact on the upper endcap, which
# leaves Cnt_e to the Activ at drop 0. Deeper drops put the contact over the channel.

@pytest.mark.parametrize("drop, expected", [
    (0, set()),
    (5, {"Cnt_e"}),
    (145, {"Cnt_j", "Cnt_c"}),
    (400, {"Cnt_j"}),
])
def test_gate_contact_height(tmp_path, table, drop, expected):
    shapes, labels = reference()
    shapes[ACTIV].append((500, 2000, 1100, 2600))
    shapes[GATPOLY].append((650, 1820, 950, 2970))
    shapes[CONT].append((720, 2740 - drop, 880, 2900 - drop))
    shapes[METAL1].append((670, 2550 - drop, 930, 2900 - drop))
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("pad, expected", [(True, set()), (False, {"Cnt_g"})])
def test_cont_on_neither_activ_nor_poly(tmp_path, table, pad, expected):
    shapes, labels = reference()
    shapes[CONT].append((1100, 2300, 1260, 2460))
    shapes[METAL1].append((1050, 2250, 1310, 2650))
    if pad:
        shapes[GATPOLY].append((1030, 2230, 1330, 2530))
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


# OUTLINE, EDGES, TRACKS AND PINS

@pytest.mark.parametrize("boundary", [(0, 0, 1445, 3840), (0, 0, 1440, 3845), (5, 0, 1445, 3840)])
def test_outline_off_grid(tmp_path, table, boundary):
    shapes, labels = reference()
    shapes[BOUNDARY] = [boundary]
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"outline"}


@pytest.mark.parametrize("box, expected", [
    ((1100, 90, 1300, 600), set()),
    ((1100, 85, 1300, 595), {"edge"}),
    ((1100, 3250, 1300, 3750), set()),
    ((1100, 3255, 1300, 3755), {"edge"}),
])
def test_metal1_edge_clearance(tmp_path, table, box, expected):
    shapes, labels = reference()
    shapes[METAL1].append(box)
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"edge"})])
def test_via1_edge_clearance(tmp_path, table, step, expected):
    shapes, labels = reference()
    shapes[VIA1].append((1100, 110 - step, 1290, 300 - step))
    shapes[METAL1].append((920, 100 - step, 1350, 310 - step))
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"free_track"})])
def test_free_track(tmp_path, table, step, expected):
    shapes, labels = reference()
    shapes[METAL1].append((500 - step, 2300, 660 - step, 2900))
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"free_track"})])
def test_horizontal_metal1_ends_at_free_track(tmp_path, table, step, expected):
    shapes, labels = reference()
    shapes[METAL1].append((500 - step, 2300, 1100, 2460))
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


def test_free_track_outside_cell(tmp_path, table):
    shapes, labels = reference()
    document = constraints(free_tracks=[3])
    assert rules_of(run(tmp_path, table, shapes, labels, document)) == {"free_track"}


def test_pin_off_track(tmp_path, table):
    shapes, labels = reference()
    replace(shapes, METAL2, (300, 1580, 1040, 1780), (300, 1585, 1040, 1785))
    replace(shapes, VIA1, (625, 1585, 815, 1775), (625, 1590, 815, 1780))
    replace(shapes, METAL1, (615, 570, 825, 1825), (615, 570, 825, 1830))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"pin"}


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"pin"})])
def test_metal1_pin_on_vertical_track(tmp_path, table, step, expected):
    shapes, labels = reference()
    labels[METAL1_LABEL].append(("A", 720, 1000))
    replace(shapes, METAL1, (615, 570, 825, 1825), (615 + step, 570, 825 + step, 1825))
    replace(shapes, METAL1, (1005, 990, 1265, 1450), (1005 + step, 990, 1265, 1450))
    replace(shapes, VIA1, (625, 1585, 815, 1775), (625 + step, 1585, 815 + step, 1775))
    document = constraints(pins={"A": "Metal1"})
    assert rules_of(run(tmp_path, table, shapes, labels, document)) == expected


def test_pin_without_room_for_endcap(tmp_path, table):
    # The Via1 is 25 nm left of the track, and Metal2 ends 120 nm right of the track.
    shapes, labels = reference()
    replace(shapes, METAL2, (300, 1580, 1040, 1780), (100, 1580, 840, 1780))
    replace(shapes, VIA1, (625, 1585, 815, 1775), (600, 1585, 790, 1775))
    replace(shapes, METAL1, (615, 570, 825, 1825), (590, 570, 800, 1825))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"pin"}


def test_pin_label_missing(tmp_path, table):
    shapes, labels = reference()
    labels[METAL2_LABEL].remove(("A", 720, 1680))
    labels[METAL1_LABEL].append(("A", 720, 1000))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"pin"}


def test_port_label_missing(tmp_path, table):
    shapes, labels = reference()
    labels[METAL1_LABEL].remove(("G", 1135, 1120))
    assert rules_of(run(tmp_path, table, shapes, labels)) == {"label"}


# CONNECTIVITY

def test_open(tmp_path, table):
    shapes, labels = reference()
    shapes[VIA1] = []
    found = run(tmp_path, table, shapes, labels)
    assert rules_of(found) == {"open"}
    assert "net A" in found[0].message


def test_short(tmp_path, table):
    shapes, labels = reference()
    shapes[METAL1].append((825, 1250, 1005, 1450))
    found = run(tmp_path, table, shapes, labels)
    assert rules_of(found) == {"short"}
    assert [item.message for item in found] == ["nets A and G are joined"]


def test_gate_separates_source_and_drain(tmp_path, table):
    shapes, labels = reference()
    document = constraints()
    document["nets"]["A"].append([1120, 700, "Activ"])
    del document["nets"]["D"]
    assert rules_of(run(tmp_path, table, shapes, labels, document)) == {"open"}


def test_probe_off_its_layer(tmp_path, table):
    shapes, labels = reference()
    document = constraints()
    document["nets"]["D"] = [[975, 700, "Activ"]]
    assert rules_of(run(tmp_path, table, shapes, labels, document)) == {"probe"}


# ABUTMENT

def view(tmp_path, name, extra=()):
    shapes, labels = reference()
    shapes[METAL1] += list(extra)
    return load_cell(write_gds(tmp_path / f"{name}.gds", name, shapes, labels), name)


def test_reference_abuts_itself(tmp_path, table):
    assert check_abutment([view(tmp_path, "ref")], table) == []


def test_abutment_short_in_both_orders(tmp_path, table):
    # A's pad on its bottom edge meets B's legal wire 90 nm from B's bottom edge.
    first = view(tmp_path, "cell_a", [(1050, 0, 1350, 220)])
    second = view(tmp_path, "cell_b", [(1100, 90, 1300, 600)])
    for views in ([first, second], [second, first]):
        found = check_abutment(views, table)
        assert rules_of(found) == {"abutment"}
        messages = " ".join(item.message for item in found)
        assert "cell_a with cell_b below, mirrored" in messages
        assert "cell_b with cell_a below, mirrored" in messages


@pytest.mark.parametrize("step", [0, 5])
def test_abutment_via_across_rail(tmp_path, table, step):
    # Each Via1 sits within its own edge clearance only at step 0.
    shapes, labels = reference()
    shapes[VIA1].append((1100, 110 - step, 1290, 300 - step))
    shapes[METAL1].append((920, 100 - step, 1350, 310 - step))
    name = "via_near"
    cell = load_cell(write_gds(tmp_path / f"{name}.gds", name, shapes, labels), name)
    found = check_abutment([cell], table)
    if step:
        assert found and all("Via1 within" in item.message for item in found)
    else:
        assert found == []


def placements_of(found):
    return {item.message.split(":")[0].split(" with ")[1].split(" ", 1)[1] for item in found}


@pytest.mark.parametrize("extra, expected", [
    ([(1100, 3300, 1300, 3840)], {"above, mirrored"}),
    ([(1100, 0, 1300, 600)], {"below, mirrored"}),
    ([(1280, 2300, 1440, 2900)], {"right, mirrored"}),
    ([(0, 2300, 160, 2900), (1280, 2300, 1440, 2900)], {"right", "right, mirrored"}),
])
def test_abutment_placements(tmp_path, table, extra, expected):
    found = check_abutment([view(tmp_path, "edges", extra)], table)
    assert placements_of(found) == expected


def test_abutment_needs_a_cell(table):
    with pytest.raises(CheckError, match="at least one cell"):
        check_abutment([], table)


@pytest.mark.parametrize("poly, expected", [
    ((300, 90, 1100, 220), set()),
    ((300, 85, 1100, 215), {"below, mirrored"}),
    ((1220, 2200, 1350, 2900), set()),
    ((1225, 2200, 1355, 2900), {"right, mirrored"}),
])
def test_abutment_poly(tmp_path, table, poly, expected):
    # A poly wire in the band along an edge is half of Gat_b from it at the limit.
    shapes, labels = reference()
    shapes[GATPOLY].append(poly)
    name = "poly_edge"
    cell = load_cell(write_gds(tmp_path / f"{name}.gds", name, shapes, labels), name)
    assert placements_of(check_abutment([cell], table)) == expected


def test_supply_to_other_supply_is_a_short(tmp_path, table):
    # Without labels the rails are signals, and a rail shared with the neighbour is a short.
    shapes, labels = reference()
    labels[METAL2_LABEL] = [("A", 720, 1680)]
    name = "unlabelled"
    cell = load_cell(write_gds(tmp_path / f"{name}.gds", name, shapes, labels), name)
    assert rules_of(check_abutment([cell], table)) == {"abutment"}


# ROUTING GRID
# The grid reference puts the reference on columns 255 nm apart, with pin A as a trunk on
# level 1680 and an unlabelled net of a trunk on level 2640 and a riser on column 975.

COLUMNS = [210, 465, 720, 975, 1230]


def grid_reference():
    shapes, labels = reference()
    replace(shapes, METAL2, (300, 1580, 1040, 1780), (65, 1580, 1120, 1780))
    shapes[METAL2] += [
        (65, 2540, 1120, 2740),    # trunk on level 2640
        (875, 2015, 1075, 2785),   # riser on column 975, levels 2160 to 2640
    ]
    return shapes, labels


def run_grid(tmp_path, table, shapes, labels, **changes):
    document = constraints(columns=COLUMNS, **changes)
    return run(tmp_path, table, shapes, labels, document)


def test_grid_reference_passes(tmp_path, table):
    assert run_grid(tmp_path, table, *grid_reference()) == []


def test_grid_skipped_without_columns(tmp_path, table):
    # The plain reference is off the columns, which only matters once there are columns.
    shapes, labels = reference()
    assert run(tmp_path, table, shapes, labels) == []
    assert rules_of(run_grid(tmp_path, table, shapes, labels)) == {"grid"}


def via_off_column(shapes, step):
    replace(shapes, VIA1, (625, 1585, 815, 1775), (625 - step, 1585, 815 - step, 1775))
    replace(shapes, METAL1, (615, 570, 825, 1825), (615 - step, 570, 825 - step, 1825))


def trunk_off_level(shapes, step):
    replace(shapes, METAL2, (65, 2540, 1120, 2740), (65, 2540 + step, 1120, 2740 + step))


def riser_off_column(shapes, step):
    replace(shapes, METAL2, (875, 2015, 1075, 2785), (875 + step, 2015, 1075 + step, 2785))


def trunk_end_past_pad(shapes, step):
    replace(shapes, METAL2, (65, 2540, 1120, 2740), (65, 2540, 1120 + step, 2740))


def tap_via_off_track(shapes, step):
    shapes[VIA1].append((1105 + step, 110, 1295 + step, 300))
    shapes[METAL1].append((925 + step, 100, 1355 + step, 310))


GRID_CASES = [via_off_column, trunk_off_level, riser_off_column, trunk_end_past_pad,
              tap_via_off_track]


@pytest.mark.parametrize("change", GRID_CASES, ids=[case.__name__ for case in GRID_CASES])
@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"grid"})])
def test_grid(tmp_path, table, change, step, expected):
    shapes, labels = grid_reference()
    change(shapes, step)
    assert rules_of(run_grid(tmp_path, table, shapes, labels)) == expected


def test_grid_joined_risers_pass(tmp_path, table):
    # A riser on column 1230 stands 55 nm from the one on column 975, so the gap between
    # them is filled where both run, as the generator closes gaps below Mn_b.
    shapes, labels = grid_reference()
    shapes[METAL2] += [(1130, 2495, 1330, 3265), (1075, 2495, 1130, 2785)]
    assert run_grid(tmp_path, table, shapes, labels) == []


def test_grid_rail_with_metal_attached(tmp_path, table):
    shapes, labels = grid_reference()
    shapes[METAL2].append((1130, 200, 1330, 1000))
    found = run_grid(tmp_path, table, shapes, labels)
    assert rules_of(found) == {"grid"}
    assert any("rail" in item.message for item in found)


# SHARED DIFFUSION
# A wide finger on gate column 465 shares column 720 with a narrower one on gate column 975.
# Above the narrower finger the wide Activ steps back to Gat_d from the narrower gate's poly.

SHARED = {"x": 720, "row": "nmos", "net": "S", "gates": [465, 975], "y": [2100, 2700]}


def shared_changes(**changes):
    entry = dict(SHARED)
    for key, value in changes.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    return {"columns": COLUMNS, "shared": [entry]}


def shared_reference(wide_top=(60, 2700, 840, 3000), narrow=(570, 2100, 1380, 2700),
                     cut=(640, 2470, 800, 2630)):
    shapes, labels = grid_reference()
    shapes[ACTIV] += [(60, 2100, 870, 2700), wide_top, narrow]
    shapes[GATPOLY] += [(400, 1920, 530, 3180), (910, 1920, 1040, 2880)]
    shapes[CONT].append(cut)
    shapes[METAL1].append((620, 2300, 820, 2800))
    return shapes, labels


def run_shared(tmp_path, table, shapes, labels):
    document = constraints(**shared_changes())
    return run(tmp_path, table, shapes, labels, document)


def test_shared_passes(tmp_path, table):
    assert run_shared(tmp_path, table, *shared_reference()) == []


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"shared"})])
def test_shared_contact_within_narrower_finger(tmp_path, table, step, expected):
    shapes, labels = shared_reference(cut=(640, 2470 + step, 800, 2630 + step))
    assert rules_of(run_shared(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Act_b", "Gat_d", "shared"})])
def test_shared_activ_break(tmp_path, table, step, expected):
    # Cut loose, the narrower finger's end is 35 nm from its own poly, so Gat_d reports too.
    shapes, labels = shared_reference(narrow=(870 + step, 2100, 1380, 2700))
    assert rules_of(run_shared(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Gat_d"})])
def test_shared_step_back(tmp_path, table, step, expected):
    # Gat_d alone reports a step back that falls short.
    shapes, labels = shared_reference(wide_top=(60, 2700, 840 + step, 3000))
    assert rules_of(run_shared(tmp_path, table, shapes, labels)) == expected


def test_shared_activ_under_narrower_endcap(tmp_path, table):
    shapes, labels = shared_reference(wide_top=(60, 2700, 950, 3000))
    found = [item for item in run_shared(tmp_path, table, shapes, labels)
             if item.rule == "shared"]
    messages = " ".join(item.message for item in found)
    assert "channel at x 0.975 um is not a box" in messages
    assert "but one must span the narrower finger at 2.1 to 2.7 um" in messages


def test_shared_gates_joined_by_poly(tmp_path, table):
    # A poly bar under the row joins both gates, so one poly polygon crosses both channels.
    shapes, labels = shared_reference()
    shapes[GATPOLY].append((400, 1890, 1040, 2020))
    assert run_shared(tmp_path, table, shapes, labels) == []


def test_shared_gates_joined_by_poly_still_see_their_own_channel(tmp_path, table):
    shapes, labels = shared_reference(wide_top=(60, 2700, 950, 3000))
    shapes[GATPOLY].append((400, 1890, 1040, 2020))
    found = [item for item in run_shared(tmp_path, table, shapes, labels) if item.rule == "shared"]
    assert "channel at x 0.975 um is not a box" in " ".join(item.message for item in found)


def test_shared_gate_missing(tmp_path, table):
    shapes, labels = shared_reference()
    shapes[GATPOLY].remove((910, 1920, 1040, 2880))
    found = run_shared(tmp_path, table, shapes, labels)
    assert "shared" in rules_of(found)
    assert any("no GatPoly at gate x 0.975 um" in item.message for item in found)


# POLY WIRING
# An upper row on y 1460 to 1800 holds a gate of net H on column 465. A poly wire of G leaves
# the gate pad leftwards in the gap, Gat_d above the lower row and Gat_b below the gate of H.

def rows_reference(wire=(200, 970, 910, 1100), gate=(400, 1280, 530, 1980)):
    shapes, labels = grid_reference()
    shapes[ACTIV].append((250, 1460, 800, 1800))
    shapes[GATPOLY] += [wire, gate]
    return shapes, labels


def test_rows_reference_passes(tmp_path, table):
    assert run_grid(tmp_path, table, *rows_reference()) == []


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Gat_d"})])
def test_poly_wire_between_rows(tmp_path, table, step, expected):
    shapes, labels = rows_reference(wire=(200, 970 - step, 910, 1100 - step))
    assert rules_of(run_grid(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Gat_b"})])
def test_poly_wire_to_gate_of_another_net(tmp_path, table, step, expected):
    shapes, labels = rows_reference(gate=(400, 1280 - step, 530, 1980))
    assert rules_of(run_grid(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("wire, expected", [
    ((115, 2770, 815, 2900), set()),
    ((115, 2400, 815, 2530), {"gate"}),
])
def test_poly_wire_across_activ(tmp_path, table, wire, expected):
    # The Activ is centred on gate column 465, so only the run past its sides tells the
    # crossing wire from a gate.
    shapes, labels = grid_reference()
    shapes[ACTIV].append((315, 2200, 615, 2700))
    shapes[GATPOLY].append(wire)
    found = run_grid(tmp_path, table, shapes, labels)
    assert rules_of(found) == expected
    assert all("runs on sideways" in item.message for item in found)


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"gate"})])
def test_gate_off_its_column(tmp_path, table, step, expected):
    shapes, labels = grid_reference()
    shapes[ACTIV].append((300, 2200, 700, 2700))
    shapes[GATPOLY].append((400 + step, 2020, 530 + step, 2880))
    assert rules_of(run_grid(tmp_path, table, shapes, labels)) == expected


def test_gate_on_diffusion_column(tmp_path, table):
    shapes, labels = grid_reference()
    shapes[ACTIV].append((300, 2200, 1100, 2700))
    shapes[GATPOLY].append((655, 2020, 785, 2880))
    found = run_grid(tmp_path, table, shapes, labels)
    assert rules_of(found) == {"gate"}
    assert "not centred on a gate column" in found[0].message


def test_no_gate_check_without_columns(tmp_path, table):
    shapes, labels = reference()
    shapes[ACTIV].append((315, 2200, 615, 2700))
    shapes[GATPOLY].append((115, 2400, 815, 2530))
    assert run(tmp_path, table, shapes, labels) == []


# GATE PAD BESIDE A NARROWER FINGER
# Gate 975 of the shared reference carries a pad right of its strip above the narrower
# finger, with the contact Cnt_e from both the narrower finger and the wide finger's step back.
# The narrower finger holds a contact under the pad, Cnt_f from the gate strip.

def pad_reference(pad_cut=(980, 2840, 1140, 3000), finger_cut=(1150, 2470, 1310, 2630)):
    shapes, labels = shared_reference()
    replace(shapes, METAL1, (620, 2300, 820, 2800), (620, 2220, 820, 2680))
    shapes[GATPOLY].append((910, 2770, 1210, 3070))
    shapes[CONT] += [pad_cut, finger_cut]
    shapes[METAL1] += [(920, 2840, 1290, 3100),
                       (finger_cut[0] - 50, 2200, finger_cut[2] + 50, 2630)]
    return shapes, labels


def test_pad_reference_passes(tmp_path, table):
    assert run_shared(tmp_path, table, *pad_reference()) == []


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Cnt_e", "Cnt_d"})])
def test_pad_contact_to_activ(tmp_path, table, step, expected):
    # The pad sits Gat_d from the Activ and Cnt_e is Gat_d plus Cnt_d, so both report.
    shapes, labels = pad_reference(pad_cut=(980 - step, 2840, 1140 - step, 3000))
    assert rules_of(run_shared(tmp_path, table, shapes, labels)) == expected


@pytest.mark.parametrize("step, expected", [(0, set()), (5, {"Cnt_f"})])
def test_finger_contact_to_pad_poly(tmp_path, table, step, expected):
    shapes, labels = pad_reference(finger_cut=(1150 - step, 2470, 1310 - step, 2630))
    assert rules_of(run_shared(tmp_path, table, shapes, labels)) == expected


# PSD ENCLOSURE

def p_finger(shapes, psd):
    shapes[ACTIV].append((1000, 2400, 1300, 2800))
    shapes[NWELL] = [(700, 2100, 1700, 3100)]
    shapes[PSD] = [psd]


@pytest.mark.parametrize("psd, expected", [
    ((820, 2220, 1480, 2980), set()),
    ((825, 2220, 1480, 2980), {"pSD_c"}),
    ((820, 2220, 1480, 2975), {"pSD_c"}),
    ((1100, 2220, 1480, 2980), {"pSD_c"}),
])
def test_psd_enclosure(tmp_path, table, psd, expected):
    shapes, labels = reference()
    p_finger(shapes, psd)
    assert rules_of(run(tmp_path, table, shapes, labels)) == expected


def test_activ_in_nwell_without_psd_is_a_tap(tmp_path, table):
    shapes, labels = reference()
    p_finger(shapes, (0, 3400, 100, 3500))
    assert run(tmp_path, table, shapes, labels) == []


# INPUTS THAT STOP THE CHECK

def test_missing_gds(tmp_path, table):
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "none.gds", "ref", path, table)


def test_garbled_gds(tmp_path, table):
    gds = tmp_path / "ref.gds"
    gds.write_text("not a GDS stream\n")
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    with pytest.raises(CheckError, match="cannot read"):
        check(gds, "ref", path, table)


def test_truncated_gds(tmp_path, table):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    gds.write_bytes(gds.read_bytes()[:200])
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    with pytest.raises(CheckError):
        check(gds, "ref", path, table)


def test_missing_cell(tmp_path, table):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "other.json"
    path.write_text(json.dumps(constraints("other")))
    with pytest.raises(CheckError, match="no cell named other"):
        check(gds, "other", path, table)


def test_missing_constraints(tmp_path, table):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    with pytest.raises(CheckError, match="no such constraints file"):
        check(gds, "ref", tmp_path / "none.json", table)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "ref", ', "not JSON"),
    ("[1, 2]", "not a JSON object"),
    ('{"cell": "ref"}', "missing track_nm"),
])
def test_garbled_constraints(tmp_path, table, text, message):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        check(gds, "ref", path, table)


@pytest.mark.parametrize("changes, message", [
    ({"levels": [720, "1200"]}, "levels is not"),
    ({"levels": []}, "levels is not"),
    ({"levels": [1200, 720]}, "levels is not"),
    ({"levels": [720, 3840]}, "inside the cell height"),
    ({"columns": [255.0, 510]}, "columns is not"),
    ({"columns": [-255, 0]}, "left of the cell"),
    ({"shared": {}}, "shared is not a list"),
    ({"shared": [[720, "nmos"]]}, "shared entry 0 is not an object"),
    (shared_changes(y=None), "shared entry 0 has no y"),
    (shared_changes(row="both"), "row 'both'"),
    (shared_changes(x=700), "x 700 is not one of the columns"),
    (shared_changes(gates=[720, 975]), "gates"),
    (shared_changes(net=""), "net '' is not a name"),
    (shared_changes(y=[2700, 2100]), "y \\[2700, 2100\\]"),
    (shared_changes(y=[2100.0, 2700]), "y "),
    ({"nets": {"A": [[720, 1680, "Metal3"]]}}, "unknown layer 'Metal3'"),
    ({"pins": {"A": "Poly"}}, "unknown layer 'Poly'"),
    ({"pins": {"Q": "Metal2"}}, "pin Q is not one of the ports"),
    ({"track_nm": 480.0}, "track_nm"),
    ({"track_nm": 481}, "off the 1 nm grid"),
    ({"height_nm": 0}, "height_nm"),
    ({"free_tracks": ["0"]}, "free_tracks"),
    ({"nets": {"A": [[720.5, 1680, "Metal2"]]}}, "not \\[x_nm, y_nm, layer\\]"),
    ({"nets": {"A": []}}, "no probe points"),
])
def test_bad_constraint_values(tmp_path, table, changes, message):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints(**changes)))
    with pytest.raises(CheckError, match=message):
        check(gds, "ref", path, table)


@pytest.mark.parametrize("keys, message", [
    (["levels"], "missing levels$"),
    (["shared"], "missing shared$"),
    (["levels", "columns", "shared"], "missing levels, columns, shared .*rebuild the slice"),
])
def test_constraints_without_grid_keys(tmp_path, table, keys, message):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    document = constraints()
    for key in keys:
        del document[key]
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(document))
    with pytest.raises(CheckError, match=message):
        check(gds, "ref", path, table)


def test_constraints_of_another_cell(tmp_path, table):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints("other")))
    with pytest.raises(CheckError, match="for cell other, not ref"):
        check(gds, "ref", path, table)


def test_missing_rule(tmp_path):
    rules = json.loads(default_path().read_text())["drc_rules"]
    rules["Mn_c1"] = 0.05
    del rules["Cnt_f"]
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    with pytest.raises(CheckError, match="Cnt_f"):
        check(gds, "ref", path, RuleTable(rules, default_path()))


@pytest.mark.parametrize("value, message", [
    (None, "holds no rule Gat_e"),
    ("0.09", "rule Gat_e is '0.09', not a number"),
])
def test_bad_poly_area_rule(tmp_path, value, message):
    rules = json.loads(default_path().read_text())["drc_rules"]
    rules["Mn_c1"] = 0.05
    if value is None:
        del rules["Gat_e"]
    else:
        rules["Gat_e"] = value
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    with pytest.raises(CheckError, match=message):
        check(gds, "ref", path, RuleTable(rules, default_path()))


# COMMAND LINE

def cli(*args):
    return subprocess.run([sys.executable, "-m", "isopitch.check.checker", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    shapes, labels = reference()
    clean = write_gds(tmp_path / "ref.gds", "ref", shapes, labels)
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    result = cli(clean, "ref", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["CHECK PASS ref"]

    shapes[VIA1] = []
    broken = write_gds(tmp_path / "open.gds", "ref", shapes, labels)
    result = cli(broken, "ref", path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1] == "CHECK FAIL ref (1 findings)"
    assert lines[0].startswith("open at (0.720, 0.700) um: net A")


def test_command_line_abutment(tmp_path):
    shapes, labels = reference()
    shapes[METAL1].append((1100, 90, 1300, 600))
    second = write_gds(tmp_path / "cell_b.gds", "cell_b", shapes, labels)
    shapes, labels = reference()
    shapes[METAL1].append((1050, 0, 1350, 220))
    first = write_gds(tmp_path / "cell_a.gds", "ref", shapes, labels)
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    result = cli(first, "ref", path, "--abut", f"{second}:cell_b")
    assert result.returncode == 1
    assert "ref with cell_b below, mirrored" in result.stdout
    assert "cell_b with ref below, mirrored" in result.stdout


@pytest.mark.parametrize("case", ["missing gds", "garbled gds", "missing constraints",
                                  "garbled constraints", "bad abut"])
def test_command_line_cannot_run(tmp_path, case):
    gds = write_gds(tmp_path / "ref.gds", "ref", *reference())
    path = tmp_path / "ref.json"
    path.write_text(json.dumps(constraints()))
    extra = []
    if case == "missing gds":
        gds = tmp_path / "none.gds"
    elif case == "garbled gds":
        gds.write_text("not a GDS stream\n")
    elif case == "missing constraints":
        path = tmp_path / "none.json"
    elif case == "garbled constraints":
        path.write_text("{")
    else:
        extra = ["--abut", str(gds)]
    result = checker.main([str(gds), "ref", str(path), *extra])
    assert result == 2


def test_command_line_exit_two(tmp_path):
    result = cli(tmp_path / "none.gds", "ref", tmp_path / "none.json")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "CHECK ERROR ref" in result.stderr
