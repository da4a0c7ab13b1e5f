import gdstk
import pytest

from pathlib import Path

from umkeep import prs
from umkeep.layout.cell import edge_faults, generate, implant_faults
from umkeep.layout.primitives import row_span
from umkeep.layout.shapes import LayoutError, Rect, violations

FOLDED = Path(__file__).parent / "cases" / "variants" / "folded" / "c2_1.prs"

RAILS = ("VGND", "VPWR")
HALF_LI = 0.085


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def overlaps(rect, x1, y1, x2, y2):
    return rect.x1 < x2 - 1e-6 and x1 < rect.x2 - 1e-6 and rect.y1 < y2 - 1e-6 and y1 < rect.y2 - 1e-6


def holds(rect, x1, y1, x2, y2):
    return rect.x1 <= x1 + 1e-6 and x2 <= rect.x2 + 1e-6 and rect.y1 <= y1 + 1e-6 and y2 <= rect.y2 + 1e-6


@pytest.fixture
def written(layout, tmp_path):
    """The c2_1 top cell as read back from its GDS file."""
    path = tmp_path / "c2_1.gds"
    layout.write(path)
    [top] = gdstk.read_gds(str(path)).top_level()
    return top


# outline and grid

def test_c2_1_fills_whole_sites(written):
    [boundary] = [polygon for polygon in written.polygons if (polygon.layer, polygon.datatype) == (236, 0)]
    (x1, y1), (x2, y2) = boundary.bounding_box()
    assert (x1, y1) == pytest.approx((0, 0), abs=1e-6)
    sites = (x2 - x1) / 0.46
    assert sites == pytest.approx(round(sites), abs=1e-6) and round(sites) > 0
    assert y2 - y1 == pytest.approx(2.72, abs=1e-6)


def test_every_rect_on_the_grid(layout, written):
    assert len(written.polygons) == len(layout.rects)
    assert len(written.labels) == len(layout.labels)
    off = [tuple(point) for polygon in written.polygons for point in polygon.points
           if not (on_grid(point[0]) and on_grid(point[1]))]
    assert off == []
    assert [label.text for label in written.labels if not all(on_grid(v) for v in label.origin)] == []


# implant edges

@pytest.mark.parametrize("top, faults", [(0.895, 1), (0.885, 0)])
def test_n_diffusion_stays_inside_nsdm(top, faults):
    assert len(implant_faults([Rect("diff", 0.5, 0.3, 1.0, top)])) == faults


@pytest.mark.parametrize("bottom, faults", [(1.475, 1), (1.485, 0)])
def test_p_diffusion_stays_inside_psdm(bottom, faults):
    assert len(implant_faults([Rect("diff", 0.5, bottom, 1.0, 2.2)])) == faults


def test_c2_1_n_row_stays_below_its_edge(layout):
    n_row = [rect for rect in layout.rects if rect.layer == "diff" and rect.y1 < 1.185]
    assert n_row
    assert max(rect.y2 for rect in n_row) <= 0.885 + 1e-6


# rows

@pytest.mark.parametrize("row, width, span", [("n", 0.65, (0.235, 0.885)), ("p", 1.0, (1.485, 2.485))])
def test_widest_finger_fills_its_row(row, width, span):
    assert row_span(row, width) == pytest.approx(span)


@pytest.mark.parametrize("row, width", [("n", 0.655), ("p", 1.005)])
def test_finger_wider_than_its_row_is_refused(row, width):
    with pytest.raises(LayoutError, match="wider than its row"):
        row_span(row, width)


def test_folded_c2_1_keeps_its_diffusion_in_the_rows():
    layout = generate(prs.read(FOLDED))
    diffusion = [rect for rect in layout.rects if rect.layer == "diff"]
    n_row = [rect for rect in diffusion if rect.y2 < 1.185]
    p_row = [rect for rect in diffusion if rect.y1 > 1.185]
    assert len(n_row) + len(p_row) == len(diffusion)
    assert min(rect.y1 for rect in n_row) >= 0.235 - 1e-6 and max(rect.y2 for rect in n_row) <= 0.885 + 1e-6
    assert min(rect.y1 for rect in p_row) >= 1.485 - 1e-6 and max(rect.y2 for rect in p_row) <= 2.485 + 1e-6


# spacing and width

@pytest.mark.parametrize("layer, width, space, faults", [
    ("li1", 0.17, 0.17, 0),
    ("li1", 0.17, 0.16, 1),
    ("met1", 0.14, 0.14, 0),
    ("met1", 0.14, 0.13, 1),
    ("poly", 0.15, 0.21, 0),
    ("poly", 0.15, 0.20, 1),
])
def test_spacing_between_nets(layer, width, space, faults):
    first = Rect(layer, 0.5, 0.5, 0.5 + width, 1.5, "a")
    second = Rect(layer, first.x2 + space, 0.5, first.x2 + space + width, 1.5, "b")
    found = violations([first, second])
    assert len(found) == faults
    assert all(f"{layer} spacing" in line for line in found)


@pytest.mark.parametrize("space, faults", [(0.17, 0), (0.165, 1), (0.16, 1)])
def test_spacing_within_one_net(space, faults):
    first = Rect("li1", 0.5, 0.5, 0.67, 1.5, "a")
    second = Rect("li1", first.x2 + space, 0.5, first.x2 + space + 0.17, 1.5, "a")
    found = violations([first, second])
    assert len(found) == faults
    assert all("li1 spacing" in line for line in found)


@pytest.mark.parametrize("layer, least", [("poly", 0.15), ("met1", 0.14), ("li1", 0.17)])
@pytest.mark.parametrize("short, faults", [(0, 0), (0.005, 1)], ids=["at_limit", "under"])
def test_width(layer, least, short, faults):
    found = violations([Rect(layer, 0.5, 0.5, 0.5 + least - short, 1.5, "a")])
    assert len(found) == faults
    assert all(f"{layer} narrower" in line for line in found)


# least area

@pytest.mark.parametrize("layer, x2, y2, faults", [
    ("li1", 0.67, 0.83, 0),
    ("li1", 0.67, 0.825, 1),
    ("met1", 0.7, 0.915, 0),
    ("met1", 0.7, 0.91, 1),
], ids=["li1_at_limit", "li1_under", "met1_at_limit", "met1_under"])
def test_least_area(layer, x2, y2, faults):
    found = violations([Rect(layer, 0.5, 0.5, x2, y2, "a")])
    assert len(found) == faults
    rule_name = {"li1": "li.6", "met1": "m1.6"}[layer]
    assert all(line.startswith(f"{layer} area") and f"({rule_name})" in line for line in found)


@pytest.mark.parametrize("layer, first, second", [
    ("li1", (0.5, 0.5, 0.67, 0.7), (0.5, 0.7, 0.67, 0.9)),
    ("met1", (0.5, 0.5, 0.7, 0.8), (0.7, 0.5, 0.9, 0.8)),
])
def test_touching_pieces_count_as_one_area(layer, first, second):
    pieces = [Rect(layer, *first, "a"), Rect(layer, *second, "a")]
    for piece in pieces:
        [line] = violations([piece])
        assert line.startswith(f"{layer} area")
    assert violations(pieces) == []


# pins

def test_each_pin_reaches_two_free_track_points(cell, layout):
    inner_met1 = [rect for rect in layout.rects if rect.layer == "met1" and rect.net not in RAILS]
    points = [(round(0.23 + 0.46 * i, 3), round(0.17 + 0.34 * j, 3))
              for i in range(int(layout.width / 0.46)) for j in range(8)]
    for port in cell.inputs + cell.outputs:
        own = [rect for rect in layout.rects if rect.layer == "li1" and rect.net == port]
        free = []
        for x, y in points:
            square = (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)
            if any(holds(rect, *square) for rect in own) and not any(overlaps(rect, *square) for rect in inner_met1):
                free.append((x, y))
        assert len(free) >= 2, f"pin {port} reaches {free}"


# cell edge

@pytest.mark.parametrize("layer, width, margin", [("poly", 0.15, 0.105), ("met1", 0.14, 0.07), ("li1", 0.17, 0.085)])
@pytest.mark.parametrize("edge", ["left", "right"])
@pytest.mark.parametrize("past, faults", [(0, 0), (0.005, 1)], ids=["at_limit", "past"])
def test_near_the_cell_edge(layer, width, margin, edge, past, faults):
    cell_width = 4.6
    if edge == "left":
        x1 = margin - past
    else:
        x1 = cell_width - margin + past - width
    found = edge_faults([Rect(layer, x1, 0.5, x1 + width, 1.0, "A")], cell_width)
    assert len(found) == faults
    assert all(line.startswith(f"{layer} of A within {margin}") for line in found)
