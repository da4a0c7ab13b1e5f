#!/usr/bin/env python3
"""Form study of vote3e_1: E from a node on the inputs or from inverted inputs, each drawn, run on sign-off's
energy bench and characterised at the slow corner.

    python3 studies/vote3e_1.py [--jobs N] [--only NAME ...] [--table-only]
"""

import os
import shutil
import sys

from study import PYTHON, ROOT, StudyError, commit, figures, finish, heading, options, run, run_all

from umkeep import lef, netlist, prs
from umkeep.rules import template

SOURCE = ROOT / "cells" / "vote3e_1.prs"
LIBRARY = ROOT / "cells" / "LIBRARY"
RUNS = ROOT / "build" / "studies" / "vote3e_1"
TABLE = ROOT / "doc" / "studies" / "vote3e_1.md"
CELL = "umkeep__vote3e_1"
TYPICAL = "tt_025C_1v80"
SLOW = "ss_100C_1v60"
UNSETTLED = "not settled"
UNROUTED = "no order routes in"
FIGURES = ("vote3e_1_cycle_fj", "maj3_1_cycle_fj", "vote3e_1_ratio", "vote3e_1_high_pct", "vote3e_1_low_pct")

# Y must reach 90% of the supply after the rising pair of inputs and fall under 10% after the falling pair
HIGH_PCT = 90
LOW_PCT = 10

# Sizes rows that every form takes from the cell (the majority and Y's inverter), and each form's own
# nodes at 0.42/0.15. Where E is the output of an inverter, as in the cell, its rows come from the cell too.
SHARED = ("_Y", "Y")
FORM_NODES = {"nor3": ("_N", "E"), "inverted": ("_A", "_B", "_C", "E"),
              "nand3_inverter": ("_H", "_E"), "nor3_inverters": ("_N", "F", "_E"), "inverted_inverter": ("_A", "_B", "_C", "_E")}
INVERTED_OUTPUT = ("nand3_inverter", "nor3_inverters", "inverted_inverter")
FORM_SIZE = (0.42, 0.15)

OUTPUT = ("_Y -> Y-", "~_Y -> Y+")

# The generator places and routes the cell from the rules as written, and the order of the terms and
# of the factors changes the column orders that it tries, so each writing of the majority is tried
# with both forms. The pull-up is written as the dual of the pull-down, term for term.
MAJORITY = {
    "sop": ("A & B | A & C | B & C -> _Y-", "~A & ~B | ~A & ~C | ~B & ~C -> _Y+"),
    "sop_ba": ("B & A | A & C | B & C -> _Y-", "~B & ~A | ~A & ~C | ~B & ~C -> _Y+"),
    "factored_a": ("A & (B | C) | B & C -> _Y-", "~A & (~B | ~C) | ~B & ~C -> _Y+"),
    "factored_b": ("A & C | B & (A | C) -> _Y-", "~A & ~C | ~B & (~A | ~C) -> _Y+"),
    "factored_c": ("C & A | B & (A | C) -> _Y-", "~C & ~A | ~B & (~A | ~C) -> _Y+"),
}
FORMS = {
    "nor3": ("A | B | C -> _N-", "~A & ~B & ~C -> _N+", "_N | A & B & C -> E-", "~_N & (~A | ~B | ~C) -> E+"),
    "inverted": ("A -> _A-", "~A -> _A+", "B -> _B-", "~B -> _B+", "C -> _C-", "~C -> _C+",
                 "A & B & C | _A & _B & _C -> E-", "(~A | ~B | ~C) & (~_A | ~_B | ~_C) -> E+"),
    "nand3_inverter": ("A & B & C -> _H-", "~A | ~B | ~C -> _H+", "(A | B | C) & _H -> _E-", "~A & ~B & ~C | ~_H -> _E+",
                       "_E -> E-", "~_E -> E+"),
    "nor3_inverters": ("A | B | C -> _N-", "~A & ~B & ~C -> _N+", "_N | A & B & C -> F-", "~_N & (~A | ~B | ~C) -> F+",
                       "F -> _E-", "~F -> _E+", "_E -> E-", "~_E -> E+"),
    "inverted_inverter": ("A -> _A-", "~A -> _A+", "B -> _B-", "~B -> _B+", "C -> _C-", "~C -> _C+",
                          "(A | B | C) & (_A | _B | _C) -> _E-", "~A & ~B & ~C | ~_A & ~_B & ~_C -> _E+", "_E -> E-", "~_E -> E+"),
}

# The forms with an inverter on E are tried with the two sums of products only, which drew best above.
WRITINGS = {form: list(MAJORITY) if form not in INVERTED_OUTPUT else ["sop", "sop_ba"] for form in FORMS}

# candidates: name, form, and the rules in the order written
CANDIDATES = [(f"{form}_{writing}", form, MAJORITY[writing] + OUTPUT + FORMS[form]) for form in FORMS for writing in WRITINGS[form]]


def form_nodes(form):
    if form not in FORM_NODES:
        raise StudyError(f"no form {form!r}; the forms are {', '.join(FORM_NODES)}")
    return FORM_NODES[form]


def shared_sizes(text, nodes=SHARED + ("E",)):
    """(node, edge) -> (width, length) text of the majority's, Y's and E's sizes rows of a cell source."""
    if "\nsizes\n" not in text:
        raise StudyError(f"{SOURCE}: no sizes section")
    rows = {}
    for line in text.split("\nsizes\n", 1)[1].splitlines():
        words = line.split("#", 1)[0].split()
        if len(words) == 4 and words[0] in nodes:
            rows[(words[0], words[1])] = (words[2], words[3])
    missing = [f"{node} {edge}" for node in nodes for edge in "-+" if (node, edge) not in rows]
    if missing:
        raise StudyError(f"{SOURCE}: no sizes row for {', '.join(missing)}")
    return rows


def source(form, rules):
    """vote3e_1's header and behaviour with the candidate's rules, the shared sizes rows and the form's own.
    E's rows are the cell's where the form ends in an inverter, and 0.42/0.15 where E is the flag gate itself."""
    text = SOURCE.read_text()
    if "\nrules\n" not in text:
        raise StudyError(f"{SOURCE}: no rules section")
    head = text.split("\nrules\n", 1)[0]
    head = "\n".join(line for line in head.splitlines() if not line.startswith("#")).strip("\n")
    sizes = shared_sizes(text)
    lines = [head, "", "rules"] + [f"  {rule}" for rule in rules] + ["", "sizes", "  # node edge  w     l"]
    for node in SHARED + (("E",) if form in INVERTED_OUTPUT else ()):
        for edge in "-+":
            width, length = sizes[(node, edge)]
            lines.append(f"  {node:<6} {edge:<5} {width}  {length}")
    for node in form_nodes(form):
        for edge in "-+":
            lines.append(f"  {node:<6} {edge:<5} {FORM_SIZE[0]:.2f}  {FORM_SIZE[1]:.2f}")
    return "\n".join(lines) + "\n"


def others():
    """The other cells of the library, which the energy bench instantiates too."""
    try:
        names = LIBRARY.read_text().split()
    except OSError as error:
        raise StudyError(f"{LIBRARY}: {error.strerror}") from None
    if "vote3e_1" not in names:
        raise StudyError(f"{LIBRARY} does not list vote3e_1")
    return [name for name in names if name != "vote3e_1"]


def draw_and_run(name, form, rules):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    for view in ("gds", "lef", "cdl"):
        (folder / view).mkdir(parents=True)
    (folder / "commit").write_text(commit() + "\n")
    path = folder / "vote3e_1.prs"
    path.write_text(source(form, rules))
    umkeep = [str(PYTHON), "-m", "umkeep.cli"]
    run(umkeep + ["check", str(path)], folder / "check.log")
    run(umkeep + ["cdl", str(path), "-o", str(folder / "cdl" / f"{CELL}.cdl")], folder / "cdl.log")
    run(umkeep + ["layout", str(path), "--gds", str(folder / "gds" / f"{CELL}.gds"),
                  "--lef", str(folder / "lef" / f"{CELL}.lef")], folder / "layout.log", (0, 1))
    drawn = (folder / "lef" / f"{CELL}.lef").is_file()
    if not drawn:
        layout_error(folder / "layout.log")

    # The bench holds every cell of the library, each on a supply of its own, so the others are
    # taken as `make` drew them and leave vote3e_1's figures alone.
    for other in others():
        for view in ("gds", "cdl"):
            built = ROOT / "build" / view / f"umkeep__{other}.{view}"
            if not built.is_file():
                raise StudyError(f"{name}: {built.relative_to(ROOT)} is missing; run make for the library's views first")
            shutil.copy(built, folder / view)

    views = ["-D", f"variant={name}", "-D", f"views={folder.relative_to(ROOT)}", "-j", "1", "--corner", TYPICAL]
    energy = ["signoff", "sim", "signoff/umkeep.toml", "energy", *views]
    if drawn:
        run(energy + ["--out", str(folder / "energy")], folder / "energy.log", (0, 1))
    run(energy + ["--schematic", "--out", str(folder / "schematic")], folder / "schematic.log", (0, 1))

    # The characteriser's windows need each output within 2% of its rail, which a weak E misses at
    # the heavy loads of the slow corner, so a drawn candidate must characterise there to be kept.
    if drawn:
        run(["signoff", "extract", "signoff/umkeep.toml", CELL, *views[:-2], "--to", str(folder / "extracted"),
             "--out", str(folder / "extract")], folder / "extract.log")
        run(umkeep + ["characterize", str(path), "--corner", SLOW, "--netlists", str(folder / "extracted"),
                      "--out", str(folder / "characterize")], folder / "characterize.log", (0, 1))
    return name


def layout_error(path):
    """The generator's message where it found no order that routes; any other stop fails the study."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if UNROUTED in line:
            return line.split(": ", 1)[1] if line.startswith("umkeep: ") else line
    raise StudyError(f"the layout stopped for another reason than routing; see {path}")


def energy_figures(folder):
    """The vote3e_1 and maj3_1 figures of one energy run at the typical corner."""
    path = folder / "spec" / "energy" / TYPICAL / "run.log"
    try:
        found = figures(path)
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None
    missing = [key for key in FIGURES if key not in found]
    if missing:
        raise StudyError(f"{path}: the energy run printed no {', '.join(missing)}")
    return {key: found[key] for key in FIGURES}


def drive(path):
    """None where the candidate characterised at the slow corner, else the characteriser's message on the
    output that did not settle; any other stop fails the study."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if UNSETTLED in line:
            return line.rsplit(": ", 1)[1]
    if any(line.startswith("characterised 1 cells at 1 corners") for line in text.splitlines()):
        return None
    raise StudyError(f"{path}: the characterisation neither finished nor stopped on an output that did not settle")


def logic(path):
    """The switch-level check's verdict on the candidate, which must pass."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if line.startswith("vote3e_1: pass"):
            return line.split(": ", 1)[1]
    raise StudyError(f"{path}: the logic check did not pass")


def collect(name, form, rules):
    folder = RUNS / name
    cell = prs.parse(source(form, rules), name)
    try:
        revision = (folder / "commit").read_text().strip()
    except OSError as error:
        raise StudyError(f"{folder / 'commit'}: {error.strerror}") from None
    result = {"form": form, "devices": len(netlist.devices(cell)), "commit": revision, "logic": logic(folder / "check.log"),
              "width": None, "sites": None, "error": None, "extracted": None, "drive": None}
    path = folder / "lef" / f"{CELL}.lef"
    if path.is_file():
        try:
            result["width"], _ = lef.size(path, CELL)
        except lef.LefError as error:
            raise StudyError(str(error)) from None
        result["sites"] = round(result["width"] / template("site"))
        result["extracted"] = energy_figures(folder / "energy")
        result["drive"] = drive(folder / "characterize.log")
    else:
        result["error"] = layout_error(folder / "layout.log")
    result["schematic"] = energy_figures(folder / "schematic")
    return result


def swings(result):
    """True when Y made both edges in every energy run of the candidate."""
    runs = [figures for figures in (result["extracted"], result["schematic"]) if figures is not None]
    return all(run["vote3e_1_high_pct"] >= HIGH_PCT and run["vote3e_1_low_pct"] <= LOW_PCT for run in runs)


def eligible(result):
    """A candidate can be kept when it is drawn, Y makes both edges, and it characterises at the slow corner."""
    return result["width"] is not None and swings(result) and result["drive"] is None


def pick(results):
    """The drawn candidate with the least extracted energy per cycle, then the least width."""
    kept = {name: result for name, result in results.items() if eligible(result)}
    if not kept:
        return None
    return min(kept, key=lambda name: (kept[name]["extracted"]["vote3e_1_cycle_fj"], kept[name]["width"]))


def edges(run):
    return f"{run['vote3e_1_high_pct']:.1f} / {run['vote3e_1_low_pct']:.1f}"


def code(rule):
    """A rule as code in a table cell, its bars escaped so that they do not split the cell."""
    return "`" + rule.replace("|", "\\|") + "`"


def table(results, chosen):
    lines = heading("studies/vote3e_1.py", [
        "Candidate", "Form", "Devices", "Width (um)", "Sites", "Energy per cycle, extracted (fJ)",
        "Energy per cycle, schematic (fJ)", "Ratio to maj3_1, extracted / schematic", "Y high / low, extracted; schematic (%)",
        f"Settles at {SLOW}", "Logic", "Run", "Chosen"])
    for name, form, _ in CANDIDATES:
        if name not in results:
            continue
        result = results[name]
        extracted, schematic = result["extracted"], result["schematic"]
        mark = "**" if name == chosen else ""
        if extracted is None:
            width, sites, cycle = f"not drawn ({result['error']})", "-", "-"
            ratio = f"- / {schematic['vote3e_1_ratio']:.2f}"
            swing = f"- ; {edges(schematic)}"
        else:
            width, sites, cycle = f"{result['width']:.2f}", str(result["sites"]), f"{extracted['vote3e_1_cycle_fj']:.1f}"
            ratio = f"{extracted['vote3e_1_ratio']:.2f} / {schematic['vote3e_1_ratio']:.2f}"
            swing = f"{edges(extracted)} ; {edges(schematic)}"
        swing += "" if swings(result) else ", missed"
        settles = "-" if extracted is None else "yes" if result["drive"] is None else f"no ({result['drive']})"
        lines.append(f"| {mark}{name}{mark} | {form} | {result['devices']} | {width} | {sites} | {cycle} "
                     f"| {schematic['vote3e_1_cycle_fj']:.1f} | {ratio} | {swing} | {settles} | {result['logic'].split(',')[0]} "
                     f"| {result['commit']} | {'yes' if name == chosen else 'no'} |")
    maj3 = {}
    for result in results.values():
        for kind in ("extracted", "schematic"):
            if result[kind] is not None:
                maj3.setdefault(kind, set()).add(round(result[kind]["maj3_1_cycle_fj"], 1))
    shown = "; ".join(f"{', '.join(f'{value:.1f}' for value in sorted(values))} fJ {kind}" for kind, values in maj3.items())
    lines += ["", f"maj3_1 used as a C-element, from the same energy runs: {shown}.",
              "Runs: `python3 studies/vote3e_1.py` at the commit in the Run column, folders build/studies/vote3e_1/NAME/energy "
              f"(extracted from the drawn layout), schematic (`--schematic`) and characterize ({SLOW}).", ""]
    lines += heading(None, ["Majority writing", "_Y pull-down", "_Y pull-up"])
    lines += [f"| {writing} | {code(down)} | {code(up)} |" for writing, (down, up) in MAJORITY.items()]
    lines += [""] + heading(None, ["Form", "Rules after the majority's and `_Y -> Y-`, `~_Y -> Y+`"])
    lines += [f"| {form} | " + ", ".join(code(rule) for rule in rules) + " |" for form, rules in FORMS.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = options("studies/vote3e_1.py", 2).parse_args(argv)
    os.environ.setdefault("UMKEEP_JOBS", "1")

    wanted = set(arguments.only or [name for name, _, _ in CANDIDATES])
    if not arguments.table_only and not run_all(draw_and_run, CANDIDATES, wanted, arguments.jobs):
        return 1

    results = {name: collect(name, form, rules) for name, form, rules in CANDIDATES if (RUNS / name / "schematic").is_dir()}
    chosen = pick(results)
    return finish(TABLE, table(results, chosen), chosen)


if __name__ == "__main__":
    sys.exit(main())
