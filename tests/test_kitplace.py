from pathlib import Path

import pytest

from isopitch.generate.groups import fingers_of
from isopitch.generate.netlist import read_cdl
from isopitch.generate.place import slots_for_width
from isopitch.kitplace import KitPlaceError, kit_placement

TESTS = Path(__file__).parent
KIT_CDL = TESTS / "fixtures" / "sg13g2_stdcell.cdl"
SITE = 480
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_inv_1")


@pytest.fixture(scope="module", params=KIT_CELLS)
def kit(request):
    return request.param, kit_placement(request.param, KIT_CDL)


# KIT CELLS

def test_every_finger_has_one_slot(kit):
    name, placed = kit
    fingers = {finger.name for finger in fingers_of(read_cdl(KIT_CDL, name))}
    assert set(placed.fingers) == fingers
    assert all(0 <= slot < placed.slots for slot, _ in placed.fingers.values())


def test_one_finger_a_row_in_each_slot(kit):
    _, placed = kit
    for kind in ("nmos", "pmos"):
        count = sum(finger.kind == kind for finger in placed.by_finger.values())
        assert len(placed.placement().row(kind)) == count


def test_neighbours_agree_on_the_shared_diffusion(kit):
    _, placed = kit
    for kind in ("nmos", "pmos"):
        row = placed.placement().row(kind)
        for slot, (finger, flipped) in row.items():
            if slot + 1 in row:
                neighbour, neighbour_flipped = row[slot + 1]
                assert finger.ends(flipped)[1] == neighbour.ends(neighbour_flipped)[0], (finger.name, neighbour.name)


def test_slots_fit_the_kit_width(kit, frame):
    name, placed = kit
    assert placed.width % SITE == 0
    assert placed.slots <= slots_for_width(frame, placed.width)


def test_flop_width_and_orientation():
    placed = kit_placement("sg13g2_dfrbp_1", KIT_CDL)
    assert placed.width == 29 * SITE
    assert placed.slot_map()[0] == ("MN0.0", "MP1.0")
    assert placed.fingers["MN0.0"] == (0, True)
    assert placed.fingers["MP1.0"] == (0, False)


# FAILURES

def test_missing_cell():
    with pytest.raises(KitPlaceError, match="no cell named nokit_cell"):
        kit_placement("nokit_cell", KIT_CDL)


def test_missing_gds(tmp_path):
    with pytest.raises(KitPlaceError, match="no such file"):
        kit_placement("sg13g2_inv_1", KIT_CDL, tmp_path / "nokit.gds")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitPlaceError, match="PDK_ROOT is not set"):
        kit_placement("sg13g2_inv_1", KIT_CDL)


def test_width_disagrees():
    with pytest.raises(KitPlaceError, match="widths disagree.*MN0.0 640 nm"):
        kit_placement("sg13g2_inv_1", TESTS / "cases" / "kitplace_inv_1_width.cdl")
