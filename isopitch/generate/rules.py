import json
import math
import os
from pathlib import Path

KIT_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# Mn.c1 is a layout rule that the DRC deck's value file leaves out; the kit's
# device library keeps the same table with it, so missing rules are taken from there.
DEVICE_FILE = Path("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

REQUIRED = (
    "Act_a", "Act_b", "Act_c", "Act_d",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d",
    "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_c", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
)

# Minimum-area rules on the slice layers are given in um2, not um.
AREA_RULES = frozenset({
    "Act_d", "Act_e", "Gat_e", "pSD_g", "pSD_k", "pSD_l", "M1_d", "Mn_d",
})


class RuleError(Exception):
    pass


def default_path(relative=KIT_FILE):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError(f"$PDK_ROOT/{relative}: PDK_ROOT is not set")
    return Path(root) / relative


def load_json(path, error=None, missing="file not found"):
    """The parsed file, or `error` (RuleError by default) naming the file and the reason."""
    error = error or RuleError
    try:
        return json.loads(Path(path).read_bytes())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror})") from None
    except ValueError as problem:
        raise error(f"{path}: not JSON ({problem})") from None


def read_object(path, key):
    document = load_json(path)

    rules = document.get(key) if isinstance(document, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f'{path}: no "{key}" object')
    return rules


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def to_nm(value_um, grid_nm, label):
    length = round(value_um * 1000)
    if length % grid_nm:
        raise RuleError(f"{label}: {length} nm is off the {grid_nm} nm manufacturing grid")
    return length


class RuleTable:
    def __init__(self, rules, path):
        self.rules = dict(rules)
        self.path = Path(path)
        self.sources = {}

        grid = self.um("grid")
        self.grid_nm = round(grid * 1000)
        if self.grid_nm < 1:
            raise RuleError(f"{self.path}: grid of {grid} um is below 1 nm")

    @classmethod
    def load(cls, path=None, device_path=None):
        kit = path is None
        path = default_path() if kit else Path(path)
        rules = read_object(path, "drc_rules")
        table = cls(rules, path)

        # rules the deck's file lacks, from the device library's table
        if kit or device_path is not None:
            device_path = default_path(DEVICE_FILE) if device_path is None else Path(device_path)
            missing = [name for name in REQUIRED if table._key(name) not in table.rules]
            if missing:
                extra = read_object(device_path, "techParams")
                for name in missing:
                    if name in extra:
                        table.rules[name] = extra[name]
                        table.sources[name] = device_path

        table.require()
        return table

    def require(self, names=REQUIRED):
        missing = [name for name in names if self._key(name) not in self.rules]
        if missing:
            raise RuleError(f"{self.path}: missing rules {' '.join(missing)}")

        # Read each rule once, so a value that is not a number or is off the grid fails here.
        for name in names:
            key = self._key(name)
            if key in AREA_RULES:
                self.area_nm2(name)
            elif key.endswith("_nr"):
                self.um(name)
            else:
                self.nm(name)

    # ACCESSORS
    def um(self, name):
        key = self._key(name)
        if key not in self.rules:
            raise RuleError(f"{self.path}: holds no rule {name}")
        value = self.rules[key]
        if not is_number(value):
            raise RuleError(f"{self.path}: rule {name} is {value!r}, not a number")
        return float(value)

    def nm(self, name):
        self._expect(name, length=True)
        return to_nm(self.um(name), self.grid_nm, f"{self.path}: rule {name}")

    def area_nm2(self, name):
        self._expect(name, length=False)
        return round(self.um(name) * 1_000_000)

    # HELPERS
    @staticmethod
    def _key(name):
        return name.replace(".", "_")

    def _expect(self, name, length):
        key = self._key(name)
        if key.endswith("_nr"):
            raise RuleError(f"{self.path}: rule {name} is a count, not a length or area")
        if length and key in AREA_RULES:
            raise RuleError(f"{self.path}: rule {name} is an area in um2, read it with area_nm2")
        if not length and key not in AREA_RULES:
            raise RuleError(f"{self.path}: rule {name} is not an area rule")
