"""Verilog model of a cell, from its behaviour alone."""

import functools
import itertools

from umkeep import liberty, prs
from umkeep.characterize import grid, plan

# supply ports in the kit's Verilog order, which differs from its CDL order
SUPPLY_ORDER = ("VPWR", "VGND", "VPB", "VNB")

# the middle of the constraint slews on each axis, where the timing checks are read
CONSTRAINT_MIDDLE = len(grid.CONSTRAINT_SLEWS) // 2
EDGES = (("rise", "posedge"), ("fall", "negedge"))


# next value of an output

def support(cell, output):
    """Ports the next value of `output` reads, in port order, with the output itself last."""
    entry = cell.behaviour[output]
    used = prs.variables(entry["set"]) | prs.variables(entry["reset"])
    names = [name for name in cell.inputs + cell.outputs if name in used and name != output]
    if not names:
        raise ValueError(f"{cell.name}: the behaviour of '{output}' reads no other port")
    return names + [output]


def primes(width, points):
    """Prime cubes of a set of binary points; a cube holds 0, 1 or None (free) per position."""

    @functools.cache
    def inside(cube):
        if None not in cube:
            return cube in points
        index = cube.index(None)
        return all(inside(cube[:index] + (bit,) + cube[index + 1:]) for bit in (0, 1))

    found = []
    for cube in itertools.product((1, 0, None), repeat=width):
        if not inside(cube):
            continue
        wider = (cube[:index] + (None,) + cube[index + 1:] for index in range(width) if cube[index] is not None)
        if not any(inside(other) for other in wider):
            found.append(cube)
    return sorted(found, key=lambda cube: (width - cube.count(None), [value is None for value in cube]))


def cover(names, cubes):
    if not cubes:
        return "1'b0"
    terms = []
    for cube in cubes:
        literals = [name if value else "~" + name for name, value in zip(names, cube) if value is not None]
        if not literals:
            return "1'b1"
        term = " & ".join(literals)
        terms.append(f"({term})" if len(literals) > 1 and len(cubes) > 1 else term)
    return " | ".join(terms)


def equations(cell, output):
    """Covers that make the output 1 and 0, each the sum of all its prime implicants."""
    names = support(cell, output)
    ones, zeros = set(), set()
    for point in itertools.product((0, 1), repeat=len(names)):
        value = prs.next_value(cell.behaviour, output, dict(zip(names, point)))
        if value == 1:
            ones.add(point)
        elif value == 0:
            zeros.add(point)
    return cover(names, primes(len(names), ones)), cover(names, primes(len(names), zeros))


# module text

def behaviour_block(cell, output):
    entry = cell.behaviour[output]
    rise, fall = equations(cell, output)

    # The output stays off its own sensitivity list: a second pass on the new value gives
    # the same value, so waking on it would only repeat the work.
    sensitivity = " or ".join(support(cell, output)[:-1])
    return [
        f"    // {output} set {prs.to_text(entry['set'])}, reset {prs.to_text(entry['reset'])}",
        f"    always @({sensitivity}) begin",
        f"        if (({rise}) === 1'b1)",
        f"            {output} = 1'b1;",
        f"        else if (({fall}) === 1'b1)",
        f"            {output} = 1'b0;",
        "        else",
        f"            {output} = 1'bx;",
        "    end",
    ]


def middle(tables, name):
    """Entry at the middle of a delay table, or None where the arc has no such table."""
    if name not in tables:
        return None
    slews, loads, rows = tables[name]
    slew_index, load_index = grid.MIDDLE
    if slew_index >= len(slews) or load_index >= len(loads):
        raise liberty.LibertyError(f"{name} has {len(slews)} by {len(loads)} entries, too few for a middle one")
    return rows[slew_index][load_index]


def constraint_middle(tables, name, where):
    """Entry at the middle of a constraint table, or None where the group has no such table."""
    if name not in tables:
        return None
    first, second, rows = tables[name]
    wanted = len(grid.CONSTRAINT_SLEWS)
    if len(first) != wanted or (second is not None and len(second) != wanted):
        shape = f"{len(first)} by {len(second)}" if second is not None else f"{len(first)}"
        raise liberty.LibertyError(f"{name} of {where} has {shape} entries, not the {wanted} a side of the constraint grid")
    if second is None:
        return rows[0][CONSTRAINT_MIDDLE]
    return rows[CONSTRAINT_MIDDLE][CONSTRAINT_MIDDLE]


def checks(cell, liberty_text):
    """Setup, hold and pulse width checks of a latch from the middle of the typical Liberty's tables; none for other cells."""
    latch = plan.latch(cell)
    if latch is None:
        return []
    name, data, enable = cell.full_name, latch.data, latch.enable
    found = liberty.constraints(liberty_text, name)
    setup = found.get((data, enable, "setup_falling"))
    hold = found.get((data, enable, "hold_falling"))
    pulse = found.get((enable, enable, "min_pulse_width"))
    for group, kind, pin in ((setup, "setup_falling", data), (hold, "hold_falling", data), (pulse, "min_pulse_width", enable)):
        if group is None:
            raise liberty.LibertyError(f"{name} is a latch, but {pin} has no {kind} group against {enable}")

    # one check for each edge of D, with the limits as signed as the tables give them
    lines = []
    negative = False
    for edge, keyword in EDGES:
        table = f"{edge}_constraint"
        setup_limit = constraint_middle(setup, table, f"{data}'s setup")
        hold_limit = constraint_middle(hold, table, f"{data}'s hold")
        if setup_limit is None and hold_limit is None:
            continue
        if setup_limit is None or hold_limit is None:
            raise liberty.LibertyError(f"{name}: {data}'s {edge} has a {'hold' if setup_limit is None else 'setup'} table "
                                       f"but no {'setup' if setup_limit is None else 'hold'} table")
        setup_text, hold_text = f"{setup_limit:.3f}", f"{hold_limit:.3f}"
        if float(setup_text) + float(hold_text) <= 0:
            raise liberty.LibertyError(f"{name}: setup {setup_text} ns and hold {hold_text} ns of {data}'s {edge} "
                                       "leave no window for a violation")
        negative = negative or float(setup_text) < 0 or float(hold_text) < 0
        lines.append(f"        $setuphold(negedge {enable}, {keyword} {data}, {setup_text}, {hold_text});")
    if not lines:
        raise liberty.LibertyError(f"{name}: the setup and hold groups of {data} hold no constraint table")

    for edge, keyword in EDGES:
        width = constraint_middle(pulse, f"{edge}_constraint", f"{enable}'s pulse width")
        if width is None:
            if edge == "rise":
                raise liberty.LibertyError(f"{name}: the min_pulse_width group of {enable} has no rise_constraint")
            continue
        if float(f"{width:.3f}") <= 0:
            raise liberty.LibertyError(f"{name}: {enable}'s pulse width {width:.3f} ns is not positive")
        lines.append(f"        $width({keyword} {enable}, {width:.3f});")

    notes = ["        // setup, hold and pulse width at the middle of the typical tables",
             f"        // A violation is only reported, and {latch.output} does not go to x on one."]
    if negative:
        notes.append("        // A negative limit stands as the Liberty gives it, for a simulator with negative timing checks enabled.")
    return [""] + notes + lines


def timing(cell, liberty_text, path=None):
    """Specify block with each arc's delays, and a latch's checks, from the middle of the typical Liberty's tables.

    An error names the Liberty by its path, or without one by its library group, which the liberty
    command names after the file."""
    if liberty_text is None:
        return []
    try:
        return specify_block(cell, liberty_text)
    except liberty.LibertyError as error:
        library = liberty.library_name(liberty_text)
        source = path or (f"{library}.lib" if library else "a Liberty with no library group")
        raise liberty.LibertyError(f"{source}: {error}") from None


def specify_block(cell, liberty_text):
    found = liberty.delays(liberty_text, cell.full_name)
    lines = ["    // delays at the middle of the typical tables", "    specify"]
    for pin in cell.inputs:
        for output in cell.outputs:
            if (pin, output) not in found:
                continue
            tables = found[(pin, output)]
            rise = middle(tables, "cell_rise")
            fall = middle(tables, "cell_fall")

            # an arc with one output edge only gives that delay to both
            rise = fall if rise is None else rise
            fall = rise if fall is None else fall
            lines.append(f"        ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines += checks(cell, liberty_text)
    lines.append("    endspecify")
    return lines


def module(cell, power_pins, specify=()):
    ports = list(cell.outputs) + list(cell.inputs)
    if power_pins:
        ports += list(SUPPLY_ORDER)
    lines = ["`celldefine", f"module {cell.full_name} ("]
    lines += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}", ");", ""]

    lines.append("    // Module ports")
    lines += [f"    output {name};" for name in cell.outputs]
    lines += [f"    input  {name};" for name in cell.inputs]
    if power_pins:
        lines += [f"    input  {name};" for name in SUPPLY_ORDER]
    else:
        lines += ["", "    // Module supplies"]
        lines += [f"    {'supply1' if name in prs.POWER else 'supply0'} {name};" for name in SUPPLY_ORDER]
    lines.append("")

    lines.append("    // Output values")
    lines += [f"    reg {name};" for name in cell.outputs]
    lines.append("")

    for output in cell.outputs:
        lines += behaviour_block(cell, output)
        lines.append("")

    if specify:
        lines += list(specify) + [""]

    lines += ["endmodule", "`endcelldefine"]
    return lines


def write(cell, liberty_text=None, liberty_path=None):
    """Verilog model text; with the typical Liberty's text, it carries a specify block."""
    specify = timing(cell, liberty_text, liberty_path)
    guard = f"{cell.full_name.upper()}_V"
    lines = [
        f"// Generated by umkeep from cells/{cell.name}.prs"
        + (" and the typical Liberty" if specify else "") + "; do not edit by hand.",
        "",
        f"`ifndef {guard}",
        f"`define {guard}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "// An output goes to 1 or 0 only where every completion of its x and z inputs and of",
        "// its held value agrees, and to x otherwise. Each cover is the sum of all prime",
        "// implicants of the next value, which keeps the bitwise operators exact.",
        "",
        "`ifdef USE_POWER_PINS",
        "",
    ]
    lines += module(cell, True, specify)
    lines += ["", "`else  // USE_POWER_PINS", ""]
    lines += module(cell, False, specify)
    lines += [
        "",
        "`endif  // USE_POWER_PINS",
        "",
        "`default_nettype wire",
        f"`endif  // {guard}",
    ]
    return "\n".join(lines) + "\n"
