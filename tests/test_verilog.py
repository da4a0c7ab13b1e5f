import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umkeep import cli, liberty, prs, switch, verilog

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = [line.split("#", 1)[0].strip() for line in (ROOT / "cells" / "LIBRARY").read_text().splitlines()]
SOURCES = [ROOT / "cells" / f"{name}.prs" for name in LIBRARY if name]
SOURCES += sorted((ROOT / "tests" / "cases").glob("verilog_*.prs"))
SUPPLY_TIES = ".VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)"
TIMEOUT = 120


# reference

def completions(values, names):
    unknown = [name for name in names if values[name] is None]
    for bits in itertools.product((0, 1), repeat=len(unknown)):
        yield {**values, **dict(zip(unknown, bits))}


def reference(cell, output, values):
    """Next value of an output: x unless every completion of the unknown ports agrees."""
    entry = cell.behaviour[output]
    names = sorted(prs.variables(entry["set"]) | prs.variables(entry["reset"]) | {output})
    outcomes = set()
    for full in completions(values, names):
        setting = switch.evaluate(entry["set"], full)
        resetting = switch.evaluate(entry["reset"], full)
        if setting and resetting:
            outcomes.add(None)
        elif setting:
            outcomes.add(1)
        elif resetting:
            outcomes.add(0)
        else:
            outcomes.add(full[output])
    return outcomes.pop() if len(outcomes) == 1 else None


def step(cell, vector, stored):
    state = dict(stored)
    for _ in range(8):
        following = {output: reference(cell, output, {**vector, **state}) for output in cell.outputs}
        if following == state:
            return state
        state = following
    raise AssertionError(f"{cell.name}: the behaviour does not settle at {vector}")


def vectors(names):
    for values in itertools.product((0, 1, None), repeat=len(names)):
        yield dict(zip(names, values))


def preset(cell, output, target):
    """A vector that puts `output` at `target` from every stored state of the outputs."""
    for vector in vectors(cell.inputs):
        if all(step(cell, vector, stored)[output] == target for stored in vectors(cell.outputs)):
            return vector
    return None


def sweep(cell):
    """Steps that visit every input vector from each stored value of each output."""
    steps, missing = [], []
    for output in cell.outputs:
        for target in (0, 1, None):
            start = preset(cell, output, target)
            if start is None:
                missing.append((output, target))
                continue
            for vector in vectors(cell.inputs):
                steps += [start, vector]
    return steps, missing


# simulation

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Verilog models cannot be checked")
    return path


def compile_model(sources, output, power_pins):
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(output)]
    if power_pins:
        command.append("-DUSE_POWER_PINS")
    result = subprocess.run(command + [str(path) for path in sources],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def symbol(value, unknown):
    return unknown if value is None else str(value)


def bench(cell, steps, unknown, power_pins):
    inputs = ", ".join(cell.inputs)
    outputs = ", ".join(cell.outputs)
    connections = ", ".join(f".{name}({name})" for name in cell.outputs + cell.inputs)
    if power_pins:
        connections += ", " + SUPPLY_TIES
    lines = [
        "`timescale 1ns / 1ps",
        "module bench;",
        f"    reg {inputs};",
        f"    wire {outputs};",
        f"    {cell.full_name} dut ({connections});",
        "    initial begin",
    ]
    for vector in steps:
        bits = "".join(symbol(vector[name], unknown) for name in cell.inputs)
        lines.append(f"        {{{inputs}}} = {len(cell.inputs)}'b{bits};")
        lines.append(f'        #1 $display("=%b", {{{outputs}}});')
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(cell, steps, directory, unknown="x", power_pins=False):
    model = directory / f"{cell.full_name}.v"
    test_bench = directory / "bench.v"
    program = directory / "bench.vvp"
    model.write_text(verilog.write(cell))
    test_bench.write_text(bench(cell, steps, unknown, power_pins))
    compile_model([model, test_bench], program, power_pins)
    result = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line[1:] for line in result.stdout.splitlines() if line.startswith("=")]
    assert len(rows) == len(steps), result.stdout
    return [dict(zip(cell.outputs, (None if bit in "xz" else int(bit) for bit in row))) for row in rows]


def show(values):
    return " ".join(f"{name}={'x' if value is None else value}" for name, value in values.items())


def check_sweep(cell, directory, unknown, power_pins):
    steps, missing = sweep(cell)
    assert not missing, f"no vector presets {missing}"
    seen = simulate(cell, steps, directory, unknown, power_pins)

    state = {output: None for output in cell.outputs}
    misses = []
    visited = {output: set() for output in cell.outputs}
    for vector, got in zip(steps, seen):
        wanted = step(cell, vector, state)
        for output in cell.outputs:
            visited[output].add((state[output], tuple(vector.values())))
        if got != wanted:
            misses.append(f"from {show(state)} at {show(vector)}: model {show(got)}, behaviour {show(wanted)}")
        state = wanted
    assert not misses, f"{len(misses)} of {len(steps)} steps differ:\n" + "\n".join(misses[:20])
    for output in cell.outputs:
        assert len(visited[output]) == 3 * 3 ** len(cell.inputs)


@pytest.fixture(params=SOURCES, ids=lambda path: path.stem)
def cell(request):
    return prs.read(request.param)


# tests

def test_reference_is_exact_for_c2_1():
    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    assert reference(cell, "Y", {"A": 1, "B": None, "Y": 0}) is None
    assert reference(cell, "Y", {"A": 0, "B": None, "Y": 0}) == 0
    assert reference(cell, "Y", {"A": 1, "B": 1, "Y": None}) == 1


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "power_pins"])
def test_model_follows_behaviour(cell, tmp_path, power_pins):
    check_sweep(cell, tmp_path, "x", power_pins)


def test_outputs_start_unknown(cell, tmp_path):
    unknown = {output: None for output in cell.outputs}
    holding = [vector for vector in vectors(cell.inputs)
               if None not in vector.values() and None in step(cell, vector, unknown).values()]
    first = holding[0] if holding else {name: None for name in cell.inputs}
    assert simulate(cell, [first], tmp_path) == [step(cell, first, unknown)]


def test_floating_input_reads_as_unknown(cell, tmp_path):
    check_sweep(cell, tmp_path, "z", power_pins=False)


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "power_pins"])
def test_power_pin_variants_compile(cell, tmp_path, power_pins):
    model = tmp_path / "model.v"
    model.write_text(verilog.write(cell))
    result = compile_model([model], tmp_path / "model.vvp", power_pins)
    assert not result.stderr.strip(), result.stderr


def test_model_text(cell):
    text = verilog.write(cell)
    assert text.splitlines()[0].startswith("// Generated by umkeep")
    assert f"cells/{cell.name}.prs" in text.splitlines()[0]
    for needed in ("`timescale", "`celldefine", "`endcelldefine", "`ifdef USE_POWER_PINS"):
        assert needed in text
    for absent in ("primitive", "specify"):
        assert not re.search(rf"\b{absent}\b", text)

    powered, plain = text.split("`else  // USE_POWER_PINS")
    ports = cell.outputs + cell.inputs
    for part, wanted in ((powered, ports + ["VPWR", "VGND", "VPB", "VNB"]), (plain, ports)):
        header = re.search(rf"module {cell.full_name} \((.*?)\);", part, re.S)
        assert header and [port.strip() for port in header.group(1).split(",")] == wanted


def test_model_ignores_rules():
    source = (ROOT / "cells" / "c2_1.prs").read_text()
    reordered = source.replace("A & B -> _O-", "B & A -> _O-").replace("~A & ~B -> _O+", "~B & ~A -> _O+")
    resized = re.sub(r"1\.50", "2.00", reordered)
    assert reordered != source and resized != reordered
    assert verilog.write(prs.parse(resized)) == verilog.write(prs.parse(source))


# latch timing checks

TYPICAL = ROOT / "lib" / "umkeep__tt_025C_1v80.lib"
LATCH_BENCH = ROOT / "tests" / "cases" / "verilog_latch_checks.v"
GROUPS = (("D", "setup_falling"), ("D", "hold_falling"), ("GATE", "min_pulse_width"))
NOT_SUPPORTED = ("Icarus Verilog parses timing checks but never evaluates them "
                 "(with -gspecify it warns 'Timing checks are not supported'), so no violation is printed")


@pytest.fixture(scope="module")
def dicelat_1():
    return prs.read(ROOT / "cells" / "dicelat_1.prs")


@pytest.fixture(scope="module")
def typical():
    return TYPICAL.read_text()


def timing_group(text, pin, kind):
    """Start and end of the timing group of dicelat_1's `pin` whose timing_type is `kind`."""
    cell = text.index('cell ("umkeep__dicelat_1")')
    pin_start = text.index(f'        pin ("{pin}") {{', cell)
    pin_end = text.index("\n        }\n", pin_start) + 1
    for match in re.finditer(r" {12}timing \(\) \{\n.*?\n {12}\}\n", text[pin_start:pin_end], re.S):
        if f'timing_type : "{kind}";' in match.group(0):
            return pin_start + match.start(), pin_start + match.end()
    raise AssertionError(f"no {kind} group on {pin}")


def table_span(text, pin, kind, table):
    start, end = timing_group(text, pin, kind)
    found = re.search(rf" {{16}}{table} \(.*?\n {{16}}\}}\n", text[start:end], re.S)
    assert found, f"no {table} in the {kind} group of {pin}"
    return start + found.start(), start + found.end()


def edit_table(text, pin, kind, table, edit):
    """The text with `edit` applied to one constraint table of a timing group of dicelat_1."""
    start, end = table_span(text, pin, kind, table)
    return text[:start] + edit(text[start:end]) + text[end:]


def with_rows(text, pin, kind, table, rows):
    values = ", \\\n".join('"' + ", ".join(f"{value:.10f}" for value in row) + '"' for row in rows)
    return edit_table(text, pin, kind, table, lambda old: re.sub(r"values\([^)]*\);", f"values({values});", old))


def rows_of(table_text):
    values = table_text.split("values(")[1].split(");")[0]
    return [[float(number) for number in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]


def with_middle(text, pin, kind, table, value):
    def edit(old):
        rows = rows_of(old)
        middle = verilog.CONSTRAINT_MIDDLE
        rows[0 if len(rows) == 1 else middle][middle] = value
        values = ", ".join('"' + ", ".join(f"{number:.10f}" for number in row) + '"' for row in rows)
        return re.sub(r"values\([^)]*\);", f"values({values});", old)
    return edit_table(text, pin, kind, table, edit)


def middle_of(text, pin, kind, table):
    start, end = table_span(text, pin, kind, table)
    rows, middle = rows_of(text[start:end]), verilog.CONSTRAINT_MIDDLE
    return rows[0 if len(rows) == 1 else middle][middle]


def checks_of(text):
    return [line.strip() for line in text.splitlines() if line.strip().startswith(("$setuphold", "$width"))]


def test_committed_models_come_from_the_generator(typical):
    for name in (name for name in LIBRARY if name):
        cell = prs.read(ROOT / "cells" / f"{name}.prs")
        assert verilog.write(cell, typical) == (ROOT / "verilog" / f"{cell.full_name}.v").read_text(), name


def test_only_the_latch_gets_timing_checks(typical):
    for name in (name for name in LIBRARY if name):
        text = verilog.write(prs.read(ROOT / "cells" / f"{name}.prs"), typical)
        assert bool(checks_of(text)) == (name == "dicelat_1"), name


def test_latch_checks_per_edge_of_d(dicelat_1, typical):
    lines = checks_of(verilog.write(dicelat_1, typical))
    wanted = []
    for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
        setup = middle_of(typical, "D", "setup_falling", f"{edge}_constraint")
        hold = middle_of(typical, "D", "hold_falling", f"{edge}_constraint")
        wanted.append(f"$setuphold(negedge GATE, {keyword} D, {setup:.3f}, {hold:.3f});")
    wanted.append(f"$width(posedge GATE, {middle_of(typical, 'GATE', 'min_pulse_width', 'rise_constraint'):.3f});")
    assert lines == wanted * 2


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_latch_checks_take_the_middle_entry(dicelat_1, typical, order):
    def grid_of(base):
        rows = [[base + 0.1 * gate + 0.01 * data for data in range(3)] for gate in range(3)]
        return rows if order == "rising" else [row[::-1] for row in rows[::-1]]

    text = typical
    bases = {("setup_falling", "rise_constraint"): 0.4, ("setup_falling", "fall_constraint"): 0.6,
             ("hold_falling", "rise_constraint"): -0.2, ("hold_falling", "fall_constraint"): -0.3}
    for (kind, table), base in bases.items():
        text = with_rows(text, "D", kind, table, grid_of(base))
    pulse = [0.3, 0.7, 1.2] if order == "rising" else [1.2, 0.7, 0.3]
    text = with_rows(text, "GATE", "min_pulse_width", "rise_constraint", [pulse])
    assert checks_of(verilog.write(dicelat_1, text))[:3] == [
        "$setuphold(negedge GATE, posedge D, 0.510, -0.090);",
        "$setuphold(negedge GATE, negedge D, 0.710, -0.190);",
        "$width(posedge GATE, 0.700);",
    ]


@pytest.mark.parametrize("pin, kind, table, position", [
    ("D", "setup_falling", "rise_constraint", 0), ("D", "setup_falling", "fall_constraint", 1),
    ("D", "hold_falling", "rise_constraint", 0), ("D", "hold_falling", "fall_constraint", 1),
    ("GATE", "min_pulse_width", "rise_constraint", 2),
])
def test_a_changed_entry_changes_its_check(dicelat_1, typical, pin, kind, table, position):
    before = checks_of(verilog.write(dicelat_1, typical))[:3]
    value = middle_of(typical, pin, kind, table) + 0.25
    after = checks_of(verilog.write(dicelat_1, with_middle(typical, pin, kind, table, value)))[:3]
    changed = [index for index in range(3) if before[index] != after[index]]
    assert changed == [position]
    assert f"{value:.3f}" in after[position]


@pytest.mark.parametrize("pin, kind", GROUPS)
def test_missing_constraint_group_names_the_liberty(dicelat_1, typical, pin, kind):
    start, end = timing_group(typical, pin, kind)
    with pytest.raises(liberty.LibertyError, match=rf"umkeep__tt_025C_1v80\.lib: .*no {kind} group"):
        verilog.write(dicelat_1, typical[:start] + typical[end:])


GARBLES = {
    "letter": (lambda old: re.sub(r"values\(\"(-?\d)", r'values("\1O', old, count=1), "cannot read"),
    "short": (lambda old: re.sub(r'(values\([^)]*), -?[\d.]+("\);)', r"\1\2", old), "holds 8 values"),
    "no values": (lambda old: re.sub(r"\s*values\([^)]*\);", "", old), "cannot be read"),
    "unclosed": (lambda old: old.replace("values(", "values ", 1), "cannot be read"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling"])
def test_garbled_constraint_table_fails(dicelat_1, typical, garble, kind):
    edit, message = GARBLES[garble]
    broken = edit_table(typical, "D", kind, "fall_constraint", edit)
    assert broken != typical
    with pytest.raises(liberty.LibertyError, match=rf"umkeep__tt_025C_1v80\.lib: .*{message}"):
        verilog.write(dicelat_1, broken)


def test_garbled_pulse_width_table_fails(dicelat_1, typical):
    broken = edit_table(typical, "GATE", "min_pulse_width", "rise_constraint",
                        lambda old: re.sub(r'(values\([^)]*), -?[\d.]+("\);)', r"\1\2", old))
    with pytest.raises(liberty.LibertyError, match="holds 2 values"):
        verilog.write(dicelat_1, broken)


def test_constraint_table_off_the_grid_fails(dicelat_1, typical):
    rows = [[0.5, 0.6], [0.7, 0.8]]
    broken = edit_table(typical, "D", "setup_falling", "rise_constraint",
                        lambda old: re.sub(r"index_(\d)\([^)]*\)", r'index_\1("0.0100000000, 1.5000000000")', old))
    broken = with_rows(broken, "D", "setup_falling", "rise_constraint", rows)
    with pytest.raises(liberty.LibertyError, match="has 2 by 2 entries, not the 3"):
        verilog.write(dicelat_1, broken)


@pytest.mark.parametrize("hold, passes", [(-0.499, True), (-0.5, False), (-0.501, False)])
def test_setup_and_hold_must_leave_a_window(dicelat_1, typical, hold, passes):
    text = with_middle(typical, "D", "setup_falling", "rise_constraint", 0.5)
    text = with_middle(text, "D", "hold_falling", "rise_constraint", hold)
    if passes:
        assert f"$setuphold(negedge GATE, posedge D, 0.500, {hold:.3f});" in checks_of(verilog.write(dicelat_1, text))
    else:
        with pytest.raises(liberty.LibertyError, match="leave no window"):
            verilog.write(dicelat_1, text)


@pytest.mark.parametrize("width, passes", [(0.001, True), (0.0, False), (-0.001, False)])
def test_pulse_width_must_be_positive(dicelat_1, typical, width, passes):
    text = with_middle(typical, "GATE", "min_pulse_width", "rise_constraint", width)
    if passes:
        assert f"$width(posedge GATE, {width:.3f});" in checks_of(verilog.write(dicelat_1, text))
    else:
        with pytest.raises(liberty.LibertyError, match="not positive"):
            verilog.write(dicelat_1, text)


def drop_table(text, pin, kind, table):
    return edit_table(text, pin, kind, table, lambda old: "")


def test_an_edge_without_tables_gets_no_check(dicelat_1, typical):
    text = drop_table(drop_table(typical, "D", "setup_falling", "fall_constraint"), "D", "hold_falling", "fall_constraint")
    lines = checks_of(verilog.write(dicelat_1, text))
    assert not any("negedge D" in line for line in lines)
    assert sum("posedge D" in line for line in lines) == 2


@pytest.mark.parametrize("kind, other", [("setup_falling", "hold"), ("hold_falling", "setup")])
def test_an_edge_with_one_of_setup_and_hold_fails(dicelat_1, typical, kind, other):
    with pytest.raises(liberty.LibertyError, match=f"fall has a {other} table but no"):
        verilog.write(dicelat_1, drop_table(typical, "D", kind, "fall_constraint"))


def test_pulse_width_group_without_gate_high_fails(dicelat_1, typical):
    with pytest.raises(liberty.LibertyError, match="has no rise_constraint"):
        verilog.write(dicelat_1, drop_table(typical, "GATE", "min_pulse_width", "rise_constraint"))


def test_setup_and_hold_without_tables_fail(dicelat_1, typical):
    text = typical
    for kind in ("setup_falling", "hold_falling"):
        for table in ("rise_constraint", "fall_constraint"):
            text = drop_table(text, "D", kind, table)
    with pytest.raises(liberty.LibertyError, match="hold no constraint table"):
        verilog.write(dicelat_1, text)


def test_low_pulse_width_gets_its_own_check(dicelat_1, typical):
    text = edit_table(typical, "GATE", "min_pulse_width", "rise_constraint",
                      lambda old: old + old.replace("rise_constraint", "fall_constraint"))
    text = with_rows(text, "GATE", "min_pulse_width", "fall_constraint", [[0.2, 0.45, 1.1]])
    lines = checks_of(verilog.write(dicelat_1, text))
    assert lines[2].startswith("$width(posedge GATE, ") and lines[3] == "$width(negedge GATE, 0.450);"


def test_error_of_a_liberty_without_a_library_group_keeps_its_cause(dicelat_1, typical):
    start, end = timing_group(typical, "D", "setup_falling")
    broken = (typical[:start] + typical[end:]).replace('library ("', 'libary ("', 1)
    with pytest.raises(liberty.LibertyError, match="^a Liberty with no library group: .*no setup_falling group"):
        verilog.write(dicelat_1, broken)


def test_command_names_the_liberty(tmp_path, capsys, typical):
    start, end = timing_group(typical, "GATE", "min_pulse_width")
    broken = tmp_path / "renamed.lib"
    broken.write_text(typical[:start] + typical[end:])
    output = tmp_path / "model.v"
    assert cli.main(["verilog", str(ROOT / "cells" / "dicelat_1.prs"), "--liberty", str(broken), "-o", str(output)]) == 1
    assert f"{broken}: umkeep__dicelat_1 is a latch, but GATE has no min_pulse_width group" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_garbled_delay_table_fails(typical, table):
    cell = typical.index('cell ("umkeep__c2_1")')
    start = typical.index("values(", typical.index(f"{table} (", cell))
    broken = typical[:start] + "valeus(" + typical[start + len("values("):]
    with pytest.raises(liberty.LibertyError, match=r"umkeep__tt_025C_1v80\.lib: .*cannot be read"):
        verilog.write(prs.read(ROOT / "cells" / "c2_1.prs"), broken)


# latch timing checks in Icarus Verilog

def committed_limits():
    text = (ROOT / "verilog" / "umkeep__dicelat_1.v").read_text()
    found = {}
    for keyword, setup, hold in re.findall(r"\$setuphold\(negedge GATE, (\w+) D, (-?[\d.]+), (-?[\d.]+)\);", text):
        found[keyword] = (float(setup), float(hold))
    widths = re.findall(r"\$width\(posedge GATE, ([\d.]+)\);", text)
    assert set(found) == {"posedge", "negedge"} and widths, "the committed latch model has no timing checks"
    return found, float(widths[0])


def run_latch_bench(directory, specify, lead, width):
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(directory / "latch.vvp"),
               f"-Platch_checks.LEAD={lead}", f"-Platch_checks.WIDTH={width}"]
    if specify:
        command.append("-gspecify")
    command += [str(LATCH_BENCH), str(ROOT / "verilog" / "umkeep__dicelat_1.v")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    run = subprocess.run([tool("vvp"), "-n", str(directory / "latch.vvp")], capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line[1:].split() for line in run.stdout.splitlines() if line.startswith("=")]
    assert len(rows) == 4, run.stdout
    assert re.search(r"^unknown 0$", run.stdout, re.M), run.stdout
    return rows, run.stdout + run.stderr


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "specify"])
def test_in_time_latch_is_never_unknown(tmp_path, specify):
    limits, pulse = committed_limits()
    lead = max(setup for setup, _ in limits.values()) + 0.2
    rows, output = run_latch_bench(tmp_path, specify, lead, max(pulse, lead) + 1.0)
    assert all(data == stored for data, stored in rows), rows
    assert not re.search("violation", output, re.I), output


def test_data_inside_the_setup_window_is_reported(tmp_path):
    limits, pulse = committed_limits()
    setup, hold = limits["posedge"]
    lead = (setup - hold) / 2
    assert -hold < lead < setup
    _, output = run_latch_bench(tmp_path, True, lead, max(pulse, lead) + 1.0)
    if not re.search("violation", output, re.I):
        pytest.xfail(NOT_SUPPORTED)


@pytest.mark.parametrize("power_pins", [False, True], ids=["plain", "power_pins"])
def test_latch_model_compiles_with_specify(tmp_path, power_pins):
    command = [tool("iverilog"), "-g2012", "-gspecify", "-Wall", "-o", str(tmp_path / "model.vvp")]
    if power_pins:
        command.append("-DUSE_POWER_PINS")
    result = subprocess.run(command + [str(ROOT / "verilog" / "umkeep__dicelat_1.v")],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    others = [line for line in (result.stdout + result.stderr).splitlines()
              if line.strip() and "Timing checks are not supported" not in line]
    assert not others, others
