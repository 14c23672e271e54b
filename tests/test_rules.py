import json
import os
from decimal import Decimal
from pathlib import Path

import pytest

from isopitch.generate import rules
from isopitch.generate.rules import KIT_FILE, REQUIRED, RuleError, RuleTable, default_path, to_nm

CASES = Path(__file__).parent / "cases"

# Mn_c1 is absent from the kit file. The kit checks Mn.c1 only in its maximal deck,
# with 0.05 um written into the deck itself.
KIT_LACKS_MN_C1 = "the deck's value file holds no Mn_c1; the table takes it from the device library"


# KIT FILE
def kit_rules():
    return json.loads(default_path().read_text())["drc_rules"]


def kit_table():
    return RuleTable(kit_rules(), default_path())


def exact(value, scale):
    scaled = Decimal(str(value)) * scale
    assert scaled == scaled.to_integral_value()
    return int(scaled)


@pytest.mark.parametrize("name", ["Cnt_f", "Cnt_a", "Gat_a", "Act_b", "M1_b", "Mn_b", "NW_c", "pSD_j", "V1_c"])
def test_kit_lengths_match_file(name):
    rules = kit_rules()
    table = kit_table()
    assert table.um(name) == rules[name]
    assert table.nm(name) == exact(rules[name], 1000)


@pytest.mark.parametrize("name", ["M1_d", "Mn_d", "Act_d", "Gat_e"])
def test_kit_areas_match_file(name):
    rules = kit_rules()
    assert kit_table().area_nm2(name) == exact(rules[name], 1_000_000)


def test_kit_grid():
    assert kit_table().grid_nm == exact(kit_rules()["grid"], 1000) == 5


@pytest.mark.parametrize("name", ["Cnt_f", "Cnt_g1", "pSD_d1", "M1_c1", "NW_e"])
def test_dotted_and_underscore_names_agree(name):
    table = kit_table()
    dotted = name.replace("_", ".")
    assert table.nm(dotted) == table.nm(name)
    assert table.um(dotted) == table.um(name)


@pytest.mark.xfail(strict=True, reason=KIT_LACKS_MN_C1)
def test_required_present_in_kit():
    rules = kit_rules()
    assert [name for name in REQUIRED if name not in rules] == []


def test_kit_loads():
    assert RuleTable.load().nm("Cnt_f") == exact(kit_rules()["Cnt_f"], 1000)


def test_missing_rule_taken_from_device_table():
    table = RuleTable.load()
    device = Path(os.environ["PDK_ROOT"]) / rules.DEVICE_FILE
    values = json.loads(device.read_text())["techParams"]
    assert table.nm("Mn_c1") == exact(values["Mn_c1"], 1000)
    assert table.sources == {"Mn_c1": device}


def test_device_table_missing(tmp_path):
    with pytest.raises(RuleError, match="file not found"):
        RuleTable.load(default_path(), device_path=tmp_path / "none.json")


# SMALL RULE FILES
def small_rules(**changes):
    rules = {"grid": 0.005}
    rules.update({name: 0.1 for name in REQUIRED})
    rules.update(changes)
    return {name: value for name, value in rules.items() if value is not ...}


def write(path, rules):
    path.write_text(json.dumps({"drc_rules": rules}))
    return path


def test_small_file_loads(tmp_path):
    table = RuleTable.load(write(tmp_path / "rules.json", small_rules(Cnt_f=0.11, M1_d=0.09)))
    assert table.grid_nm == 5
    assert table.nm("Cnt_f") == 110
    assert table.nm("Cnt.f") == 110
    assert table.um("Cnt_f") == 0.11
    assert table.area_nm2("M1_d") == 90_000


def test_default_path_under_pdk_root(tmp_path, monkeypatch):
    path = tmp_path / KIT_FILE
    path.parent.mkdir(parents=True)
    write(path, small_rules(Cnt_f=0.115))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert RuleTable.load().nm("Cnt_f") == 115


# GARBLED INPUT
def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set") as caught:
        RuleTable.load()
    assert "sg13g2_tech_default.json" in str(caught.value)


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="file not found") as caught:
        RuleTable.load()
    assert str(tmp_path / "nokit" / KIT_FILE) in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(RuleError, match="file not found") as caught:
        RuleTable.load(path)
    assert str(path) in str(caught.value)


def test_file_not_json():
    path = CASES / "rules_not_json.json"
    with pytest.raises(RuleError, match="not JSON") as caught:
        RuleTable.load(path)
    assert str(path) in str(caught.value)


def test_file_not_text(tmp_path):
    path = tmp_path / "rules.json"
    path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(RuleError, match="not JSON"):
        RuleTable.load(path)


def test_file_without_drc_rules():
    path = CASES / "rules_without_drc_rules.json"
    with pytest.raises(RuleError, match='no "drc_rules" object') as caught:
        RuleTable.load(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("document", [[1, 2], {"drc_rules": [0.11]}, {"drc_rules": None}])
def test_drc_rules_not_an_object(tmp_path, document):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(document))
    with pytest.raises(RuleError, match='no "drc_rules" object'):
        RuleTable.load(path)


def test_missing_rule(tmp_path):
    path = write(tmp_path / "rules.json", small_rules())
    table = RuleTable.load(path)
    for name in ["Cnt_zz", "Cnt.zz"]:
        with pytest.raises(RuleError, match=f"holds no rule {name}") as caught:
            table.nm(name)
        assert str(path) in str(caught.value)


def test_require_lists_every_missing_rule(tmp_path):
    path = write(tmp_path / "rules.json", small_rules(Cnt_f=..., NW_e=..., Mn_c1=...))
    with pytest.raises(RuleError, match="missing rules") as caught:
        RuleTable.load(path)
    message = str(caught.value)
    assert str(path) in message
    assert all(name in message for name in ["Cnt_f", "NW_e", "Mn_c1"])


def test_require_names(tmp_path):
    table = RuleTable.load(write(tmp_path / "rules.json", small_rules(Cnt_b1_nr=4)))
    table.require(["Cnt_b1_nr", "Cnt.f", "M1_d"])
    with pytest.raises(RuleError, match="missing rules V2_a TM1_a"):
        table.require(["Cnt_f", "V2_a", "TM1_a"])


@pytest.mark.parametrize("value", ["No value", None, True, [0.11], float("nan")])
def test_required_value_not_a_number(tmp_path, value):
    path = write(tmp_path / "rules.json", small_rules(Cnt_f=value))
    with pytest.raises(RuleError, match="rule Cnt_f is .*, not a number") as caught:
        RuleTable.load(path)
    assert str(path) in str(caught.value)


def test_other_value_not_a_number(tmp_path):
    path = write(tmp_path / "rules.json", small_rules(LBE_h="No value"))
    table = RuleTable.load(path)
    with pytest.raises(RuleError, match="rule LBE.h is 'No value', not a number"):
        table.nm("LBE.h")


@pytest.mark.parametrize("grid", [..., "0.005", 0, 0.0004])
def test_grid_missing_or_garbled(tmp_path, grid):
    path = write(tmp_path / "rules.json", small_rules(grid=grid))
    with pytest.raises(RuleError, match="grid"):
        RuleTable.load(path)


# MANUFACTURING GRID
@pytest.mark.parametrize("value, length", [(0.11, 110), (0.115, 115), (0.105, 105)])
def test_on_grid_passes(tmp_path, value, length):
    table = RuleTable.load(write(tmp_path / "rules.json", small_rules(Cnt_f=value)))
    assert table.nm("Cnt_f") == length


@pytest.mark.parametrize("value", [0.111, 0.109, 0.114, 0.116])
def test_off_grid_fails(tmp_path, value):
    path = write(tmp_path / "rules.json", small_rules(Cnt_f=value))
    with pytest.raises(RuleError, match="rule Cnt_f: .* nm is off the 5 nm manufacturing grid"):
        RuleTable.load(path)


def test_off_grid_unrequired_rule_fails_on_read(tmp_path):
    table = RuleTable.load(write(tmp_path / "rules.json", small_rules(Cnt_h=0.111, Cnt_j=0.115)))
    assert table.nm("Cnt_j") == 115
    with pytest.raises(RuleError, match="111 nm is off the 5 nm"):
        table.nm("Cnt_h")


def test_to_nm_rounds_then_checks_grid():
    assert to_nm(0.1100000001, 5, "x") == 110
    assert to_nm(0.3050000001, 5, "x") == 305
    with pytest.raises(RuleError, match="x: 306 nm is off"):
        to_nm(0.306, 5, "x")


# KIND OF RULE
def test_area_and_count_are_not_lengths(tmp_path):
    table = RuleTable.load(write(tmp_path / "rules.json", small_rules(Cnt_b1_nr=4)))
    with pytest.raises(RuleError, match="area in um2"):
        table.nm("M1.d")
    with pytest.raises(RuleError, match="count"):
        table.nm("Cnt_b1_nr")
    with pytest.raises(RuleError, match="not an area rule"):
        table.area_nm2("Cnt_f")
    assert table.um("Cnt_b1_nr") == 4.0
