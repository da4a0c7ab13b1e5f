from pathlib import Path

from umkeep import netlist, prs
from umkeep.layout import placer

ROOT = Path(__file__).resolve().parent.parent
FOLDED = ROOT / "tests" / "cases" / "variants" / "folded" / "c2_1.prs"
C2_1 = ROOT / "cells" / "c2_1.prs"


def network(devices, node, edge):
    return [device for device in devices if device.network == (node, edge)]


def test_c2_1_names_every_finger():
    devices = netlist.devices(prs.read(C2_1))
    assert len(devices) == 12
    assert [device.name for device in devices] == [f"MN{index}" for index in range(5)] + [f"MP{index}" for index in range(7)]
    assert len(network(devices, "_O", "+")) == 4


def test_folded_stack_shares_its_midpoint():
    devices = network(netlist.devices(prs.read(FOLDED)), "_O", "+")
    assert len(devices) == 4
    assert all(device.width == 1.0 and device.length == 0.15 for device in devices)
    middles = {net for device in devices for net in device.terminals()} - {"VPWR", "_O"}
    assert middles == {"_O__p1"}
    at_rail = [device.gate for device in devices if "VPWR" in device.terminals()]
    at_node = [device.gate for device in devices if "_O" in device.terminals()]
    assert at_rail == ["A", "A"] and at_node == ["B", "B"]


def test_fingers_keep_the_schematic_order():
    devices = netlist.devices(prs.read(FOLDED))
    kinds = [device.kind for device in devices]
    assert kinds == sorted(kinds)
    assert [device.name for device in devices if device.kind == "p"] == [f"MP{index}" for index in range(6)]


def test_layout_places_every_finger():
    devices = netlist.devices(prs.read(FOLDED))
    columns = placer.orders(devices, limit=1)[0]
    assert sorted(column.p.device.name for column in columns if column.p) == [f"MP{index}" for index in range(6)]


def test_split_keeper_ties_at_the_rail():
    devices = netlist.devices(prs.read(ROOT / "tests" / "cases" / "split_keeper.prs"))
    for kind, rail, tied in (("n", "VGND", "VPWR"), ("p", "VPWR", "VGND")):
        keeper = [device for device in devices if device.network == ("_O", f"keep{'-' if kind == 'n' else '+'}")]
        tie = [device for device in devices if device.network == ("_O", f"tie{'-' if kind == 'n' else '+'}")]
        assert len(keeper) == len(tie) == 1
        keeper, tie = keeper[0], tie[0]
        assert (keeper.gate, keeper.length) == ("Y", 0.15)
        assert tie.gate == tied and tie.kind == keeper.kind == kind
        assert rail in tie.terminals() and "_O" in keeper.terminals()
        middle = set(tie.terminals()) & set(keeper.terminals())
        assert middle == {f"_O__{kind}2"}
