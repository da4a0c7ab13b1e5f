"""Switch-level check of each cell's rules against its behaviour."""

import itertools
import sys
from pathlib import Path

from umkeep import prs

STEP_LIMIT = 64
CELLS = Path(__file__).resolve().parent.parent / "cells"


def guard(cell, node, edge):
    rule = cell.rule(node, edge)
    return None if rule is None else rule.guard


def conducts(tree, values):
    return 0 if tree is None else prs.evaluate(tree, values)


def resolve(up, down, previous, weak=None):
    """Value of a node from its pull-up and pull-down, either of which may be unknown.

    `weak` is the edge ("+" or "-") of a network that loses when both conduct."""
    outcomes = set()
    for pull_up in (0, 1) if up is None else (up,):
        for pull_down in (0, 1) if down is None else (down,):
            if pull_up and pull_down:
                outcomes.add({"+": 0, "-": 1}.get(weak))
            elif pull_up:
                outcomes.add(1)
            elif pull_down:
                outcomes.add(0)
            else:
                outcomes.add(previous)
    return outcomes.pop() if len(outcomes) == 1 else None


def settle(networks, values):
    """Settled values and None, or the last values and why they never settled.

    Every node steps from the same previous state. A fixed update order would hide a race
    between two nodes, so all delays are taken as equal and a race can show up as an oscillation."""
    seen = {tuple(values[node] for node in networks)}
    for _ in range(STEP_LIMIT):
        updated = dict(values)
        for node, (up, down, *weak) in networks.items():
            updated[node] = resolve(conducts(up, values), conducts(down, values), values[node], *weak)
        if updated == values:
            return values, None
        state = tuple(updated[node] for node in networks)
        if state in seen:
            return updated, "oscillate"
        seen.add(state)
        values = updated
    return values, f"do not settle within {STEP_LIMIT} steps"


def show(values, names):
    return " ".join(f"{name}={'X' if values[name] is None else values[name]}" for name in names)


def weak_edge(cell, node):
    for edge in "+-":
        rule = cell.rule(node, edge)
        if rule is not None and rule.weak:
            return edge
    return None


def networks(cell):
    """node -> (pull-up guard, pull-down guard, weak edge or None)."""
    return {node: (guard(cell, node, "+"), guard(cell, node, "-"), weak_edge(cell, node)) for node in cell.nodes}


def vectors_of(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def stored_starts(cell):
    """For each input vector: the vector, the outputs that the behaviour settles to from unknown
    outputs, the nodes that the rules settle to from unknown nodes, and why either did not settle.
    The nodes are None where the behaviour leaves an output unknown or does not settle."""
    rules = networks(cell)
    behaviour = {output: (cell.behaviour[output]["set"], cell.behaviour[output]["reset"]) for output in cell.outputs}
    for prefix in vectors_of(cell):
        stored, reason = settle(behaviour, {**prefix, **dict.fromkeys(cell.outputs)})
        if reason:
            yield prefix, stored, None, f"behaviour outputs {reason}"
            continue
        if any(stored[output] is None for output in cell.outputs):
            yield prefix, stored, None, None
            continue
        held, reason = settle(rules, {**prefix, **dict.fromkeys(cell.nodes)})
        yield prefix, stored, None if reason else held, reason and f"rules {reason}"


def stored_nodes(cell):
    """Settled node values of every stored state. Vectors whose rules do not settle are left to compare()."""
    found = []
    for _, _, held, _ in stored_starts(cell):
        if held is not None and held not in found:
            found.append(held)
    return found


def floating(cell):
    """node -> the first reachable settled state, shown, in which neither of its networks conducts.

    The states are those reached from every stored state through every input vector, and from
    each state reached in turn, so a node that floats only after some history is found too."""
    rules = networks(cell)
    order = stored_nodes(cell)
    seen = [dict(state) for state in order]
    found = {}
    for state in order:
        for node, (up, down, _) in rules.items():
            if node not in found and conducts(up, state) == 0 and conducts(down, state) == 0:
                found[node] = show(state, cell.inputs + cell.nodes)
        for vector in vectors_of(cell):
            after, reason = settle(rules, {**state, **vector})
            if not reason and after not in seen:
                seen.append(after)
                order.append(after)
    return found


def compare(cell):
    """Mismatches, and the stored output states that the vectors were applied from."""
    rules = networks(cell)
    behaviour = {output: (cell.behaviour[output]["set"], cell.behaviour[output]["reset"]) for output in cell.outputs}
    vectors = vectors_of(cell)
    found = []
    stored_states = []

    for prefix, stored, held, reason in stored_starts(cell):

        # stored state from an all-unknown start
        if reason:
            found.append(f"{cell.name}: prefix {show(prefix, cell.inputs)}: {reason}")
        if held is None:
            continue
        stored = {output: stored[output] for output in cell.outputs}
        if stored not in stored_states:
            stored_states.append(stored)

        # every vector from that state
        for vector in vectors:
            where = f"{cell.name}: stored {show(stored, cell.outputs)}, vector {show(vector, cell.inputs)}"
            wanted, reason = settle(behaviour, {**stored, **vector})
            if reason:
                found.append(f"{where}: behaviour outputs {reason}")
                continue
            given, reason = settle(rules, {**held, **vector})
            if reason:
                found.append(f"{where}: rules {reason}")
                continue
            for node, (up, down, weak) in rules.items():
                if conducts(up, given) == 1 and conducts(down, given) == 1:
                    if weak:
                        found.append(f"{where}: '{node}{weak}' is weak and still fights '{node}{'-' if weak == '+' else '+'}' once settled")
                    else:
                        found.append(f"{where}: '{node}+' and '{node}-' both conduct")
            wrong = [output for output in cell.outputs if wanted[output] is None or given[output] != wanted[output]]
            if wrong:
                found.append(f"{where}: rules give {show(given, wrong)}, behaviour gives {show(wanted, wrong)}")

    if not stored_states and not found:
        found.append(f"{cell.name}: no input vector fixes every output, so there is no stored state to start from")
    return list(dict.fromkeys(found)), stored_states


def run(cell):
    return compare(cell)[0]


def library():
    names = []
    for line in (CELLS / "LIBRARY").read_text().splitlines():
        name = line.split("#", 1)[0].strip()
        if name:
            names.append(str(CELLS / f"{name}.prs"))
    return names


def main(paths=None):
    failed = False

    if not paths:
        try:
            paths = library()
        except OSError as error:
            print(f"cannot read the cell list: {error}")
            return 1
        if not paths:
            print(f"no cells named in {CELLS / 'LIBRARY'}")
            return 1

    for path in paths:
        try:
            cell = prs.read(path)
        except prs.PrsError as error:
            print(error)
            failed = True
            continue
        except (OSError, UnicodeDecodeError) as error:
            print(f"{path}: cannot read: {error}")
            failed = True
            continue

        mismatches, stored_states = compare(cell)
        for mismatch in mismatches:
            print(mismatch)
        if mismatches:
            failed = True
            print(f"{cell.name}: fail, {len(mismatches)} found")
        else:
            print(f"{cell.name}: pass, {2 ** len(cell.inputs)} vectors from each of {len(stored_states)} stored states")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
