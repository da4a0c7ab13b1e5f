"""Liberty of every library cell at one corner, in the kit's units and thresholds, and a reader for its delays and constraints.

An output whose reset is exactly the negation of its set gets a function. A latch gets a
latch group with its setup, hold and pulse width, as the kit's dlxtp_1 has them. Any other
state-holding output gets a statetable whose internal node it names in state_function,
because ABC stops on a function that names a statetable node."""

import itertools
import re

from umkeep import prs, switch
from umkeep.characterize import grid, plan

POWER_PINS = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)
MAXIMUM_INPUT_SLEW = 1.5      # ns, the last index, as in the kit


class LibertyError(Exception):
    """A cell that the writer cannot express, or a Liberty file that the reader cannot read."""


def number(value):
    return f"{value:.10f}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, values, indent, index_1=grid.SLEWS, index_2=grid.LOADS):
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{', f"{pad}    index_1({row(index_1)});"]
    if isinstance(values[0], list):
        lines.append(f"{pad}    index_2({row(index_2)});")
        rows = [row(line) for line in values]
        lines.append(f"{pad}    values(" + (", \\\n" + pad + "        ").join(rows) + ");")
    else:
        lines.append(f"{pad}    values({row(values)});")
    lines.append(f"{pad}}}")
    return lines


def expression(tree):
    """Liberty text of a behaviour expression."""
    return prs.to_text(tree, negation="!", conjunction="&")


def combinational(cell, output):
    """True where the reset is the negation of the set at every input vector."""
    entry = cell.behaviour[output]
    names = sorted(prs.variables(entry["set"]) | prs.variables(entry["reset"]))
    if output in names or set(names) - set(cell.inputs):
        return False
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        if switch.evaluate(entry["set"], state) == switch.evaluate(entry["reset"], state):
            return False
    return True


def node(cell, output):
    stored = [name for name in cell.outputs if not combinational(cell, name)]
    return "IQ" if len(stored) == 1 else f"IQ_{output}"


def statetable(cell, output):
    """Statetable of a state-holding output over the inputs its behaviour reads."""
    entry = cell.behaviour[output]
    used = prs.variables(entry["set"]) | prs.variables(entry["reset"])
    others = used - set(cell.inputs) - {output}
    if others:
        raise LibertyError(f"{cell.name}: '{output}' reads output '{sorted(others)[0]}', which a statetable here cannot hold")
    inputs = [name for name in cell.inputs if name in used]
    rows = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        outcomes = [prs.next_value(cell.behaviour, output, dict(state, **{output: held})) for held in (0, 1)]
        if None in outcomes:
            raise LibertyError(f"{cell.name}: '{output}' is set and reset at once, which no statetable can hold")
        levels = " ".join("H" if value else "L" for value in values)
        if outcomes == [1, 1]:
            rows.append(f"{levels} : - : H")
        elif outcomes == [0, 0]:
            rows.append(f"{levels} : - : L")
        elif outcomes == [0, 1]:
            rows.append(f"{levels} : - : N")
        else:
            rows.append(f"{levels} : L : H")
            rows.append(f"{levels} : H : L")
    name = node(cell, output)
    return [f'        statetable ("{" ".join(inputs)}", "{name}") {{',
            f'            table : "{", ".join(rows)}";',
            "        }"]


def constraint_groups(pin, latch, constraints):
    """Setup and hold groups on the data pin, or the pulse width group on the enable pin."""
    slews = constraints["slews"]
    lines = []
    if pin == latch.data:
        for kind in ("setup", "hold"):
            lines.append("            timing () {")
            lines += table("fall_constraint", "constraint_3x3", constraints[kind]["fall"], 16, slews, slews)
            lines.append(f'                related_pin : "{latch.enable}";')
            lines += table("rise_constraint", "constraint_3x3", constraints[kind]["rise"], 16, slews, slews)
            lines += [f'                timing_type : "{kind}_falling";', "            }"]
    elif pin == latch.enable:
        lines += ["            timing () {", f'                related_output_pin : "{latch.output}";',
                  f'                related_pin : "{latch.enable}";']
        lines += table("rise_constraint", "constraint_3", constraints["pulse"]["high"], 16, slews)
        lines += ['                timing_type : "min_pulse_width";', "            }"]
    return lines


def cell_group(cell, result, area):
    name = cell.full_name
    latch = plan.latch(cell)
    if latch and "constraints" not in result:
        raise LibertyError(f"{name} is a latch, but its results at {result['corner']['name']} hold no setup, hold or pulse width")
    lines = [f'    cell ("{name}") {{']

    # leakage
    for entry in result["leakage"]:
        lines += ["        leakage_power () {", f"            value : {number(entry['power'])};",
                  f'            when : "{entry["when"]}";', "        }"]
    average = sum(entry["power"] for entry in result["leakage"]) / len(result["leakage"])
    lines += [f"        area : {number(area)};", f"        cell_leakage_power : {number(average)};",
              '        driver_waveform_fall : "ramp";', '        driver_waveform_rise : "ramp";']
    if latch:
        lines += ['        latch ("IQ", "IQN") {', f'            data_in : "{latch.data}";',
                  f'            enable : "{latch.enable}";', "        }"]
    for pin, kind, bias in POWER_PINS:
        lines.append(f'        pg_pin ("{pin}") {{')
        lines.append(f'            pg_type : "{kind}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines += [f'            voltage_name : "{pin}";', "        }"]

    # inputs
    hidden = {(entry["pin"], entry["edge"]): entry["energy"] for entry in result["hidden"]}
    for pin in cell.inputs:
        capacitance = result["capacitance"][pin]
        lines += [f'        pin ("{pin}") {{', f"            capacitance : {number(capacitance['both'])};"]
        if latch and pin == latch.enable:
            lines.append('            clock : "true";')
        lines += ['            direction : "input";', f"            fall_capacitance : {number(capacitance['fall'])};"]
        if (pin, "rise") in hidden or (pin, "fall") in hidden:
            lines.append("            internal_power () {")
            for edge in ("fall", "rise"):
                if (pin, edge) in hidden:
                    lines += table(f"{edge}_power", "power_inputs_5", hidden[(pin, edge)], 16)
            lines.append("            }")
        lines += [f"            max_transition : {number(MAXIMUM_INPUT_SLEW)};", '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";', f"            rise_capacitance : {number(capacitance['rise'])};"]
        if latch:
            lines += constraint_groups(pin, latch, result["constraints"])
        lines.append("        }")

    # state nodes
    for output in cell.outputs:
        if not combinational(cell, output) and not latch:
            lines += [f'        pin ("{node(cell, output)}") {{', '            direction : "internal";',
                      f'            internal_node : "{node(cell, output)}";', "        }"]

    # outputs
    for output in cell.outputs:
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        lines += [f'        pin ("{output}") {{', '            direction : "output";']
        entry = cell.behaviour[output]
        if combinational(cell, output):
            lines.append(f'            function : "{expression(entry["set"])}";')
        elif latch:
            lines.append('            function : "IQ";')
        for arc in arcs:
            lines += ["            internal_power () {"]
            if "fall" in arc:
                lines += table("fall_power", "power_outputs_5x5", arc["fall"]["energy"], 16)
            lines.append(f'                related_pin : "{arc["pin"]}";')
            if "rise" in arc:
                lines += table("rise_power", "power_outputs_5x5", arc["rise"]["energy"], 16)
            lines.append("            }")
        lines += [f"            max_capacitance : {number(grid.LOADS[-1])};",
                  '            power_down_function : "(!VPWR + VGND)";',
                  '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
        if not combinational(cell, output) and not latch:
            lines.append(f'            state_function : "{node(cell, output)}";')
        for arc in arcs:
            lines.append("            timing () {")
            for edge, delay, slew in (("fall", "cell_fall", "fall_transition"), ("rise", "cell_rise", "rise_transition")):
                if edge in arc:
                    lines += table(delay, "delay_5x5", arc[edge]["delay"], 16)
                    lines += table(slew, "delay_5x5", arc[edge]["slew"], 16)
            arc_type = "rising_edge" if latch and arc["pin"] == latch.enable else "combinational"
            lines += [f'                related_pin : "{arc["pin"]}";', f'                timing_sense : "{arc["sense"]}";',
                      f'                timing_type : "{arc_type}";', "            }"]
        lines.append("        }")

    for output in cell.outputs:
        if not combinational(cell, output) and not latch:
            lines += statetable(cell, output)
    lines += ["    }", ""]
    return lines


def constraint_templates(wanted):
    """Templates of the setup, hold and pulse width tables, declared only in a library that has a latch."""
    if not wanted:
        return []
    return [
        '    lu_table_template ("constraint_3") {',
        '        variable_1 : "related_pin_transition";',
        '        index_1("1, 2, 3");',
        "    }",
        '    lu_table_template ("constraint_3x3") {',
        '        variable_1 : "related_pin_transition";',
        '        variable_2 : "constrained_pin_transition";',
        '        index_1("1, 2, 3");',
        '        index_2("1, 2, 3");',
        "    }",
    ]


def write(library, corner, cells):
    """cells: (Cell, characterisation result, area in um2) in library order."""
    voltage = corner["vdd"]
    lines = [
        f"/* Generated by umkeep characterize and umkeep liberty from the cells in cells/LIBRARY; do not edit by hand. */",
        f'library ("{library}") {{',
        '    technology("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1.0000000000, "pf");',
        f'    default_operating_conditions : "{corner["name"]}";',
        f'    operating_conditions ("{corner["name"]}") {{',
        f"        voltage : {number(voltage)};",
        "        process : 1.0000000000;",
        f"        temperature : {number(corner['temp'])};",
        '        tree_type : "balanced_tree";',
        "    }",
        '    power_lut_template ("power_inputs_5") {',
        '        variable_1 : "input_transition_time";',
        '        index_1("1, 2, 3, 4, 5");',
        "    }",
        '    power_lut_template ("power_outputs_5x5") {',
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5");',
        '        index_2("1, 2, 3, 4, 5");',
        "    }",
        '    lu_table_template ("delay_5x5") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1("1, 2, 3, 4, 5");',
        '        index_2("1, 2, 3, 4, 5");',
        "    }",
        *constraint_templates(any(plan.latch(cell) for cell, _, _ in cells)),
        '    lu_table_template ("driver_waveform_template") {',
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "normalized_voltage";',
        '        index_1("1, 2");',
        '        index_2("1, 2");',
        "    }",
        '    normalized_driver_waveform ("driver_waveform_template") {',
        f"        index_1({row(grid.SLEWS)});",
        '        index_2("0.0000000000, 0.5000000000, 1.0000000000");',
        '        driver_waveform_name : "ramp";',
        "        values(" + ", \\\n            ".join(row((0.0, grid.ramp(slew) / 2, grid.ramp(slew))) for slew in grid.SLEWS) + ");",
        "    }",
    ]
    for name in ("VGND", "VNB"):
        lines.append(f'    voltage_map("{name}", 0.0000000000);')
    for name in ("VPB", "VPWR"):
        lines.append(f'    voltage_map("{name}", {number(voltage)});')
    lines += [
        '    driver_model : "ramp";',
        f"    input_threshold_pct_fall : {number(grid.DELAY_LEVEL * 100)};",
        f"    input_threshold_pct_rise : {number(grid.DELAY_LEVEL * 100)};",
        f"    nom_process : 1.0000000000;",
        f"    nom_temperature : {number(corner['temp'])};",
        f"    nom_voltage : {number(voltage)};",
        f"    output_threshold_pct_fall : {number(grid.DELAY_LEVEL * 100)};",
        f"    output_threshold_pct_rise : {number(grid.DELAY_LEVEL * 100)};",
        "    slew_derate_from_library : 1.0000000000;",
        f"    slew_lower_threshold_pct_fall : {number(grid.SLEW_LOW * 100)};",
        f"    slew_lower_threshold_pct_rise : {number(grid.SLEW_LOW * 100)};",
        f"    slew_upper_threshold_pct_fall : {number(grid.SLEW_HIGH * 100)};",
        f"    slew_upper_threshold_pct_rise : {number(grid.SLEW_HIGH * 100)};",
        "",
    ]
    for cell, result, area in cells:
        if result["cell"] != cell.full_name or result["corner"]["name"] != corner["name"]:
            raise LibertyError(f"results of {result['cell']} at {result['corner']['name']} given for {cell.full_name} at {corner['name']}")
        lines += cell_group(cell, result, area)
    lines += ["}", ""]
    return "\n".join(lines)


# reader of our own delay and constraint tables

def numbers(text):
    try:
        return [float(value) for value in text.replace('"', "").replace("\\", "").split(",")]
    except ValueError:
        raise LibertyError(f"cannot read the numbers in '{text.strip()}'") from None


def library_name(text):
    """Name in the library group, or None where the text has none."""
    found = re.search(r'^library \("(\w+)"\)', text, re.M)
    return found.group(1) if found else None


def cell_body(text, cell):
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LibertyError(f"no cell {cell}")
    following = text.find("\n    cell (", start + 1)
    return text[start:following if following > 0 else len(text)]


def delays(text, cell):
    """(pin, output) -> {"cell_rise": (slews, loads, rows), ...} for one cell of a Liberty text."""
    body = cell_body(text, cell)
    found = {}
    for pin_match in re.finditer(r'pin \("(\w+)"\) \{\n            direction : "output";(.*?)\n        \}\n', body, re.S):
        output = pin_match.group(1)
        for timing in re.finditer(r"timing \(\) \{(.*?)\n            \}", pin_match.group(2), re.S):
            related = re.search(r'related_pin : "(\w+)"', timing.group(1))
            if not related:
                raise LibertyError(f"{cell}: a timing group of {output} has no related_pin")
            tables = {}
            for group in re.finditer(r'(cell_rise|cell_fall|rise_transition|fall_transition) \("\w+"\) \{\s*'
                                     r'index_1\(([^)]*)\);\s*index_2\(([^)]*)\);\s*values\(([^)]*)\);', timing.group(1)):
                slews, loads = numbers(group.group(2)), numbers(group.group(3))
                values = numbers(group.group(4))
                if len(values) != len(slews) * len(loads):
                    raise LibertyError(f"{cell}: {group.group(1)} of {related.group(1)} to {output} holds {len(values)} values")
                rows = [values[index * len(loads):(index + 1) * len(loads)] for index in range(len(slews))]
                tables[group.group(1)] = (slews, loads, rows)

            # A garbled table must fail here, because a missing edge takes the other edge's delay.
            named = re.findall(r"\b(?:cell_rise|cell_fall|rise_transition|fall_transition)\b", timing.group(1))
            if len(named) != len(tables):
                raise LibertyError(f"{cell}: the timing group of {related.group(1)} to {output} has a table that cannot be read")
            found[(related.group(1), output)] = tables
    if not found:
        raise LibertyError(f"{cell}: no timing groups")
    return found


CONSTRAINT_TABLE = re.compile(r'(rise_constraint|fall_constraint) \("\w+"\) \{\s*index_1\(([^)]*)\);\s*'
                              r'(?:index_2\(([^)]*)\);\s*)?values\(([^)]*)\);\s*\}')


def constraints(text, cell):
    """(pin, related pin, timing_type) -> {"rise_constraint": (index_1, index_2, rows), ...} for the
    input pins of one cell of a Liberty text. A table of one index has index_2 None and one row."""
    body = cell_body(text, cell)
    found = {}
    for pin_match in re.finditer(r'^        pin \("(\w+)"\) \{\n(.*?)\n        \}$', body, re.S | re.M):
        pin, pin_body = pin_match.groups()
        if 'direction : "input";' not in pin_body:
            continue
        for timing in re.finditer(r"timing \(\) \{(.*?)\n            \}", pin_body, re.S):
            group = timing.group(1)
            related = re.search(r'related_pin : "(\w+)"', group)
            kind = re.search(r'timing_type : "(\w+)"', group)
            if not related or not kind:
                raise LibertyError(f"{cell}: a timing group of {pin} has no related_pin or timing_type")
            key = (pin, related.group(1), kind.group(1))
            if key in found:
                raise LibertyError(f"{cell}: {pin} has two {kind.group(1)} groups against {related.group(1)}")

            # every table must parse, so a garbled one is never taken for a missing one
            tables = {}
            for table_match in CONSTRAINT_TABLE.finditer(group):
                name, first, second, values = table_match.groups()
                first, values = numbers(first), numbers(values)
                if second is None:
                    shape = (1, len(first))
                else:
                    second = numbers(second)
                    shape = (len(first), len(second))
                if len(values) != shape[0] * shape[1]:
                    raise LibertyError(f"{cell}: {name} of {pin}'s {kind.group(1)} holds {len(values)} values")
                tables[name] = (first, second, [values[index * shape[1]:(index + 1) * shape[1]] for index in range(shape[0])])
            named = re.findall(r"\b(?:rise|fall)_constraint\b", group)
            if len(named) != len(tables):
                raise LibertyError(f"{cell}: {pin}'s {kind.group(1)} group has a constraint table that cannot be read")
            found[key] = tables
    return found
