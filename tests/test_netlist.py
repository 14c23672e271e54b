from pathlib import Path

import networkx as nx
import pytest

from isopitch.generate.netlist import (
    Device,
    NetlistError,
    diffusion_graph,
    read_cdl,
    series_stacks,
)

TESTS = Path(__file__).parent
CASES = TESTS / "cases"
KIT_CDL = TESTS / "fixtures" / "sg13g2_stdcell.cdl"


def inverter(nmos="MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", ports="Y A VDD VSS"):
    return (
        f".SUBCKT inv {ports}\n"
        f"{nmos}\n"
        "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n"
        ".ENDS\n"
    )


def failure(source, cell=None):
    with pytest.raises(NetlistError) as caught:
        read_cdl(source, cell)
    return caught.value


# KIT CELL

def test_kit_ebufn_2():
    cell = read_cdl(KIT_CDL, "sg13g2_ebufn_2")

    assert cell.name == "sg13g2_ebufn_2"
    assert cell.ports == ["Z", "A", "TE_B", "VDD", "VSS"]
    assert len(cell.devices) == 8
    assert cell.instances == []

    widths = {device.name: device.w_nm for device in cell.devices}
    assert widths == {
        "MN3": 1480, "MN2": 1480, "MN1": 640, "MN0": 640,
        "MP2": 2240, "MP3": 2240, "MP1": 1000, "MP0": 1000,
    }
    assert {device.l_nm for device in cell.devices} == {130}

    output_stage = next(device for device in cell.devices if device.name == "MP3")
    assert output_stage == Device("MP3", "pmos", "sg13_lv_pmos", "Z", "net1", "net2", "VDD", 2240, 130, 2, 1)
    assert output_stage.finger_w_nm == 1120
    assert output_stage.line == 632


def test_kit_ebufn_2_directions():
    cell = read_cdl(str(KIT_CDL), "sg13g2_ebufn_2")
    assert cell.directions == {"Z": "output", "A": "input", "TE_B": "input", "VDD": "inout", "VSS": "inout"}


def test_kit_ebufn_2_graph():
    cell = read_cdl(KIT_CDL, "sg13g2_ebufn_2")
    graph = cell.graph

    assert nx.is_bipartite(graph)
    assert graph.number_of_nodes() == 8 + 9
    assert graph.number_of_edges() == 8 * 4
    terminals = {data["terminal"]: node for _, node, data in graph.edges(("dev", "MN2"), data=True)}
    assert terminals == {"d": ("net", "Z"), "g": ("net", "net1"), "s": ("net", "net4"), "b": ("net", "VSS")}
    assert series_stacks(cell, "nmos") == [["MN2", "MN3"]]
    assert series_stacks(cell, "pmos") == [["MP2", "MP3"]]


def test_kit_cell_must_be_chosen():
    error = failure(KIT_CDL)
    assert error.line == 0
    assert "84 .SUBCKT" in error.reason


def test_missing_cell():
    error = failure(KIT_CDL, "nokit_inv_1")
    assert str(error) == f"{KIT_CDL}:0: no .SUBCKT named nokit_inv_1"


# PORTS AND DIRECTIONS

def test_nand3_reads():
    cell = read_cdl(CASES / "netlist_nand3.cdl")
    assert cell.ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert cell.directions == {"Y": "output", "A": "input", "B": "input", "C": "input", "VDD": "inout", "VSS": "inout"}
    assert [device.w_nm for device in cell.devices] == [740, 740, 740, 1120, 1120, 1120]
    assert [device.l_nm for device in cell.devices] == [130] * 6
    assert cell.devices[2].line == 6
    assert cell.devices[4].model == "sg13_lv_pmos"


def test_ports_without_pininfo_are_inout():
    text = inverter().replace(".SUBCKT inv Y A VDD VSS\n", ".SUBCKT inv Y A VDD VSS\n*.PININFO A:I VDD:I\n")
    cell = read_cdl(text)
    assert cell.directions == {"Y": "inout", "A": "input", "VDD": "inout", "VSS": "inout"}


def test_pininfo_names_no_port():
    text = inverter().replace(".SUBCKT inv Y A VDD VSS\n", ".SUBCKT inv Y A VDD VSS\n*.PININFO B:I\n")
    error = failure(text)
    assert error.line == 2
    assert "B" in error.reason


def test_port_listed_twice():
    error = failure(inverter(ports="Y A Y VDD VSS"))
    assert str(error) == "<string>:1: port Y listed twice"


# PARSE ERRORS

def test_garbled_line():
    error = failure(CASES / "netlist_garbled.cdl")
    assert error.line == 5
    assert f"netlist_garbled.cdl:5: cannot parse '%% Y A'" in str(error)


def test_unknown_model():
    error = failure(CASES / "netlist_unknown_model.cdl")
    assert error.line == 3
    assert str(error).endswith("netlist_unknown_model.cdl:3: MN0: unknown model nokit_nmos")


def test_floating_gate():
    error = failure(CASES / "netlist_floating_gate.cdl")
    assert error.line == 5
    assert error.reason == "floating gate on net nowhere"
    assert ":5: floating gate on net nowhere" in str(error)


def test_missing_ends():
    error = failure(CASES / "netlist_no_ends.cdl")
    assert error.line == 2
    assert ":2: no .ENDS for .SUBCKT inv" in str(error)


def test_missing_file(tmp_path):
    missing = tmp_path / "nokit.cdl"
    error = failure(missing)
    assert str(error) == f"{missing}:0: no such file"


def test_bad_suffix():
    error = failure(CASES / "netlist_bad_suffix.cdl")
    assert error.line == 4
    assert ":4: MP0: bad suffix 'x' in w=1.12x" in str(error)


def test_bad_ng():
    error = failure(CASES / "netlist_bad_ng.cdl")
    assert error.line == 3
    assert ":3: MN0: ng=1.5 is not a positive integer" in str(error)


@pytest.mark.parametrize("ng", ["0", "-1", "two", ""])
def test_ng_not_positive(ng):
    error = failure(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng={ng}"))
    assert error.line == 2
    assert "not a positive integer" in error.reason


def test_duplicate_device():
    text = inverter().replace("MP0", "mn0")
    error = failure(text)
    assert error.line == 3
    assert error.reason == "duplicate name mn0"


def test_missing_terminal():
    error = failure(inverter(nmos="MN0 Y A VSS sg13_lv_nmos w=740n l=130n"))
    assert error.line == 2
    assert "3 terminals" in error.reason


@pytest.mark.parametrize("dropped", ["w", "l"])
def test_missing_size(dropped):
    sizes = {"w": "w=740n", "l": "l=130n"}
    sizes.pop(dropped)
    error = failure(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos {' '.join(sizes.values())}"))
    assert error.line == 2
    assert error.reason == f"MN0: missing {dropped}"


def test_other_element():
    text = inverter().replace(".ENDS", "DD1 VSS A dantenna m=1 w=780n l=780n\n.ENDS")
    error = failure(text)
    assert error.line == 4
    assert error.reason.startswith("cannot parse 'DD1 VSS A")


def test_continuation_without_statement():
    error = failure("+ w=1u\n.SUBCKT inv Y A VDD VSS\n.ENDS\n")
    assert error.line == 1


def test_statement_outside_subckt():
    error = failure(inverter() + "MN9 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n")
    assert error.line == 5


# NUMBERS AND FINGERS

@pytest.mark.parametrize("width, nm", [
    ("740n", 740),
    ("0.74u", 740),
    ("740000000f", 740),
    ("740000.0p", 740),
    ("0.00074m", 740),
    ("7.4e-7", 740),
    ("7.4E-7", 740),
    ("0.00000000074k", 740),
    ("740.0000009n", 740),
    ("739.9999991n", 740),
])
def test_width_units(width, nm):
    cell = read_cdl(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n"))
    assert cell.devices[0].w_nm == nm
    assert cell.devices[0].fingers == 1
    assert cell.devices[0].m == 1


@pytest.mark.parametrize("width, reason", [
    ("740.0000011n", "not a whole number of nanometres"),
    ("739.9999989n", "not a whole number of nanometres"),
    ("740.5n", "not a whole number of nanometres"),
    ("740meg", "bad suffix 'meg'"),
    ("740nm", "bad suffix 'nm'"),
    ("n", "cannot read"),
    ("", "cannot read"),
    ("0n", "must be positive"),
    ("-740n", "must be positive"),
])
def test_bad_width(width, reason):
    error = failure(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n"))
    assert error.line == 2
    assert reason in error.reason


@pytest.mark.parametrize("width, fingers, finger_nm", [
    ("1.01u", 2, 505),
    ("1.02u", 4, 255),
    ("1.05u", 3, 350),
    ("745n", 1, 745),
])
def test_fingers_on_grid(width, fingers, finger_nm):
    cell = read_cdl(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n ng={fingers}"))
    assert cell.devices[0].finger_w_nm == finger_nm


@pytest.mark.parametrize("width, fingers", [
    ("1.01u", 4),
    ("1.00u", 3),
    ("742n", 1),
    ("1.005u", 2),
])
def test_fingers_off_grid(width, fingers):
    error = failure(inverter(nmos=f"MN0 Y A VSS VSS sg13_lv_nmos w={width} l=130n ng={fingers}"))
    assert error.line == 2
    assert "equal fingers on the 5 nm grid" in error.reason


# SUPPLIES

def test_nmos_body_on_vdd():
    error = failure(inverter(nmos="MN0 Y A VSS VDD sg13_lv_nmos w=740n l=130n"))
    assert error.line == 2
    assert "expected the port VSS" in error.reason


def test_body_on_vss_that_is_no_port():
    error = failure(inverter(ports="Y A VDD"))
    assert error.line == 2
    assert "expected the port VSS" in error.reason


def test_pmos_body_on_vss():
    text = inverter().replace("MP0 Y A VDD VDD", "MP0 Y A VDD VSS")
    error = failure(text)
    assert error.line == 3
    assert "expected the port VDD" in error.reason


# INSTANCES

def test_instances_are_kept():
    text = (
        ".SUBCKT two Y A VDD VSS\n"
        "X0 mid A VDD VSS inv\n"
        "X1 Y mid VDD VSS / inv\n"
        "MN0 Y mid VSS VSS sg13_lv_nmos w=740n l=130n\n"
        ".ENDS\n"
    )
    cell = read_cdl(text)
    assert cell.instances == [("X0", ("mid", "A", "VDD", "VSS"), "inv"), ("X1", ("Y", "mid", "VDD", "VSS"), "inv")]
    assert [device.name for device in cell.devices] == ["MN0"]
    assert ("dev", "X0") not in cell.graph


def test_cell_selected_from_several():
    text = inverter() + inverter().replace(".SUBCKT inv", ".SUBCKT inv2")
    assert read_cdl(text, "inv2").name == "inv2"
    error = failure(text)
    assert "found 2 .SUBCKT" in error.reason


# DIFFUSION AND STACKS

def test_diffusion_graph_nand3():
    cell = read_cdl(CASES / "netlist_nand3.cdl")

    nmos = diffusion_graph(cell, "nmos")
    assert set(nmos.nodes) == {"Y", "n1", "n2", "VSS"}
    assert sorted(key for _, _, key in nmos.edges(keys=True)) == ["MN0", "MN1", "MN2"]
    assert nmos.has_edge("n1", "n2", key="MN1")

    pmos = diffusion_graph(cell, "pmos")
    assert set(pmos.nodes) == {"Y", "VDD"}
    assert pmos.number_of_edges("Y", "VDD") == 3


def test_series_stacks_nand3():
    cell = read_cdl(CASES / "netlist_nand3.cdl")
    assert series_stacks(cell, "nmos") == [["MN0", "MN1", "MN2"]]
    assert series_stacks(cell, "pmos") == []


def test_unequal_stacks_in_both_orders():
    expected = [["MN0", "MN1", "MN2"], ["MN3", "MN4"]]
    assert series_stacks(read_cdl(CASES / "netlist_stacks_long_first.cdl"), "nmos") == expected
    assert series_stacks(read_cdl(CASES / "netlist_stacks_short_first.cdl"), "nmos") == expected


def test_tapped_node_breaks_stack():
    text = (
        ".SUBCKT tapped Y A B C VDD VSS\n"
        "MN0 Y A n1 VSS sg13_lv_nmos w=740n l=130n\n"
        "MN1 n1 B VSS VSS sg13_lv_nmos w=740n l=130n\n"
        "MP0 n1 C VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
        "MP1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=130n\n"
        ".ENDS\n"
    )
    cell = read_cdl(text)
    assert series_stacks(cell, "nmos") == []
    assert series_stacks(cell, "pmos") == []


def test_unknown_kind():
    cell = read_cdl(CASES / "netlist_nand3.cdl")
    with pytest.raises(ValueError):
        diffusion_graph(cell, "nokit")


def test_every_kit_cell_with_transistors_reads():
    names = [line.split()[1] for line in KIT_CDL.read_text().splitlines() if line.startswith(".SUBCKT")]
    assert len(names) == 84

    read = [read_cdl(KIT_CDL, name) for name in names if name != "sg13g2_antennanp"]
    assert sum(len(cell.devices) for cell in read) == 924

    error = failure(KIT_CDL, "sg13g2_antennanp")
    assert error.line == 223
