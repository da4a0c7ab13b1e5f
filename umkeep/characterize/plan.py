"""Arcs, input sequences and leakage states of a cell, taken from its behaviour alone.

A state is the value of every input and output. Moving one input and letting the outputs
settle is an event; an event that changes an output is an arc, and one that leaves every
output still is a hidden transition. Each input pin gets one sequence of events that
starts where every output is decided by the inputs and visits every arc of that pin and
one hidden transition of each edge, so one transient covers the pin's group."""

import itertools
from dataclasses import dataclass

from umkeep import prs, switch


class PlanError(Exception):
    """A behaviour that gives no sequence: no decided start, no settled value, an arc out of reach."""


@dataclass(frozen=True)
class Event:
    pin: str
    before: tuple      # values in the order of Function.names
    after: tuple

    def edge(self, names):
        index = names.index(self.pin)
        return "rise" if self.after[index] else "fall"


@dataclass
class Function:
    """What characterisation needs of a cell: its subcircuit name, ports and behaviour."""
    name: str
    inputs: list
    outputs: list
    behaviour: dict

    @property
    def names(self):
        return list(self.inputs) + list(self.outputs)

    @classmethod
    def of(cls, source):
        return cls(source.full_name, list(source.inputs), list(source.outputs), source.behaviour)


@dataclass(frozen=True)
class Latch:
    output: str
    enable: str
    data: str


def latch(cell):
    """Output, enable and data of a cell that is one latch, open while its enable is high; None otherwise.

    The behaviour is compared with `Q set E & D`, `Q reset E & ~D` over every input value and
    held output, so any way of writing the same function is found."""
    if len(cell.inputs) != 2 or len(cell.outputs) != 1:
        return None
    output = cell.outputs[0]
    entry = cell.behaviour[output]
    for enable, data in itertools.permutations(cell.inputs):
        for values in itertools.product((0, 1), repeat=3):
            state = dict(zip((enable, data, output), values))
            wanted_set = state[enable] and state[data]
            wanted_reset = state[enable] and 1 - state[data]
            if (switch.evaluate(entry["set"], state), switch.evaluate(entry["reset"], state)) != (wanted_set, wanted_reset):
                break
        else:
            return Latch(output, enable, data)
    return None


def next_values(function, values):
    """Outputs after one step from `values`; None where set and reset meet."""
    result = dict(values)
    for output in function.outputs:
        result[output] = prs.next_value(function.behaviour, output, values)
        if result[output] is None:
            raise PlanError(f"{function.name}: '{output}' is set and reset at {show(function, values)}")
    return result


def settle(function, values):
    """Settled values of every output; outputs may read each other, so step until still."""
    seen = []
    for _ in range(len(function.outputs) + 2):
        updated = next_values(function, values)
        if updated == values:
            return values
        seen.append(updated)
        values = updated
    raise PlanError(f"{function.name}: outputs never settle from {show(function, seen[0])}")


def show(function, values):
    return " ".join(f"{name}={values[name]}" for name in function.names if name in values)


def state(function, values):
    return tuple(values[name] for name in function.names)


def values_of(function, key):
    return dict(zip(function.names, key))


def start(function):
    """The first input vector, counting up from all low, that decides every output."""
    for inputs in itertools.product((0, 1), repeat=len(function.inputs)):
        results = set()
        for held in itertools.product((0, 1), repeat=len(function.outputs)):
            values = dict(zip(function.inputs, inputs)) | dict(zip(function.outputs, held))
            results.add(state(function, settle(function, values)))
        if len(results) == 1:
            return results.pop()
    raise PlanError(f"{function.name}: no input vector decides every output, so no run can start in a known state")


def move(function, key, pin):
    values = values_of(function, key)
    values[pin] = 1 - values[pin]
    return Event(pin, key, state(function, settle(function, values)))


def reachable(function):
    """Every state reached from the start by moving one input at a time, in breadth-first order."""
    first = start(function)
    order = [first]
    seen = {first}
    for key in order:
        for pin in function.inputs:
            event = move(function, key, pin)
            if event.after not in seen:
                seen.add(event.after)
                order.append(event.after)
    return order


def changes(function, event):
    """(output, edge) for every output that the event moves."""
    moved = []
    for index, name in enumerate(function.names):
        if name in function.outputs and event.before[index] != event.after[index]:
            moved.append((name, "rise" if event.after[index] else "fall"))
    return moved


def events(function, pin):
    """Arc events of a pin, and its first hidden event of each edge, over every reachable state."""
    arcs = []
    hidden = {}
    for key in reachable(function):
        event = move(function, key, pin)
        if changes(function, event):
            arcs.append(event)
        else:
            hidden.setdefault(event.edge(function.names), event)
    return arcs, [hidden[edge] for edge in ("rise", "fall") if edge in hidden]


def path(function, source, target):
    """Fewest single-input moves from one state to another."""
    if source == target:
        return []
    previous = {source: None}
    frontier = [source]
    while frontier:
        following = []
        for key in frontier:
            for pin in function.inputs:
                event = move(function, key, pin)
                if event.after in previous:
                    continue
                previous[event.after] = event
                if event.after == target:
                    steps = []
                    while event is not None:
                        steps.append(event)
                        event = previous[event.before]
                    return steps[::-1]
                following.append(event.after)
        frontier = following
    raise PlanError(f"{function.name}: {show(function, values_of(function, target))} is out of reach")


def sequence(function, pin):
    """Events of one transient for a pin: each target event, reached by the fewest moves from the last.

    The nearest target is taken next, and ties go to the earlier target, so a sequence
    never depends on set order."""
    arcs, hidden = events(function, pin)
    if not arcs:
        raise PlanError(f"{function.name}: input '{pin}' moves no output from any reachable state")
    targets = arcs + hidden
    current = start(function)
    steps = []
    while targets:
        routes = [path(function, current, target.before) for target in targets]
        nearest = min(range(len(targets)), key=lambda index: len(routes[index]))
        target = targets.pop(nearest)
        steps += routes[nearest] + [target]
        current = target.after
    return steps


def leakage_states(function):
    """Every reachable state, each once, in breadth-first order."""
    return reachable(function)


def when(function, key):
    """Liberty condition of a state; held outputs are named as themselves."""
    values = values_of(function, key)
    return "&".join(name if values[name] else f"!{name}" for name in function.names)
