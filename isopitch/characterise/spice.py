import math
import os
import subprocess
import tomllib
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Runs end here, so a hung simulation is an error and not a wait; the
# longest deck of the library takes under a minute on one core.
RUN_LIMIT_S = 600
STOP_OFFSET_NS = 0.0037


class SpiceError(Exception):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    lib: str = ""

    @property
    def dio(self):
        return self.process if self.process in ("tt", "ss", "ff") else "tt"


def read_corners(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such limits file")
    data = tomllib.loads(path.read_text())
    corners = []
    for entry in data.get("corner", []):
        try:
            libs = entry.get("lib", [""])
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typ"),
                                  entry.get("cap", "typ"), entry.get("hbt", "typ"), libs[0]))
        except KeyError as missing:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    if not corners:
        raise SpiceError(f"{path}: no [[corner]]")
    return corners


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / MODELS / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"{kit / MODELS}: no cornerMOSlv.lib")
    return kit


def header(corner):
    models = kit_root() / MODELS
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.dio}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit():
    osdi = kit_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


# DECKS

def ramp(events, vdd, start=0.0):
    """PWL points of a signal that starts at `start` (0 or 1) and moves to
    each (time_50, level, full_ramp) in turn; times in ns."""
    points = [(0.0, start * vdd)]
    level = start
    for time_50, new, full in events:
        if new == level:
            continue
        begin = time_50 - full / 2
        if begin <= points[-1][0]:
            raise SpiceError(f"ramp at {time_50:g} ns overlaps the previous one")
        points.append((begin, level * vdd))
        points.append((begin + full, new * vdd))
        level = new
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


@dataclass
class Deck:
    title: str
    netlist: str
    tstop_ns: float
    step_ns: float = 0.01
    operating_point: bool = False
    save_state: bool = False   # every node's last value goes to state.raw

    def __post_init__(self):
        self.lines = []
        self.probes = []

    def add(self, line):
        self.lines.append(line)

    def probe(self, expression):
        if expression not in self.probes:
            self.probes.append(expression)

    def transient(self):
        # The stop time is kept off the grid of the print step: decks that
        # stop on it can end in 'timestep too small' at their last point.
        return f"tran {self.step_ns:g}n {round(self.tstop_ns, 2) + STOP_OFFSET_NS:g}n"

    def text(self, corner):
        body = [f"* {self.title}", header(corner), f".include {Path(self.netlist).resolve()}"]
        body += self.lines
        body += [
            ".control",
            "op" if self.operating_point else self.transient(),
            *(["set filetype=ascii", "write state.raw"] if self.save_state else []),
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"wrdata trace.txt {' '.join(self.probes)}",
            ".endc",
            ".end",
        ]
        return "\n".join(body) + "\n"


# RUNS

class Trace:
    def __init__(self, names, rows, where):
        self.where = where
        self.state = {}   # last value of every vector, where the deck saved it
        self.time = [row[0] for row in rows]
        self.columns = {name: [row[i + 1] for row in rows] for i, name in enumerate(names)}

    def values(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise SpiceError(f"{self.where}: no vector {name}") from None

    def at(self, name, time):
        values = self.values(name)
        i = bisect_left(self.time, time)
        if i <= 0:
            return values[0]
        if i >= len(self.time):
            return values[-1]
        t0, t1 = self.time[i - 1], self.time[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (time - t0) / (t1 - t0)

    def cross(self, name, level, rising, after=0.0, before=math.inf):
        """First time after `after` that the vector passes `level` in the sense given."""
        values = self.values(name)
        start = max(bisect_left(self.time, after), 1)
        for i in range(start, len(self.time)):
            if self.time[i] > before:
                break
            v0, v1 = values[i - 1], values[i]
            if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
                t0, t1 = self.time[i - 1], self.time[i]
                time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if time >= after:
                    return time
        return None

    def integral(self, name, start, end):
        values = self.values(name)
        total = 0.0
        for i in range(1, len(self.time)):
            t0, t1 = self.time[i - 1], self.time[i]
            if t1 <= start or t0 >= end:
                continue
            a, b = max(t0, start), min(t1, end)
            va = values[i - 1] + (values[i] - values[i - 1]) * (a - t0) / (t1 - t0)
            vb = values[i - 1] + (values[i] - values[i - 1]) * (b - t0) / (t1 - t0)
            total += (va + vb) / 2 * (b - a)
        return total

    def extreme(self, name, start, end, highest):
        values = [v for t, v in zip(self.time, self.values(name)) if start <= t <= end]
        if not values:
            raise SpiceError(f"{self.where}: no point of {name} from {start:g} to {end:g}")
        return max(values) if highest else min(values)


def read_trace(path, probes, points=2):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no trace")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty trace")
    names = lines[0].split()
    # an operating point has no time scale, and ngspice heads its first column with a node name
    scale_ok = points == 1 or (names and names[0].lower() == "time")
    if not names or not scale_ok or len(names) != len(probes) + 1:
        raise SpiceError(f"{path}: header names {len(names) - 1} vectors, the deck probes {len(probes)}")
    names = ["time"] + [probe.lower() for probe in probes]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: cannot read '{line[:60]}'") from None
        if len(row) != len(names) or not all(math.isfinite(v) for v in row):
            raise SpiceError(f"{path}:{number}: {len(row)} numbers where {len(names)} were expected")
        rows.append(row)
    if len(rows) < points:
        raise SpiceError(f"{path}: {len(rows)} points where at least {points} were expected")
    # seconds to ns for time, amperes and volts left as they are
    for row in rows:
        row[0] *= 1e9
    return Trace(names[1:], rows, path)


def read_state(path):
    """Last value of every vector of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no state")
    lines = path.read_text(errors="replace").splitlines()
    heads = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            heads[key] = value.strip()
    try:
        count, points = int(heads["No. Variables"]), int(heads["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1].lower() for i in range(count)]
        values = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (KeyError, ValueError, IndexError):
        raise SpiceError(f"{path}: not an ASCII raw file") from None
    if points < 1 or len(values) != count * points:
        raise SpiceError(f"{path}: {len(values)} values where {count} vectors of {points} points were expected")
    try:
        last = [float(line.split()[-1]) for line in values[-count:]]
    except ValueError:
        raise SpiceError(f"{path}: cannot read the last point") from None
    return dict(zip(names, last))


def run_one(deck, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("trace.txt", "run.log", "state.raw"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck.text(corner))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {RUN_LIMIT_S} s") from None
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit {done.returncode}"
        raise SpiceError(f"{folder}: ngspice failed: {reason}")
    trace = read_trace(folder / "trace.txt", deck.probes, 1 if deck.operating_point else 2)
    if deck.save_state:
        trace.state = read_state(folder / "state.raw")
    return trace


class Runner:
    """Runs decks in their own folders, one ngspice thread each, `jobs` at a time,
    and counts them."""

    def __init__(self, root, corner, jobs=1):
        self.root = Path(root)
        self.corner = corner
        self.jobs = max(1, jobs)
        self.count = 0

    def run(self, named_decks):
        names = [name for name, _ in named_decks]
        if len(set(names)) != len(names):
            raise SpiceError("two decks share a run folder")
        self.count += len(named_decks)
        with ThreadPoolExecutor(self.jobs) as pool:
            futures = [pool.submit(run_one, deck, self.corner, self.root / name)
                       for name, deck in named_decks]
            return [future.result() for future in futures]
