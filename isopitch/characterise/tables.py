from dataclasses import dataclass, field

# TABLES
SLEWS = (0.02, 0.08, 0.25, 0.6, 1.5)        # ns, input transition from 20 to 80 %
LOADS = (0.001, 0.006, 0.02, 0.06, 0.2)     # pF
CONSTRAINT_SLEWS = (0.02, 0.6)              # ns
CAPACITANCE_SLEW = 0.08                     # ns

# THRESHOLDS
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
SETTLED = 0.1  # an output within 10 % of a rail has settled there
STANDING = 0.5  # an output that holds moves less than half its swing
DRIVER_OFF = 0.1  # a disabled driver gives less than 10 % of its current
PULL_S = 1e-3     # conductance that holds a disabled output at the other rail
PULL_LEAD = 0.5   # ns from letting the output go to the enabling edge

# RUN BUDGET
RUN_BUDGET = {"sequential": 100, "combinational": 30}
SEARCH_RANGE = (-1.0, 1.0)   # ns, setup and hold offsets
PULSE_RANGE = (0.0, 1.5)     # ns, pulse widths
FIRST_BRACKET = {            # ns, where an unseeded search starts
    "setup": (0.0, 0.5), "hold": (-0.5, 0.0), "recovery": (-0.25, 0.25), "removal": (-0.25, 0.25),
    "pulse": (0.0, 0.5),
}
SEARCH_RESOLUTION = 0.001    # ns, least bracket
SEARCH_RELATIVE = 0.2        # a bracket this share of its passing end wide is closed
SEED_WINDOW = (0.03, 0.3)    # ns and share of the seed: first bracket of a seeded point
SEARCH_SETTLE = 1.0          # ns from the last edge to the verdict
SEARCH_DECKS = 2             # decks that share the points of one search step


class CharacteriseError(Exception):
    pass


def full_ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def settle_time(slew):
    return 2.0 + 2.0 * full_ramp(slew) + 25.0 * LOADS[-1]


# RESULTS

@dataclass
class Table:
    values: list  # [slew][load]


@dataclass
class Arc:
    output: str
    related: str
    timing_type: str
    sense: str
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, rise_power, ...


@dataclass
class Constraint:
    pin: str
    related: str
    timing_type: str
    tables: dict = field(default_factory=dict)  # rise_constraint, fall_constraint


@dataclass
class CellResult:
    spec: object  # the CellSpec of isopitch.characterise.spec
    area: float
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall)
    passive: dict = field(default_factory=dict)       # pin -> (rise_power[slew], fall_power[slew])
    leakage: list = field(default_factory=list)       # (when, pW)
    runs: int = 0
