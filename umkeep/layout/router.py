"""Left-edge channel router with a vertical constraint graph and doglegs."""

from dataclasses import dataclass, field

TOLERANCE = 1e-6

# vertical order of terminals in one column, top first
HEIGHT = {"p": 2, "strap": 1, "through": 1, "n": 0}


class RouteError(Exception):
    def __init__(self, message, density=0, peak=()):
        super().__init__(message)
        self.density = density
        self.peak = tuple(peak)


@dataclass
class Track:
    name: str
    layer: str          # "li1" or "met1"
    y: float


@dataclass
class Terminal:
    x: float
    kind: str           # "n", "p", "strap", "through"
    reach: frozenset    # names of the tracks this terminal's branch can reach


@dataclass
class Net:
    name: str
    terminals: list
    blocked: frozenset = frozenset()   # tracks this net may not use, e.g. li1 across another net's landing
    parent: str = None                 # the net a dogleg piece belongs to

    @property
    def left(self):
        return min(terminal.x for terminal in self.terminals)

    @property
    def right(self):
        return max(terminal.x for terminal in self.terminals)


@dataclass
class Channel:
    tracks: list                        # top first
    lane: float                         # terminals closer than this share a vertical lane
    trunk_space: float                  # least distance between the end terminals of two trunks on one track
    via_space: float                    # least x distance between vias on neighbouring met1 tracks
    preference: list = None             # order in which tracks are filled, default top first


@dataclass
class Result:
    track: dict = field(default_factory=dict)      # net piece -> track name
    pieces: dict = field(default_factory=dict)     # net piece -> Net


def density(nets):
    """Most trunks that cross one column, and the columns where that happens."""
    columns = sorted({terminal.x for net in nets for terminal in net.terminals})
    counts = []
    for x in columns:
        counts.append(sum(1 for net in nets if len(net.terminals) > 1 and net.left <= x <= net.right))
    if not counts:
        return 0, []
    most = max(counts)
    return most, [x for x, count in zip(columns, counts) if count == most]


def constraints(nets, channel):
    """Vertical constraint graph: (upper, lower) pairs of nets whose terminals share a lane."""
    edges = set()
    for first in nets:
        for second in nets:
            if first.name == second.name or (first.parent and first.parent == second.parent):
                continue
            if first.parent and first.parent == second.name or second.parent and second.parent == first.name:
                continue
            for a in first.terminals:
                for b in second.terminals:
                    if abs(a.x - b.x) < channel.lane and HEIGHT[a.kind] > HEIGHT[b.kind]:
                        edges.add((first.name, second.name))
    return edges


def has_cycle(edges):
    graph = {}
    for upper, lower in edges:
        graph.setdefault(upper, set()).add(lower)
    state = {}

    def visit(node):
        state[node] = 1
        for following in graph.get(node, ()):
            if state.get(following) == 1 or (state.get(following) is None and visit(following)):
                return True
        state[node] = 2
        return False

    return any(state.get(node) is None and visit(node) for node in list(graph))


def doglegs(nets):
    """Split every net of three or more columns at its inner terminals."""
    pieces = []
    for net in nets:
        ordered = sorted(net.terminals, key=lambda terminal: terminal.x)
        columns = sorted({terminal.x for terminal in ordered})
        if len(columns) < 3:
            pieces.append(net)
            continue
        for index, (left, right) in enumerate(zip(columns, columns[1:])):
            terminals = [t for t in ordered if t.x in (left, right)]
            pieces.append(Net(f"{net.name}.{index}", terminals, net.blocked, net.name))
    return pieces


def route(nets, channel):
    """Track of every net with two or more columns; raises RouteError when they don't fit."""
    routable = [net for net in nets if len({t.x for t in net.terminals}) > 1]
    most, peak = density(routable)
    if most > len(channel.tracks):
        raise RouteError(f"channel density {most} exceeds {len(channel.tracks)} tracks at x = "
                         + ", ".join(f"{x:.3f}" for x in peak), most, peak)

    attempts = [routable]
    split = doglegs(routable)
    if len(split) != len(routable):
        attempts.append(split)
    failure = None
    for pieces in attempts:
        edges = constraints(pieces, channel)
        if has_cycle(edges):
            failure = "vertical constraint cycle"
            continue
        for order in (channel.preference, None):
            try:
                return assign(pieces, edges, channel, order)
            except RouteError as error:
                failure = str(error)
    raise RouteError(f"nets do not fit: {failure}; channel density {most} on {len(channel.tracks)} tracks at x = "
                     + ", ".join(f"{x:.3f}" for x in peak), most, peak)


def assign(pieces, edges, channel, order=None):
    """Constrained left-edge: fill tracks in `order` (default top first), each from the left.

    Top first is the classic form, in which a net waits until every net above it is placed. In
    another order a net takes a track only while each unplaced net above it (below it) can still
    reach a track higher (lower) than this one."""
    classic = order is None
    order = order or [track.name for track in channel.tracks]
    height = {track.name: -index for index, track in enumerate(channel.tracks)}   # larger is higher
    metal = [track for track in channel.tracks if track.layer == "met1"]
    neighbours = {}
    for upper, lower in zip(metal, metal[1:]):
        neighbours.setdefault(upper.name, []).append(lower.name)
        neighbours.setdefault(lower.name, []).append(upper.name)

    result = Result()
    waiting = sorted(pieces, key=lambda net: (net.left, net.right))
    for track in order:
        for net in list(waiting):
            if track in net.blocked:
                continue
            if any(track not in terminal.reach for terminal in net.terminals):
                continue
            if not vertical_order_holds(net, track, result, edges, height):
                continue
            if classic and any(lower == net.name and upper not in result.track for upper, lower in edges):
                continue
            if not classic and not room_left(net, track, waiting, edges, height):
                continue
            if not fits(net, track, result, channel, neighbours):
                continue
            result.track[net.name] = track
            result.pieces[net.name] = net
            waiting.remove(net)
    if waiting:
        names = ", ".join(net.name for net in waiting)
        raise RouteError(f"no track for {names}")
    return result


def vertical_order_holds(net, track, result, edges, height):
    for upper, lower in edges:
        if upper == net.name and lower in result.track and height[result.track[lower]] >= height[track]:
            return False
        if lower == net.name and upper in result.track and height[result.track[upper]] <= height[track]:
            return False
    return True


def room_left(net, track, waiting, edges, height):
    for other in waiting:
        if other is net:
            continue
        if (other.name, net.name) in edges:
            wanted = [name for name in height if height[name] > height[track]]
        elif (net.name, other.name) in edges:
            wanted = [name for name in height if height[name] < height[track]]
        else:
            continue
        if not any(name not in other.blocked and all(name in t.reach for t in other.terminals) for name in wanted):
            return False
    return True


def same_net(first, second):
    return (first.parent or first.name) == (second.parent or second.name)


def fits(net, track, result, channel, neighbours):
    for other_name, other_track in result.track.items():
        other = result.pieces[other_name]
        if other_track == track and not same_net(net, other):
            if net.left - channel.trunk_space + TOLERANCE < other.right and other.left < net.right + channel.trunk_space - TOLERANCE:
                return False
        if other_track in neighbours.get(track, ()) and not same_net(net, other):
            for mine in net.terminals:
                for theirs in other.terminals:
                    if abs(mine.x - theirs.x) < channel.via_space - TOLERANCE:
                        return False
    return True
