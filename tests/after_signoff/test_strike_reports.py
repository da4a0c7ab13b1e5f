"""The committed strike reports, which the datasheets read, against the strike bench of the last `signoff run signoff/umkeep.toml`."""

from pathlib import Path

import pytest

from umkeep.analysis import strike

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "build" / "signoff" / "umkeep-library" / "spec" / "strike"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# A bisection closes within 1% of the flipping charge, so a run on another host can end one step away.
TOLERANCE = 0.02


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_report_is_the_run(corner):
    fresh = RUN / corner / strike.REPORT
    assert fresh.is_file(), f"{fresh} is missing; run signoff run signoff/umkeep.toml first"
    found = strike.differences(strike.read_report(ROOT / "doc" / "strike" / f"{corner}.txt"),
                               strike.read_report(fresh), TOLERANCE)
    assert not found, "; ".join(found) + "; make strike-reports copies the new run"
