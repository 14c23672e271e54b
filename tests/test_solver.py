from pathlib import Path

import pytest

from isopitch.build import build_cell, generate
from isopitch.check.checker import check
from isopitch.generate.netlist import read_cdl
from isopitch.generate.solver import SolveError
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
def plan(tracks, free=()):
    return plan_from_data({
        "parameters": {"pitch": 8},
        "row": [{"name": "row", "slices": [
            {"cell": "solver_buffer", "x": 0, "tracks": tracks, "free": list(free)},
            {"cell": f"isopitch_fill_{8 - tracks}", "x": tracks, "tracks": 8 - tracks}]}],
    })


def test_same_gds_twice(tmp_path, rules):
    for run in ("first", "second"):
        build_cell("solver_buffer", CASES / "solver_buffer.cdl", plan(6), rules, tmp_path / run)
    first = (tmp_path / "first" / "solver_buffer.gds").read_bytes()
    assert first == (tmp_path / "second" / "solver_buffer.gds").read_bytes()


@pytest.mark.parametrize("tracks, free", [(5, ()), (5, (4,)), (6, (0,))])
def test_built_slice_passes_the_checker(tmp_path, rules, tracks, free):
    summary = build_cell("solver_buffer", CASES / "solver_buffer.cdl", plan(tracks, free), rules, tmp_path)
    assert summary["tracks"] == tracks
    findings = check(tmp_path / "solver_buffer.gds", "solver_buffer",
                     tmp_path / "solver_buffer.constraints.json", rules)
    assert findings == []


# SECOND REVIEW, CASE 3
def test_two_input_and_needs_five_tracks(frame, rules):
    # Measured, not a bar: the enable gate's area limit is 9.072 um2, and five tracks at this
    # height already give 9.216 um2. At four tracks the groups cannot be ordered with the local
    # results found, and a group reached its count, so that width is UNKNOWN, not INFEASIBLE.
    and2 = cell("case3_and2")
    with pytest.raises(SolveError, match="case3_and2: UNKNOWN at 4 tracks, the groups cannot be ordered"):
        generate(and2, frame, rules, 4)

    result = generate(and2, frame, rules, 5)
    assert result.tracks == 5
    assert result.tracks * 0.48 * 3.84 > 9.072
