"""Figures of the wchb, ring and keeper benches, printed for sign-off from a run's waveforms.

    python -m umkeep.analysis cycle [DECK WAVEFORMS] [--vdd V] [--measured-at SIGNAL]
    python -m umkeep.analysis tokens [WAVEFORMS] [--vdd V]
    python -m umkeep.analysis keeper [FOLDER] [--vdd V]

Inside a bench's post step the files default to the run's own folder ($SIGNOFF_DIR) and the
supply to $SIGNOFF_VDD."""

import argparse
import os
import sys

from umkeep.analysis import cycle, events, keeper, ring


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
    held = commands.add_parser("keeper", help="fight ratios, switching and noise of the keeper bench")
    held.add_argument("folder", nargs="?", default=folder)
    held.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cycle":
            critical_cycle(arguments)
        elif arguments.command == "tokens":
            for name, count in ring.tokens(arguments.waveforms, supply(arguments.vdd)).items():
                print(f"tokens_{name[1:]} = {count}")
        else:
            for name, value in keeper.figures(arguments.folder, supply(arguments.vdd)).items():
                print(f"{name} = {value:.4g}")
    except (events.EventError, cycle.LogError, cycle.TraceError, keeper.KeeperError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
