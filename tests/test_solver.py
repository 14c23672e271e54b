from pathlib import Path

import pytest

from isopitch.build import build_cell, generate
from isopitch.check.checker import check
from isopitch.generate.netlist import read_cdl
from isopitch.plan import plan_from_data

CASES = Path(__file__).parent / "cases"



def cell(name):
    return read_cdl(CASES / f"{name}.cdl")


# FRAME
def test_frame_matches_the_cross_section(frame):
    # hand calculation from the layout rules: rail V1.b/2 + V1.a + Mn.c,
    # NMOS from the ptap implant plus pSD.j, NWell at NMOS top plus NW.d
    assert frame.rail_half == 110 + 190 + 5
    assert frame.n_bottom == 350 + 300
    assert frame.nwell_bottom == 650 + 740 + 310
    assert frame.p_top == 3840 - 320 - 30 - 300
    assert frame.half_pitch == 65 + 110 + 80
    assert frame.levels == (720, 1200, 1680, 2160, 2640, 3120)
    assert frame.gate_rows == (1680, 2160)


# BUILT SLICES
def plan(free=()):
    return plan_from_data({
        "parameters": {"pitch": 8},
        "row": [{"name": "row", "slices": [
            {"cell": "solver_buffer", "x": 0, "tracks": 6, "free": list(free)},
            {"cell": "isopitch_fill_2", "x": 6, "tracks": 2}]}],
    })


def test_same_gds_twice(tmp_path, rules):
    for run in ("first", "second"):
        build_cell("solver_buffer", CASES / "solver_buffer.cdl", plan(), rules, tmp_path / run)
    first = (tmp_path / "first" / "solver_buffer.gds").read_bytes()
    assert first == (tmp_path / "second" / "solver_buffer.gds").read_bytes()


@pytest.mark.parametrize("free", [(), (0,), (5,)])
def test_built_slice_passes_the_checker(tmp_path, rules, free):
    summary = build_cell("solver_buffer", CASES / "solver_buffer.cdl", plan(free), rules, tmp_path)
    assert summary["tracks"] == (5 if 0 in free else 4)
    findings = check(tmp_path / "solver_buffer.gds", "solver_buffer",
                     tmp_path / "solver_buffer.constraints.json", rules)
    assert findings == []


# SECOND REVIEW, CASE 3
def test_two_input_and_needs_six_tracks(frame):
    # measured, not a bar: the enable gate's area limit is 9.072 um2, and five
    # tracks at this height already give 9.216 um2
    log = []
    result = generate(cell("case3_and2"), frame, 30, log=log)
    assert log[0] == (5, "INFEASIBLE", 2)
    assert result.tracks == 6
    assert result.tracks * 0.48 * 3.84 > 9.072
