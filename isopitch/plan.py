import os
import re
import tomllib
from dataclasses import dataclass, fields
from decimal import Decimal, InvalidOperation
from functools import cached_property
from pathlib import Path

KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_SITE = "CoreSite"

PITCH_RANGE = (8, 512)
HEIGHTS = (8, 16)
RAIL_LAYERS = ("Metal2", "Metal1")
TAP_POLICIES = ("rail", "slice")
FEEDTHROUGH_RANGE = (0, 2)
NMOS_WIDTH_RANGE = (420, 960)

# values the generator builds today
BUILT = {"height": 8, "rail_layer": "Metal2", "tap_policy": "rail"}


class PlanError(ValueError):
    pass


def _is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


# KIT TRACK

def kit_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlanError(f"$PDK_ROOT/{KIT_LEF}: PDK_ROOT is not set")
    return Path(root) / KIT_LEF


def kit_track_nm(path=None):
    path = kit_lef_path() if path is None else Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PlanError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: cannot read ({error})") from None

    text = re.sub(r"#[^\n]*", "", text)

    # the definition, not the SITE statement inside each MACRO
    block = re.search(
        rf"\bSITE\s+{KIT_SITE}\b(?!\s*;)(.*?)\bEND\s+{KIT_SITE}\b", text, re.S
    )
    if block is None:
        raise PlanError(f"{path}: no SITE {KIT_SITE} definition")

    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1))
    if size is None:
        raise PlanError(f"{path}: SITE {KIT_SITE} has no readable SIZE")
    try:
        width_um = Decimal(size.group(1))
    except InvalidOperation:
        width_um = None
    if width_um is None or not width_um.is_finite() or width_um <= 0:
        raise PlanError(
            f"{path}: SITE {KIT_SITE} has an unreadable SIZE width {size.group(1)!r}"
        )

    # Track centres sit at half a track, so the width must be an even number of nm.
    width_nm = width_um * 1000
    if width_nm != width_nm.to_integral_value() or int(width_nm) % 2:
        raise PlanError(
            f"{path}: SITE {KIT_SITE} width {size.group(1)} um is not an even "
            "whole number of nm"
        )
    return int(width_nm)


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    pitch: int = 30  # tracks
    height: int = 8  # tracks
    rail_layer: str = "Metal2"
    tap_policy: str = "rail"
    feedthroughs: int = 1  # tracks per basic cell
    nmos_width: int = 740  # nm, widest NMOS finger; places the NWell edge

    def __post_init__(self):
        self.validate()

    def validate(self):
        low, high = PITCH_RANGE
        if not _is_integer(self.pitch) or not low <= self.pitch <= high:
            raise PlanError(
                f"pitch = {self.pitch!r} is not allowed (integer {low} to {high})"
            )

        if not _is_integer(self.height) or self.height not in HEIGHTS:
            raise PlanError(
                f"height = {self.height!r} is not allowed (integer, 8 or 16)"
            )

        if self.rail_layer not in RAIL_LAYERS:
            raise PlanError(
                f"rail_layer = {self.rail_layer!r} is not allowed (Metal2 or Metal1)"
            )

        if self.tap_policy not in TAP_POLICIES:
            raise PlanError(
                f"tap_policy = {self.tap_policy!r} is not allowed (rail or slice)"
            )

        low, high = FEEDTHROUGH_RANGE
        if not _is_integer(self.feedthroughs) or not low <= self.feedthroughs <= high:
            raise PlanError(
                f"feedthroughs = {self.feedthroughs!r} is not allowed "
                f"(integer {low} to {high})"
            )

        low, high = NMOS_WIDTH_RANGE
        if (not _is_integer(self.nmos_width) or not low <= self.nmos_width <= high
                or self.nmos_width % 5):
            raise PlanError(
                f"nmos_width = {self.nmos_width!r} is not allowed "
                f"(integer {low} to {high} nm on the 5 nm grid)"
            )

    def require_built(self):
        missing = [
            f"{name} = {getattr(self, name)!r}"
            for name, value in BUILT.items()
            if getattr(self, name) != value
        ]
        if missing:
            raise PlanError("not built yet: " + ", ".join(missing))

    @cached_property
    def track_nm(self):
        return kit_track_nm()

    @property
    def pitch_nm(self):
        return self.pitch * self.track_nm

    @property
    def height_nm(self):
        return self.height * self.track_nm


# COLUMN PLAN

@dataclass(frozen=True)
class Slice:
    cell: str
    x: int  # tracks from the row's left edge
    tracks: int
    free: tuple = ()  # local tracks kept free of Metal1

    def __post_init__(self):
        if not isinstance(self.cell, str) or not self.cell:
            raise PlanError(f"cell = {self.cell!r} is not a cell name")
        if not _is_integer(self.x) or self.x < 0:
            raise PlanError(f"{self.cell}: x = {self.x!r} is not an integer of 0 or more")
        if not _is_integer(self.tracks) or self.tracks < 1:
            raise PlanError(
                f"{self.cell}: tracks = {self.tracks!r} is not an integer of 1 or more"
            )
        if not isinstance(self.free, (list, tuple)):
            raise PlanError(f"{self.cell}: free = {self.free!r} is not a list")
        object.__setattr__(self, "free", tuple(self.free))

        for track in self.free:
            if not _is_integer(track) or not 0 <= track < self.tracks:
                raise PlanError(
                    f"{self.cell}: free track {track!r} is outside the slice "
                    f"(0 to {self.tracks - 1})"
                )
        if len(set(self.free)) != len(self.free):
            raise PlanError(f"{self.cell}: free = {list(self.free)} lists a track twice")

    @property
    def end(self):
        return self.x + self.tracks


@dataclass(frozen=True)
class Row:
    name: str
    slices: tuple


class ColumnPlan:
    def __init__(self, parameters, rows, nets):
        self.parameters = parameters
        self.rows = list(rows)
        self.nets = dict(nets)
        self._check()

    def _check(self):
        pitch = self.parameters.pitch
        if not self.rows:
            raise PlanError("the plan has no rows")

        names = set()
        for row in self.rows:
            if row.name in names:
                raise PlanError(f"row name {row.name} is used twice")
            names.add(row.name)
            self._check_row(row)

        # one width per cell, since a cell is generated once
        widths = {}
        for row in self.rows:
            for piece in row.slices:
                first = widths.setdefault(piece.cell, (piece.tracks, row.name))
                if first[0] != piece.tracks:
                    raise PlanError(
                        f"cell {piece.cell} has {first[0]} tracks in row {first[1]} "
                        f"and {piece.tracks} in row {row.name}"
                    )

        owners = {}
        for name, track in self.nets.items():
            if not _is_integer(track) or not 0 <= track < pitch:
                raise PlanError(
                    f"net {name}: track {track!r} is outside the column "
                    f"(0 to {pitch - 1})"
                )
            if track in owners:
                raise PlanError(
                    f"nets {owners[track]} and {name} are both on track {track}"
                )
            owners[track] = name

        for name, track in self.nets.items():
            for row in self.rows:
                piece = next(item for item in row.slices if item.x <= track < item.end)
                local = track - piece.x
                if local not in piece.free:
                    raise PlanError(
                        f"net {name} on track {track} crosses {piece.cell} in row "
                        f"{row.name} at its local track {local}, which is not in "
                        f"its free list {list(piece.free)}"
                    )

    def _check_row(self, row):
        pitch = self.parameters.pitch
        if not row.slices:
            raise PlanError(f"row {row.name} has no slices")

        for piece in row.slices:
            if piece.end > pitch:
                raise PlanError(
                    f"row {row.name}: {piece.cell} at x = {piece.x} with "
                    f"{piece.tracks} tracks ends at {piece.end}, past the pitch "
                    f"of {pitch}"
                )

        cursor = 0
        previous = None
        for piece in sorted(row.slices, key=lambda item: item.x):
            if piece.x < cursor:
                raise PlanError(
                    f"row {row.name}: {piece.cell} at x = {piece.x} overlaps "
                    f"{previous.cell}, which ends at {cursor}"
                )
            if piece.x > cursor:
                raise PlanError(
                    f"row {row.name}: gap from track {cursor} to {piece.x} "
                    f"before {piece.cell}"
                )
            cursor = piece.end
            previous = piece
        if cursor != pitch:
            raise PlanError(
                f"row {row.name}: slices fill {cursor} of the {pitch} tracks of the pitch"
            )

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise PlanError(f"no row named {name!r} in the plan")

    def free_tracks(self, cell):
        placements = [
            piece for row in self.rows for piece in row.slices if piece.cell == cell
        ]
        if not placements:
            raise PlanError(f"cell {cell!r} is not placed in the plan")
        return sorted({track for piece in placements for track in piece.free})

    def tap_tracks(self, row_name):
        # A track that the cell keeps free in any placement cannot hold a tap pad,
        # even where no net uses it in this row.
        nets = set(self.nets.values())
        taps = []
        for piece in self.row(row_name).slices:
            kept = set(self.free_tracks(piece.cell))
            for local in range(piece.tracks):
                track = piece.x + local
                if track not in nets and local not in kept:
                    taps.append(track)
        return sorted(taps)

    def track_centre_nm(self, track):
        pitch = self.parameters.pitch
        if not _is_integer(track) or not 0 <= track < pitch:
            raise PlanError(f"track {track!r} is outside the column (0 to {pitch - 1})")
        track_nm = self.parameters.track_nm
        return track_nm // 2 + track * track_nm


# PLAN FILE

def _check_keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise PlanError(
            f"unknown key {unknown[0]!r} in {where} (allowed: {', '.join(allowed)})"
        )


def _require_keys(table, required, where):
    for key in required:
        if key not in table:
            raise PlanError(f"{where}: missing key {key!r}")


def _array_of_tables(data, key):
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise PlanError(f"{key} must be an array of tables ([[{key}]])")
    return entries


def _read_row(entry, index):
    _check_keys(entry, ("name", "slices"), f"row {index}")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise PlanError(f"row {index} has no name")

    items = entry.get("slices", [])
    if not isinstance(items, list) or not all(isinstance(i, dict) for i in items):
        raise PlanError(f"row {name}: slices must be a list of inline tables")
    if not items:
        raise PlanError(f"row {name} has no slices")

    slices = []
    for number, item in enumerate(items, 1):
        where = f"row {name}, slice {number}"
        _check_keys(item, ("cell", "x", "tracks", "free"), where)
        _require_keys(item, ("cell", "x", "tracks"), where)
        try:
            slices.append(Slice(item["cell"], item["x"], item["tracks"],
                                item.get("free", ())))
        except PlanError as error:
            raise PlanError(f"{where}: {error}") from None
    return Row(name, tuple(sorted(slices, key=lambda piece: piece.x)))


def _read_nets(data):
    nets = {}
    for index, entry in enumerate(_array_of_tables(data, "net"), 1):
        where = f"net {index}"
        _check_keys(entry, ("name", "track"), where)
        _require_keys(entry, ("name", "track"), where)
        name = entry["name"]
        if not isinstance(name, str) or not name:
            raise PlanError(f"{where}: name = {name!r} is not a net name")
        if name in nets:
            raise PlanError(f"net name {name} is used twice")
        nets[name] = entry["track"]
    return nets


def plan_from_data(data):
    _check_keys(data, ("parameters", "row", "net"), "the top level")

    settings = data.get("parameters", {})
    if not isinstance(settings, dict):
        raise PlanError("parameters must be a table ([parameters])")
    _check_keys(settings, [item.name for item in fields(Parameters)], "[parameters]")
    parameters = Parameters(**settings)

    rows = [_read_row(entry, index)
            for index, entry in enumerate(_array_of_tables(data, "row"), 1)]
    return ColumnPlan(parameters, rows, _read_nets(data))


def read_plan(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise PlanError(f"{path}: no such file") from None
    except OSError as error:
        raise PlanError(f"{path}: cannot read ({error})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlanError(f"{path}: bad TOML ({error})") from None

    try:
        return plan_from_data(data)
    except PlanError as error:
        raise PlanError(f"{path}: {error}") from None
