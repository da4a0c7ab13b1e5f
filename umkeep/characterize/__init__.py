"""Characterisation of cells on the netlists that sign-off extracts.

Each cell and corner gets one transient deck for each input pin, which steps through the
whole grid after loading the models once, and one leakage deck. Every deck runs in its
own folder in a pool, and the measured windows are assembled into Liberty tables."""

import json
import resource
import shutil
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from umkeep.characterize import deck, measure, plan, pool, tables
from umkeep.characterize.deck import Corner


class CharacterizeError(Exception):
    """A characterisation that stopped: a deck, run or measurement that failed, named by its path."""


@dataclass
class Task:
    function: plan.Function
    corner: Corner
    folder: str
    pin: str = None                      # None for the leakage deck
    events: list = field(default_factory=list)
    runs: list = field(default_factory=list)


def corners(limits, names):
    """Corners by name from the specification's [[corner]] tables."""
    with open(limits, "rb") as stream:
        table = tomllib.load(stream)
    known = {entry["name"]: entry for entry in table.get("corner", [])}
    found = []
    for name in names:
        if name not in known:
            raise CharacterizeError(f"{limits}: no corner named '{name}'")
        entry = known[name]
        found.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return found


def prepare(function, corner, netlist, out):
    """Folders and decks of one cell at one corner."""
    tasks = []
    base = Path(out) / corner.name / function.name
    if base.exists():
        shutil.rmtree(base)
    for pin in function.inputs:
        events = plan.sequence(function, pin)
        text, runs = deck.transient(function, corner, netlist, pin, events)
        folder = base / f"pin_{pin}"
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        tasks.append(Task(function, corner, str(folder), pin, events, runs))
    folder = base / "leakage"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.leakage(function, corner, netlist, plan.leakage_states(function)))
    tasks.append(Task(function, corner, str(folder)))
    return tasks


def work(task):
    """Run one deck and measure it; every failure names the deck."""
    try:
        timing = pool.simulate(Path(task.folder) / "deck.sp")
        if task.pin is None:
            figures = measure.leakage(task.function, plan.leakage_states(task.function),
                                      f"{task.folder}/leakage.txt", task.corner.vdd)
        else:
            figures = {}
            for run in task.runs:
                windows = measure.point(task.function, task.events, run, task.folder, task.corner.vdd)
                figures[(run["slew_index"], run["load_index"])] = windows
    except (pool.RunError, measure.MeasureError) as error:
        raise CharacterizeError(f"{task.folder}/deck.sp: {error}") from None
    return figures, timing


def characterize(cells, chosen, out):
    """cells: (Function, netlist path) pairs. Writes out/CORNER/CELL.json; returns the results."""
    begin = time.monotonic()
    tasks = []
    for corner in chosen:
        for function, netlist in cells:
            tasks += prepare(function, corner, netlist, out)
    done = pool.run(tasks, work)

    # the pool's workers have been reaped, so their CPU time and their ngspice runs' count here
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"characterised {len(cells)} cells at {len(chosen)} corners: {len(tasks)} decks, "
          f"{cpu / 60:.2f} CPU-minutes, {time.monotonic() - begin:.1f} s wall, {pool.workers()} workers")

    results = []
    for corner in chosen:
        for function, _ in cells:
            mine = [(task, figures, timing) for task, (figures, timing) in zip(tasks, done)
                    if task.corner is corner and task.function is function]
            groups = {task.pin: (task.events, figures) for task, figures, _ in mine if task.pin is not None}
            leakage = next(figures for task, figures, _ in mine if task.pin is None)
            try:
                result = tables.assemble(function, corner, groups, leakage)
            except tables.TableError as error:
                raise CharacterizeError(f"{out}/{corner.name}/{function.name}: {error}") from None
            result["runs"] = [timing for _, _, timing in mine]
            path = Path(out) / corner.name / f"{function.name}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            results.append(result)
    return results
