"""Setup, hold and least GATE pulse of a latch, each found by bisection on transient trials.

A trial starts with the latch open and D at its old value, makes two to four input edges, and
is judged on Q once the last edge has been over for 2 ns, never at Q's first crossing, because
near the limit Q can reach the rail and still fall back. Each trial's time depends on the
last one's result, so the trials run one after another in a single ngspice session."""

import functools
from dataclasses import dataclass

from umkeep.characterize import deck, grid, measure, tables

# trial timing, in ns
SETTLE = 2.0         # from the end of the last ramp to the judging of Q
PREPARE = 0.5        # between the edges that set up a pulse trial
CLEAR = 0.2          # from a closed GATE to the start of D's ramp, where D misses it

# criteria, in shares
STORED = 0.1         # of the supply, that Q may be from its rail when judged
DEGRADE = 0.1        # growth of the delay from D to Q over its value with D early
GLITCH = 0.1         # of the supply, that a holding Q may move

RESOLUTION = 2e-3    # ns, the width at which a bisection closes
STEPS = 12           # halvings, enough for an 8 ns bracket at that width
REACH = 0.016        # ns, the first step of a search from a guess

# one session measures the setup and hold of each edge of D, then the pulse width
TABLES = ("rise", "fall", "pulse")

# A trial is judged on Q's settled value and on the growth of a delay of several hundred ps,
# so it takes longer steps than the delay tables, at half the cost. Against 5 ps steps, 20 ps
# moved dicelat_1's and dlxtp_1's setup, hold and pulse width by at most 2.2 ps at tt_025C_1v80
# and ss_100C_1v60, about the bisection's resolution, and by up to 15 ps (1.6%) at ff_n40C_1v95.
MAXIMUM_STEP = "20p"
TRIAL_DATA = "trial.txt"


class ConstraintError(measure.MeasureError):
    """A bisection that does not bracket its edge or does not close, or a trial that starts in the wrong state."""


@dataclass(frozen=True)
class Trial:
    start: tuple     # (pin, level) of every input before the first edge
    edges: tuple     # (pin, ns of the 50% point, slew in ns); each pin's edges in time order

    def ramp(self, index):
        """Begin and end of one edge's ramp, in ns."""
        _, middle, slew = self.edges[index]
        return middle - grid.ramp(slew) / 2, middle + grid.ramp(slew) / 2

    @property
    def judge(self):
        return max(self.ramp(index)[1] for index in range(len(self.edges))) + SETTLE

    @property
    def stop(self):
        return round(self.judge + deck.TAIL, 6)


def place(start, edges):
    """A trial whose first ramp begins after the deck's rest."""
    earliest = min(middle - grid.ramp(slew) / 2 for _, middle, slew in edges)
    shift = deck.START - earliest
    return Trial(tuple(start.items()), tuple((pin, middle + shift, slew) for pin, middle, slew in edges))


def points(trial, pin):
    """PWL points (ns, share of the supply) of one input, the sum of its ramps, so a pulse shorter than its edges is a triangle."""
    first = dict(trial.start)[pin]
    level = first
    ramps = []
    for index, (name, _, _) in enumerate(trial.edges):
        if name == pin:
            ramps.append((*trial.ramp(index), 1 if level == 0 else -1))
            level = 1 - level

    def share(time):
        total = first + sum(sign * min(max((time - begin) / (end - begin), 0.0), 1.0) for begin, end, sign in ramps)
        return min(max(total, 0.0), 1.0)

    times = sorted({0.0} | {time for begin, end, _ in ramps for time in (begin, end)})
    return [(time, share(time)) for time in times]


def runner(session, function, vdd):
    """simulate(trial) -> waveforms, run on a session that has loaded the constraint deck."""
    names = [f"v({name.lower()})" for name in function.names]
    path = session.deck.parent / TRIAL_DATA
    session.command(["set wr_singlescale", "set wr_vecnames"])

    def simulate(trial):
        lines = [f"alter @v{pin.lower()}[pwl] = [ {deck.pwl(points(trial, pin), vdd)} ]" for pin in function.inputs]
        lines += [f"tran 1p {trial.stop:.6f}n 0 {MAXIMUM_STEP}", f"wrdata {TRIAL_DATA} {' '.join(names)}", "destroy all"]
        path.unlink(missing_ok=True)
        session.command(lines)
        return measure.read_run(path, names, trial.stop)
    return simulate


# judging a trial

def wave(waves, pin):
    return waves[f"v({pin.lower()})"]


def holds(waves, pin, level, when, vdd):
    """Whether the pin stands within STORED of the level's rail at `when` ns."""
    return abs(measure.value_at(waves["time"], wave(waves, pin), when * 1e-9) - level * vdd) <= STORED * vdd


def opened(waves, trial, latch, level, vdd):
    """A trial whose Q does not start at `level` proves nothing, so it stops the bisection."""
    if not holds(waves, latch.output, level, deck.START, vdd):
        found = measure.value_at(waves["time"], wave(waves, latch.output), deck.START * 1e-9)
        raise ConstraintError(f"{latch.output} starts the trial at {found:.3f} V, not at {level * vdd:.3f} V")


def crossing(waves, pin, rising, begin, end, vdd, final=False):
    """Time in ns at which the pin passes half the supply, between `begin` and `end` ns."""
    return measure.crossing(waves["time"], wave(waves, pin), grid.DELAY_LEVEL * vdd, rising,
                            begin * 1e-9, end * 1e-9, final) * 1e9


def delay(trial, waves, latch, vdd, new):
    """Delay in ns from D's 50% point to Q's last crossing of half the supply, or None where Q
    does not hold the new value when judged. D's edge is the trial's second."""
    if not holds(waves, latch.output, new, trial.judge, vdd):
        return None
    begin, end = trial.ramp(1)
    data_time = crossing(waves, latch.data, bool(new), begin, end, vdd)
    return crossing(waves, latch.output, bool(new), begin, trial.judge, vdd, final=True) - data_time


def grown(found, reference):
    return found > (1 + DEGRADE) * reference


def disturbed(trial, waves, latch, vdd, old):
    """None where Q holds the old value when judged and has stayed within GLITCH of its rail
    since the trial began; "lost" or "glitch" otherwise."""
    if not holds(waves, latch.output, old, trial.judge, vdd):
        return "lost"
    time = waves["time"]
    inside = (time >= deck.START * 1e-9) & (time <= trial.judge * 1e-9)
    moved = abs(wave(waves, latch.output)[inside] - old * vdd).max(initial=0.0)
    return "glitch" if moved > GLITCH * vdd else None


# bisection

def bisect(outcome, passing, failing, resolution=RESOLUTION, steps=STEPS):
    """Offset nearest the edge at which outcome(offset) is still None, and the reason it gave just past the edge.

    outcome returns None where the cell works and a short reason where it does not. The two
    offsets must lie on either side of the edge, and the bracket must close to `resolution`
    within `steps` halvings."""
    reason = outcome(passing)
    if reason is not None:
        raise ConstraintError(f"the bisection's easy end, {passing:.4f} ns, already fails ({reason})")
    reason = outcome(failing)
    if reason is None:
        raise ConstraintError(f"the bisection's far end, {failing:.4f} ns, still works")
    for _ in range(steps):
        if abs(passing - failing) <= resolution:
            break
        middle = (passing + failing) / 2
        found = outcome(middle)
        if found is None:
            passing = middle
        else:
            failing, reason = middle, found
    if abs(passing - failing) > resolution:
        raise ConstraintError(f"the bisection is still {abs(passing - failing) * 1e3:.3g} ps wide "
                              f"({failing:.4f} to {passing:.4f} ns) after {steps} steps")
    return passing, reason


def search(outcome, passing, failing, guess, reach=REACH, resolution=RESOLUTION, steps=STEPS):
    """Offset nearest the edge at which outcome(offset) is still None, and the reason just past it, found from a guess.

    From the guess the search steps by `reach`, then
    twice that and so on, toward the failing end while the cell works and toward the passing end
    while it fails, until the edge is bracketed, and bisect closes the last step. The wide
    bracket (passing, failing) bounds the search, and an end of it on the wrong side of the
    edge fails as it does in bisect. Without a guess this is bisect alone."""
    if guess is None:
        return bisect(outcome, passing, failing, resolution, steps)
    judged = functools.cache(outcome)
    low, high = sorted((passing, failing))
    guess = min(max(guess, low), high)
    works = judged(guess) is None
    start, end = (guess, failing) if works else (guess, passing)
    direction = 1 if end > start else -1
    while True:
        probe = start + direction * reach
        if (end - probe) * direction <= 0:
            probe = end
        if (judged(probe) is None) != works or probe == end:
            break
        start = probe
        reach *= 2
    near, far = (start, probe) if works else (probe, start)
    return bisect(judged, near, far, resolution, steps)


# the three constraints

def race(simulate, latch, vdd, edge, gate_slew, data_slew):
    """run(lag) -> (trial, waveforms) with D's edge `lag` ns after GATE falls, 50% point to 50% point.

    Setup and hold are read from the same trials, and each lag is simulated once. Both
    bisections start from the same bracket, so they share every trial until the lag lands
    between the two edges."""
    new = 1 if edge == "rise" else 0

    @functools.cache
    def run(lag):
        trial = place({latch.data: 1 - new, latch.enable: 1},
                      [(latch.enable, 0.0, gate_slew), (latch.data, lag, data_slew)])
        waves = simulate(trial)
        opened(waves, trial, latch, 1 - new, vdd)
        return trial, waves
    return run


def bracket(gate_slew, data_slew):
    """Lags at which D's ramp ends SETTLE before GATE's begins, and begins CLEAR after GATE's has ended.

    The early end, where the reference delay is taken, gives Q the whole settling time,
    because the DICE write is slow at ss_100C_1v60: on dicelat_1's extraction Q fell about
    1 ns after D."""
    ramps = (grid.ramp(gate_slew) + grid.ramp(data_slew)) / 2
    return -(ramps + SETTLE), ramps + CLEAR


def setup(run, latch, vdd, edge, early, late):
    """Setup of D's edge against GATE falling, in ns from D's 50% point to GATE's, and what ended it.

    The delay from D to Q is first taken with D early. The bisection ends where that delay has
    grown by DEGRADE ("growth") or Q no longer holds the new value when judged ("lost"),
    whichever comes first."""
    new = 1 if edge == "rise" else 0
    reference = delay(*run(early), latch, vdd, new)
    if reference is None:
        raise ConstraintError(f"with D {-early:.3f} ns ahead of GATE, {latch.output} does not take the new value")

    def outcome(lag):
        found = delay(*run(lag), latch, vdd, new)
        if found is None:
            return "lost"
        return "growth" if grown(found, reference) else None

    lag, reason = bisect(outcome, early, late)
    return -lag, reason


def hold(run, latch, vdd, edge, early, late):
    """Hold of D's edge after GATE falls, in ns from GATE's 50% point to D's, and what ended it.

    The hold is the least lag at which the new D leaves the stored value alone: Q still holds
    it when judged ("lost" otherwise) and never moves more than GLITCH of the supply from its
    rail on the way ("glitch" otherwise). A disturbance that recovers therefore still counts,
    as it does for the setup."""
    old = 0 if edge == "rise" else 1
    return bisect(lambda lag: disturbed(*run(lag), latch, vdd, old), late, early)


def pulse(simulate, latch, vdd, level, gate_slew, guess=None):
    """Least width of a GATE pulse, 50% to 50%, that stores D at `level` in place of the other value, and what ended it.

    GATE first closes on the other value, then D moves to `level`, each edge at the fastest
    slew and PREPARE apart, and Q must still hold the other value when the pulse begins."""
    quick = grid.CONSTRAINT_SLEWS[0]
    data_at = grid.ramp(quick) + PREPARE
    rise_at = data_at + grid.ramp(quick) / 2 + PREPARE + grid.ramp(gate_slew) / 2

    def outcome(width):
        trial = place({latch.data: 1 - level, latch.enable: 1},
                      [(latch.enable, 0.0, quick), (latch.data, data_at, quick),
                       (latch.enable, rise_at, gate_slew), (latch.enable, rise_at + width, gate_slew)])
        waves = simulate(trial)
        opened(waves, trial, latch, 1 - level, vdd)
        if not holds(waves, latch.output, 1 - level, trial.ramp(2)[0], vdd):
            raise ConstraintError(f"{latch.output} has lost the value that GATE closed on before the pulse begins")
        return None if holds(waves, latch.output, level, trial.judge, vdd) else "lost"

    return search(outcome, grid.ramp(gate_slew) + SETTLE, 0.0, guess)


def table(name, simulate, latch, vdd):
    """Figures of one table: setup and hold of D's rising or falling edge, each with a row for
    each GATE slew and a column for each D slew, or one row of pulse widths, each the greater
    of the two levels'. Each pulse search after the first starts from a width already found."""
    slews = grid.CONSTRAINT_SLEWS
    if name == "pulse":
        found = []
        widths = {}
        for index, gate_slew in enumerate(slews):
            both = []
            for level in (1, 0):
                width, reason = pulse(simulate, latch, vdd, level, gate_slew, pulse_guess(widths, index, level))
                widths[(index, level)] = width
                both.append((width, reason, level))
            found.append(tables.worst(both, lambda entry: entry[0]))
        return {"pulse": {"values": [width for width, _, _ in found], "ended_by": [reason for _, reason, _ in found],
                          "levels": [level for _, _, level in found]}}
    figures = {kind: {"values": [], "ended_by": []} for kind in ("setup", "hold")}
    for gate_slew in slews:
        for entry in figures.values():
            entry["values"].append([])
            entry["ended_by"].append([])
        for data_slew in slews:
            run = race(simulate, latch, vdd, name, gate_slew, data_slew)
            early, late = bracket(gate_slew, data_slew)
            for kind, measured in (("setup", setup), ("hold", hold)):
                value, reason = measured(run, latch, vdd, name, early, late)
                figures[kind]["values"][-1].append(value)
                figures[kind]["ended_by"][-1].append(reason)
    return figures


def pulse_guess(widths, index, level):
    """A pulse width foreseen from the other level at this slew, else from this level at the
    faster GATE before it, widened by half the growth of the ramp, since a slower GATE reaches
    its rail later. In dicelat_1 this guess was within 90 ps, and setup and hold are searched
    from their wide brackets, because neighbouring entries differ by 100 to 600 ps there."""
    other = widths.get((index, 1 - level))
    if other is not None:
        return other
    if index:
        slews = grid.CONSTRAINT_SLEWS
        return widths[(index - 1, level)] + (grid.ramp(slews[index]) - grid.ramp(slews[index - 1])) / 2
    return None


def assemble(latch, found):
    """The result's constraints, from table name -> its figures."""
    missing = [name for name in TABLES if name not in found]
    if missing:
        raise ConstraintError(f"no figures for the {missing[0]} table")
    result = {"output": latch.output, "enable": latch.enable, "data": latch.data,
              "slews": list(grid.CONSTRAINT_SLEWS), "ended_by": {}}
    for kind, edge, name in (("setup", "rise", "rise"), ("setup", "fall", "fall"), ("hold", "rise", "rise"),
                             ("hold", "fall", "fall"), ("pulse", "high", "pulse")):
        figures = found[name][kind]
        result.setdefault(kind, {})[edge] = figures["values"]
        result["ended_by"].setdefault(kind, {})[edge] = figures["ended_by"]
    result["pulse_levels"] = found["pulse"]["pulse"]["levels"]
    return result
