import os
import re
from pathlib import Path

import pytest

from umkeep.characterize import grid


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"no kit Liberty at {path}"
    return path.read_text()


def values(text):
    return [float(value) for value in text.split(",")]


def test_index_values_are_maj3_1s_delay_index():
    text = kit_liberty()
    start = text.index('cell ("sky130_fd_sc_hd__maj3_1")')
    group = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);', text[start:])
    assert values(group.group(1)) == pytest.approx(list(grid.KIT_SLEWS), rel=1e-5)
    assert values(group.group(2)) == pytest.approx(list(grid.KIT_LOADS), rel=1e-5)


def test_our_points_are_kit_points():
    assert set(grid.SLEWS) <= set(grid.KIT_SLEWS) and set(grid.LOADS) <= set(grid.KIT_LOADS)
    assert grid.SLEWS[0] == grid.KIT_SLEWS[0] and grid.LOADS[-1] == grid.KIT_LOADS[-1]


def test_ramp_of_a_slew():
    assert grid.ramp(0.06) == pytest.approx(0.1)
