"""Verilog model of a cell, from its behaviour alone."""

import functools
import itertools

from umkeep import liberty, prs
from umkeep.characterize import grid

# supply ports in the kit's Verilog order, which differs from its CDL order
SUPPLY_ORDER = ("VPWR", "VGND", "VPB", "VNB")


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


def timing(cell, liberty_text):
    """Specify block with each arc's delays from the middle of the typical Liberty's tables."""
    if liberty_text is None:
        return []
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


def write(cell, liberty_text=None):
    """Verilog model text; with the typical Liberty's text, it carries a specify block."""
    specify = timing(cell, liberty_text)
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
