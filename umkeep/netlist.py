"""Transistors of a cell, from its rules and sizes alone."""

from dataclasses import dataclass

from umkeep import rules

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    width: float
    length: float
    network: tuple     # (node, edge) of the sizes table

    @property
    def model(self):
        return rules.NFET if self.kind == "n" else rules.PFET

    @property
    def bulk(self):
        return "VNB" if self.kind == "n" else "VPB"

    def terminals(self):
        return (self.drain, self.source)


def build(tree, top, bottom, kind, size, network, devices, internal):
    """Series-parallel network of a guard between `top` (the node) and `bottom` (the rail)."""
    if tree[0] == "var" or tree[0] == "not":
        gate = tree[1] if tree[0] == "var" else tree[1][1]
        devices.append(Device("", kind, top, gate, bottom, size.width, size.length, network))
        return
    if tree[0] == "or":
        for child in tree[1]:
            build(child, top, bottom, kind, size, network, devices, internal)
        return

    # series: the first factor sits at the rail
    children = tree[1]
    lower = bottom
    for index, child in enumerate(children):
        if index == len(children) - 1:
            upper = top
        else:
            internal[network] = internal.get(network, 0) + 1
            upper = f"{network[0]}__{'n' if kind == 'n' else 'p'}{internal[network]}"
        build(child, upper, lower, kind, size, network, devices, internal)
        lower = upper


def devices(cell):
    """Every transistor, pull-down and pull-up networks of each node, then keepers."""
    found = []
    internal = {}
    for node in cell.nodes:
        down = cell.rule(node, "-")
        up = cell.rule(node, "+")
        build(down.guard, node, "VGND", "n", cell.sizes[(node, "-")], (node, "-"), found, internal)
        build(up.guard, node, "VPWR", "p", cell.sizes[(node, "+")], (node, "+"), found, internal)
    for node, (kind, _) in cell.staticizers.items():
        if kind != "weak":
            continue
        feedback = cell.feedback(node)
        keep_down = cell.sizes[(node, "keep-")]
        keep_up = cell.sizes[(node, "keep+")]
        found.append(Device("", "n", node, feedback, "VGND", keep_down.width, keep_down.length, (node, "keep-")))
        found.append(Device("", "p", node, feedback, "VPWR", keep_up.width, keep_up.length, (node, "keep+")))
    counts = {"n": 0, "p": 0}
    for device in found:
        device.name = f"M{device.kind.upper()}{counts[device.kind]}"
        counts[device.kind] += 1
    return found


def nets(devices):
    names = []
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net not in names:
                names.append(net)
    return names


def ordered(cell):
    """Devices in the schematic's order, which is the layout's column order."""
    from umkeep.layout import placer
    return placer.schematic_order(cell, devices(cell))
