"""Switch-level evaluation of a cell's networks: three-valued guards, settling and the states it reaches.

It reads a cell's rules and behaviour by their attributes alone and imports nothing of the
package, so the reader, which judges staticizers by it, and the check both sit above it."""

import itertools

STEP_LIMIT = 64


def evaluate(tree, values):
    """Three-valued evaluation; values maps names to 0, 1 or None (unknown)."""
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "not":
        value = evaluate(tree[1], values)
        return None if value is None else 1 - value
    results = [evaluate(child, values) for child in tree[1]]
    if kind == "and":
        if 0 in results:
            return 0
        return None if None in results else 1
    if 1 in results:
        return 1
    return None if None in results else 0


def guard(cell, node, edge):
    rule = cell.rule(node, edge)
    return None if rule is None else rule.guard


def conducts(tree, values):
    return 0 if tree is None else evaluate(tree, values)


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
    """Settled node values of every stored state. Vectors whose rules do not settle are left to check.compare()."""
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
