"""Liberty tables of one cell at one corner, from the measured windows.

Where an arc has more than one side state, each point takes the slowest, as the arc's
missing `when` allows, and the slew and energy come from that same state."""

from umkeep.characterize import grid, plan

PICOJOULES_PER_NANOWATT_NANOSECOND = 1e-6


class TableError(Exception):
    """Measurements that leave a table entry empty."""


def worst(candidates, key):
    """The candidate with the greatest key; the first of equals."""
    if not candidates:
        raise TableError("no candidate to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if key(candidate) > key(best):
            best = candidate
    return best


def empty():
    return [[None] * len(grid.LOADS) for _ in grid.SLEWS]


def filled(table, name):
    for slew_index, row in enumerate(table):
        for load_index, entry in enumerate(row):
            if entry is None:
                raise TableError(f"{name} has no value at slew {grid.SLEWS[slew_index]} ns, load {grid.LOADS[load_index]} pF")
    return table


def sense(arc):
    """Liberty timing sense from the input edges that give each output edge."""
    pairs = {(entry, edge) for edge in ("rise", "fall") if edge in arc for entry in arc[edge]["inputs"]}
    if pairs <= {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    if pairs <= {("fall", "rise"), ("rise", "fall")}:
        return "negative_unate"
    return "non_unate"


def assemble(function, corner, groups, leakage):
    """groups: pin -> (events, {(slew index, load index): windows}); leakage: power per reachable state."""
    states = plan.leakage_states(function)
    leaking = dict(zip(states, leakage))
    arcs = {}
    hidden = {}
    capacitance = {}
    for pin, (events, points) in groups.items():
        candidates = {}
        quiet = {}
        charges = {"rise": [], "fall": []}
        for (slew_index, load_index), windows in points.items():
            for event, figures in zip(events, windows):
                if event.pin != pin:
                    continue
                edge = event.edge(function.names)
                energy = figures["energy"] - leaking[event.before] * figures["duration"] * PICOJOULES_PER_NANOWATT_NANOSECOND
                if (slew_index, load_index) == grid.MIDDLE:
                    charges[edge].append(figures["capacitance"])
                if not figures["outputs"]:
                    if load_index == 0:
                        quiet.setdefault((edge, slew_index), []).append(energy)
                    continue
                for output, measured in figures["outputs"].items():
                    entry = dict(measured, energy=energy, state=plan.when(function, event.before), input=edge)
                    candidates.setdefault((output, measured["edge"], slew_index, load_index), []).append(entry)

        for output in function.outputs:
            arc = {}
            for edge in ("rise", "fall"):
                tables = {"delay": empty(), "slew": empty(), "energy": empty()}
                states_used = set()
                inputs_used = set()
                for slew_index in range(len(grid.SLEWS)):
                    for load_index in range(len(grid.LOADS)):
                        found = candidates.get((output, edge, slew_index, load_index))
                        if not found:
                            continue
                        chosen = worst(found, lambda entry: entry["delay"])
                        for name in tables:
                            tables[name][slew_index][load_index] = chosen[name]
                        states_used.add(chosen["state"])
                        inputs_used.update(entry["input"] for entry in found)
                if states_used:
                    for name, table in tables.items():
                        filled(table, f"{function.name} {pin} to {output} {edge} {name}")
                    arc[edge] = dict(tables, states=sorted(states_used), inputs=sorted(inputs_used))
            if arc:
                arc["sense"] = sense(arc)
                arcs[(pin, output)] = arc

        for edge in ("rise", "fall"):
            row = [quiet.get((edge, slew_index)) for slew_index in range(len(grid.SLEWS))]
            if all(row):
                hidden[(pin, edge)] = [max(energies) for energies in row]
            elif any(row):
                raise TableError(f"{function.name} {pin} {edge}: hidden energy at some slews only")
        if not charges["rise"] or not charges["fall"]:
            raise TableError(f"{function.name} {pin}: no window at the middle point to read its capacitance from")
        rise = max(charges["rise"])
        fall = max(charges["fall"])
        if rise <= 0 or fall <= 0:
            raise TableError(f"{function.name} {pin}: the input source gives no charge on an edge "
                             f"({rise:.3g} pF rising, {fall:.3g} pF falling)")
        capacitance[pin] = {"rise": rise, "fall": fall, "both": (rise + fall) / 2}

    for pin in function.inputs:
        if not any(key[0] == pin for key in arcs):
            raise TableError(f"{function.name}: pin {pin} has no arc")
    return {
        "cell": function.name,
        "corner": vars(corner),
        "slews": list(grid.SLEWS),
        "loads": list(grid.LOADS),
        "arcs": [{"pin": pin, "output": output, **arc} for (pin, output), arc in arcs.items()],
        "hidden": [{"pin": pin, "edge": edge, "energy": values} for (pin, edge), values in hidden.items()],
        "capacitance": capacitance,
        "leakage": [{"when": plan.when(function, key), "power": power} for key, power in zip(states, leakage)],
    }
