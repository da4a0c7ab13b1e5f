"""c2_1's keeper ratios in sign-off's skew run, against the network and keeper devices simulated alone.

The second simulation takes the devices from the schematic sizes, not from the layout, and drives
each network's gates at the input state that switches it. It runs after `signoff run
signoff/skew.toml`, whose per-corner values it reads."""

import csv
import os
import subprocess
from pathlib import Path

import pytest

from umkeep import netlist, prs
from umkeep.characterize import deck

ROOT = Path(__file__).resolve().parent.parent.parent
VALUES = ROOT / "build" / "signoff" / "skew-library" / "spec" / "values.csv"
CORNER = deck.Corner("sf_n40C_1v95", "sf", 1.95, -40)

# Two readings agree within this share. A factor of 2 or the other edge's ratio falls well outside.
TOLERANCE = 0.1

# input states that switch the storage node, from c2_1's behaviour, and the keeper gate's stored level
EDGES = {
    "up": {"network": ("_O", "+"), "keeper": ("keep-", "tie-"), "inputs": {"A": 0, "B": 0}, "Y": 1},
    "down": {"network": ("_O", "-"), "keeper": ("keep+", "tie+"), "inputs": {"A": 1, "B": 1}, "Y": 0},
}


def bench_ratios():
    """keeper_up_c2_1 and keeper_down_c2_1 at the corner, from sign-off's values."""
    assert VALUES.is_file(), f"{VALUES} is missing; run signoff run signoff/skew.toml first"
    found = {}
    with open(VALUES) as stream:
        for row in csv.DictReader(stream):
            if row["where"] == CORNER.name and row["row"] in ("keeper_up_c2_1", "keeper_down_c2_1"):
                found[row["row"].split("_")[1]] = float(row["value"])
    assert sorted(found) == ["down", "up"], f"{VALUES} has no keeper rows of c2_1 at {CORNER.name}"
    return found


def device_lines(devices, prefix, levels, node):
    """Instance lines of `devices`, each net renamed for one group, gates at fixed levels."""
    def net(name):
        if name in ("VPWR", "VPB"):
            return "vpwr"
        if name in ("VGND", "VNB"):
            return "0"
        if name == "_O":
            return node
        return f"{prefix}_{name.lower()}"

    lines = []
    for device in devices:
        gate = f"{prefix}_gate_{device.gate.lower()}" if device.gate in levels else net(device.gate)
        lines.append(f"x{prefix}_{device.name.lower()} {net(device.drain)} {gate} {net(device.source)} "
                     f"{net(device.bulk)} {device.model} w={device.width:g} l={device.length:g}")
    for name, level in levels.items():
        lines.append(f"v{prefix}_gate_{name.lower()} {prefix}_gate_{name.lower()} 0 {CORNER.vdd * level:g}")
    return lines


def second_ratios(cell, folder):
    """Network over keeper current at half the supply for each edge, each group on its own forced node."""
    devices = netlist.devices(cell)
    lines = [f"* c2_1 networks and keepers alone at {CORNER.name}", f'.lib "{deck.models()}" {CORNER.process}',
             f".temp {CORNER.temp:g}", f"vvpwr vpwr 0 {CORNER.vdd:g}"]
    for edge, setting in EDGES.items():
        for part in ("network", "keeper"):
            if part == "network":
                group = [device for device in devices if device.network == setting["network"]]
                levels = dict(setting["inputs"])
            else:
                group = [device for device in devices if device.network[0] == "_O" and device.network[1] in setting["keeper"]]
                levels = {"Y": setting["Y"]}
            assert group, f"no {part} devices for the {edge} edge"
            prefix = f"{edge}_{part}"
            lines += device_lines(group, prefix, levels, f"{prefix}_node")
            lines.append(f"v{prefix} {prefix}_node 0 {CORNER.vdd / 2:g}")
    sources = " ".join(f"i(v{edge}_{part})" for edge in EDGES for part in ("network", "keeper"))
    lines += [".control", "op", f"print {sources}", ".endc", ".end"]
    path = folder / "second.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    currents = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("i(v"):
            currents[words[0][3:-1]] = float(words[2])
    assert len(currents) == 4, f"ngspice printed {sorted(currents)}"

    # A source's current is positive where the circuit pushes current into the forced node. The up
    # edge's network pushes and its keeper pulls; the down edge is the reverse.
    ratios = {}
    for edge in EDGES:
        network = currents[f"{edge}_network"]
        keeper = -currents[f"{edge}_keeper"]
        if edge == "down":
            network, keeper = -network, -keeper
        assert network > 0 and keeper > 0, f"{edge}: network {network:.3g} A and keeper {keeper:.3g} A push the wrong way"
        ratios[edge] = network / keeper
    return ratios


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    cell = prs.read(ROOT / "cells" / "c2_1.prs")
    return bench_ratios(), second_ratios(cell, tmp_path_factory.mktemp("second"))


@pytest.mark.parametrize("edge", ["up", "down"])
def test_bench_ratio_matches_the_devices_alone(both, edge):
    bench, second = both
    assert bench[edge] == pytest.approx(second[edge], rel=TOLERANCE), f"bench {bench}, devices alone {second}"


def test_the_comparison_tells_the_edges_apart(both):
    bench, second = both
    for edge, other in (("up", "down"), ("down", "up")):
        assert bench[edge] != pytest.approx(second[other], rel=TOLERANCE)
        assert bench[edge] != pytest.approx(2 * second[edge], rel=TOLERANCE)
        assert bench[edge] != pytest.approx(second[edge] / 2, rel=TOLERANCE)
