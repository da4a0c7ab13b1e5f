"""Runs decks side by side: one worker per core, each deck in its own folder, ngspice single-threaded.

This is the only place that knows how many cores there are."""

import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error\b|timestep too small|could not find a valid modelname|no such vector|"
                     r"cannot open|singular matrix|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    """A deck that ngspice could not run, named by its path."""


def workers():
    return int(os.environ.get("UMKEEP_JOBS") or os.cpu_count() or 1)


def simulate(deck):
    """Run one deck in its folder; the wall and CPU seconds it took."""
    deck = Path(deck)
    # ngspice also splits its own parsing over threads unless told not to
    (deck.parent / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = os.times()
    begin = time.monotonic()
    with open(deck.parent / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    text = (deck.parent / "run.log").read_text(errors="replace")
    found = FAILURE.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise RunError(f"{deck}: ngspice failed ({reason}); see {deck.parent / 'run.log'}")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return {"deck": str(deck), "wall_s": time.monotonic() - begin, "cpu_s": cpu}


def run(tasks, worker):
    """worker(task) for every task, in a pool; results in task order. The first failure stops the rest."""
    if not tasks:
        return []
    with ProcessPoolExecutor(max_workers=min(workers(), len(tasks))) as pool:
        futures = [pool.submit(worker, task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
