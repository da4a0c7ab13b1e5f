"""Critical cycle of a simulated pipeline, traced back through each event's last-arriving input.

An event log is plain text, one record a line, and holds every node's fan-in and the times at
which each node crossed half the supply. Blank lines and lines starting with # are ignored.

    node NAME SIGNAL INPUT ...    every node, with its signal and fan-in (none when driven from outside)
    event TIME NAME EDGE          TIME in seconds, EDGE is rise or fall, in time order
    end COUNT                     the last line, with the number of event lines

Nodes that stand for one thing, such as the two rails of a dual-rail channel, share a signal, and
an ungrouped node gives its own name as its signal. An event's key is its signal and edge.
"""

import math
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")


class LogError(ValueError):
    """An event log that cannot be read or disagrees with itself, named by file and line."""

    def __init__(self, message, line=None):
        super().__init__(message)
        self.line = line


class TraceError(ValueError):
    """A log in which no steady cycle can be traced."""


@dataclass(frozen=True)
class Event:
    time: float                          # s
    node: str
    edge: str                            # rise or fall


@dataclass
class Log:
    inputs: dict[str, tuple[str, ...]]   # every node's fan-in
    signals: dict[str, str]              # every node's signal
    events: list[Event]                  # in time order


@dataclass
class Cycle:
    events: list[Event]                  # in time order, the first and last with the same key
    transitions: int
    summed: float                        # s, the delays along the cycle
    period: float                        # s, the measured cycle time
    error_pct: float


def key(log, event):
    return log.signals[event.node], event.edge


# reading and writing

def read_log(path):
    """The Log in a file, checked for consistency."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None

    def fail(line, message):
        raise LogError(f"{path}:{line}: {message}", line)

    inputs, signals, node_lines = {}, {}, {}
    events, event_lines = [], []
    previous_edge = {}
    count = end = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if end is not None:
            fail(number, f"text after the end line on line {end}")
        record = words[0]

        if record == "node":
            if len(words) < 3:
                fail(number, f"cannot read node line '{line.strip()}'")
            name = words[1]
            if name in inputs:
                fail(number, f"node '{name}' is declared again, first on line {node_lines[name]}")
            inputs[name], signals[name], node_lines[name] = tuple(words[3:]), words[2], number

        elif record == "event":
            if len(words) != 4:
                fail(number, f"cannot read event line '{line.strip()}'")
            try:
                time = float(words[1])
            except ValueError:
                time = math.nan
            if not math.isfinite(time):
                fail(number, f"cannot read time '{words[1]}'")
            name, edge = words[2], words[3]
            if edge not in EDGES:
                fail(number, f"edge '{edge}' is neither rise nor fall")
            if events and time < events[-1].time:
                fail(number, f"time {time:.6g} s is before the event on line {event_lines[-1]}")
            if previous_edge.get(name) == edge:
                fail(number, f"node '{name}' has two {edge} events in a row")
            previous_edge[name] = edge
            events.append(Event(time, name, edge))
            event_lines.append(number)

        elif record == "end":
            if len(words) != 2 or not words[1].isdigit():
                fail(number, f"cannot read end line '{line.strip()}'")
            count, end = int(words[1]), number

        else:
            fail(number, f"unknown record '{record}'")

    # whole-log checks
    if end is None:
        fail(max(len(lines), 1), "no end line, so the log is truncated")
    if count != len(events):
        fail(end, f"end line counts {count} events, but the log holds {len(events)}")
    if not events:
        fail(end, "the log holds no events")
    for name, fan_in in inputs.items():
        for source in fan_in:
            if source not in inputs:
                fail(node_lines[name], f"input '{source}' of node '{name}' is not a node")
    for event, number in zip(events, event_lines):
        if event.node not in inputs:
            fail(number, f"event on '{event.node}', which has no node line")
    return Log(inputs, signals, events)


def write_log(path, log):
    """Write a Log in the form that read_log reads."""
    lines = [" ".join(("node", name, log.signals[name]) + tuple(fan_in)) for name, fan_in in log.inputs.items()]
    # repr keeps every digit, so the times read back exactly
    lines += [f"event {event.time!r} {event.node} {event.edge}" for event in log.events]
    lines.append(f"end {len(log.events)}")
    Path(path).write_text("\n".join(lines) + "\n")


# cause and cycle

def cause(log, index):
    """Index of the latest event of the node's inputs strictly before event `index`, or None.

    Inputs that move at the same time are told apart by their place in the log, and the one
    written later is taken."""
    event = log.events[index]
    fan_in = log.inputs[event.node]
    for earlier in range(index - 1, -1, -1):
        candidate = log.events[earlier]
        if candidate.node in fan_in and candidate.time < event.time:
            return earlier
    return None


def periodic(keys):
    """Least start, then least span, at which `keys` repeat for one whole further span."""
    for start in range(len(keys)):
        for span in range(1, (len(keys) - start) // 2 + 1):
            if keys[start] != keys[start + span]:
                continue
            if keys[start:start + span] == keys[start + span:start + 2 * span]:
                return start, span
    return None


def trace(log, periods=4, measured_at=None):
    """The steady cycle behind the log's last event, timed against the last `periods` cycles.

    The causes are followed back from the last event until their keys repeat for one whole
    further cycle, and the repeat nearest the end of the log is taken. The cycle time is
    measured on `measured_at`, a (signal, edge) key such as the sink's acknowledge, or else on
    the cycle's own key."""
    chain = [len(log.events) - 1]
    while (earlier := cause(log, chain[-1])) is not None:
        chain.append(earlier)
    keys = [key(log, log.events[index]) for index in chain]

    found = periodic(keys)
    if found is None:
        last = log.events[chain[0]]
        raise TraceError(f"the {len(chain)} causes behind {last.node} {last.edge} at {last.time:.6g} s "
                         f"never repeat")
    start, span = found
    events = [log.events[index] for index in reversed(chain[start:start + span + 1])]
    summed = events[-1].time - events[0].time

    # measured period, up to the cycle's newest event
    reference = measured_at or keys[start]
    if reference[0] not in log.signals.values() or reference[1] not in EDGES:
        raise TraceError(f"no signal {reference[0]} with edge {reference[1]} to measure the cycle time on")
    newest = chain[start]
    same = [event.time for event in log.events[:newest + 1] if key(log, event) == reference]
    if len(same) < periods + 1:
        signal, edge = reference
        raise TraceError(f"{signal} {edge} occurs {len(same)} times up to {events[-1].time:.6g} s, "
                         f"and {periods} periods need {periods + 1}")
    period = (same[-1] - same[-1 - periods]) / periods
    if period <= 0:
        raise TraceError(f"{reference[0]} {reference[1]} repeats with no time between")
    return Cycle(events, span, summed, period, 100 * abs(summed - period) / period)
