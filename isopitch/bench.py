import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import datetime, timezone
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .generate.frame import make_frame
from .generate.groups import fingers_of
from .generate.layout import Canvas
from .generate.netlist import NetlistError, read_cdl
from .generate.place import Placement, slots_for_width
from .generate.router import Unrouted
from .generate.rules import RuleError, RuleTable
from .generate.solver import SolveError, Tally
from .generate.wiring import draw_wiring, inner_nets, route_slice, wiring_constraints
from .kitplace import KitPlaceError, kit_placement

ROOT = Path(__file__).resolve().parent.parent
KIT_CDL = ROOT / "tests" / "fixtures" / "sg13g2_stdcell.cdl"
EXTRA_NETLISTS = ROOT / "tests" / "cases"   # bench_*.cdl, one .SUBCKT each
PLAN = ROOT / "cells" / "plan.toml"
SIGNOFF_CONFIG = "signoff/bench.toml"
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_SITE = "CoreSite"
FRAME = (480, 3840, 740)    # track, height and widest NMOS finger of the kit placements, nm

KIT_CELLS = [
    "sg13g2_inv_1",
    "sg13g2_nand2_1",
    "sg13g2_nor2_1",
    "sg13g2_a21oi_1",
    "sg13g2_xor2_1",
    "sg13g2_ebufn_2",
    "sg13g2_mux2_1",
    "sg13g2_dlhq_1",
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbpq_1",
]

# A flip-flop that is not in the project is also built at the pitch of the column.
PITCH_WIDTHS = {"sg13g2_dfrbpq_1": 30}

# The kit's own placement is routed at these widths, so that a router fault can be told
# from a placer fault.
KIT_PLACEMENTS = {"sg13g2_dfrbp_1": (29, 30)}

SUMMARY_PAIR = re.compile(r"([A-Za-z_]\w*)=(\S+)")
SHOWN_KEYS = ("tracks", "cell", "width_um", "area_um2", "kit_slots", "slots")   # no count column
ITEM_STATES = ("pass", "fail", "error")


class BenchError(Exception):
    """The bench cannot run, so it gives no table."""


# NETLISTS

@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    transistors: int


def read_subckts(path):
    """Every .SUBCKT of a CDL file with its transistor count (M statements times m)."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot be read ({error.strerror})") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, cell = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if cell is not None or len(words) < 2:
                raise BenchError(f"{path}: .SUBCKT without a name or inside another one")
            cell = words[1]
            found[cell] = 0
        elif keyword == ".ENDS":
            cell = None
        elif cell is not None and keyword.startswith("M"):
            multiplier = next((word[2:] for word in words if word.lower().startswith("m=")), "1")
            if not multiplier.isdigit():
                raise BenchError(f"{path}: {words[0]} in {cell} has m={multiplier}")
            found[cell] += int(multiplier)
    if cell is not None:
        raise BenchError(f"{path}: .SUBCKT {cell} has no .ENDS")
    return found


def bench_netlists(kit_cdl=KIT_CDL, extra=EXTRA_NETLISTS):
    if not Path(kit_cdl).is_file():
        raise BenchError(f"{kit_cdl}: no such netlist")
    kit = read_subckts(kit_cdl)
    netlists = []
    for cell in KIT_CELLS:
        if cell not in kit:
            raise BenchError(f"{kit_cdl}: no .SUBCKT {cell}")
        netlists.append(Netlist(cell, Path(kit_cdl), kit[cell]))

    for path in sorted(Path(extra).glob("bench_*.cdl")):
        subckts = read_subckts(path)
        if len(subckts) != 1:
            raise BenchError(f"{path}: holds {len(subckts)} .SUBCKT, a bench netlist holds exactly one")
        (cell, transistors), = subckts.items()
        if any(netlist.cell == cell for netlist in netlists):
            raise BenchError(f"{path}: {cell} is already a bench cell")
        netlists.append(Netlist(cell, path, transistors))
    return netlists


# KIT WIDTHS

def kit_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit LEF cannot be found")
    return Path(root) / KIT_LEF


def size_nm(text, where):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise BenchError(f"{where}: SIZE {text} is not a number") from None
    if not value.is_finite() or value <= 0 or value != value.to_integral_value():
        raise BenchError(f"{where}: SIZE {text} is not a positive whole number of nm")
    return int(value)


def kit_widths(path, site=KIT_SITE):
    """Width of every MACRO in sites of the LEF's own SITE definition."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    text = re.sub(r"#[^\n]*", "", text)

    # The SITE statement inside each MACRO ends in a semicolon, the definition does not.
    definition = re.search(rf"\bSITE\s+{site}\b(?!\s*;)(.*?)\bEND\s+{site}\b", text, re.S)
    if definition is None:
        raise BenchError(f"{path}: no SITE {site} definition")
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+\S+\s*;", definition.group(1))
    if size is None:
        raise BenchError(f"{path}: SITE {site} has no SIZE")
    site_nm = size_nm(size.group(1), f"{path}: SITE {site}")

    # A MACRO line of its own opens a macro; PROPERTYDEFINITIONS holds MACRO statements too.
    widths = {}
    for macro in re.finditer(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.S | re.M):
        name, body = macro.groups()
        sizes = re.findall(r"\bSIZE\s+(\S+)\s+BY\s+\S+\s*;", body)
        if len(sizes) != 1:
            raise BenchError(f"{path}: MACRO {name} has {len(sizes)} SIZE statements")
        width_nm = size_nm(sizes[0], f"{path}: MACRO {name}")
        if width_nm % site_nm:
            raise BenchError(f"{path}: MACRO {name} is {sizes[0]} um wide, not a whole number of "
                             f"{site_nm / 1000:g} um sites")
        widths[name] = width_nm // site_nm
    return widths


# BUILD OUTPUT

def parse_summary(stdout):
    """The key=value pairs of the build's last line, as strings, in their order."""
    lines = [line for line in stdout.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the build printed no summary line")
    pairs = {}
    for word in lines[-1].split():
        match = SUMMARY_PAIR.fullmatch(word)
        if match is None:
            raise BenchError(f"summary word {word!r} is not key=value")
        key, value = match.groups()
        if key in pairs:
            raise BenchError(f"summary gives {key} twice")
        pairs[key] = value
    if not pairs.get("tracks", "").isdigit() or int(pairs["tracks"]) == 0:
        raise BenchError(f"summary gives no track count: {lines[-1]!r}")
    return pairs


def failure_message(stderr):
    messages = [line[len("isopitch: "):] for line in stderr.splitlines() if line.startswith("isopitch: ")]
    return messages[-1] if messages else None


def crash_line(stderr):
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def failure_state(message):
    if message is None:
        return "crash"
    if "UNKNOWN" in message:
        return "UNKNOWN"
    if "INFEASIBLE" in message:
        return "INFEASIBLE"
    return "error"


def checker_verdict(returncode, stdout):
    if returncode == 0:
        return "PASS"
    if returncode == 1:
        count = re.search(r"^CHECK FAIL \S+ \((\d+) findings?\)", stdout, re.M)
        return f"FAIL ({count.group(1)})" if count else "FAIL"
    return "ERROR"


# SIGN-OFF REPORT

def load_signoff_report(path):
    try:
        report = json.loads(Path(path).read_bytes())
    except FileNotFoundError:
        raise BenchError(f"{path}: signoff wrote no report") from None
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise BenchError(f"{path}: no checks object")
    return report


@dataclass(frozen=True)
class Verdict:
    state: str                  # PASS, FAIL, ERROR, no layout or not judged
    failed: tuple = ()          # item names past the cell's own, such as a DRC rule
    text: str = ""

    def __str__(self):
        if self.state == "FAIL" and self.failed:
            shown = ", ".join(self.failed[:3])
            more = f" and {len(self.failed) - 3} more" if len(self.failed) > 3 else ""
            return f"FAIL ({shown}{more})"
        return self.state


def cell_verdict(report, check, cell):
    """Verdict of one cell in one check, from its items CELL and CELL/PART."""
    result = report.get("checks", {}).get(check) if isinstance(report, dict) else None
    if not isinstance(result, dict) or not isinstance(result.get("items"), list):
        raise BenchError(f"signoff report has no {check} items")
    items = []
    for item in result["items"]:
        if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                or item.get("status") not in ITEM_STATES):
            raise BenchError(f"signoff report: {check} item {item!r} has no name or status")
        if item["name"] == cell or item["name"].startswith(cell + "/"):
            items.append(item)

    # A check that could not run at all gives one item named run.
    if not items:
        broken = [item for item in result["items"] if item["name"] == "run" and item["status"] == "error"]
        if broken:
            return Verdict("ERROR", text=broken[0].get("text", ""))
        return Verdict("not judged")

    errors = [item for item in items if item["status"] == "error"]
    if errors:
        text = errors[0].get("text", "")
        if errors[0]["name"] == cell and "there is no file" in text:
            return Verdict("no layout", text=text)
        return Verdict("ERROR", text=text)
    failed = [item for item in items if item["status"] == "fail"]
    if failed:
        parts = tuple(item["name"][len(cell) + 1:] or "mismatch" for item in failed)
        return Verdict("FAIL", parts, "; ".join(item.get("text", "") for item in failed))
    return Verdict("PASS")


# RUNS

@dataclass
class CellRun:
    netlist: Netlist
    tracks: int = 0             # width of the run, 0 where the netlist has none
    width_set: str = "kit"      # folder of the layouts that one signoff run judges
    kit_placed: bool = False
    seconds: float = 0.0
    summary: dict = field(default_factory=dict)
    message: str = ""
    state: str = ""             # ROUTED, or why there is no layout
    checker: str = "-"
    drc: str = "-"
    lvs: str = "-"
    notes: list = field(default_factory=list)

    @property
    def has_layout(self):
        return bool(self.summary)

    @property
    def name(self):
        placed = " with the kit placement" if self.kit_placed else ""
        return f"{self.netlist.cell} at {self.tracks} tracks{placed}"


def bench_runs(netlists, kit_sites, kit_placements=KIT_PLACEMENTS, pitch_widths=PITCH_WIDTHS):
    """Every netlist at its kit width and at one track less, at the pitch where it is listed,
    then the kit placements."""
    runs = []
    for netlist in netlists:
        sites = kit_sites.get(netlist.cell)
        if sites is None:
            runs.append(CellRun(netlist, state="no width",
                                message="no MACRO in the kit LEF, so there is no width to build at"))
            continue
        runs.append(CellRun(netlist, sites, "kit"))
        if sites > 1:
            runs.append(CellRun(netlist, sites - 1, "less"))
        if netlist.cell in pitch_widths:
            runs.append(CellRun(netlist, pitch_widths[netlist.cell], "pitch"))
    for netlist in netlists:
        for tracks in kit_placements.get(netlist.cell, ()):
            runs.append(CellRun(netlist, tracks, f"placed_{tracks}", kit_placed=True))
    return runs


def build_command(run, folder):
    cell, cdl = run.netlist.cell, str(run.netlist.path)
    if run.kit_placed:
        return [sys.executable, "-m", "isopitch.bench", "--kit-placement", cell, "--cdl", cdl,
                "--tracks", str(run.tracks), "--out", str(folder)]
    return [sys.executable, "-m", "isopitch.build", cell, "--cdl", cdl, "--plan", str(PLAN),
            "--out", str(folder), "--tracks", str(run.tracks)]


def run_cell(run, out):
    cell = run.netlist.cell
    folder = out / run.width_set / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # build
    start = time.perf_counter()
    build = subprocess.run(build_command(run, folder), cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.perf_counter() - start
    (folder / "stdout.txt").write_text(build.stdout)
    (folder / "stderr.txt").write_text(build.stderr)

    gds = folder / f"{cell}.gds"
    constraints = folder / f"{cell}.constraints.json"
    run.drc = run.lvs = "no layout"
    if build.returncode != 0:
        message = failure_message(build.stderr)
        run.state = failure_state(message)
        run.message = message or f"exit {build.returncode}: {crash_line(build.stderr)}"
        return run
    try:
        summary = parse_summary(build.stdout)
        if summary["tracks"] != str(run.tracks):
            raise BenchError(f"summary gives {summary['tracks']} tracks, not the {run.tracks} asked for")
    except BenchError as error:
        run.state, run.message = "bad summary", str(error)
        return run
    if not gds.is_file() or not constraints.is_file():
        run.state, run.message = "no files", f"exit 0 but no {gds.name} or {constraints.name}"
        return run
    run.summary = summary
    run.state = "ROUTED"
    run.drc = run.lvs = "-"

    # independent checker
    check = subprocess.run([sys.executable, "-m", "isopitch.check.checker", str(gds), cell, str(constraints)],
                           cwd=ROOT, capture_output=True, text=True)
    (folder / "checker.txt").write_text(check.stdout + check.stderr)
    run.checker = checker_verdict(check.returncode, check.stdout)
    if run.checker == "ERROR":
        run.notes.append(f"checker: {crash_line(check.stderr)}")
    return run


def project_path(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_signoff(runs, out, jobs):
    """Kit DRC and LVS of every run with a layout, one signoff run a width set."""
    width_sets = {}
    for run in runs:
        if run.has_layout:
            width_sets.setdefault(run.width_set, []).append(run)
    if not width_sets:
        return
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH")

    # The configuration names cells, so two widths of one cell need two signoff runs.
    for width_set, members in width_sets.items():
        logs = out / "signoff" / width_set
        (logs / "report.json").unlink(missing_ok=True)
        command = ["signoff", "run", SIGNOFF_CONFIG, "--only", "drc,lvs", "-j", str(jobs),
                   "-D", f"out={project_path(out / width_set)}", "--out", str(project_path(logs))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        logs.mkdir(parents=True, exist_ok=True)
        (logs / "signoff.txt").write_text(result.stdout + result.stderr)
        report = load_signoff_report(logs / "report.json")

        for run in members:
            for check in ("drc", "lvs"):
                verdict = cell_verdict(report, check, run.netlist.cell)
                setattr(run, check, str(verdict))
                if verdict.state == "not judged":
                    run.notes.append(f"kit {check.upper()}: no item in report.json, so the cell is missing "
                                     f"from {SIGNOFF_CONFIG}")
                elif verdict.state != "PASS":
                    run.notes.append(f"kit {check.upper()}: {verdict.text}")


# KIT PLACEMENT

def spread_placement(kit_fingers, kit_slots, by_finger, slots):
    """The kit's slots centred in ours, every finger keeping its order, gaps and orientation."""
    if slots < kit_slots:
        raise BenchError(f"the kit placement takes {kit_slots} slots and only {slots} fit")
    stray = sorted(set(kit_fingers) ^ set(by_finger))
    if stray:
        raise BenchError(f"the kit placement and the netlist disagree on fingers {' '.join(stray)}")
    offset = (slots - kit_slots) // 2
    fingers = {name: (slot + offset, flipped) for name, (slot, flipped) in kit_fingers.items()}
    return Placement(slots, fingers, dict(by_finger))


def route_kit_placement(cell_name, cdl, tracks, out_dir):
    kit = kit_placement(cell_name, cdl)
    cell = read_cdl(cdl, cell_name)
    by_finger = {finger.name: finger for finger in fingers_of(cell)}
    rules = RuleTable.load()
    frame = make_frame(rules, *FRAME)
    width = tracks * frame.track
    placement = spread_placement(kit.fingers, kit.slots, by_finger, slots_for_width(frame, width))

    # route
    tally = Tally()
    try:
        wiring = route_slice(frame, rules, cell, placement, inner_nets(cell), width, tally=tally)
    except Unrouted as error:
        raise SolveError(f"{cell_name}: UNKNOWN at {tracks} tracks with the kit placement, {error}") from None
    except SolveError as error:
        raise SolveError(f"{cell_name}: {error} at {tracks} tracks with the kit placement") from None

    # layout and constraints
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    canvas = Canvas(cell_name)
    draw_wiring(canvas, frame, width, wiring)
    canvas.write(out_dir / f"{cell_name}.gds")
    constraints = wiring_constraints(frame, cell, wiring, [], width)
    (out_dir / f"{cell_name}.constraints.json").write_text(json.dumps(constraints, indent=1) + "\n")

    routed = wiring.counts
    return {"tracks": tracks, "kit_slots": kit.slots, "slots": placement.slots,
            "rounds": routed.rounds, "candidates": routed.candidates, "choices": routed.choices,
            "conflict_pairs": routed.conflict_pairs, "windows": routed.windows,
            "conflicts": sum(tally.conflicts.values()),
            "cell": cell_name, "width_um": width / 1000, "area_um2": round(width * frame.height / 1e6, 4)}


def kit_placement_main(args):
    try:
        summary = route_kit_placement(args.kit_placement, args.cdl, args.tracks, args.out)
    except (BenchError, KitPlaceError, NetlistError, RuleError, SolveError, ValueError) as error:
        print(f"isopitch: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{key}={value}" for key, value in summary.items()))
    return 0


# REPORT

def git_revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"{head} with local changes" if changes else head


def design_note(runs):
    lines = ["Every kit netlist is built by the generator at its kit width and at one track less, and one "
             "track wider where the kit width gives no layout."]
    placed = [run for run in runs if run.kit_placed]
    for cell in dict.fromkeys(run.netlist.cell for run in placed):
        own = [run for run in placed if run.netlist.cell == cell]
        widths = " and ".join(str(run.tracks) for run in own)
        slots = next((run.summary["kit_slots"] for run in own if "kit_slots" in run.summary), None)
        taken = f" ({slots} slots)" if slots else ""
        lines.append(f"The kit's own placement of `{cell}`{taken} is routed at {widths} tracks, centred in "
                     "the slots of each width, so that a router fault can be told from a placer fault.")
    lines.append("Every layout is judged by the checker and by the kit's DRC and LVS.")
    return " ".join(lines)


def report_table(runs, kit_sites, started, revision, jobs):
    counts = []
    for run in runs:
        counts += [key for key in run.summary if key not in SHOWN_KEYS and key not in counts]

    head = ["netlist", "placement", "transistors", "kit width (sites)", "tracks", "state",
            "checker", "kit DRC", "kit LVS", *counts, "wall time (s)"]
    rows = []
    for run in runs:
        cell = run.netlist.cell
        sites = kit_sites.get(cell)
        built = run.tracks > 0
        rows.append([f"`{cell}`", "kit" if run.kit_placed else "generator", str(run.netlist.transistors),
                     "" if sites is None else str(sites), str(run.tracks) if built else "",
                     run.state, run.checker, run.drc, run.lvs,
                     *(run.summary.get(key, "") for key in counts), f"{run.seconds:.1f}" if built else ""])

    lines = [
        "# Generator bench",
        "",
        f"Run of {started:%Y-%m-%d %H:%M} UTC on {revision}, {os.cpu_count()} cores, {jobs} parallel builds.",
        "",
        design_note(runs),
        "",
        "No layout made here from a kit netlist or a kit placement enters the library.",
        "",
        "| " + " | ".join(head) + " |",
        "|" + "---|" * len(head),
        *("| " + " | ".join(row) + " |" for row in rows),
    ]
    notes = [(run.name, text) for run in runs for text in ([run.message] if run.message else []) + run.notes]
    if notes:
        lines += ["", "## Messages", ""]
        lines += [f"- {name}: {text}" for name, text in notes]
    return "\n".join(lines) + "\n"


def build_all(runs, out, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(run_cell, run, out) for run in runs if run.tracks > 0]
        for done in as_completed(pending):
            run = done.result()
            print(f"bench: {run.name} {run.state} in {run.seconds:.1f} s, checker {run.checker}", flush=True)


def wider_runs(runs):
    """One track past the kit width for every netlist that got no layout at the kit width."""
    return [CellRun(run.netlist, run.tracks + 1, "more") for run in runs
            if run.width_set == "kit" and run.tracks > 0 and not run.has_layout]


def order_runs(runs):
    """Runs of one netlist together, generator runs by width, kit placements last."""
    cells = list(dict.fromkeys(run.netlist.cell for run in runs))
    return sorted(runs, key=lambda run: (run.kit_placed, cells.index(run.netlist.cell), run.tracks))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isopitch.bench")
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="a part of the bench cells")
    parser.add_argument("--kit-placement", metavar="CELL", help="route the kit's own placement of one cell")
    parser.add_argument("--cdl", default=str(KIT_CDL), help="netlist of --kit-placement")
    parser.add_argument("--tracks", type=int, help="width of --kit-placement")
    args = parser.parse_args(argv)
    if args.kit_placement:
        if args.tracks is None:
            parser.error("--kit-placement needs --tracks")
        return kit_placement_main(args)
    if args.tracks is not None:
        parser.error("--tracks is given with --kit-placement only")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        netlists = bench_netlists()
        known = [netlist.cell for netlist in netlists]
        if args.cells:
            unknown = [cell for cell in args.cells if cell not in known]
            if unknown:
                raise BenchError(f"not bench cells: {' '.join(unknown)} (known: {' '.join(known)})")
            netlists = [netlist for netlist in netlists if netlist.cell in args.cells]
        kit_sites = kit_widths(kit_lef_path())
        runs = bench_runs(netlists, kit_sites)

        # Old layouts of cells left out this time would be judged again by signoff.
        out = Path(args.out).resolve()
        for folder in (out / "kit", out / "less", out / "more", out / "signoff", *out.glob("placed_*")):
            shutil.rmtree(folder, ignore_errors=True)
        (out / "report.md").unlink(missing_ok=True)
        out.mkdir(parents=True, exist_ok=True)

        started = datetime.now(timezone.utc)
        build_all(runs, out, args.jobs)
        # a netlist with no layout at its kit width is tried one track wider
        wider = wider_runs(runs)
        build_all(wider, out, args.jobs)
        runs = order_runs(runs + wider)
        run_signoff(runs, out, args.jobs)
        text = report_table(runs, kit_sites, started, git_revision(), args.jobs)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    (out / "report.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
