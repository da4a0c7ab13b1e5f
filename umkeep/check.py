"""Switch-level check of each cell's rules against its behaviour."""

import sys
from pathlib import Path

from umkeep import prs, switch

CELLS = Path(__file__).resolve().parent.parent / "cells"


def compare(cell):
    """Mismatches, and the stored output states that the vectors were applied from."""
    rules = switch.networks(cell)
    behaviour = {output: (cell.behaviour[output]["set"], cell.behaviour[output]["reset"]) for output in cell.outputs}
    vectors = switch.vectors_of(cell)
    found = []
    stored_states = []

    for prefix, stored, held, reason in switch.stored_starts(cell):

        # stored state from an all-unknown start
        if reason:
            found.append(f"{cell.name}: prefix {switch.show(prefix, cell.inputs)}: {reason}")
        if held is None:
            continue
        stored = {output: stored[output] for output in cell.outputs}
        if stored not in stored_states:
            stored_states.append(stored)

        # every vector from that state
        for vector in vectors:
            where = f"{cell.name}: stored {switch.show(stored, cell.outputs)}, vector {switch.show(vector, cell.inputs)}"
            wanted, reason = switch.settle(behaviour, {**stored, **vector})
            if reason:
                found.append(f"{where}: behaviour outputs {reason}")
                continue
            given, reason = switch.settle(rules, {**held, **vector})
            if reason:
                found.append(f"{where}: rules {reason}")
                continue
            for node, (up, down, weak) in rules.items():
                if switch.conducts(up, given) == 1 and switch.conducts(down, given) == 1:
                    if weak:
                        found.append(f"{where}: '{node}{weak}' is weak and still fights '{node}{'-' if weak == '+' else '+'}' once settled")
                    else:
                        found.append(f"{where}: '{node}+' and '{node}-' both conduct")
            wrong = [output for output in cell.outputs if wanted[output] is None or given[output] != wanted[output]]
            if wrong:
                found.append(f"{where}: rules give {switch.show(given, wrong)}, behaviour gives {switch.show(wanted, wrong)}")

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
