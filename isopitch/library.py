import argparse
import sys
import time
from pathlib import Path

from .characterise.characteriser import Characteriser
from .characterise.flop import FlopCharacteriser
from .characterise.logic import LogicError
from .characterise.spec import lef_area, read_specs
from .characterise.spice import Runner, SpiceError, read_corners
from .characterise.tables import CharacteriseError
from .generate.netlist import NetlistError
from .characterise.tables import CONSTRAINT_SLEWS, LOADS, SLEWS
from .views.liberty import write_library
from .views.verilog import LibertyError, read_liberty


def typical_tables(path):
    """cell -> (pin, related pin, timing_type, table) -> rows, from a library we wrote."""
    grids = {2: ((tuple(SLEWS), tuple(LOADS)), (tuple(CONSTRAINT_SLEWS), tuple(CONSTRAINT_SLEWS))),
             1: ((tuple(CONSTRAINT_SLEWS),),)}
    if not Path(path).is_file():
        raise CharacteriseError(f"{path}: no such library")
    found = {}
    for cell in read_liberty(path).children("cell"):
        tables = found.setdefault(cell.name, {})
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                key = (pin.name, timing.value("related_pin"), timing.value("timing_type"))
                for group in timing.groups:
                    if group.table is None:
                        continue
                    indices = tuple(tuple(index) for index in group.table.indices)
                    if indices not in grids.get(len(indices), ()):
                        raise CharacteriseError(f"{path}: {cell.name} {pin.name} {group.kind} is not on "
                                                f"the characteriser's grid")
                    tables[key + (group.kind,)] = group.table.rows
    return found


def time_deck(spec, netlist, corner, runner):
    """Wall time of one clock deck with all five loads, at the second input transition."""
    if not spec.flop:
        raise CharacteriseError(f"{spec.name}: deck timing is for flip-flops")
    characteriser = FlopCharacteriser(spec, netlist, corner, runner)
    deck, instances, _ = characteriser.clock_deck(SLEWS[1], LOADS, f"{spec.name} five-load clock deck")
    started = time.monotonic()
    runner.run([("five_loads", deck)])
    print(f"{spec.name} {corner.name}: one clock deck of {len(instances)} loads at {SLEWS[1]:g} ns, "
          f"{deck.tstop_ns:.1f} ns long, took {time.monotonic() - started:.1f} s on one core")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isopitch.library")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", required=True, help="limits file with the [[corner]] tables")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--functions", default="cells/liberty.toml")
    parser.add_argument("--cdl", default="cells", help="folder of CELL.cdl, or one CDL file")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--runs", default="build/char", help="run folders go below here")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", help="Liberty file to write")
    parser.add_argument("--typical", help="library of another corner; constraint searches start from it")
    parser.add_argument("--deck-timing", action="store_true",
                        help="time one five-load clock deck of each flip-flop instead; writes no library")
    args = parser.parse_args(argv)
    if not args.out and not args.deck_timing:
        parser.error("--out is required")
    try:
        corners = {corner.name: corner for corner in read_corners(args.limits)}
        if args.corner not in corners:
            raise CharacteriseError(f"{args.limits}: no corner {args.corner}")
        corner = corners[args.corner]
        specs = read_specs(args.functions, args.cdl)
        typical = typical_tables(args.typical) if args.typical else None
        results = []
        for name in args.cells:
            if name not in specs:
                raise CharacteriseError(f"{args.functions}: no entry for {name}")
            netlist = Path(args.extracted) / f"{name}.spice"
            if not specs[name].fill and not netlist.is_file():
                raise CharacteriseError(f"{netlist}: no extracted netlist")
            runner = Runner(Path(args.runs) / corner.name / name, corner, args.jobs)
            area = lef_area(Path(args.lef) / f"{name}.lef", name)
            tables = None
            if typical is not None and not specs[name].fill:
                if name not in typical:
                    raise CharacteriseError(f"{args.typical}: no cell {name}")
                tables = typical[name]
            if args.deck_timing:
                time_deck(specs[name], netlist, corner, runner)
                continue
            kind = FlopCharacteriser if specs[name].flop else Characteriser
            started = time.monotonic()
            result = kind(specs[name], netlist, corner, runner, tables).characterise(area)
            print(f"{name} {corner.name}: {result.runs} runs in {time.monotonic() - started:.0f} s", flush=True)
            results.append(result)
        if not args.deck_timing:
            write_library(args.out, corner, results)
    except (CharacteriseError, SpiceError, NetlistError, LogicError, LibertyError) as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
