"""The committed strike reports, which the datasheets read, against the strike bench of the last `signoff run signoff/umkeep.toml`."""

from pathlib import Path

import numpy
import pytest

from umkeep.analysis import strike

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "build" / "signoff" / "umkeep-library" / "spec" / "strike"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")

# A bisection closes within 1% of the flipping charge, so a run on another host can end one step away.
TOLERANCE = 0.02
SUPPLY = 1.8


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_report_is_the_run(corner):
    fresh = RUN / corner / strike.REPORT
    assert fresh.is_file(), f"{fresh} is missing; run signoff run signoff/umkeep.toml first"
    found = strike.differences(strike.read_report(ROOT / "doc" / "strike" / f"{corner}.txt"),
                               strike.read_report(fresh), TOLERANCE)
    assert not found, "; ".join(found) + "; make strike-reports copies the new run"


def test_excursion_and_charge_read_again_from_the_last_sweep_point():
    """dicelat_1's Q excursion and the delivered charge, read again with numpy from the waveforms of
    the single-node session's last round, 100 fC on each of the eight cases at tt_025C_1v80."""
    folder = RUN / "tt_025C_1v80"
    path = folder / "group0" / strike.WAVEFORMS
    assert path.is_file(), f"{path} is missing; run signoff run signoff/umkeep.toml first"
    names = path.read_text().split("\n", 1)[0].split()
    table = numpy.loadtxt(path, skiprows=1)
    time = table[:, 0]
    window = (time >= 100e-12) & (time <= 2100e-12)
    outputs = [index for index, name in enumerate(names) if name.startswith("v(out")]
    currents = [index for index, name in enumerate(names) if name.startswith("i(vsense")]
    assert len(outputs) == 8 and len(currents) == 8

    swings = []
    for index in outputs:
        rail = round(numpy.interp(100e-12, time, table[:, index]) / SUPPLY) * SUPPLY
        swings.append(numpy.max(numpy.abs(table[window, index] - rail)) / SUPPLY * 100)
    reported = strike.read_report(folder / strike.REPORT)["dicelat_1_q_excursion_pct"]
    # the report takes the greatest over every round, and the largest charge swings Q the most
    assert max(swings) == pytest.approx(reported, abs=0.1)

    for index in currents:
        delivered = numpy.trapezoid(table[:, index], time) * 1e15
        assert delivered == pytest.approx(100.0, rel=0.01)
