"""Figures of the wchb and ring benches, printed for sign-off from a run's waveforms.

    python -m umkeep.analysis cycle [DECK WAVEFORMS] [--vdd V] [--measured-at SIGNAL]
    python -m umkeep.analysis tokens [WAVEFORMS] [--vdd V]

Inside a bench's post step the files default to the run's own folder ($SIGNOFF_DIR) and the
supply to $SIGNOFF_VDD."""

import argparse
import os
import re
import sys

from umkeep.analysis import cycle, events
from umkeep.characterize import measure

# share of the run at its end in which a filled ring must not move
QUIET_SHARE = 0.25
STAGE = re.compile(r"^(r\d+)_d(\d+)_([tf])$")

def supply(given):
    if given is not None:
        return given
    if "SIGNOFF_VDD" not in os.environ:
        raise events.EventError("no supply given (--vdd or SIGNOFF_VDD)")
    return float(os.environ["SIGNOFF_VDD"])

def critical_cycle(arguments):
    log_path = os.path.join(os.path.dirname(arguments.waveforms) or ".", "events.txt")
    log = events.make_log(arguments.deck, arguments.waveforms, supply(arguments.vdd))
    cycle.write_log(log_path, log)
    measured_at = (arguments.measured_at, "rise") if arguments.measured_at else None
    critical = cycle.trace(cycle.read_log(log_path), measured_at=measured_at)

    path = " ".join(f"{event.node}{'+' if event.edge == 'rise' else '-'}" for event in critical.events)
    print(f"critical cycle: {path}")
    print(f"cycle_transitions = {critical.transitions}")
    print(f"cycle_summed_ps = {critical.summed * 1e12:.2f}")
    print(f"cycle_time_ps = {critical.period * 1e12:.2f}")
    print(f"cycle_error_pct = {critical.error_pct:.3f}")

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

def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(prog="python -m umkeep.analysis")
    commands = parser.add_subparsers(dest="command", required=True)
    traced = commands.add_parser("cycle", help="critical cycle of the wchb bench")
    traced.add_argument("deck", nargs="?", default=os.path.join(folder, "run.sp"))
    traced.add_argument("waveforms", nargs="?", default=os.path.join(folder, "wchb.txt"))
    traced.add_argument("--vdd", type=float)
    traced.add_argument("--measured-at", help="signal whose rising edges time the cycle")
    counted = commands.add_parser("tokens", help="tokens held by each stalled ring of the ring bench")
    counted.add_argument("waveforms", nargs="?", default=os.path.join(folder, "ring.txt"))
    counted.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cycle":
            critical_cycle(arguments)
        else:
            for ring, count in tokens(arguments.waveforms, supply(arguments.vdd)).items():
                print(f"tokens_{ring[1:]} = {count}")
    except (events.EventError, cycle.LogError, cycle.TraceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
