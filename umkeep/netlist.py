"""Transistors of a cell, from its rules and sizes alone."""

from dataclasses import dataclass

from umkeep import prs, rules


@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    width: float       # of one finger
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
    """Series-parallel network of a guard between `top` (the node) and `bottom` (the rail).

    A folded device is drawn as equal fingers in parallel. Each series net is made once, so the
    fingers of a stack share their midpoints, as in the kit's nand2_2, and netgen can merge them."""
    if tree[0] == "var" or tree[0] == "not":
        gate = tree[1] if tree[0] == "var" else tree[1][1]
        for _ in range(size.fingers):
            devices.append(Device("", kind, top, gate, bottom, size.finger_width, size.length, network))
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
            key = (network[0], kind)
            internal[key] = internal.get(key, 0) + 1
            upper = f"{network[0]}__{kind}{internal[key]}"
        build(child, upper, lower, kind, size, network, devices, internal)
        lower = upper


def devices(cell):
    """Every transistor in the schematic's order: nfets, then pfets, each by node, network and keeper."""
    found = []
    internal = {}
    for node in cell.nodes:
        build(cell.rule(node, "-").guard, node, "VGND", "n", cell.sizes[(node, "-")], (node, "-"), found, internal)
        build(cell.rule(node, "+").guard, node, "VPWR", "p", cell.sizes[(node, "+")], (node, "+"), found, internal)
    for node, (kind, _) in cell.staticizers.items():
        if kind not in prs.KEEPERS:
            continue
        feedback = cell.feedback(node)
        for edge, rail, device_kind in (("-", "VGND", "n"), ("+", "VPWR", "p")):
            lower = rail
            if kind == "split":
                # the tied device sits at the rail, so the net between stays at the rail while the keeper is off
                key = (node, device_kind)
                internal[key] = internal.get(key, 0) + 1
                lower = f"{node}__{device_kind}{internal[key]}"
                tied = "VPWR" if device_kind == "n" else "VGND"
                build(("var", tied), lower, rail, device_kind, cell.sizes[(node, "tie" + edge)], (node, "tie" + edge), found, internal)
            build(("var", feedback), node, lower, device_kind, cell.sizes[(node, "keep" + edge)], (node, "keep" + edge), found, internal)

    ordered = [device for device in found if device.kind == "n"] + [device for device in found if device.kind == "p"]
    counts = {"n": 0, "p": 0}
    for device in ordered:
        device.name = f"M{device.kind.upper()}{counts[device.kind]}"
        counts[device.kind] += 1
    return ordered
