import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..generate.netlist import read_cdl
from .logic import Function, LogicError
from .tables import CharacteriseError


@dataclass
class Output:
    function: Function
    three_state: Function | None = None


@dataclass
class CellSpec:
    name: str
    description: str
    ports: list
    inputs: list
    outputs: dict = field(default_factory=dict)
    latch: dict | None = None
    leakage: list = field(default_factory=list)
    fill: bool = False
    flop: dict | None = None

    @property
    def kind(self):
        return "sequential" if self.latch or self.flop else "combinational"

    def node_names(self):
        if self.flop:
            return set(self.inputs) | {"IQ", "IQN"}
        return set(self.inputs) | ({"IQ"} if self.latch else set())


def read_specs(path, cdl_dir):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    specs = {}
    for name, entry in data.items():
        cdl = Path(cdl_dir)
        cell = read_cdl(cdl / f"{name}.cdl" if cdl.is_dir() else cdl, name)
        signals = [port for port in cell.ports if port not in ("VDD", "VSS")]
        inputs = [port for port in signals if cell.directions[port] == "input"]
        outputs = [port for port in signals if cell.directions[port] == "output"]
        spec = CellSpec(name, entry.get("description", ""), cell.ports, inputs,
                        fill=bool(entry.get("fill", False)), latch=entry.get("latch"),
                        leakage=list(entry.get("leakage", [])), flop=entry.get("flop"))
        try:
            for pin, item in entry.get("outputs", {}).items():
                if pin not in outputs:
                    raise CharacteriseError(f"{path}: {name}.{pin} is not an output of its CDL")
                three_state = item.get("three_state")
                spec.outputs[pin] = Output(Function(item["function"]),
                                           Function(three_state) if three_state else None)
        except (LogicError, KeyError) as error:
            raise CharacteriseError(f"{path}: {name}: {error}") from None
        _check_spec(path, spec, outputs)
        specs[name] = spec
    return specs


def _check_spec(path, spec, outputs):
    if spec.fill:
        if spec.inputs or outputs:
            raise CharacteriseError(f"{path}: {spec.name} is a fill but has signal pins")
        return
    missing = [pin for pin in outputs if pin not in spec.outputs]
    if missing:
        raise CharacteriseError(f"{path}: {spec.name} gives no function for {', '.join(missing)}")
    known = spec.node_names()
    for pin, output in spec.outputs.items():
        for function in (output.function, output.three_state):
            if function and not set(function.names) <= known:
                raise CharacteriseError(f"{path}: {spec.name}.{pin} names {function.text}, "
                                        f"which reads a pin the cell does not have")
    if spec.latch:
        if set(spec.latch) != {"enable", "data_in"}:
            raise CharacteriseError(f"{path}: {spec.name}: a latch needs enable and data_in")
        for pin in spec.latch.values():
            if pin not in spec.inputs:
                raise CharacteriseError(f"{path}: {spec.name}: latch pin {pin} is not an input")
    if spec.flop:
        _check_flop(path, spec)
    if len(spec.leakage) != 3:
        raise CharacteriseError(f"{path}: {spec.name} lists {len(spec.leakage)} leakage states, not 3")


def _check_flop(path, spec):
    flop = spec.flop
    if spec.latch:
        raise CharacteriseError(f"{path}: {spec.name} is both a latch and a flip-flop")
    unknown = set(flop) - {"clocked_on", "next_state", "clear"}
    if unknown or not {"clocked_on", "next_state"} <= set(flop):
        raise CharacteriseError(f"{path}: {spec.name}: a flip-flop needs clocked_on and next_state, "
                                f"and may have clear")
    if flop["clocked_on"] not in spec.inputs:
        raise CharacteriseError(f"{path}: {spec.name}: clock {flop['clocked_on']} is not an input")
    try:
        for name in ("next_state", "clear"):
            if name in flop and not set(Function(flop[name]).names) <= set(spec.inputs) | {"IQ", "IQN"}:
                raise CharacteriseError(f"{path}: {spec.name}: {name} reads a pin the cell does not have")
    except LogicError as error:
        raise CharacteriseError(f"{path}: {spec.name}: {error}") from None


# AREA

def lef_area(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such LEF")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3].rstrip(";")), 4)
    raise CharacteriseError(f"{path}: no SIZE for {cell}")
