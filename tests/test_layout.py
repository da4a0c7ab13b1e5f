import pytest

from umkeep.layout.cell import edge_faults, implant_faults
from umkeep.layout.shapes import Rect, violations

RAILS = ("VGND", "VPWR")
HALF_LI = 0.085


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def overlaps(rect, x1, y1, x2, y2):
    return rect.x1 < x2 - 1e-6 and x1 < rect.x2 - 1e-6 and rect.y1 < y2 - 1e-6 and y1 < rect.y2 - 1e-6


def holds(rect, x1, y1, x2, y2):
    return rect.x1 <= x1 + 1e-6 and x2 <= rect.x2 + 1e-6 and rect.y1 <= y1 + 1e-6 and y2 <= rect.y2 + 1e-6


# outline and grid

def test_c2_1_fills_whole_sites(layout):
    sites = layout.width / 0.46
    assert sites == pytest.approx(round(sites), abs=1e-6) and round(sites) > 0
    assert layout.height == pytest.approx(2.72)


def test_every_rect_on_the_grid(layout):
    off = [rect for rect in layout.rects if not all(on_grid(v) for v in (rect.x1, rect.y1, rect.x2, rect.y2))]
    assert off == []
    assert all(on_grid(label.x) and on_grid(label.y) for label in layout.labels)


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


def test_spacing_within_one_net():
    first = Rect("li1", 0.5, 0.5, 0.67, 1.5, "a")
    second = Rect("li1", 0.83, 0.5, 1.0, 1.5, "a")
    assert len(violations([first, second])) == 1


@pytest.mark.parametrize("width, faults", [(0.16, 1), (0.17, 0)])
def test_li1_width(width, faults):
    found = violations([Rect("li1", 0.5, 0.5, 0.5 + width, 1.5, "a")])
    assert len(found) == faults
    assert all("li1 narrower" in line for line in found)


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

@pytest.mark.parametrize("x1, x2, faults", [
    (0.08, 0.25, 1),
    (0.085, 0.255, 0),
    (4.345, 4.515, 0),
    (4.35, 4.52, 1),
])
def test_li1_near_the_cell_edge(x1, x2, faults):
    assert len(edge_faults([Rect("li1", x1, 0.5, x2, 1.0, "A")], 4.6)) == faults
