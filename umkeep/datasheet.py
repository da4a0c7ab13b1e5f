"""One-page datasheet of a library cell beside its nearest kit cell, from the typical corner's tables."""

import itertools
import json
import os
import re
from pathlib import Path

import gdstk

from umkeep import lef, liberty, netlist, prs, rules
from umkeep.analysis import strike
from umkeep.characterize import grid

CORNER = "tt_025C_1v80"
SITE = rules.template("site")

# layers drawn in the picture, bottom first
PICTURE = (
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#40a040"),
    ((66, 20), "poly", "#c03030"),
    ((66, 44), "licon", "#202020"),
    ((67, 20), "li1", "#6060d0"),
    ((67, 44), "mcon", "#101010"),
    ((68, 20), "met1", "#30a0c0"),
)


# Kit cells that together give a library cell's outputs, as a designer without the cell would build them.
KIT_GROUPS = {
    "vote3e_1": {"cells": ("maj3_1", "nor3_1", "a31oi_1"),
                 "wiring": "maj3_1 for Y and E = a31oi_1(A, B, C, nor3_1(A, B, C))"},
}


# Behaviour of an output in a transient that its function does not show
FUNCTION_NOTES = {
    "vote3e_1": "E can pulse high while A, B and C rise together.",
}


class DatasheetError(Exception):
    """A figure that the datasheet needs and cannot find."""


def load(results, name):
    path = Path(results) / CORNER / f"{name}.json"
    try:
        return json.loads(path.read_text()), path
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def kit_file(view, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / view / f"sky130_fd_sc_hd.{view}"


def kit_lef():
    return kit_file("lef", "LEF")


def kit_spice_file():
    return kit_file("spice", "SPICE netlist")


def entry(table, where=grid.MIDDLE):
    return table[where[0]][where[1]]


def pin_figures(result, pin, output):
    """Delay, slew and energy of each edge of one output from one input, at the middle point."""
    arcs = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
    if not arcs:
        raise DatasheetError(f"{result['cell']}: no arc from {pin} to {output}")
    if len(arcs) > 1:
        raise DatasheetError(f"{result['cell']}: {len(arcs)} arcs from {pin} to {output}")
    return {edge: {name: entry(arcs[0][edge][name]) for name in ("delay", "slew", "energy")}
            for edge in ("rise", "fall") if edge in arcs[0]}


def only_output(result):
    """The output of a cell whose arcs all end on one pin."""
    outputs = sorted({arc["output"] for arc in result["arcs"]})
    if len(outputs) != 1:
        raise DatasheetError(f"{result['cell']}: expected arcs to one output, found {outputs or 'none'}")
    return outputs[0]


def read_inputs(cell, output):
    entry = cell.behaviour[output]
    used = prs.variables(entry["set"]) | prs.variables(entry["reset"])
    return [pin for pin in cell.inputs if pin in used]


def summary(result, vdd, output, pins=None):
    """Figures of one output over its inputs (every input of the cell unless `pins` is given): the slowest
    delays, and energy drawn from VPWR per output edge. Capacitance and leakage are those of the whole cell."""
    load = grid.LOADS[grid.MIDDLE[1]]
    found = {}
    for pin in result["capacitance"] if pins is None else pins:
        for edge, figures in pin_figures(result, pin, output).items():
            drawn = figures["energy"] + (load * vdd * vdd if edge == "rise" else 0.0)
            current = found.get(edge)
            if current is None or figures["delay"] > current["delay"]:
                found[edge] = dict(figures, drawn=drawn, pin=pin)
    if set(found) != {"rise", "fall"}:
        raise DatasheetError(f"{result['cell']}: {output} has no {'rise' if 'rise' not in found else 'fall'} arc")
    leakage = [state["power"] for state in result["leakage"]]
    return {
        "delay": {edge: found[edge]["delay"] * 1e3 for edge in found},
        "slew": {edge: found[edge]["slew"] * 1e3 for edge in found},
        "drawn": {edge: found[edge]["drawn"] * 1e3 for edge in found},
        "capacitance": max(value["both"] for value in result["capacitance"].values()) * 1e3,
        "leakage_mean": sum(leakage) / len(leakage) * 1e3,
        "leakage_range": (min(leakage) * 1e3, max(leakage) * 1e3),
    }


def latch_figures(result, vdd):
    """Setup, hold and pulse width at the middle of the constraint tables, and the energy of a write:
    GATE rising with Q moving (mean of both edges, the load's charge included) and GATE falling."""
    found = result.get("constraints")
    if found is None:
        return None
    middle = len(found["slews"]) // 2
    load = grid.LOADS[grid.MIDDLE[1]]
    arcs = pin_figures(result, found["enable"], found["output"])
    if set(arcs) != {"rise", "fall"}:
        raise DatasheetError(f"{result['cell']}: {found['enable']} moves {found['output']} on one edge only")
    moving = sum(arcs[edge]["energy"] + (load * vdd * vdd if edge == "rise" else 0.0) for edge in arcs) / 2
    closing = [entry["energy"][grid.MIDDLE[0]] for entry in result["hidden"]
               if entry["pin"] == found["enable"] and entry["edge"] == "fall"]
    if len(closing) != 1:
        raise DatasheetError(f"{result['cell']}: no single hidden energy of {found['enable']} falling")
    figures = {f"{kind}_{edge}": found[kind][edge][middle][middle] * 1e3 for kind in ("setup", "hold") for edge in ("rise", "fall")}
    figures["pulse"] = found["pulse"]["high"][middle] * 1e3
    figures["write"] = (moving + closing[0]) * 1e3
    figures["slew"] = found["slews"][middle] * 1e3
    return figures


def struck_output(cell):
    """The output that the strike bench reads, which is the cell's first."""
    return cell.outputs[0]


def strike_rows(cell, figures):
    """Table rows of a storage cell's strike figures beside the kit's dlxtp_1, or None for a cell that stores nothing."""
    try:
        strike.hold_vector(cell)
    except strike.StrikeError:
        return None
    if figures is None:
        raise DatasheetError(f"{cell.name} stores a value, and no strike report was given")

    def figure(name):
        if name not in figures:
            raise DatasheetError(f"the strike report has no {name}")
        return figures[name]

    reference = figure("dlxtp_1_qcrit_fc")
    output = struck_output(cell)
    if f"{cell.name}_single_hold_fc" in figures:
        held = figure(f"{cell.name}_single_hold_fc")
        single = f"over {held:g}, the sweep's limit" if held >= strike.CHARGES[-1] else f"over {held:g}"
        return [
            f"| Least charge on one node that flips {output} (fC) | {single} | {reference:.1f} |",
            f"| Least charge on each node of a same-value pair that flips {output} (fC) | {figure(f'{cell.name}_pair_flip_fc'):.1f} | |",
            f"| Largest excursion of {output} under a one-node strike that it holds (% of the supply) "
            f"| {figure(f'{cell.name}_q_excursion_pct'):.0f} | |",
        ]
    return [f"| Least charge on the storage node that flips {output} (fC) | {figure(f'{cell.name}_qcrit_fc'):.1f} | {reference:.1f} |"]


def function_table(cell):
    lines = ["| " + " | ".join(cell.inputs) + " | " + " | ".join(f"{output} next" for output in cell.outputs) + " |",
             "|" + "---|" * (len(cell.inputs) + len(cell.outputs))]
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, values))
        columns = [str(value) for value in values]
        for output in cell.outputs:
            outcomes = {prs.next_value(cell.behaviour, output, dict(state, **{output: held})) for held in (0, 1)}
            if None in outcomes:
                raise DatasheetError(f"{cell.name}: '{output}' is set and reset at once at {state}")
            columns.append(str(outcomes.pop()) if len(outcomes) == 1 else "holds")
        lines.append("| " + " | ".join(columns) + " |")
    return lines


def function_text(cell, output):
    behaviour = cell.behaviour[output]
    if liberty.combinational(cell, output):
        return f"{output} is high when `{prs.to_text(behaviour['set'])}`, and low otherwise."
    return (f"{output} is set by `{prs.to_text(behaviour['set'])}` and reset by `{prs.to_text(behaviour['reset'])}`. "
            "Between the two it holds its value, and it powers up in either state.")


def kit_transistors(spice, name):
    """Transistors of the kit cell's subcircuit in its extracted netlist, each finger counted as one."""
    try:
        text = Path(spice).read_text()
    except OSError as error:
        raise DatasheetError(f"{spice}: {error.strerror}") from None
    try:
        _, body = strike.subcircuit(text, name, spice)
    except strike.StrikeError as error:
        raise DatasheetError(str(error)) from None

    # continuation lines belong to the line above
    lines = []
    for line in body:
        if line.startswith("+"):
            if not lines:
                raise DatasheetError(f"{spice}: {name} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            if len(words) < 6 or not re.fullmatch(r"sky130_fd_pr__(special_)?[np]fet_\w+", words[5]):
                raise DatasheetError(f"{spice}: not a transistor: {line.strip()}")
            count += 1
        elif words[0][0] not in "CcRr":
            raise DatasheetError(f"{spice}: unexpected line: {line.strip()}")
    if count == 0:
        raise DatasheetError(f"{spice}: {name} holds no transistor")
    return count


def group_figures(names, lef_path, spice):
    """Area, width in sites and transistors of kit cells set side by side, read from the kit's LEF and SPICE netlist."""
    area = width = 0.0
    transistors = 0
    for name in names:
        full_name = f"sky130_fd_sc_hd__{name}"
        try:
            cell_width, cell_height = lef.size(lef_path, full_name)
        except lef.LefError as error:
            raise DatasheetError(str(error)) from None
        except OSError as error:
            raise DatasheetError(f"{lef_path}: {error.strerror}") from None
        area += cell_width * cell_height
        width += cell_width
        transistors += kit_transistors(spice, full_name)
    return {"area": area, "sites": round(width / SITE), "transistors": transistors}


def group_lines(cell, group, area, sites, transistors):
    """A section that sets the cell beside the kit cells giving the same outputs."""
    names = KIT_GROUPS[cell.name]["cells"]
    listed = f"{', '.join(names[:-1])} and {names[-1]}"
    return [
        "## Beside kit cells",
        "",
        f"Without {cell.name}, the same outputs can be built from kit cells, {KIT_GROUPS[cell.name]['wiring']}. "
        f"{cell.name} takes {area / group['area']:.2f} times the area of {listed} together. "
        "The energy bench compares their energy over one cycle.",
        "",
        f"| Figure | {cell.name} | {listed} |",
        "|---|---|---|",
        f"| Area (um2) | {area:.3f} | {group['area']:.3f} |",
        f"| Width (sites) | {sites} | {group['sites']} |",
        f"| Transistors | {transistors} | {group['transistors']} |",
        "",
    ]


def picture(gds, svg):
    """The layout's drawing layers as an SVG, from the GDS."""
    library = gdstk.read_gds(str(gds))
    top = library.top_level()
    if len(top) != 1:
        raise DatasheetError(f"{gds}: expected one top cell, found {len(top)}")
    shown = gdstk.Cell(top[0].name)
    styles = {}
    for (layer, datatype), _, colour in PICTURE:
        # in order of their points, as the GDS's own order may differ between runs
        chosen = [polygon for polygon in top[0].polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        shown.add(*sorted(chosen, key=lambda polygon: polygon.points.round(4).tolist()))
        styles[(layer, datatype)] = {"fill": colour, "fill-opacity": "0.55", "stroke": colour, "stroke-width": "0.5"}
    shown.write_svg(str(svg), scaling=100, shape_style=styles, background="#ffffff", pad="4%")

    # gdstk names each shape by its memory address, which would change the file on every run
    text = Path(svg).read_text()
    Path(svg).write_text(re.sub(r' id="0x[0-9a-f]+"', "", text))


def row(label, mine, kit):
    """A table row, with the kit's cell left empty for an output that the kit cell lacks."""
    return f"| {label} | {mine} | {kit} |" if kit else f"| {label} | {mine} | |"


def output_rows(cell, mine, theirs):
    """Delay, slew and energy rows of each output, named when the cell has several."""
    lines = []
    for output in cell.outputs:
        subject = "output" if len(cell.outputs) == 1 else output
        named = "" if len(cell.outputs) == 1 else f"{output} "
        rows = [(f"Delay, {subject} {edge} (ps)", "delay", edge, "{:.1f}") for edge in ("rise", "fall")]
        rows += [(f"Output slew, {named}{edge} (ps)", "slew", edge, "{:.1f}") for edge in ("rise", "fall")]
        rows += [(f"Energy from VPWR, {subject} {edge} (fJ)", "drawn", edge, "{:.2f}") for edge in ("rise", "fall")]
        for label, kind, edge, form in rows:
            kit = form.format(theirs[kind][edge]) if output == cell.outputs[0] else None
            lines.append(row(label, form.format(mine[output][kind][edge]), kit))
    return lines


def cycle_rows(cell, mine, theirs):
    lines = []
    for output in cell.outputs:
        subject = "output" if len(cell.outputs) == 1 else output
        cycle = mine[output]["drawn"]["rise"] + mine[output]["drawn"]["fall"]
        kit = f"{theirs['drawn']['rise'] + theirs['drawn']['fall']:.2f}" if output == cell.outputs[0] else None
        lines.append(row(f"Energy from VPWR, full {subject} cycle (fJ)", f"{cycle:.2f}", kit))
    return lines


def write(cell, results, lef_path, gds, out, strike_report=None, extracted="build/extracted"):
    """Write out/NAME.md and out/NAME.svg for one library cell, with a storage cell's strike figures from strike_report.

    The kit column pairs the cell's first output with the kit cell's one output, and is left empty for the others."""
    if not cell.nearest:
        raise DatasheetError(f"{cell.path}: no 'nearest' line names the kit cell to compare with")
    kit_name = f"sky130_fd_sc_hd__{cell.nearest}"
    ours, ours_path = load(results, cell.full_name)
    kit, kit_path = load(results, kit_name)
    vdd = ours["corner"]["vdd"]
    mine = {output: summary(ours, vdd, output, read_inputs(cell, output)) for output in cell.outputs}
    first = mine[cell.outputs[0]]
    theirs = summary(kit, vdd, only_output(kit))
    kit_spice = Path(extracted) / f"{kit_name}.spice"
    transistors = len(netlist.devices(cell))
    kit_count = kit_transistors(kit_spice, kit_name)
    width, height = lef.size(lef_path, cell.full_name)
    kit_width, kit_height = lef.size(kit_lef(), kit_name)
    group = None
    if cell.name in KIT_GROUPS:
        group = group_figures(KIT_GROUPS[cell.name]["cells"], kit_lef(), kit_spice_file())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    picture(gds, out / f"{cell.name}.svg")

    slew = grid.SLEWS[grid.MIDDLE[0]] * 1e3
    load_ff = grid.LOADS[grid.MIDDLE[1]] * 1e3
    title = Path(cell.path).read_text().splitlines()[0].lstrip("# ").strip()
    lines = [
        f"<!-- Generated by umkeep datasheet from cells/{cell.name}.prs and the tables of umkeep characterize; do not edit by hand. -->",
        f"# {cell.name}",
        "",
        f"{title} (`{cell.full_name}`). Its nearest kit cell is {cell.nearest}, which is set beside it below, "
        "measured by the same characteriser on its own extracted netlist.",
        "",
        "## Function",
        "",
    ]
    for output in cell.outputs:
        lines.append(function_text(cell, output))
    if cell.name in FUNCTION_NOTES:
        lines.append(FUNCTION_NOTES[cell.name])
    lines += [""] + function_table(cell) + ["", "## Pins", "", "| Pin | Direction | Capacitance at tt (fF) |", "|---|---|---|"]
    for pin in cell.inputs:
        lines.append(f"| {pin} | input | {ours['capacitance'][pin]['both'] * 1e3:.2f} |")
    for output in cell.outputs:
        lines.append(f"| {output} | output | |")
    lines += [
        "",
        "## Layout",
        "",
        f"![{cell.name} layout]({cell.name}.svg)",
        "",
        f"The cell is {width:.2f} by {height:.2f} um, {round(width / SITE)} sites of the unithd row. "
        f"It takes {width * height / (kit_width * kit_height):.2f} times the area of {cell.nearest}.",
        "",
        f"## Figures at {CORNER}",
        "",
        f"Each delay is the slowest over the inputs and side states, at an input slew of {slew:.1f} ps and a load of {load_ff:.2f} fF, "
        "the middle of the tables. Energy is what VPWR gives over one output edge, the load's charge included.",
        "",
        f"| Figure | {cell.name} | {cell.nearest} |",
        "|---|---|---|",
        f"| Area (um2) | {width * height:.3f} | {kit_width * kit_height:.3f} |",
        f"| Width (sites) | {round(width / SITE)} | {round(kit_width / SITE)} |",
        f"| Transistors | {transistors} | {kit_count} |",
        f"| Largest input capacitance (fF) | {first['capacitance']:.2f} | {theirs['capacitance']:.2f} |",
    ]
    lines += output_rows(cell, mine, theirs)
    mine_latch = latch_figures(ours, vdd)
    theirs_latch = latch_figures(kit, vdd)
    if (mine_latch is None) != (theirs_latch is None):
        raise DatasheetError(f"{cell.name} and {cell.nearest}: only one has setup and hold tables")
    if mine_latch:
        rows = (("setup_rise", "Setup, D rising (ps)"), ("setup_fall", "Setup, D falling (ps)"),
                ("hold_rise", "Hold, D rising (ps)"), ("hold_fall", "Hold, D falling (ps)"),
                ("pulse", "Least pulse width, GATE high (ps)"), ("write", "Energy from VPWR per write (fJ)"))
        for key, label in rows:
            lines.append(f"| {label} | {mine_latch[key]:.1f} | {theirs_latch[key]:.1f} |")
    lines += cycle_rows(cell, mine, theirs)
    lines += [
        f"| Leakage, mean of the states (pW) | {first['leakage_mean']:.2f} | {theirs['leakage_mean']:.2f} |",
        f"| Leakage, least to greatest state (pW) | {first['leakage_range'][0]:.2f} to {first['leakage_range'][1]:.2f} "
        f"| {theirs['leakage_range'][0]:.2f} to {theirs['leakage_range'][1]:.2f} |",
        "",
    ]
    if group:
        lines += group_lines(cell, group, width * height, round(width / SITE), transistors)
    figures = None
    if strike_report is not None:
        try:
            figures = strike.read_report(strike_report)
        except strike.StrikeError as error:
            raise DatasheetError(str(error)) from None
    struck = strike_rows(cell, figures)
    if struck:
        lines += [
            f"## Strike at {CORNER}",
            "",
            f"A double-exponential current of {strike.RISE:g} ps rise and {strike.FALL:g} ps fall is driven into a storage node, "
            f"pulling a node at 1 down and a node at 0 up, and {struck_output(cell)} is read {strike.JUDGE / 1000:g} ns later. "
            f"The kit's dlxtp_1 is struck on either node of its feedback loop, for either stored value. "
            f"The charges were swept over {', '.join(f'{charge:g}' for charge in strike.CHARGES[:-1])} "
            f"and {strike.CHARGES[-1]:g} fC, and each least flipping charge was bisected to 1% between sweep points. "
            "Each figure is the least over every node and both stored values."
            + ("" if cell.nearest == "dlxtp_1" else f" The nearest kit cell, {cell.nearest}, stores no value, so the kit's latch stands beside it here.")
            + (" A strike on one node can pulse the output by the whole supply while the stored value holds."
               if len(struck) > 1 else ""),
            "",
            f"| Figure | {cell.name} | dlxtp_1 |",
            "|---|---|---|",
        ] + struck + [""]
        if len(struck) > 1:
            lines += [f"Two neighbouring nodes struck in opposite senses flip {struck_output(cell)} "
                      "with less charge than a same-value pair.", ""]
    lines += [
        "## Where the figures come from",
        "",
    ]
    if mine_latch:
        lines += [
            f"Setup and hold are taken against GATE falling, with GATE and D slews of {mine_latch['slew']:.0f} ps, the middle of the "
            "constraint tables. Each comes from a bisection on the D edge, judged on Q 2 ns after GATE falls, and a negative hold "
            "means that D may change that long before GATE falls. The pulse width is the least GATE high time that stores a new "
            "value. A write is GATE rising with Q moving, the mean of both edges with the load's charge, and GATE falling.",
            "",
        ]
    lines += [
        f"Both columns were made by `umkeep characterize` at {CORNER} on the netlists that `signoff extract signoff/umkeep.toml` "
        f"writes, `{Path(extracted) / f'{cell.full_name}.spice'}` and `{kit_spice}`, with the combined sky130 models. "
        f"The tables are `{ours_path}` and `{kit_path}`, and the decks sit beside them, one folder for each input pin and one for leakage. "
        f"The areas are the SIZE lines of `{lef_path}` and of the kit's LEF. "
        "The kit's own Liberty is not used here, because its tables differ from ngspice on the combined models.",
        "",
    ]
    if group:
        lines += [
            "The kit cells that give the same outputs are sized by the SIZE lines of the kit's LEF, and their transistors "
            "are counted in the kit's SPICE netlist, `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` under the kit's root.",
            "",
        ]
    if struck:
        lines += [
            f"The strike figures are those of the strike bench in `signoff run signoff/umkeep.toml` at {CORNER}, on the same "
            f"extracted netlists, as `{strike_report}` holds them.",
            "",
        ]
    (out / f"{cell.name}.md").write_text("\n".join(lines))
