"""Tokens held by the stalled rings of the ring bench, read from its waveforms."""

import re

from umkeep.analysis import events
from umkeep.characterize import measure

# share of the run at its end in which a filled ring must not move
QUIET_SHARE = 0.25
STAGE = re.compile(r"^(r\d+)_d(\d+)_([tf])$")


def tokens(waveforms, vdd):
    """Tokens held by each ring at the end of the run, as {ring: count}.

    A stage holds a token when either rail is above half the supply. A ring that still moves in
    the last QUIET_SHARE of the run has not stalled, and is refused."""
    probed = events.read_probed(waveforms)
    try:
        waves = measure.read_waveforms(waveforms, [f"v({name})" for name in probed])
    except measure.MeasureError as error:
        raise events.EventError(str(error)) from None
    time = waves["time"]
    quiet_from = time[-1] - QUIET_SHARE * (time[-1] - time[0])

    stages = {}
    for name in probed:
        match = STAGE.match(name)
        if match and int(match.group(2)) > 0:
            stages.setdefault(match.group(1), {}).setdefault(int(match.group(2)), []).append(name)
    if not stages:
        raise events.EventError(f"{waveforms}: no ring stages (rN_dK_t and rN_dK_f) probed")

    held = {}
    for ring, rails in sorted(stages.items(), key=lambda item: int(item[0][1:])):
        count = len(rails)
        if sorted(rails) != list(range(1, count + 1)) or any(len(pair) != 2 for pair in rails.values()):
            raise events.EventError(f"{waveforms}: {ring} is not probed on both rails of stages 1 to {count}")
        members = [name for name in probed if name.startswith(ring + "_") or name.startswith("x" + ring + "_")]
        for name in members:
            moves = events.crossings(time, waves[f"v({name})"], vdd / 2)
            if moves and moves[-1][0] > quiet_from:
                raise events.EventError(f"{ring} has not stalled: {name} moves at {moves[-1][0] * 1e9:.3f} ns")
        held[ring] = sum(1 for pair in rails.values()
                         if any(waves[f"v({name})"][-1] > vdd / 2 for name in pair))
        if any(all(waves[f"v({name})"][-1] > vdd / 2 for name in pair) for pair in rails.values()):
            raise events.EventError(f"{ring}: a stage ends with both rails high")
    return held
