import subprocess
from pathlib import Path

import pytest

from isopitch.characterise.spice import read_corners
from isopitch.generate.frame import make_frame
from isopitch.plan import Parameters
from isopitch.generate.rules import RuleTable


@pytest.fixture(scope="session")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="session")
def frame(rules):
    return make_frame(rules, 480, 3840, Parameters().nmos_width)


@pytest.fixture(scope="session")
def corners():
    root = Path(__file__).parent.parent
    return {corner.name: corner for corner in read_corners(root / "signoff" / "isopitch.limits.toml")}


def extracted(cell):
    """The netlist that signoff extract writes for a cell, made if it is missing."""
    root = Path(__file__).parent.parent
    path = root / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        try:
            done = subprocess.run(["signoff", "extract", "signoff/isopitch.toml", cell], cwd=root,
                                  capture_output=True, text=True)
        except FileNotFoundError:
            pytest.fail("signoff is not on the PATH")
        if done.returncode != 0 or not path.is_file():
            pytest.fail(f"signoff extract {cell} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return path

