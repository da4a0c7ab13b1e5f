"""The energy hand count's wire capacitances against the extraction that the build just made.

The unit tests run before any extraction, so the hand count holds its wiring as constants. This
test catches them going stale when the layout changes."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "umkeep__c2_1.spice"
sys.path.insert(0, str(ROOT / "tests"))

from test_energy import WIRING  # noqa: E402

RAILS = {"VGND", "VNB", "VPB", "VPWR"}

# each pair within 2%, or 0.002 fF for the smallest
SHARE = 0.02
FLOOR = 0.002e-15


def schematic_name(net):
    """Magic names _O and its stack nets o and o__p1; the schematic keeps the underscore."""
    return "_" + net.upper() if net == "o" else re.sub(r"^o__", "_O__", net)


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; build the views first"
    found = {}
    for line in EXTRACTED.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        words = line.split()
        assert len(words) == 4, f"cannot read {line!r}"
        first, second = sorted((schematic_name(words[1]), schematic_name(words[2])))
        if {first, second} <= RAILS:
            continue
        found[(first, second)] = found.get((first, second), 0.0) + float(words[3])
    assert found, f"{EXTRACTED} has no wire capacitance"
    return found


def test_wiring_constants_match_the_extraction():
    built = extracted()
    assert sorted(built) == sorted(WIRING), "the nets with wiring differ from the hand count's table"
    for pair, value in built.items():
        assert WIRING[pair] == pytest.approx(value, rel=SHARE, abs=FLOOR), f"{pair}: extracted {value * 1e15:.5f} fF"
