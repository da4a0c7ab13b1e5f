from pathlib import Path

import pytest

from umkeep import netlist, prs
from umkeep.layout.placer import gaps, orders, place
from umkeep.rules import rule

C2_1 = prs.read(Path(__file__).parent.parent / "cells" / "c2_1.prs")
TOLERANCE = 1e-6


def inverters():
    """Two transistor pairs that share no net, so no order avoids a break."""
    return [
        netlist.Device("MN0", "n", "y1", "a", "s1", 0.42, 0.15, ("y1", "-")),
        netlist.Device("MN1", "n", "y2", "b", "s2", 0.42, 0.15, ("y2", "-")),
        netlist.Device("MP0", "p", "y1", "a", "t1", 0.42, 0.15, ("y1", "+")),
        netlist.Device("MP1", "p", "y2", "b", "t2", 0.42, 0.15, ("y2", "+")),
    ]


SETS = {
    "c2_1": (netlist.devices(C2_1), C2_1.inputs + C2_1.outputs),
    "inverters": (inverters(), ["a", "b", "y1", "y2"]),
}


def breaks(columns, devices):
    """Inner gaps where either row does not run on from one gate to the next."""
    inner = gaps(columns, devices, [])[1:-1]
    return sum(1 for entry in inner if any(entry[row].kind in ("break", "start", "end") for row in ("n", "p")))


# orders

def test_c2_1_best_order_has_no_break():
    devices = netlist.devices(C2_1)
    found = orders(devices)
    assert found
    assert breaks(found[0], devices) == 0
    assert all(entry[row].kind != "break" for entry in gaps(found[0], devices, []) for row in ("n", "p"))


@pytest.mark.parametrize("name", SETS)
def test_orders_come_best_first(name):
    devices, _ = SETS[name]
    costs = [breaks(columns, devices) for columns in orders(devices)]
    assert costs
    assert costs == sorted(costs)


def test_unrelated_pairs_need_a_break():
    devices = inverters()
    best = orders(devices)[0]
    kinds = [entry[row].kind for entry in gaps(best, devices, []) for row in ("n", "p")]
    assert kinds.count("break") == 2


# x positions

@pytest.mark.parametrize("name", SETS)
def test_placement_keeps_rule_distances(name):
    devices, ports = SETS[name]
    columns = orders(devices)[0]
    placement = place(columns, devices, ports)
    center = placement.center
    half_contact = rule("licon_size") / 2

    def half(index, row=None):
        rows = (row,) if row else ("n", "p")
        return max(columns[index].length(each) or 0 for each in rows) / 2

    # poly between gates, and between a strap pad and its neighbours
    pad = half_contact + rule("licon_poly_enclosure")
    for index in range(1, len(columns)):
        assert center[index] - center[index - 1] >= half(index - 1) + rule("poly_space") + half(index) - TOLERANCE
        assert placement.strap[index] - center[index - 1] >= half(index - 1) + rule("poly_space") + pad - TOLERANCE
        assert center[index] - placement.strap[index - 1] >= pad + rule("poly_space") + half(index) - TOLERANCE

    # contacts clear of the gates beside them
    to_gate = rule("licon_gate_space") + half_contact
    for (index, row, side), x in placement.contact.items():
        if index > 0 and side != "right":
            assert x - center[index - 1] >= half(index - 1, row) + to_gate - TOLERANCE
        if index < len(columns) and side != "left":
            assert center[index] - x >= half(index, row) + to_gate - TOLERANCE
        if side == "left":
            right = placement.contact[(index, row, "right")]
            assert right - x >= 2 * (half_contact + rule("licon_diff_enclosure")) + rule("diff_space") - TOLERANCE


@pytest.mark.parametrize("interval", [(0.0, 0.1), (3.0, 2.0)], ids=["left_of_its_gate", "empty"])
def test_impossible_pinned_strap_is_refused(interval):
    devices, ports = SETS["c2_1"]
    with pytest.raises(ValueError):
        place(orders(devices)[0], devices, ports, pinned={1: interval})
