import dataclasses
from pathlib import Path

import pytest

from isopitch import build
from isopitch.generate.frame import make_frame
from isopitch.generate.netlist import read_cdl

CASES = Path(__file__).parent / "cases"


# FRAME LIMITS
class Rules:
    """The kit's table with some values changed."""

    def __init__(self, table, **changes):
        self.table = table
        self.changes = changes
        self.grid_nm = table.grid_nm

    def nm(self, name):
        return self.changes.get(name, self.table.nm(name))

    def area_nm2(self, name):
        return self.table.area_nm2(name)


@pytest.mark.parametrize("changes, bottom", [
    ({}, 650),                               # pSD.j from the ptap implant
    ({"Act_b": 340}, 660),                   # Act.b from the tap strip
    ({"pSD_d": 320, "pSD_j": 200}, 670),     # pSD.d from the ptap implant
])
def test_nmos_bottom_is_the_largest_clearance(rules, changes, bottom):
    assert make_frame(Rules(rules, **changes), 480, 3840, 740).n_bottom == bottom


@pytest.mark.parametrize("changes, top", [
    ({}, 3490),                              # pSD.d1 from the ntap
    ({"pSD_d1": 20, "Cnt_g1": 110}, 3480),   # Cnt.g1 from the ntap contacts
])
def test_pmos_implant_top_is_the_smallest_clearance(rules, changes, top):
    assert make_frame(Rules(rules, **changes), 480, 3840, 740).psd_top == top


def test_no_room_for_a_pmos_fails(rules):
    with pytest.raises(ValueError, match="no room for a PMOS finger"):
        make_frame(rules, 480, 3840, 1800)


@pytest.mark.parametrize("nmos, row, pmos", [
    (740, (1680, 2160), 1180),               # the NWell edge sets the PMOS
    (960, (2160, 2640), 810),                # the gate contacts set the PMOS
])
def test_rows_around_the_gate_contacts(rules, nmos, row, pmos):
    frame = make_frame(rules, 480, 3840, nmos)
    assert frame.gate_rows == row
    assert frame.p_width_max == pmos


@pytest.mark.parametrize("kind, width", [("nmos", 745), ("pmos", 1185)])
def test_finger_wider_than_its_row_fails(frame, rules, kind, width):
    cell = read_cdl(CASES / "solver_unequal.cdl")
    device = next(d for d in cell.devices if d.kind == kind)
    cell.devices[cell.devices.index(device)] = dataclasses.replace(device, w_nm=width)
    with pytest.raises(ValueError, match=f"of {width} nm is wider"):
        build.generate(cell, frame, rules, 5)


# COMMAND LINE
def test_missing_netlist_fails(tmp_path, capsys):
    assert build.main(["isopitch_fill_1", "--cdl", str(tmp_path / "none.cdl"),
                       "--plan", "cells/plan.toml", "--out", str(tmp_path), "--tracks", "1"]) == 1
    assert "none.cdl" in capsys.readouterr().err


def test_garbled_plan_fails(tmp_path, capsys):
    plan = tmp_path / "plan.toml"
    plan.write_text("[[row]\nname =")
    assert build.main(["isopitch_fill_1", "--cdl", "cells/isopitch_fill_1.cdl",
                       "--plan", str(plan), "--out", str(tmp_path), "--tracks", "1"]) == 1
    assert "plan.toml" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, capsys):
    assert build.main(["inv", "--cdl", str(CASES / "netlist_garbled.cdl"),
                       "--plan", "cells/plan.toml", "--out", str(tmp_path), "--tracks", "4"]) == 1
    assert "netlist_garbled.cdl:5: cannot parse" in capsys.readouterr().err


def test_fill_without_a_width_fails(tmp_path, capsys):
    # the fill plan holds no one-track fill
    assert build.main(["isopitch_fill_1", "--cdl", "cells/isopitch_fill_1.cdl",
                       "--plan", str(CASES / "plan_defaults.toml"), "--out", str(tmp_path)]) == 1
    assert "width must be given" in capsys.readouterr().err
