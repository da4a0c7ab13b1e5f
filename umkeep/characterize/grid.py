"""Table grid and thresholds, in the kit's units (ns and pF).

The kit's delay tables are 7 by 7. Ours take five of those points on each axis, so every
entry can be read against the kit's table at the same place. The input slews are the
index_1 of every sky130_fd_sc_hd delay table. The loads are the index_2 of maj3_1's
tables, the kit cell nearest to our drive-1 cells. Setup, hold and pulse width take the
three slews of the kit's own constraint tables, so a latch reads against dlxtp_1."""

KIT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS = (0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565)

# both ends and the middle three, where cells in a pipeline spend their time
POSITIONS = (0, 2, 3, 4, 6)

# thresholds, in share of the supply
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# the middle entry, where the Verilog delays are read
MIDDLE = (2, 2)


class GridError(Exception):
    """A table position outside the grid."""


def pick(values, positions=POSITIONS):
    picked = []
    for position in positions:
        if not 0 <= position < len(values):
            raise GridError(f"position {position} is past the kit's {len(values)} index values")
        picked.append(values[position])
    return tuple(picked)


SLEWS = pick(KIT_SLEWS)
LOADS = pick(KIT_LOADS)

# the fastest edge, one slow edge and the pins' max_transition; the ends of the delay grid
# cover the same span, and three points keep the bisections to a few hundred trials a corner
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)


def point(slew_index, load_index):
    """Input slew and load of one grid point."""
    for name, index, axis in (("slew", slew_index, SLEWS), ("load", load_index, LOADS)):
        if not 0 <= index < len(axis):
            raise GridError(f"{name} index {index} is past the table's {len(axis)} points")
    return SLEWS[slew_index], LOADS[load_index]


def ramp(slew):
    """Full swing time of a straight ramp whose 20% to 80% time is `slew`."""
    return slew / (SLEW_HIGH - SLEW_LOW)
