"""The one table of layout numbers, in um, each with the sky130 rule or kit measurement it comes from."""

# devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# layers (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "hvtp": (78, 44),
    "standardc": (81, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (236, 0),
}

# rules: (value, rule name)
RULE = {
    "poly_width": (0.15, "poly.1a"),
    "poly_space": (0.21, "poly.2"),
    "poly_diff_space": (0.075, "poly.4"),
    "diff_past_gate": (0.25, "poly.7"),
    "poly_endcap": (0.13, "poly.8"),
    "diff_space": (0.27, "difftap.3"),
    "licon_size": (0.17, "licon.1"),
    "licon_space": (0.17, "licon.2"),
    "licon_diff_enclosure": (0.04, "licon.5a"),
    "licon_diff_enclosure_end": (0.06, "licon.5c"),
    "licon_poly_enclosure": (0.05, "licon.8"),
    "licon_poly_enclosure_end": (0.08, "licon.8a"),
    "licon_gate_space": (0.055, "licon.11"),
    "poly_licon_diff_space": (0.19, "licon.14"),
    "poly_licon_pdiff_space": (0.235, "licon.9 with psdm.5a"),
    "poly_licon_npc_enclosure": (0.1, "licon.15"),
    "li_width": (0.17, "li.1"),
    "li_space": (0.17, "li.3"),
    "li_licon_enclosure_end": (0.08, "li.5"),
    "li_area": (0.0561, "li.6"),
    "mcon_size": (0.17, "ct.1"),
    "mcon_space": (0.19, "ct.2"),
    "met1_width": (0.14, "m1.1"),
    "met1_space": (0.14, "m1.2"),
    "met1_mcon_enclosure": (0.03, "m1.4"),
    "met1_mcon_enclosure_end": (0.06, "m1.5"),
    "met1_area": (0.083, "m1.6"),
    "nsdm_diff_enclosure": (0.125, "nsd.5a"),
    "psdm_diff_enclosure": (0.125, "psd.5a"),
}


def rule(name):
    return RULE[name][0]


# template, measured from the kit's own cells
TEMPLATE = {
    "height": 2.72,
    "site": 0.46,
    "rail_half": 0.24,            # met1 rails, y = -0.24 to 0.24 and 2.48 to 2.96
    "rail_li_half": 0.085,        # li1 under each rail
    "nwell_bottom": 1.305,
    "nwell_top": 2.91,
    "nwell_overhang": 0.19,
    "nsdm_bottom": -0.19,
    "nsdm_top": 1.015,
    "psdm_bottom": 1.355,
    "psdm_top": 2.91,
    "hvtp_bottom": 1.25,
    # The rows are the kit's (inv_1 and every other hd cell measured). A gate's endcap must keep
    # half of poly.2 from the cell's edge for mirrored rows, which puts the outer ends 0.235 in.
    # The inner ends leave the strap licon 0.19 from the n row (licon.14) and 0.24 from the p row,
    # where licon.9 with psdm.5a asks 0.235, so an n row could reach 0.890 and the kit stops at 0.885.
    "n_row_bottom": 0.235,
    "n_row_top": 0.885,
    "p_row_bottom": 1.485,
    "p_row_top": 2.485,
    "edge_diff": 0.135,           # half of difftap.3, so mirrored neighbours keep it
    "edge_li": 0.085,             # half of li.3
    "edge_poly": 0.105,           # half of poly.2
    "edge_met1": 0.07,            # half of m1.2
    "track_x0": 0.23,             # li1 and met1 track points
    "track_y0": 0.17,
    "track_pitch_x": 0.46,
    "track_pitch_y": 0.34,
    "met1_tracks": (0.51, 0.85, 1.19, 1.53, 1.87, 2.21),
    "channel_y": 1.16,            # strap licon centre, the li1 track between the rows
}


# strap licon and its npc, in the channel between the rows
TEMPLATE["strap_licon_bottom"] = round(TEMPLATE["n_row_top"] + rule("poly_licon_diff_space"), 3)
TEMPLATE["npc_bottom"] = round(TEMPLATE["strap_licon_bottom"] - rule("poly_licon_npc_enclosure"), 3)
TEMPLATE["npc_top"] = round(TEMPLATE["strap_licon_bottom"] + rule("licon_size") + rule("poly_licon_npc_enclosure"), 3)

# pads over one cut, half their length along the cut's ends
LANDING_HALF = round(rule("licon_size") / 2 + rule("li_licon_enclosure_end"), 3)     # li1 over a licon
VIA_PAD_HALF = round(rule("mcon_size") / 2 + rule("met1_mcon_enclosure_end"), 3)    # met1 over an mcon
VIA_PAD_SIDE = round(rule("mcon_size") / 2 + rule("met1_mcon_enclosure"), 3)        # the same pad, across its ends

GRID = 0.005


def template(name):
    return TEMPLATE[name]


def row_width(kind):
    """The widest finger that the n or p row holds."""
    if kind == "n":
        return round(TEMPLATE["n_row_top"] - TEMPLATE["n_row_bottom"], 3)
    return round(TEMPLATE["p_row_top"] - TEMPLATE["p_row_bottom"], 3)


def snap(value):
    """Round to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)
