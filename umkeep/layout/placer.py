"""Column order of the transistors along a common Euler path of both rows, and their x positions."""

from collections import Counter
from dataclasses import dataclass, field

from umkeep.rules import LANDING_HALF, rule, template, snap

RAILS = ("VGND", "VPWR")

# bounds of the path search: orders handed to the router, and complete paths looked at
MOST_ORDERS = 24
MOST_PATHS = 4000


@dataclass
class Slot:
    """One transistor in a gate column, with the nets on its left and right."""
    device: object
    left: str
    right: str


@dataclass
class Column:
    gate: str
    n: Slot = None
    p: Slot = None

    def slot(self, row):
        return self.n if row == "n" else self.p

    def length(self, row):
        slot = self.slot(row)
        return slot.device.length if slot else None


# Euler paths

def orders(devices, limit=MOST_ORDERS):
    """Column sequences with the fewest diffusion breaks, best first, at most `limit` of them."""
    nfets = [device for device in devices if device.kind == "n"]
    pfets = [device for device in devices if device.kind == "p"]
    gates = sorted({device.gate for device in devices})
    found = []
    best = [None]

    def connects(slot_net, device):
        return slot_net is not None and slot_net in (device.drain, device.source)

    def choices(device, end):
        if connects(end, device):
            other = device.source if device.drain == end else device.drain
            return [(Slot(device, end, other), 0)]
        return [(Slot(device, device.drain, device.source), 1), (Slot(device, device.source, device.drain), 1)]

    def search(columns, used_n, used_p, cost):
        if best[0] is not None and cost > best[0] + 1:
            return
        if len(used_n) == len(nfets) and len(used_p) == len(pfets):
            if best[0] is None or cost < best[0]:
                best[0] = cost
            found.append((cost, list(columns)))
            return
        if len(found) > MOST_PATHS:
            return
        last = columns[-1] if columns else Column("")
        n_end = last.n.right if last.n else None
        p_end = last.p.right if last.p else None
        for gate in gates:
            free_n = [d for d in nfets if d.gate == gate and id(d) not in used_n]
            free_p = [d for d in pfets if d.gate == gate and id(d) not in used_p]
            options = []
            for device_n in free_n:
                for device_p in free_p:
                    options.append((device_n, device_p))
            if len(free_n) > len(free_p):
                options += [(device_n, None) for device_n in free_n]
            if len(free_p) > len(free_n):
                options += [(None, device_p) for device_p in free_p]
            for device_n, device_p in options:
                slots_n = choices(device_n, n_end) if device_n else [(None, 1 if last.n else 0)]
                slots_p = choices(device_p, p_end) if device_p else [(None, 1 if last.p else 0)]
                for slot_n, cost_n in slots_n:
                    for slot_p, cost_p in slots_p:
                        step = 1 if columns and (cost_n or cost_p) else 0
                        columns.append(Column(gate, slot_n, slot_p))
                        search(columns,
                               used_n | ({id(device_n)} if device_n else set()),
                               used_p | ({id(device_p)} if device_p else set()),
                               cost + step)
                        columns.pop()

    search([], frozenset(), frozenset(), 0)
    found.sort(key=lambda item: item[0])
    unique = []
    keys = set()
    for cost, columns in found:
        key = tuple((c.gate, c.n and (c.n.device.name, c.n.left), c.p and (c.p.device.name, c.p.left)) for c in columns)
        if key in keys:
            continue
        keys.add(key)
        unique.append(columns)
        if len(unique) >= limit:
            break
    return unique


# diffusion between gate columns

def terminal_counts(devices):
    counts = Counter()
    for device in devices:
        counts[device.drain] += 1
        counts[device.source] += 1
    return counts


def needs_contact(net, devices, ports, counts):
    """An internal series node shared by two transistors needs no contact."""
    if net in RAILS or net in ports:
        return True
    if any(device.gate == net for device in devices):
        return True
    return counts[net] != 2


@dataclass
class Gap:
    """The diffusion of one row between two gate columns (or at a cell edge)."""
    kind: str                   # none, start, end, shared, break
    left: str = None            # net on the left side
    right: str = None           # net on the right side
    contact: bool = False       # shared nets only
    height_left: float = 0.0
    height_right: float = 0.0


def gaps(columns, devices, ports):
    counts = terminal_counts(devices)
    result = []
    for index in range(len(columns) + 1):
        before = columns[index - 1] if index > 0 else None
        after = columns[index] if index < len(columns) else None
        entry = {}
        for row in ("n", "p"):
            left = before.slot(row) if before else None
            right = after.slot(row) if after else None
            if not left and not right:
                entry[row] = Gap("none")
            elif not left:
                entry[row] = Gap("start", right=right.left, height_right=right.device.width)
            elif not right:
                entry[row] = Gap("end", left=left.right, height_left=left.device.width)
            elif left.right == right.left:
                net = left.right
                entry[row] = Gap("shared", net, net, needs_contact(net, devices, ports, counts),
                                 left.device.width, right.device.width)
            else:
                entry[row] = Gap("break", left.right, right.left, True, left.device.width, right.device.width)
        result.append(entry)
    return result


def has_contact(gap, side):
    if gap.kind == "break":
        return side in ("left", "right")
    if gap.kind in ("start", "end") or (gap.kind == "shared" and gap.contact):
        return side == "middle"
    return False


# x positions by difference constraints

class Constraints:
    def __init__(self):
        self.names = []
        self.edges = []

    def variable(self, name):
        if name not in self.names:
            self.names.append(name)
        return name

    def at_least(self, later, earlier, distance):
        """later - earlier >= distance"""
        self.edges.append((earlier, later, distance))

    def solve(self, origin):
        value = {name: float("-inf") for name in self.names}
        value[origin] = 0.0
        for _ in range(len(self.names) + 1):
            changed = False
            for earlier, later, distance in self.edges:
                if value[earlier] != float("-inf") and value[earlier] + distance > value[later] + 1e-9:
                    value[later] = value[earlier] + distance
                    changed = True
            if not changed:
                return value
        raise ValueError("placement constraints contradict each other")


@dataclass
class Placement:
    columns: list
    gaps: list
    width: float
    center: dict = field(default_factory=dict)     # gate column -> x
    strap: dict = field(default_factory=dict)      # gate column -> x of strap licon
    contact: dict = field(default_factory=dict)    # (gap, row, side) -> x of contact column


def place(columns, devices, ports, crossings=frozenset(), pinned=None):
    """x of every gate, contact column and strap, packed from the left; `pinned` holds some straps within (low, high)."""
    rows = ("n", "p")
    table = gaps(columns, devices, ports)
    system = Constraints()
    system.variable("origin")
    half_contact = rule("licon_size") / 2
    to_gate = rule("licon_gate_space") + half_contact
    enclosure = rule("licon_diff_enclosure")
    edge_diff = template("edge_diff")

    def gate(index):
        return system.variable(("gate", index))

    def contact(index, row, side):
        return system.variable(("contact", index, row, side))

    def half(index, row):
        length = columns[index].length(row)
        return (length or 0) / 2

    def outer(index):
        return max(columns[index].length(row) or 0 for row in rows) / 2

    # gates and contacts along each row
    for index, entry in enumerate(table):
        for row in rows:
            gap = entry[row]
            before = index - 1 if index > 0 else None
            after = index if index < len(columns) else None
            if gap.kind == "none":
                continue
            if gap.kind == "shared" and abs(gap.height_left - gap.height_right) > 1e-6:
                # the wider transistor's diffusion runs past its gate, then steps clear of the narrower one's endcap
                step = rule("diff_past_gate") + rule("poly_diff_space")
                system.at_least(gate(after), gate(before), half(before, row) + step + half(after, row))
            if gap.kind == "shared" and not gap.contact:
                system.at_least(gate(after), gate(before), half(before, row) + rule("poly_space") + half(after, row))
                continue
            sides = ["left", "right"] if gap.kind == "break" else ["middle"]
            for side in sides:
                name = contact(index, row, side)
                if before is not None and side != "right":
                    system.at_least(name, gate(before), half(before, row) + to_gate)
                if after is not None and side != "left":
                    system.at_least(gate(after), name, half(after, row) + to_gate)
                if before is None:
                    system.at_least(name, "origin", edge_diff + enclosure + half_contact)
            if gap.kind == "break":
                system.at_least(contact(index, row, "right"), contact(index, row, "left"),
                                2 * (half_contact + enclosure) + rule("diff_space"))
        # contacts of one gap in both rows share a column
        for side in ("left", "middle", "right"):
            names = [contact(index, row, side) for row in rows if has_contact(entry[row], side)]
            if len(names) == 2:
                system.at_least(names[0], names[1], 0)
                system.at_least(names[1], names[0], 0)

    # poly between neighbouring gates, wherever the rows leave them
    for index in range(1, len(columns)):
        system.at_least(gate(index), gate(index - 1), outer(index - 1) + rule("poly_space") + outer(index))
    if columns:
        system.at_least(gate(0), "origin", template("edge_poly") + outer(0))

    # channel: strap landings and li1 crossings in column order
    pad_half = half_contact + rule("licon_poly_enclosure")
    land_half = LANDING_HALF
    li_half = rule("li_width") / 2
    items = []
    for index in range(len(table)):
        for side in ("left", "middle", "right"):
            if (index, side) in crossings:
                row = "n" if has_contact(table[index]["n"], side) else "p"
                items.append((contact(index, row, side), li_half))
        if index < len(columns):
            items.append((system.variable(("strap", index)), land_half))
    for (first, first_half), (second, second_half) in zip(items, items[1:]):
        system.at_least(second, first, first_half + rule("li_space") + second_half)
    if items:
        system.at_least(items[0][0], "origin", template("edge_li") + items[0][1])

    # strap pads keep poly spacing from the neighbouring gates
    for index in range(len(columns)):
        strap = ("strap", index)
        if index > 0:
            system.at_least(strap, gate(index - 1), outer(index - 1) + rule("poly_space") + pad_half)
        else:
            system.at_least(strap, "origin", template("edge_poly") + pad_half)
        if index + 1 < len(columns):
            system.at_least(gate(index + 1), strap, pad_half + rule("poly_space") + outer(index + 1))
        if pinned and index in pinned:
            low, high = pinned[index]
            system.at_least(strap, "origin", low)
            system.at_least("origin", strap, -high)

    value = system.solve("origin")
    if value["origin"] > 1e-9:
        raise ValueError("pinned straps leave no room")

    # right edge, rounded up to whole sites
    right = 0.0
    for name in system.names:
        if name == "origin":
            continue
        if name[0] == "contact":
            right = max(right, value[name] + half_contact + enclosure + edge_diff)
        elif name[0] == "gate":
            right = max(right, value[name] + outer(name[1]) + template("edge_poly"))
        elif name[0] == "strap":
            right = max(right, value[name] + max(pad_half + template("edge_poly"), land_half + template("edge_li")))
    for name, half_width in items:
        right = max(right, value[name] + half_width + template("edge_li"))
    site = template("site")
    sites = int(-(-round(right, 6) // site))
    width = snap(sites * site)

    placement = Placement(columns, table, width)
    for name in system.names:
        if name == "origin":
            continue
        x = snap(value[name])
        if name[0] == "gate":
            placement.center[name[1]] = x
        elif name[0] == "strap":
            placement.strap[name[1]] = x
        else:
            placement.contact[name[1:]] = x
    return placement
