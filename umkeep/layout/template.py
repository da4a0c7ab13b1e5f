"""The fixed part of every cell: wells, implants, rails, outline and supply labels."""

from umkeep.layout.shapes import Label, Rect
from umkeep.rules import rule, template


def site_tracks(width):
    """x of every li1 and met1 track point across the cell."""
    x = template("track_x0")
    found = []
    while x < width:
        found.append(round(x, 3))
        x += template("track_pitch_x")
    return found


def draw(width):
    height = template("height")
    rail = template("rail_half")
    rail_li = template("rail_li_half")
    rects = [
        Rect("boundary", 0, 0, width, height),
        Rect("standardc", 0, 0, width, height),
        Rect("nwell", -template("nwell_overhang"), template("nwell_bottom"),
             width + template("nwell_overhang"), template("nwell_top"), "VPB"),
        Rect("nsdm", 0, template("nsdm_bottom"), width, template("nsdm_top")),
        Rect("psdm", 0, template("psdm_bottom"), width, template("psdm_top")),
        Rect("hvtp", 0, template("hvtp_bottom"), width, height),
        Rect("npc", 0, template("npc_bottom"), width, template("npc_top")),
        Rect("li1", 0, -rail_li, width, rail_li, "VGND"),
        Rect("li1", 0, height - rail_li, width, height + rail_li, "VPWR"),
        Rect("met1", 0, -rail, width, rail, "VGND"),
        Rect("met1", 0, height - rail, width, height + rail, "VPWR"),
    ]

    # rail vias on every site
    half = rule("mcon_size") / 2
    for x in site_tracks(width):
        rects.append(Rect("mcon", x - half, -half, x + half, half, "VGND"))
        rects.append(Rect("mcon", x - half, height - half, x + half, height + half, "VPWR"))

    # supply pins and well labels, at the first site as in the kit
    x = template("track_x0")
    rects += [
        Rect("met1_pin", x - half, -half, x + half, half, "VGND"),
        Rect("met1_pin", x - half, height - half, x + half, height + half, "VPWR"),
        Rect("nwell_pin", x - half, height - half, x + half, height + half, "VPB"),
        Rect("pwell_pin", x - half, -half, x + half, half, "VNB"),
    ]
    labels = [
        Label("met1_label", "VGND", x, 0),
        Label("met1_label", "VPWR", x, height),
        Label("nwell_label", "VPB", x, height),
        Label("pwell_label", "VNB", x, 0),
    ]
    return rects, labels
