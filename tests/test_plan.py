import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from isopitch.plan import (
    ColumnPlan,
    Parameters,
    PlanError,
    Row,
    Slice,
    kit_track_nm,
    plan_from_data,
    read_plan,
)

CASES = Path(__file__).parent / "cases"
TWO_ROWS = CASES / "plan_two_rows.toml"


def write(tmp_path, text, name="plan.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# PARAMETERS

def test_defaults():
    parameters = Parameters()
    assert parameters.pitch == 30
    assert parameters.height == 8
    assert parameters.rail_layer == "Metal2"
    assert parameters.tap_policy == "rail"
    assert parameters.feedthroughs == 1
    assert parameters.nmos_width == 740


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        Parameters().pitch = 31


@pytest.mark.parametrize("name, value", [
    ("pitch", 8), ("pitch", 512),
    ("height", 8), ("height", 16),
    ("rail_layer", "Metal2"), ("rail_layer", "Metal1"),
    ("tap_policy", "rail"), ("tap_policy", "slice"),
    ("feedthroughs", 0), ("feedthroughs", 2),
    ("nmos_width", 420), ("nmos_width", 960),
])
def test_limit_passes(name, value):
    assert getattr(Parameters(**{name: value}), name) == value


@pytest.mark.parametrize("name, value, allowed", [
    ("pitch", 7, "8 to 512"),
    ("pitch", 513, "8 to 512"),
    ("height", 7, "8 or 16"),
    ("height", 9, "8 or 16"),
    ("height", 15, "8 or 16"),
    ("height", 17, "8 or 16"),
    ("feedthroughs", -1, "0 to 2"),
    ("feedthroughs", 3, "0 to 2"),
    ("rail_layer", "Metal3", "Metal2 or Metal1"),
    ("rail_layer", "metal2", "Metal2 or Metal1"),
    ("tap_policy", "none", "rail or slice"),
    ("pitch", True, "8 to 512"),
    ("height", True, "8 or 16"),
    ("feedthroughs", True, "0 to 2"),
    ("feedthroughs", False, "0 to 2"),
    ("pitch", 30.0, "8 to 512"),
    ("height", 8.0, "8 or 16"),
    ("feedthroughs", 1.0, "0 to 2"),
    ("pitch", "30", "8 to 512"),
    ("nmos_width", 415, "420 to 960"),
    ("nmos_width", 965, "420 to 960"),
    ("nmos_width", 742, "420 to 960"),
    ("nmos_width", 740.0, "420 to 960"),
])
def test_limit_fails(name, value, allowed):
    with pytest.raises(PlanError) as caught:
        Parameters(**{name: value})
    message = str(caught.value)
    assert f"{name} = {value!r}" in message
    assert allowed in message


def test_require_built_default():
    Parameters().require_built()
    Parameters(pitch=64, feedthroughs=2).require_built()


@pytest.mark.parametrize("name, value", [
    ("height", 16), ("rail_layer", "Metal1"), ("tap_policy", "slice"),
])
def test_require_built_fails(name, value):
    with pytest.raises(PlanError, match=f"^not built yet: {name} = "):
        Parameters(**{name: value}).require_built()


def test_require_built_lists_every_value():
    parameters = Parameters(height=16, rail_layer="Metal1", tap_policy="slice")
    with pytest.raises(PlanError) as caught:
        parameters.require_built()
    message = str(caught.value)
    assert "height = 16" in message
    assert "rail_layer = 'Metal1'" in message
    assert "tap_policy = 'slice'" in message


def test_sizes_in_nm():
    parameters = Parameters()
    assert parameters.track_nm == 480
    assert parameters.pitch_nm == 14400
    assert parameters.height_nm == 3840
    assert Parameters(pitch=8, height=16).pitch_nm == 3840
    assert Parameters(pitch=8, height=16).height_nm == 7680


# KIT TRACK

LEF_SITE = """VERSION 5.7 ;
SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
    {line}
END  CoreSite
"""

LEF_MACRO_ONLY = """VERSION 5.7 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1
"""


def test_kit_track():
    assert kit_track_nm() == 480


def test_kit_track_from_path(tmp_path):
    assert kit_track_nm(write(tmp_path, LEF_SITE.format(line="SIZE 0.48 BY 3.78 ;"))) == 480
    assert kit_track_nm(write(tmp_path, LEF_SITE.format(line="SIZE 0.482 BY 3.78 ;"))) == 482


def test_kit_track_missing_file(tmp_path):
    path = tmp_path / "nokit.lef"
    with pytest.raises(PlanError, match="nokit.lef: no such file"):
        kit_track_nm(path)


def test_kit_track_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PlanError, match="PDK_ROOT is not set"):
        kit_track_nm()


def test_kit_track_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PlanError, match="sg13g2_stdcell.lef: no such file"):
        kit_track_nm()


@pytest.mark.parametrize("text", [
    LEF_MACRO_ONLY,
    LEF_SITE.replace("CoreSite", "OtherSite").format(line="SIZE 0.48 BY 3.78 ;"),
    "# " + LEF_SITE.format(line="SIZE 0.48 BY 3.78 ;").replace("\n", "\n# "),
    "",
])
def test_kit_track_without_coresite(tmp_path, text):
    path = write(tmp_path, text, "site.lef")
    with pytest.raises(PlanError, match=re.escape(f"{path}: ") + "no SITE CoreSite"):
        kit_track_nm(path)


@pytest.mark.parametrize("line", [
    "SIZE 0.48 3.78 ;",
    "SIZE abc BY 3.78 ;",
    "SIZE 0.48 BY 3.78",
    "",
    "SIZE 0 BY 3.78 ;",
    "SIZE -0.48 BY 3.78 ;",
    "SIZE inf BY 3.78 ;",
    "SIZE 0.4805 BY 3.78 ;",
    "SIZE 0.481 BY 3.78 ;",
])
def test_kit_track_unreadable_size(tmp_path, line):
    path = write(tmp_path, LEF_SITE.format(line=line), "site.lef")
    with pytest.raises(PlanError, match=re.escape(f"{path}: ") + "SITE CoreSite"):
        kit_track_nm(path)


# PLAN FILE

def test_two_rows():
    plan = read_plan(TWO_ROWS)
    assert plan.parameters == Parameters(pitch=30)
    assert [row.name for row in plan.rows] == ["driver", "latch"]
    assert plan.nets == {"T": 5, "LOAD": 13}

    driver = plan.rows[0]
    assert driver.slices[0] == Slice("isopitch_coldrv_2", 0, 12, (5,))
    assert driver.slices[2].free == ()

    latch = plan.rows[1]
    assert [piece.x for piece in latch.slices] == [0, 14, 18, 22, 26]
    assert latch.slices[0].cell == "isopitch_hitlatch_1"


def test_defaults_without_parameters_table():
    plan = read_plan(CASES / "plan_defaults.toml")
    assert plan.parameters == Parameters()
    assert plan.nets == {}


def test_free_tracks():
    plan = read_plan(TWO_ROWS)
    assert plan.free_tracks("isopitch_coldrv_2") == [5]
    assert plan.free_tracks("isopitch_fill_4") == [1]
    assert plan.free_tracks("isopitch_hitlatch_1") == [5, 9, 13]
    with pytest.raises(PlanError, match="isopitch_tffr_1"):
        plan.free_tracks("isopitch_tffr_1")


def test_free_tracks_union_in_both_orders():
    data = tomllib.loads(TWO_ROWS.read_text())
    forward = plan_from_data(data)
    data["row"].reverse()
    backward = plan_from_data(data)
    assert [row.name for row in backward.rows] == ["latch", "driver"]
    for cell in ("isopitch_fill_4", "isopitch_hitlatch_1", "isopitch_coldrv_2"):
        assert forward.free_tracks(cell) == backward.free_tracks(cell)
    assert backward.free_tracks("isopitch_hitlatch_1") == [5, 9, 13]
    assert backward.free_tracks("isopitch_fill_4") == [1]


def test_tap_tracks():
    plan = read_plan(TWO_ROWS)
    assert plan.tap_tracks("driver") == [
        0, 1, 2, 3, 4, 6, 7, 8, 9, 10, 11,
        12, 14, 15,
        16, 17, 18, 19, 20, 22, 23, 24, 26, 27, 28,
    ]
    assert plan.tap_tracks("latch") == [
        0, 1, 2, 3, 4, 6, 7, 8, 10, 11, 12,
        14, 16, 17, 18, 20, 21, 22, 24, 25, 26, 28, 29,
    ]
    for row in plan.rows:
        assert not set(plan.tap_tracks(row.name)) & set(plan.nets.values())
    with pytest.raises(PlanError, match="nokit"):
        plan.tap_tracks("nokit")


def test_tap_tracks_without_nets():
    plan = read_plan(CASES / "plan_defaults.toml")
    assert plan.tap_tracks("fill") == list(range(30))


def test_track_centre():
    plan = read_plan(TWO_ROWS)
    assert plan.track_centre_nm(0) == 240
    assert plan.track_centre_nm(13) == 6480
    assert plan.track_centre_nm(29) == 14160
    for track in (-1, 30, True, 1.0):
        with pytest.raises(PlanError, match="outside the column"):
            plan.track_centre_nm(track)


def test_plan_built_in_code():
    row = Row("a", (Slice("c", 0, 4, [1]), Slice("d", 4, 4)))
    plan = ColumnPlan(Parameters(pitch=8), [row], {"N": 1})
    assert plan.rows[0].slices[0].free == (1,)
    with pytest.raises(PlanError, match="net N on track 5 crosses d"):
        ColumnPlan(Parameters(pitch=8), [row], {"N": 5})


# PLAN ERRORS

HEAD = '[parameters]\npitch = 8\n'


def row(*slices, name="a"):
    return f'[[row]]\nname = "{name}"\nslices = [\n' + "".join(
        f"  {{ {piece} }},\n" for piece in slices) + "]\n"


def net(name, track):
    return f'[[net]]\nname = "{name}"\ntrack = {track}\n'


C4 = 'cell = "c4", x = 0, tracks = 4, free = [0, 3]'
D4 = 'cell = "d4", x = 4, tracks = 4, free = [3]'
GOOD = HEAD + row(C4, D4)


@pytest.mark.parametrize("text", [
    GOOD,
    GOOD + net("N", 0),
    GOOD + net("N", 7),
    GOOD + net("N", 0) + net("M", 3) + net("P", 7),
    HEAD + row(*(f'cell = "f1", x = {x}, tracks = 1' for x in range(8))),
    HEAD + row('cell = "e8", x = 0, tracks = 8, free = [0, 7]') + net("N", 7),
])
def test_plan_limit_passes(tmp_path, text):
    read_plan(write(tmp_path, text))


PLAN_ERRORS = {
    "bad toml": (GOOD + "[[row]\n", "bad TOML"),
    "unknown top key": ("colour = 1\n" + GOOD, "unknown key 'colour' in the top level"),
    "unknown parameter": (HEAD + "width = 3\n" + row(C4, D4),
                          "unknown key 'width' in [parameters]"),
    "unknown row key": (GOOD.replace('name = "a"', 'name = "a"\nflip = true'),
                        "unknown key 'flip' in row 1"),
    "unknown slice key": (HEAD + row(C4 + ", flip = true", D4),
                          "unknown key 'flip' in row a, slice 1"),
    "unknown net key": (GOOD + net("N", 0) + "layer = 1\n", "unknown key 'layer' in net 1"),
    "bad parameter": (HEAD.replace("8", "7") + row(C4, D4), "pitch = 7 is not allowed"),
    "parameters not a table": ("parameters = 3\n" + GOOD.replace(HEAD, ""),
                               "parameters must be a table"),
    "no rows": (HEAD, "the plan has no rows"),
    "row not a table": ("row = 3\n" + HEAD, "row must be an array of tables"),
    "row without name": (HEAD + row(C4, D4).replace('name = "a"\n', ""), "row 1 has no name"),
    "row name twice": (GOOD + row(C4, D4), "row name a is used twice"),
    "empty slices": (GOOD + row(name="b"), "row b has no slices"),
    "no slices key": (GOOD + '[[row]]\nname = "b"\n', "row b has no slices"),
    "missing cell": (HEAD + row("x = 0, tracks = 4", D4), "slice 1: missing key 'cell'"),
    "negative x": (HEAD + row('cell = "c4", x = -1, tracks = 4', D4), "x = -1"),
    "zero tracks": (HEAD + row('cell = "z", x = 0, tracks = 0', D4), "tracks = 0"),
    "float x": (HEAD + row('cell = "c4", x = 0.0, tracks = 4', D4), "x = 0.0"),
    "overlap": (HEAD + row(C4, 'cell = "d5", x = 3, tracks = 5'),
                "d5 at x = 3 overlaps c4, which ends at 4"),
    "gap": (HEAD + row('cell = "c3", x = 0, tracks = 3', D4), "gap from track 3 to 4"),
    "gap at start": (HEAD + row('cell = "c7", x = 1, tracks = 7'), "gap from track 0 to 1"),
    "short": (HEAD + row(C4, 'cell = "d3", x = 4, tracks = 3'), "slices fill 7 of the 8"),
    "past pitch": (HEAD + row(C4, 'cell = "d5", x = 4, tracks = 5'),
                   "d5 at x = 4 with 5 tracks ends at 9, past the pitch of 8"),
    "free past slice": (HEAD + row(C4.replace("[0, 3]", "[4]"), D4),
                        "free track 4 is outside the slice (0 to 3)"),
    "free negative": (HEAD + row(C4.replace("[0, 3]", "[-1]"), D4),
                      "free track -1 is outside the slice"),
    "free twice": (HEAD + row(C4.replace("[0, 3]", "[3, 3]"), D4), "lists a track twice"),
    "net past pitch": (GOOD + net("N", 8), "net N: track 8 is outside the column (0 to 7)"),
    "net negative": (GOOD + net("N", -1), "net N: track -1 is outside the column"),
    "net track bool": (GOOD + net("N", "true"), "net N: track True"),
    "two nets on a track": (GOOD + net("N", 3) + net("M", 3), "nets N and M are both on track 3"),
    "net name twice": (GOOD + net("N", 0) + net("N", 3), "net name N is used twice"),
    "net without track": (GOOD + '[[net]]\nname = "N"\n', "net 1: missing key 'track'"),
    "net crosses slice": (GOOD + net("N", 1),
                          "net N on track 1 crosses c4 in row a at its local track 1"),
    "net crosses second row": (GOOD + row('cell = "e8", x = 0, tracks = 8', name="b")
                               + net("N", 0), "crosses e8 in row b at its local track 0"),
    "cell with two widths": (GOOD + row('cell = "c4", x = 0, tracks = 8', name="b"),
                             "cell c4 has 4 tracks in row a and 8 in row b"),
}


@pytest.mark.parametrize("text, reason", PLAN_ERRORS.values(), ids=PLAN_ERRORS.keys())
def test_plan_error(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(PlanError) as caught:
        read_plan(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert reason in message


def test_plan_missing_file(tmp_path):
    path = tmp_path / "nokit.toml"
    with pytest.raises(PlanError, match="^" + re.escape(f"{path}: no such file")):
        read_plan(path)


def test_plan_not_utf8(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_bytes(b"[parameters]\npitch = 8 # \xff\n")
    with pytest.raises(PlanError, match="^" + re.escape(f"{path}: bad TOML")):
        read_plan(path)


def test_plan_is_a_folder(tmp_path):
    with pytest.raises(PlanError, match="^" + re.escape(f"{tmp_path}: cannot read")):
        read_plan(tmp_path)
