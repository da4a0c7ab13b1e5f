import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OURS = ROOT / "lib" / "umkeep__tt_025C_1v80.lib"
GLUE = Path(__file__).parent / "cases" / "mapping" / "c2_glue.v"
TOP = "c2_glue"
CELL = "umkeep__c2_1"
KIT = "sky130_fd_sc_hd__"


# inputs

def yosys():
    path = shutil.which("yosys")
    if path is None:
        pytest.fail("yosys is not on PATH, so the mapping cannot be checked")
    return path


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def our_liberty():
    if not OURS.is_file():
        pytest.fail(f"{OURS} is missing")
    return OURS


# mapping

def script(libraries):
    files = " ".join(str(path) for path in libraries)
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    return "\n".join([
        # Liberty reads as in ORFS synth_stdcells.tcl, blackboxes then whiteboxes with -ignore_miss_func
        f"read_liberty -overwrite -setattr liberty_cell -lib {files}",
        f"read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {files}",
        f"read_verilog -defer -sv {GLUE}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap {liberty}",
        "opt",
        "setundef -zero",
        f"abc {liberty} -constr abc.constr",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {KIT}conb_1 HI -locell {KIT}conb_1 LO",
        f"stat {liberty}",
        "check -assert -mapped",
        f"select {TOP}",
        "write_json -selected mapped.json",
    ]) + "\n"


def run_mapping(directory, libraries):
    """Yosys exit code and its whole output for the glue around the C-element, run in `directory`."""
    # sky130hd platform driver and load
    (directory / "abc.constr").write_text(f"set_driving_cell {KIT}buf_1\nset_load 5\n")
    (directory / "map.ys").write_text(script(libraries))

    # Give every run its own TMPDIR. Yosys caches the merged ABC library there by Liberty path
    # and trusts it while it is as new as the files to the second, which can hide a fresh edit.
    # The folder's path is kept short, because ABC hangs on a long TMPDIR where TERM is unset.
    cache = tempfile.mkdtemp(prefix="umkeep", dir="/tmp")
    try:
        environment = dict(os.environ, TMPDIR=cache)
        result = subprocess.run([yosys(), "-q", "-l", "map.log", "map.ys"], cwd=directory, env=environment,
                                capture_output=True, text=True)
    finally:
        shutil.rmtree(cache, ignore_errors=True)
    log = directory / "map.log"
    text = log.read_text() if log.exists() else ""
    return result.returncode, text + result.stdout + result.stderr


def problems(text):
    return re.findall(r"^.*(?:cannot find var|\berror\b).*$", text, re.I | re.M)


def tail(text, count=40):
    return "\n".join(text.splitlines()[-count:])


def mapped_cells(directory):
    return json.loads((directory / "mapped.json").read_text())["modules"][TOP]["cells"]


def nets(cells):
    """Cell types driving and loading each net bit."""
    drivers, loads = {}, {}
    for cell in cells.values():
        for pin, bits in cell["connections"].items():
            side = drivers if cell["port_directions"][pin] == "output" else loads
            for bit in bits:
                side.setdefault(bit, []).append(cell["type"])
    return drivers, loads


# tests

def test_glue_maps_onto_the_kit_around_the_c_element(tmp_path):
    code, text = run_mapping(tmp_path, [kit_liberty(), our_liberty()])
    assert code == 0 and not problems(text), "\n".join(problems(text)) + "\n" + tail(text)

    cells = mapped_cells(tmp_path)
    held = [cell for cell in cells.values() if cell["type"] == CELL]
    assert len(held) == 1, f"{len(held)} {CELL} instances in the mapped netlist"
    connections = held[0]["connections"]
    assert sorted(connections) == ["A", "B", "Y"]
    for pin, bits in connections.items():
        assert len(bits) == 1 and isinstance(bits[0], int), f"{CELL} pin {pin} is tied to {bits}"

    # glue on both sides of the C-element
    drivers, loads = nets(cells)
    for pin in ("A", "B"):
        driving = drivers.get(connections[pin][0], [])
        assert any(kind.startswith(KIT) for kind in driving), f"no kit cell drives {pin}"
    assert any(kind.startswith(KIT) for kind in loads.get(connections["Y"][0], [])), "no kit cell reads Y"

    kinds = {cell["type"] for cell in cells.values()}
    generic = sorted(kind for kind in kinds if not kind.startswith(KIT) and kind != CELL)
    assert not generic, f"cells left unmapped: {generic}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason='Yosys 0.69 maps it with exit 0 and no error. Its ABC reads the internal pin IQ '
                          'as a third input of umkeep__c2_1 and takes function "IQ" as a function of that input.')
def test_function_naming_the_state_node_stops_the_mapping(tmp_path):
    text = our_liberty().read_text()
    count = text.count('state_function : "IQ"')
    wrong = text.replace('state_function : "IQ"', 'function : "IQ"')
    # a latch's Q has function "IQ" of its own, which the replacement leaves as it is
    if count == 0 or wrong.count('function : "IQ"') != text.count('function : "IQ"') or "state_function" in wrong:
        pytest.fail(f'{OURS} has no state_function : "IQ" to replace, or another state_function')
    copy = tmp_path / OURS.name
    copy.write_text(wrong)

    code, log = run_mapping(tmp_path, [kit_liberty(), copy])
    assert code != 0 or problems(log), "the mapping went through:\n" + tail(log)
