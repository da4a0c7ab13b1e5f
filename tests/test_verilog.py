import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umkeep import prs, switch, verilog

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
