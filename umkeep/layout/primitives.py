"""Contacted fet row, gate strap and diffusion break."""

from dataclasses import dataclass

from umkeep.layout.shapes import LayoutError, Rect
from umkeep.rules import LANDING_HALF, row_width, rule, template


@dataclass
class Stub:
    """The li1 over one contact column."""
    net: str
    row: str
    x: float
    y1: float
    y2: float


def row_span(row, width):
    """y extent of a transistor of `width` in the n or p row."""
    if width > row_width(row) + 1e-6:
        raise LayoutError(f"a {row} finger of {width:g} um is wider than its row, which holds {row_width(row):g} um")
    if row == "n":
        top = template("n_row_top")
        return top - width, top
    bottom = template("p_row_bottom")
    return bottom, bottom + width


def contact_column(row, net, x, height, rail):
    """licons centred in a diffusion of `height`, their li1 stub, and the stub down to the rail.

    The stub of a net other than the rail's keeps li1 spacing from the rail's li1, which can leave
    the top licon of a tall p row (or the bottom one of a tall n row) out."""
    size = rule("licon_size")
    pitch = size + rule("licon_space")
    cover = rule("li_licon_enclosure_end")
    y1, y2 = row_span(row, height)
    low = y1 + rule("licon_diff_enclosure_end")
    high = y2 - rule("licon_diff_enclosure_end")
    if not rail:
        rail_edge = template("rail_li_half") + rule("li_space") + cover
        if row == "n":
            low = max(low, rail_edge)
        else:
            high = min(high, template("height") - rail_edge)
    count = 1 + int((high - low - size) / pitch + 1e-9)
    block = count * size + (count - 1) * rule("licon_space")
    bottom = (low + high - block) / 2
    rects = []
    for index in range(count):
        low = bottom + index * pitch
        rects.append(Rect("licon", x - size / 2, low, x + size / 2, low + size))
    stub = Stub(net, row, x, bottom - cover, bottom + block + cover)
    if rail:
        if row == "n":
            stub.y1 = 0.0
        else:
            stub.y2 = template("height")
    return rects, stub


def diffusion_break(row, left_contact, right_contact, height_left, height_right):
    """The end of one diffusion strip and the start of the next, each enclosing its contact."""
    reach = rule("licon_size") / 2 + rule("licon_diff_enclosure")
    y1, y2 = row_span(row, height_left)
    end = Rect("diff", left_contact - reach, y1, left_contact + reach, y2)
    y1, y2 = row_span(row, height_right)
    start = Rect("diff", right_contact - reach, y1, right_contact + reach, y2)
    return [end, start]


def shared_diffusion(row, left, right, height_left, height_right):
    """Diffusion between two gates; where their widths differ, the step keeps poly.4 from the narrower gate's endcap."""
    step = rule("poly_diff_space")
    y1, y2 = row_span(row, min(height_left, height_right))
    rects = [Rect("diff", left, y1, right, y2)]
    if height_left > height_right:
        y1, y2 = row_span(row, height_left)
        rects.append(Rect("diff", left, y1, right - step, y2))
    elif height_right > height_left:
        y1, y2 = row_span(row, height_right)
        rects.append(Rect("diff", left + step, y1, right, y2))
    return rects


def fet_row(row, placement, rails):
    """Diffusion, licons and li1 stubs of one row; the gates are drawn with their straps."""
    rects = []
    stubs = {}
    reach = rule("licon_size") / 2 + rule("licon_diff_enclosure")
    columns = placement.columns

    def edge(index, side):
        slot = columns[index].slot(row)
        center = placement.center[index]
        return center - slot.device.length / 2 if side == "left" else center + slot.device.length / 2

    # transistors
    for index, column in enumerate(columns):
        slot = column.slot(row)
        if slot:
            y1, y2 = row_span(row, slot.device.width)
            rects.append(Rect("diff", edge(index, "left"), y1, edge(index, "right"), y2))

    # diffusion and contacts between the gates
    for index, entry in enumerate(placement.gaps):
        gap = entry[row]
        if gap.kind == "none":
            continue
        if gap.kind == "shared":
            height = min(gap.height_left, gap.height_right)
            rects += shared_diffusion(row, edge(index - 1, "right"), edge(index, "left"), gap.height_left, gap.height_right)
            if gap.contact:
                x = placement.contact[(index, row, "middle")]
                cuts, stub = contact_column(row, gap.left, x, height, gap.left in rails)
                rects += cuts
                stubs[(index, "middle")] = stub
        elif gap.kind == "start":
            x = placement.contact[(index, row, "middle")]
            y1, y2 = row_span(row, gap.height_right)
            rects.append(Rect("diff", x - reach, y1, edge(index, "left"), y2))
            cuts, stub = contact_column(row, gap.right, x, gap.height_right, gap.right in rails)
            rects += cuts
            stubs[(index, "middle")] = stub
        elif gap.kind == "end":
            x = placement.contact[(index, row, "middle")]
            y1, y2 = row_span(row, gap.height_left)
            rects.append(Rect("diff", edge(index - 1, "right"), y1, x + reach, y2))
            cuts, stub = contact_column(row, gap.left, x, gap.height_left, gap.left in rails)
            rects += cuts
            stubs[(index, "middle")] = stub
        else:
            left = placement.contact[(index, row, "left")]
            right = placement.contact[(index, row, "right")]
            rects += diffusion_break(row, left, right, gap.height_left, gap.height_right)
            y1, y2 = row_span(row, gap.height_left)
            rects.append(Rect("diff", edge(index - 1, "right"), y1, left, y2))
            y1, y2 = row_span(row, gap.height_right)
            rects.append(Rect("diff", right, y1, edge(index, "left"), y2))
            for side, net, height, x in (("left", gap.left, gap.height_left, left), ("right", gap.right, gap.height_right, right)):
                cuts, stub = contact_column(row, net, x, height, net in rails)
                rects += cuts
                stubs[(index, side)] = stub
    return rects, stubs


def gate_strap(column, center, strap):
    """The gate's poly through both rows, its pad with licon in the channel, and the li1 landing."""
    net = column.gate
    rects = []
    endcap = rule("poly_endcap")
    lengths = []
    for row in ("n", "p"):
        slot = column.slot(row)
        if slot:
            y1, y2 = row_span(row, slot.device.width)
            half = slot.device.length / 2
            rects.append(Rect("poly", center - half, y1 - endcap, center + half, y2 + endcap, net))
            lengths.append(slot.device.length)

    # Connector between the rows, through the pad's band, as wide as the longer gate: a pad set off
    # the gate under a longer gate's end, with the connector only as wide as the shorter, leaves a
    # notch under poly.2.
    half = max(lengths) / 2
    licon = rule("licon_size")
    licon_bottom = template("strap_licon_bottom")
    licon_top = licon_bottom + licon
    low = template("n_row_top") + endcap if column.n else licon_bottom
    high = template("p_row_bottom") - endcap if column.p else licon_top
    rects.append(Rect("poly", center - half, low, center + half, high, net))

    # pad, and the bridge to it where the pad sits off the gate
    side = licon / 2 + rule("licon_poly_enclosure")
    end = rule("licon_poly_enclosure_end")
    rects.append(Rect("poly", strap - side, licon_bottom - end, strap + side, licon_top + end, net))
    if abs(strap - center) > 1e-6:
        rects.append(Rect("poly", min(strap, center), licon_bottom - end, max(strap, center), licon_top + end, net))
    rects.append(Rect("licon", strap - licon / 2, licon_bottom, strap + licon / 2, licon_top, net))

    # li1 landing, reaching up far enough to hold a via on the channel's met1 track
    via_top = template("met1_tracks")[2] + rule("mcon_size") / 2
    landing = Rect("li1", strap - LANDING_HALF, licon_bottom, strap + LANDING_HALF, max(licon_top, via_top), net)
    rects.append(landing)
    return rects, landing
