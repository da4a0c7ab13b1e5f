import heapq
import itertools
from dataclasses import replace
from pathlib import Path

import pytest

from umkeep.analysis.cycle import Event, Log, LogError, TraceError, cause, read_log, trace, write_log

CASES = Path(__file__).parent / "cases" / "analysis"


def case(name):
    return str(CASES / f"{name}.txt")


def nodes_of(cycle):
    return {event.node for event in cycle.events}


# gate functions of the input values and the gate's own value

def inverter(value, own):
    return 1 - value


def buffer(value, own):
    return value


def c_element(first, second, own):
    return first if first == second else own


def inverted_c(first, second, own):
    return 1 - first if first == second else own


def nor(first, second, own):
    return 1 - (first | second)


def simulate(gates, delays, start, count, signals=None):
    """Log of the first `count` events of a hazard-free netlist of gates.

    gates maps a node to its inputs and function, and delays gives each node's delay in ps, or a
    (rise, fall) pair. Times are kept in whole ps, so equal paths tie exactly."""
    readers = {name: [] for name in gates}
    for name, (fan_in, _) in gates.items():
        for source in fan_in:
            readers[source].append(name)
    values = dict(start)
    pending = {}
    queue = []
    order = itertools.count()

    def evaluate(name, now):
        fan_in, function = gates[name]
        target = function(*(values[source] for source in fan_in), values[name])
        if name in pending:
            assert target == pending[name], f"{name} would glitch at {now} ps"
        elif target != values[name]:
            delay = delays[name]
            rise, fall = delay if isinstance(delay, tuple) else (delay, delay)
            pending[name] = target
            heapq.heappush(queue, (now + (rise if target else fall), next(order), name, target))

    for name in gates:
        evaluate(name, 0)
    events = []
    while len(events) < count:
        now, _, name, target = heapq.heappop(queue)
        del pending[name]
        values[name] = target
        events.append(Event(now * 1e-12, name, "rise" if target else "fall"))
        for reader in readers[name]:
            evaluate(reader, now)

    inputs = {name: tuple(fan_in) for name, (fan_in, _) in gates.items()}
    return Log(inputs, {name: (signals or {}).get(name, name) for name in gates}, events)


def ring_oscillator(delays):
    gates = {"a": (("c",), inverter), "b": (("a",), inverter), "c": (("b",), inverter)}
    return simulate(gates, dict(zip("abc", delays)), {"a": 0, "b": 1, "c": 0}, 60)


def two_loops(single, each):
    """A C-element whose output returns to it through one inverter and through a chain of three."""
    gates = {"y": (("a", "b3"), c_element), "a": (("y",), inverter),
             "b1": (("y",), inverter), "b2": (("b1",), inverter), "b3": (("b2",), inverter)}
    delays = {"y": 10, "a": single, "b1": each, "b2": each, "b3": each}
    return simulate(gates, delays, {"y": 0, "a": 1, "b1": 1, "b2": 0, "b3": 1}, 80)


def wchb(stages, delay, environment, count):
    """Dataless WCHB pipeline with an eager source (Lr follows Le) and sink (Re is ~Rr)."""
    gates = {"source.Lr": (("stage1.Le",), buffer), "sink.Re": ((f"stage{stages}.Rr",), inverter)}
    start = {"source.Lr": 0, "sink.Re": 1}
    delays = {"source.Lr": environment, "sink.Re": environment}
    for stage in range(1, stages + 1):
        left = "source.Lr" if stage == 1 else f"stage{stage - 1}.Rr"
        right = "sink.Re" if stage == stages else f"stage{stage + 1}.Le"
        gates[f"stage{stage}._Rr"] = ((right, left), inverted_c)
        gates[f"stage{stage}.Rr"] = ((f"stage{stage}._Rr",), inverter)
        gates[f"stage{stage}.Le"] = ((f"stage{stage}.Rr",), inverter)
        start.update({f"stage{stage}._Rr": 1, f"stage{stage}.Rr": 0, f"stage{stage}.Le": 1})
        delays.update({f"stage{stage}._Rr": delay, f"stage{stage}.Rr": delay, f"stage{stage}.Le": delay})
    return simulate(gates, delays, start, count)


# known cycles

def test_ring_oscillator_cycle_is_both_edges_of_every_inverter():
    cycle = trace(ring_oscillator((30, 50, 70)))
    assert cycle.transitions == 6
    assert len(cycle.events) == 7
    assert cycle.events[0].node == cycle.events[-1].node
    assert nodes_of(cycle) == {"a", "b", "c"}
    assert cycle.summed == pytest.approx(2 * 150e-12)
    assert cycle.period == pytest.approx(300e-12)
    assert cycle.error_pct < 1e-6


# delay of the single inverter, of each of the three, and the slower loop's cycle
@pytest.mark.parametrize("single, each, transitions, nodes, period", [
    (200, 20, 4, {"y", "a"}, 2 * (10 + 200)),
    (20, 200, 8, {"y", "b1", "b2", "b3"}, 2 * (10 + 3 * 200)),
])
def test_trace_takes_the_slower_loop(single, each, transitions, nodes, period):
    cycle = trace(two_loops(single, each))
    assert cycle.transitions == transitions
    assert nodes_of(cycle) == nodes
    assert cycle.period == pytest.approx(period * 1e-12)
    assert cycle.error_pct < 1e-6


def test_dual_rail_cycle_counts_one_token():
    log = read_log(case("dual_rail"))
    cycle = trace(log)
    assert cycle.transitions == 6
    assert nodes_of(cycle) >= {"a", "b"}
    assert cycle.period == pytest.approx(200e-12)
    assert cycle.error_pct < 1e-6

    # Without the grouping the count doubles. The error shows it only when the log ends on a node
    # that moves every token, because a rail's own period is two tokens.
    ungrouped = replace(log, signals={name: name for name in log.inputs})
    on_b = trace(ungrouped)
    assert on_b.transitions == 12
    assert nodes_of(on_b) == {"a", "b", "s.t", "s.f"}
    assert on_b.error_pct == pytest.approx(100)
    on_rail = trace(replace(ungrouped, events=ungrouped.events[:-1]))
    assert on_rail.events[-1].node == "s.t"
    assert on_rail.transitions == 12
    assert on_rail.error_pct < 1e-6


def test_wchb_pipeline_matches_the_hand_count(tmp_path):
    log = wchb(stages=4, delay=100, environment=20, count=600)
    path = tmp_path / "wchb.txt"
    write_log(path, log)
    cycle = trace(read_log(path))

    # hand count from Quasi-delay-insensitive circuit, section "Weak condition half buffer (WCHB)"
    assert cycle.transitions == 10
    assert cycle.period == pytest.approx(1000e-12)
    assert cycle.error_pct < 2
    assert all(event.node.startswith("stage") for event in cycle.events)


# cause of an event

def test_cause_takes_the_later_of_simultaneous_inputs():
    inputs = {"a": (), "b": (), "y": ("a", "b")}
    signals = {name: name for name in inputs}
    together = Log(inputs, signals, [Event(10e-12, "b", "rise"), Event(10e-12, "a", "rise"),
                                     Event(20e-12, "y", "rise")])
    assert together.events[cause(together, 2)].node == "a"
    swapped = replace(together, events=[together.events[1], together.events[0], together.events[2]])
    assert swapped.events[cause(swapped, 2)].node == "b"

    # an input at the same time as the event is not its cause
    same_time = [Event(10e-12, "a", "rise"), Event(10e-12, "y", "rise")]
    assert cause(Log(inputs, signals, same_time), 1) is None


# known misses

@pytest.mark.xfail(strict=True, reason="a nor2 output falls on its first rising input, "
                   "and the tracer takes the last input to move before it")
def test_or_causal_gate_takes_the_first_input():
    # x falls 15 ps after a rises, and the b chain rises in between, so b2 is not the cause
    gates = {"x": (("a", "b2"), nor), "a": (("x",), buffer),
             "b1": (("x",), buffer), "b2": (("b1",), buffer)}
    delays = {"x": 15, "a": (10, 200), "b1": (6, 10), "b2": (6, 10)}
    log = simulate(gates, delays, {"x": 0, "a": 0, "b1": 0, "b2": 0}, 60)
    cycle = trace(log)
    assert cycle.period == pytest.approx(240e-12)
    assert nodes_of(cycle) == {"x", "a"}
    assert cycle.transitions == 4


@pytest.mark.xfail(strict=True, reason="an output that crosses half the supply before its last input "
                   "does is credited to an earlier input")
def test_negative_delay_keeps_the_late_input():
    # a's crossings are moved 15 ps late, so y crosses 5 ps before the input that switched it
    log = two_loops(200, 20)
    late = [replace(event, time=event.time + 15e-12) if event.node == "a" else event for event in log.events]
    log.events = sorted(late, key=lambda event: event.time)
    cycle = trace(log)
    assert cycle.period == pytest.approx(420e-12)
    assert nodes_of(cycle) == {"y", "a"}
    assert cycle.transitions == 4


# measured period

def test_periods_need_one_more_event_than_intervals():
    log = read_log(case("ring"))
    cycle = trace(log, periods=3)
    assert cycle.transitions == 4
    assert cycle.summed == pytest.approx(200e-12)
    assert cycle.period == pytest.approx(200e-12)

    log.events.pop()
    with pytest.raises(TraceError, match="occurs 3 times .* 3 periods need 4"):
        trace(log, periods=3)


def test_chain_with_no_loop_fails():
    with pytest.raises(TraceError, match="never repeat"):
        trace(read_log(case("no_cycle")))


# reading and writing

# name, line, words the message must hold
FAULTS = [
    ("truncated", 5, "no end line"),
    ("garbled_time", 4, "cannot read time '1OOe-12'"),
    ("garbled_record", 4, "unknown record 'evnet'"),
    ("garbled_edge", 4, "edge 'up' is neither rise nor fall"),
    ("unknown_node", 4, "event on 'z', which has no node line"),
    ("unknown_input", 2, "input 'w' of node 'y' is not a node"),
    ("declared_twice", 3, "node 'x' is declared again, first on line 1"),
    ("out_of_order", 5, "time 1e-10 s is before the event on line 4"),
    ("repeated_edge", 5, "node 'x' has two rise events in a row"),
    ("wrong_count", 6, "end line counts 4 events, but the log holds 3"),
    ("after_end", 6, "text after the end line on line 5"),
    ("no_events", 3, "the log holds no events"),
]


@pytest.mark.parametrize("name, line, words", FAULTS)
def test_fault_names_file_and_line(name, line, words):
    with pytest.raises(LogError) as caught:
        read_log(case(name))
    assert str(caught.value).startswith(f"{case(name)}:{line}: ")
    assert words in str(caught.value)
    assert caught.value.line == line


def test_missing_file_fails(tmp_path):
    with pytest.raises(LogError, match="No such file"):
        read_log(tmp_path / "absent.txt")


def test_write_then_read_gives_the_same_log(tmp_path):
    log = Log({"in.t": (), "in.f": (), "y": ("in.t", "in.f")}, {"in.t": "in", "in.f": "in", "y": "y"},
              [Event(1e-9 / 3, "in.t", "rise"), Event(0.1e-9 + 0.2e-9 + 0.1e-9, "y", "fall"),
               Event(7e-10, "in.t", "fall"), Event(1.1e-9, "y", "rise")])
    path = tmp_path / "round.txt"
    write_log(path, log)
    assert read_log(path) == log

    written = read_log(case("dual_rail"))
    write_log(path, written)
    assert read_log(path) == written


# cycle time measured elsewhere

def test_cycle_time_measured_on_another_signal():
    log = ring_oscillator((30, 50, 70))
    assert trace(log, measured_at=("b", "fall")).period == pytest.approx(300e-12)
    with pytest.raises(TraceError, match="no signal nowhere"):
        trace(log, measured_at=("nowhere", "rise"))
