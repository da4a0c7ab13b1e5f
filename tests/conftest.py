from pathlib import Path

import pytest

from umkeep import prs
from umkeep.layout.cell import generate

C2_1 = Path(__file__).parent.parent / "cells" / "c2_1.prs"


@pytest.fixture(scope="session")
def cell():
    return prs.read(C2_1)


@pytest.fixture(scope="session")
def layout(cell):
    return generate(cell)
