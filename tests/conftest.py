import pytest

from isopitch.generate.frame import make_frame
from isopitch.plan import Parameters
from isopitch.generate.rules import RuleTable


@pytest.fixture(scope="session")
def rules():
    return RuleTable.load()


@pytest.fixture(scope="session")
def frame(rules):
    return make_frame(rules, 480, 3840, Parameters().nmos_width)
