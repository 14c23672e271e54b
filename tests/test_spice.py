import math
import subprocess
from pathlib import Path

import pytest

from isopitch.characterise import spice
from isopitch.characterise.spice import (RUN_LIMIT_S, STOP_OFFSET_NS, Corner, Deck, Runner, SpiceError, Trace, header, ramp,
                            read_corners, read_state, read_trace, run_one)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "isopitch.limits.toml"
IDEAL = CASES / "char_ideal.spice"
PROBES = ["v(a)", "i(vdd0)"]


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in read_corners(LIMITS) if corner.name == "tt")


def rc_deck(tstop=5.0):
    deck = Deck("rc step", IDEAL, tstop)
    deck.add("vin in 0 pwl(0n 0 0.01n 1.2)")
    deck.add("r1 in out 1k")
    deck.add("c1 out 0 1p")
    deck.probe("v(out)")
    return deck


# CORNERS

def test_locked_corners():
    corners = {corner.name: corner for corner in read_corners(LIMITS)}
    assert corners["tt"] == Corner("tt", "tt", 1.2, 25.0, lib="lib/isopitch_typ_1p20V_25C.lib")
    assert corners["ss"] == Corner("ss", "ss", 1.2, 125.0, "wcs", "wcs", "wcs", "lib/isopitch_slow_1p20V_125C.lib")


def test_corner_without_vdd_fails():
    with pytest.raises(SpiceError, match="corner tt has no 'vdd'"):
        read_corners(CASES / "char_limits_no_vdd.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no such limits file"):
        read_corners(tmp_path / "isopitch.limits.toml")


def test_header_names_the_corner(tt):
    text = header(tt)
    assert "cornerMOSlv.lib mos_tt\n" in text
    assert "cornerRES.lib res_typ\n" in text
    assert ".temp 25\n" in text
    assert text.endswith(".param vdd=1.2")


def test_missing_kit_fails(monkeypatch, tmp_path, tt):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="no cornerMOSlv.lib"):
        header(tt)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        header(tt)


# RAMPS

def test_ramp_points():
    assert ramp([(1.0, 1, 0.2), (3.0, 0, 0.4)], 1.2) == "0n 0 0.9n 0 1.1n 1.2 2.8n 1.2 3.2n 0"
    assert ramp([(1.0, 1, 0.2)], 1.2, start=1) == "0n 1.2"


def test_ramp_just_clear_of_the_previous_one():
    assert ramp([(1.0, 1, 0.2), (1.301, 0, 0.2)], 1.2).endswith("1.1n 1.2 1.201n 1.2 1.401n 0")


@pytest.mark.parametrize("second", [1.3, 1.2])
def test_overlapping_ramps_fail(second):
    # the first ramp ends at 1.1 ns, the second starts at 1.2 or 1.1 ns
    with pytest.raises(SpiceError, match="overlaps"):
        ramp([(1.0, 1, 0.2), (second, 0, 0.4)], 1.2)


def test_ramp_from_time_zero_fails():
    with pytest.raises(SpiceError, match="overlaps"):
        ramp([(0.1, 1, 0.2)], 1.2)


# DECKS

def test_deck_text(tt):
    deck = rc_deck(4.0)
    text = deck.text(tt)
    lines = text.splitlines()

    assert lines[0] == "* rc step"
    assert f".include {IDEAL.resolve()}" in lines
    assert f"tran 0.01n {4.0 + STOP_OFFSET_NS:g}n" in lines
    assert "wrdata trace.txt v(out)" in lines
    assert lines[-1] == ".end"

    deck.operating_point = True
    assert "op" in deck.text(tt).splitlines()


def test_probe_listed_once():
    deck = rc_deck()
    deck.probe("v(out)")
    assert deck.probes == ["v(out)"]


# TRACES

def test_read_trace():
    trace = read_trace(CASES / "char_trace_good.txt", PROBES)
    assert trace.time == pytest.approx([0.0, 1.0, 2.0])
    assert trace.values("V(A)") == [0.0, 0.6, 1.2]
    assert trace.at("i(vdd0)", 0.5) == pytest.approx(-0.5e-3)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no trace"):
        read_trace(tmp_path / "trace.txt", PROBES)


def test_empty_trace_fails():
    with pytest.raises(SpiceError, match="empty trace"):
        read_trace(CASES / "char_trace_empty.txt", PROBES)


@pytest.mark.parametrize("probes", [["v(a)"], ["v(a)", "i(vdd0)", "v(z)"]])
def test_trace_header_of_other_probes_fails(probes):
    with pytest.raises(SpiceError, match="header names 2 vectors"):
        read_trace(CASES / "char_trace_good.txt", probes)


@pytest.mark.parametrize("case, reason", [
    ("char_trace_text.txt", ":3: cannot read"),
    ("char_trace_nan.txt", ":3: "),
    ("char_trace_short_row.txt", ":3: 2 numbers where 3 were expected"),
])
def test_garbled_trace_row_fails(case, reason):
    with pytest.raises(SpiceError, match=reason):
        read_trace(CASES / case, PROBES)


def test_one_point_where_two_are_needed_fails():
    with pytest.raises(SpiceError, match="1 points where at least 2 were expected"):
        read_trace(CASES / "char_trace_one_point.txt", PROBES)
    assert read_trace(CASES / "char_trace_one_point.txt", PROBES, points=1).values("v(a)") == [0.0]


def test_unknown_vector_fails():
    trace = read_trace(CASES / "char_trace_good.txt", PROBES)
    with pytest.raises(SpiceError, match="no vector v\\(z\\)"):
        trace.at("v(z)", 1.0)


def triangle():
    """1 V ramp up from 1 to 2 ns and down to 3 ns."""
    return Trace(["v(x)"], [[0.0, 0.0], [1.0, 0.0], [2.0, 1.0], [3.0, 0.0], [4.0, 0.0]], "triangle")


def test_trace_at_interpolates_and_holds_the_ends():
    trace = triangle()
    assert trace.at("v(x)", 1.25) == pytest.approx(0.25)
    assert trace.at("v(x)", -1.0) == 0.0
    assert trace.at("v(x)", 9.0) == 0.0


def test_trace_cross_keeps_the_sense():
    trace = triangle()
    assert trace.cross("v(x)", 0.5, True) == pytest.approx(1.5)
    assert trace.cross("v(x)", 0.5, False) == pytest.approx(2.5)
    assert trace.cross("v(x)", 0.5, True, after=0.9) == pytest.approx(1.5)
    assert trace.cross("v(x)", 0.5, False, before=2.4) is None
    assert trace.cross("v(x)", 1.5, True) is None


def test_trace_cross_ignores_crossings_before_after():
    assert triangle().cross("v(x)", 0.5, True, after=1.6) is None


def test_trace_integral_over_part_of_a_segment():
    trace = triangle()
    assert trace.integral("v(x)", 0.0, 4.0) == pytest.approx(1.0)
    assert trace.integral("v(x)", 1.5, 2.5) == pytest.approx(0.75)


def test_trace_extreme():
    trace = triangle()
    assert trace.extreme("v(x)", 0.0, 4.0, True) == 1.0
    assert trace.extreme("v(x)", 0.5, 2.5, False) == 0.0
    with pytest.raises(SpiceError, match="no point of v\\(x\\)"):
        trace.extreme("v(x)", 1.1, 1.9, True)


# RUNS

def test_rc_step(tmp_path, tt):
    trace = run_one(rc_deck(), tt, tmp_path)
    # step at 5 ps into 1 ns of RC: 63.2 % one time constant later
    assert trace.at("v(out)", 1.005) == pytest.approx(1.2 * (1 - math.exp(-1)), rel=0.01)
    assert trace.time[-1] == pytest.approx(5.0 + STOP_OFFSET_NS)


def test_operating_point(tmp_path, tt):
    deck = Deck("divider", IDEAL, 0.0, operating_point=True)
    deck.add("vdd vdd 0 {vdd}")
    deck.add("r1 vdd mid 1k")
    deck.add("r2 mid 0 3k")
    deck.probe("v(mid)")
    deck.probe("i(vdd)")
    trace = run_one(deck, tt, tmp_path)
    assert trace.at("v(mid)", 0.0) == pytest.approx(0.9)
    assert trace.at("i(vdd)", 0.0) == pytest.approx(-0.3e-3)


def test_saved_state_holds_the_last_point(tmp_path, tt):
    deck = rc_deck()
    deck.save_state = True
    trace = run_one(deck, tt, tmp_path)
    # five time constants after the step
    assert trace.state["v(out)"] == pytest.approx(1.2 * (1 - math.exp(-5)), rel=0.01)
    assert trace.state["v(in)"] == pytest.approx(1.2)
    assert trace.state["time"] == pytest.approx((5.0 + STOP_OFFSET_NS) * 1e-9)


RAW = """Title: * case
Plotname: Transient Analysis
No. Variables: 2
No. Points: 2
Variables:
	0	time	time
	1	v(out)	voltage
Values:
 0	0.000000e+00
	0.000000e+00

 1	1.000000e-09
	7.500000e-01
"""


def test_read_state_takes_the_last_point(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    assert read_state(tmp_path / "state.raw") == {"time": 1e-9, "v(out)": 0.75}


@pytest.mark.parametrize("change, reason", [
    (("No. Points: 2", "No. Points: 3"), "4 values where 2 vectors of 3 points"),
    (("\t7.500000e-01", "\tseven"), "cannot read the last point"),
    (("Values:", "Numbers:"), "not an ASCII raw file"),
    (("No. Variables: 2\n", ""), "not an ASCII raw file"),
])
def test_garbled_state_fails(tmp_path, change, reason):
    (tmp_path / "state.raw").write_text(RAW.replace(*change))
    with pytest.raises(SpiceError, match=reason):
        read_state(tmp_path / "state.raw")


def test_missing_state_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no state"):
        read_state(tmp_path / "state.raw")


def test_unknown_model_fails(tmp_path, tt):
    deck = Deck("unknown model", CASES / "char_unknown_model.spice", 1.0)
    deck.add("vdd vdd 0 {vdd}")
    deck.add("va a 0 0")
    deck.add("x0 a z vdd 0 char_unknown_model")
    deck.probe("v(z)")
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_one(deck, tt, tmp_path)


def test_stale_trace_is_not_read(tmp_path, tt):
    (tmp_path / "trace.txt").write_text((CASES / "char_trace_good.txt").read_text())
    deck = Deck("stale trace", CASES / "char_unknown_model.spice", 1.0)
    deck.add("x0 a z vdd 0 char_unknown_model")
    deck.probe("v(a)")
    deck.probe("i(vdd0)")
    with pytest.raises(SpiceError):
        run_one(deck, tt, tmp_path)
    assert not (tmp_path / "trace.txt").exists()


def test_ngspice_not_on_path_fails(monkeypatch, tmp_path, tt):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="ngspice is not on the PATH"):
        run_one(rc_deck(), tt, tmp_path / "run")


def test_hung_ngspice_fails(monkeypatch, tmp_path, tt):
    limits = []

    def hang(command, **options):
        limits.append(options["timeout"])
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(spice.subprocess, "run", hang)
    with pytest.raises(SpiceError, match=f"ngspice ran past {RUN_LIMIT_S} s"):
        run_one(rc_deck(), tt, tmp_path)
    assert limits == [RUN_LIMIT_S]


def test_runner_counts_and_keeps_folders_apart(tmp_path, tt):
    runner = Runner(tmp_path, tt)
    first, second = runner.run([("short", rc_deck(2.0)), ("long", rc_deck(4.0))])
    assert runner.count == 2
    assert first.time[-1] == pytest.approx(2.0 + STOP_OFFSET_NS)
    assert second.time[-1] == pytest.approx(4.0 + STOP_OFFSET_NS)

    with pytest.raises(SpiceError, match="two decks share a run folder"):
        runner.run([("same", rc_deck()), ("same", rc_deck())])
    assert runner.count == 2
