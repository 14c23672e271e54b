import subprocess
from datetime import datetime, timezone
from pathlib import Path

import pytest

from isopitch import bench
from isopitch.bench import (KIT_CDL, KIT_CELLS, BenchError, CellRun, Netlist, bench_netlists, bench_runs,
                            cell_verdict, checker_verdict, failure_state, kit_lef_path, kit_widths,
                            load_signoff_report, parse_summary, read_subckts, report_table, run_cell,
                            spread_placement)
from isopitch.generate.groups import Finger

CASES = Path(__file__).parent / "cases"


# KIT WIDTHS

def test_widths_in_sites():
    widths = kit_widths(CASES / "lef_bench_sizes.lef")
    assert widths == {"narrow_1": 3, "wide_2": 10}


def test_width_one_grid_step_past_a_site_fails():
    with pytest.raises(BenchError, match="narrow_1 is 1.445 um wide, not a whole number of 0.48 um sites"):
        kit_widths(CASES / "lef_bench_off_site.lef")


def test_lef_without_site_definition_fails(tmp_path):
    text = (CASES / "lef_bench_sizes.lef").read_text().replace("SITE  CoreSite", "SITE  OtherSite")
    lef = tmp_path / "no_site.lef"
    lef.write_text(text.replace("END  CoreSite", "END  OtherSite"))
    with pytest.raises(BenchError, match="no SITE CoreSite definition"):
        kit_widths(lef)


def test_kit_lef_widths():
    widths = kit_widths(kit_lef_path())
    assert widths["sg13g2_inv_1"] == 3
    assert widths["sg13g2_ebufn_2"] == 10
    assert widths["sg13g2_dfrbp_1"] == 29
    assert all(cell in widths for cell in KIT_CELLS)


def test_cell_without_macro_has_no_kit_width():
    netlist = Netlist("bench_tffr_1", CASES / "bench_tffr_1.cdl", 30)
    run, = bench_runs([netlist], kit_widths(CASES / "lef_bench_sizes.lef"))
    assert (run.tracks, run.state) == (0, "no width")
    table = report_table([run], kit_widths(CASES / "lef_bench_sizes.lef"),
                         datetime(2026, 1, 1, tzinfo=timezone.utc), "abc1234", 1)
    row = next(line for line in table.splitlines() if line.startswith("| `bench_tffr_1`"))
    assert row.split(" | ")[1:6] == ["generator", "30", "", "", "no width"]


# NETLISTS

def test_transistor_counts():
    counts = read_subckts(KIT_CDL)
    assert counts["sg13g2_inv_1"] == 2
    assert counts["sg13g2_ebufn_2"] == 8


def test_bench_netlist_with_two_subckts_fails(tmp_path):
    (tmp_path / "bench_two.cdl").write_text(".SUBCKT one A Y\n.ENDS\n.SUBCKT two A Y\n.ENDS\n")
    with pytest.raises(BenchError, match="holds 2 .SUBCKT"):
        bench_netlists(KIT_CDL, tmp_path)


# BUILD OUTPUT

def test_summary_keeps_every_pair():
    pairs = parse_summary("tracks=5 placements_tried=2 conflicts=140 cell=sg13g2_nand2_1 width_um=2.4\n")
    assert pairs == {"tracks": "5", "placements_tried": "2", "conflicts": "140",
                     "cell": "sg13g2_nand2_1", "width_um": "2.4"}


@pytest.mark.parametrize("stdout", [
    "",
    "tracks=5 placements_tried",
    "tracks= cell=sg13g2_inv_1",
    "tracks=five cell=sg13g2_inv_1",
    "tracks=0 cell=sg13g2_inv_1",
    "tracks=5 tracks=6",
    "placements_tried=2 cell=sg13g2_inv_1",
    "tracks=4 placements_tried=1 cell=sg13g2_inv_1 width_um=1.92 area_um2=7.3728 done",
])
def test_garbled_summary_fails(stdout):
    with pytest.raises(BenchError):
        parse_summary(stdout)


def test_failure_states():
    assert failure_state("sg13g2_dfrbp_1: UNKNOWN, 200 placements at 31 tracks did not route") == "UNKNOWN"
    assert failure_state("sg13g2_dfrbp_1: INFEASIBLE at 27 tracks, the groups cannot be ordered") == "INFEASIBLE"
    assert failure_state(None) == "crash"


def test_checker_verdicts():
    assert checker_verdict(0, "CHECK PASS sg13g2_inv_1\n") == "PASS"
    assert checker_verdict(1, "M1_b at (0.1, 0.2) um: too close\nCHECK FAIL sg13g2_inv_1 (3 findings)\n") == "FAIL (3)"
    assert checker_verdict(2, "") == "ERROR"


# FAKE BUILDS

def fake_build(summary):
    """subprocess.run for run_cell: the build prints this summary, {tracks} filled in, and the checker passes."""
    def run(command, **_):
        if "isopitch.check.checker" in command:
            return subprocess.CompletedProcess(command, 0, f"CHECK PASS {command[-2]}\n", "")
        cell = command[command.index("--kit-placement") + 1] if "--kit-placement" in command else command[3]
        out = Path(command[command.index("--out") + 1])
        tracks = command[command.index("--tracks") + 1]
        (out / f"{cell}.gds").write_bytes(b"")
        (out / f"{cell}.constraints.json").write_text("{}")
        return subprocess.CompletedProcess(command, 0, summary.format(tracks=tracks) + "\n", "")
    return run


def test_each_netlist_at_kit_width_and_one_track_less(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.subprocess, "run", fake_build("tracks={tracks} placements_tried=1"))
    netlists = [Netlist("sg13g2_inv_1", KIT_CDL, 2), Netlist("sg13g2_dfrbp_1", KIT_CDL, 28)]
    runs = bench_runs(netlists, {"sg13g2_inv_1": 3, "sg13g2_dfrbp_1": 29})
    for run in runs:
        run_cell(run, tmp_path)
    assert [(run.netlist.cell, run.tracks, run.width_set, run.state) for run in runs] == [
        ("sg13g2_inv_1", 3, "kit", "ROUTED"),
        ("sg13g2_inv_1", 2, "less", "ROUTED"),
        ("sg13g2_dfrbp_1", 29, "kit", "ROUTED"),
        ("sg13g2_dfrbp_1", 28, "less", "ROUTED"),
        ("sg13g2_dfrbp_1", 29, "placed_29", "ROUTED"),
        ("sg13g2_dfrbp_1", 30, "placed_30", "ROUTED"),
    ]
    assert (tmp_path / "less" / "sg13g2_inv_1" / "sg13g2_inv_1.gds").is_file()
    assert (tmp_path / "placed_30" / "sg13g2_dfrbp_1" / "sg13g2_dfrbp_1.gds").is_file()
    assert all(run.checker == "PASS" for run in runs)


def test_flip_flop_outside_the_project_is_also_built_at_the_pitch():
    netlist = Netlist("sg13g2_dfrbpq_1", KIT_CDL, 30)
    runs = bench_runs([netlist], {"sg13g2_dfrbpq_1": 27})
    assert [(run.tracks, run.width_set) for run in runs] == [(27, "kit"), (26, "less"), (30, "pitch")]


def test_no_layout_at_kit_width_is_tried_one_track_wider(tmp_path):
    routed, failed = (CellRun(Netlist(cell, KIT_CDL, 2), 10, "kit") for cell in ("sg13g2_inv_1", "sg13g2_ebufn_2"))
    routed.summary = {"tracks": "10"}
    less = CellRun(Netlist("sg13g2_ebufn_2", KIT_CDL, 8), 9, "less")
    wider = bench.wider_runs([routed, failed, less])
    assert [(run.netlist.cell, run.tracks, run.width_set) for run in wider] == [("sg13g2_ebufn_2", 11, "more")]
    ordered = bench.order_runs([routed, failed, less] + wider)
    assert [(run.netlist.cell, run.tracks) for run in ordered] == [
        ("sg13g2_inv_1", 10), ("sg13g2_ebufn_2", 9), ("sg13g2_ebufn_2", 10), ("sg13g2_ebufn_2", 11)]


@pytest.mark.parametrize("summary", ["tracks={tracks} placements_tried", "tracks=30 placements_tried=1"])
def test_garbled_build_summary_gives_no_layout(monkeypatch, tmp_path, summary):
    monkeypatch.setattr(bench.subprocess, "run", fake_build(summary))
    run = run_cell(CellRun(Netlist("sg13g2_inv_1", KIT_CDL, 2), 3, "kit"), tmp_path)
    assert (run.state, run.has_layout, run.drc, run.checker) == ("bad summary", False, "no layout", "-")


# KIT PLACEMENT

def kit_fingers():
    by_finger = {name: Finger(name, name[:3], kind, "A", "Y", "VSS" if kind == "nmos" else "VDD", 500)
                 for name, kind in (("MN0.0", "nmos"), ("MP0.0", "pmos"), ("MN1.0", "nmos"))}
    return {"MN0.0": (0, True), "MP0.0": (0, False), "MN1.0": (2, False)}, by_finger


@pytest.mark.parametrize("slots, offset", [(3, 0), (4, 0), (5, 1), (8, 2)])
def test_kit_placement_centred_in_more_slots(slots, offset):
    fingers, by_finger = kit_fingers()
    placement = spread_placement(fingers, 3, by_finger, slots)
    assert placement.slots == slots
    assert placement.fingers == {name: (slot + offset, flipped) for name, (slot, flipped) in fingers.items()}
    assert placement.by_finger == by_finger


def test_kit_placement_in_fewer_slots_fails():
    fingers, by_finger = kit_fingers()
    with pytest.raises(BenchError, match="takes 3 slots and only 2 fit"):
        spread_placement(fingers, 3, by_finger, 2)


def test_missing_kit_cell_fails(tmp_path, capsys):
    assert bench.main(["--kit-placement", "nokit_cell", "--tracks", "29", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("isopitch: ") and "no cell named nokit_cell" in error
    assert not list(tmp_path.iterdir())


# SIGN-OFF REPORT

def signoff_report():
    no_file = "layout of sg13g2_nor2_1: there is no file build/bench/sg13g2_nor2_1/sg13g2_nor2_1.gds"
    return {"verdict": "FAIL", "checks": {
        "drc": {"status": "fail", "items": [
            {"name": "sg13g2_nor2_1", "status": "error", "text": no_file},
            {"name": "sg13g2_inv_1/pSD.c", "status": "fail",
             "text": "KLayout: 1 of 'Min. pSD enclosure of P+Activ in NWell = 0.18' at (0.037, 2.63)"},
            {"name": "sg13g2_inv_1/M1.b", "status": "fail", "text": "KLayout: 2 of 'Min. Metal1 space'"},
            {"name": "sg13g2_nand2_1", "status": "pass", "text": "no violation"},
        ]},
        "lvs": {"status": "error", "items": [
            {"name": "sg13g2_inv_1", "status": "pass", "text": "2 devices and 4 ports match"},
            {"name": "sg13g2_inv_1/port_order", "status": "fail", "text": "the .subckt line has Y A VDD VSS"},
            {"name": "sg13g2_nand2_1", "status": "pass", "text": "4 devices and 5 ports match"},
            {"name": "sg13g2_nand2_1/port_order", "status": "pass", "text": "as the configuration's ports"},
            {"name": "sg13g2_nor2_1", "status": "error", "text": no_file},
        ]},
    }}


def test_cell_verdicts():
    report = signoff_report()
    assert str(cell_verdict(report, "drc", "sg13g2_nand2_1")) == "PASS"
    assert str(cell_verdict(report, "drc", "sg13g2_inv_1")) == "FAIL (pSD.c, M1.b)"
    assert str(cell_verdict(report, "lvs", "sg13g2_inv_1")) == "FAIL (port_order)"
    assert str(cell_verdict(report, "lvs", "sg13g2_nand2_1")) == "PASS"


def test_missing_layout_is_no_drc_failure():
    report = signoff_report()
    assert cell_verdict(report, "drc", "sg13g2_nor2_1").state == "no layout"
    assert cell_verdict(report, "lvs", "sg13g2_nor2_1").state == "no layout"


def test_cell_name_is_no_prefix_match():
    assert cell_verdict(signoff_report(), "drc", "sg13g2_inv").state == "not judged"


def test_check_that_could_not_run():
    report = {"checks": {"drc": {"status": "error", "items": [
        {"name": "run", "status": "error", "text": "signoff itself failed"}]}}}
    verdict = cell_verdict(report, "drc", "sg13g2_inv_1")
    assert (verdict.state, verdict.text) == ("ERROR", "signoff itself failed")


@pytest.mark.parametrize("report", [
    {},
    {"checks": {"lvs": {"items": []}}},
    {"checks": {"drc": {"items": "none"}}},
    {"checks": {"drc": {"items": [{"name": "sg13g2_inv_1"}]}}},
    {"checks": {"drc": {"items": [{"name": "sg13g2_inv_1", "status": "waived"}]}}},
    [],
])
def test_garbled_report_fails(report):
    with pytest.raises(BenchError):
        cell_verdict(report, "drc", "sg13g2_inv_1")


def test_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(BenchError, match="signoff wrote no report"):
        load_signoff_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "FAIL", "checks": ')
    with pytest.raises(BenchError, match="cannot be read"):
        load_signoff_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"verdict": "FAIL"}')
    with pytest.raises(BenchError, match="no checks object"):
        load_signoff_report(tmp_path / "report.json")
