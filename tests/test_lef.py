import pytest

from umkeep import cdl, lef

RAILS = ("VGND", "VPWR")
KEYWORDS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "FOREIGN", "ORIGIN", "SYMMETRY",
            "DIRECTION", "USE", "PORT"}


@pytest.fixture(scope="module")
def abstract(cell, layout):
    return parse(lef.write(cell, layout))


def parse(text):
    """SIZE, SITE, and per PIN (and OBS) its statements and (layer, rect) shapes; any other line fails."""
    found = {"pins": {}, "obs": []}
    block = None
    layer = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "SIZE":
            found["size"] = (float(words[1]), float(words[3]))
        elif keyword == "SITE":
            found["site"] = words[1]
        elif keyword == "PIN":
            block = found["pins"].setdefault(words[1], {"statements": [], "shapes": []})
        elif keyword == "OBS":
            block = {"statements": [], "shapes": found["obs"]}
        elif keyword in ("SHAPE", "ANTENNAGATEAREA"):
            block["statements"].append(tuple(words[:2]))
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            block["shapes"].append((layer, tuple(float(word) for word in words[1:5])))
        elif keyword == "END":
            layer = None
        elif keyword not in KEYWORDS:
            raise AssertionError(f"unparsed LEF line: {line!r}")
    return found


def gate_areas(text):
    """W times L summed per gate net, from the CDL's transistor lines."""
    areas = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            assert line == "" or line.startswith(("*", ".SUBCKT", ".ENDS")), f"unparsed CDL line: {line!r}"
            continue
        _, _, gate, _, _, _, width, length = line.split()
        assert width.startswith("w=") and length.startswith("l=")
        areas[gate] = areas.get(gate, 0.0) + float(width[2:]) * float(length[2:])
    return areas


def box(rect):
    return tuple(round(value, 3) for value in (rect.x1, rect.y1, rect.x2, rect.y2))


# outline

def test_size_and_site(abstract, layout):
    assert abstract["size"] == pytest.approx((layout.width, 2.72), abs=1e-6)
    assert abstract["site"] == "unithd"


@pytest.mark.parametrize("rail, y1, y2", [("VGND", -0.24, 0.24), ("VPWR", 2.48, 2.96)])
def test_rails_abut_on_met1(abstract, layout, rail, y1, y2):
    pin = abstract["pins"][rail]
    assert ("SHAPE", "ABUTMENT") in pin["statements"]
    assert pin["shapes"] == [("met1", pytest.approx((0.0, y1, layout.width, y2), abs=1e-6))]


# antenna

def test_gate_area_matches_the_schematic(cell, abstract):
    schematic = gate_areas(cdl.write(cell))
    stated = {name: float(value) for name, pin in abstract["pins"].items()
              for keyword, value in pin["statements"] if keyword == "ANTENNAGATEAREA"}
    assert set(stated) == set(schematic) & set(cell.inputs + cell.outputs)
    for name, area in stated.items():
        assert area == pytest.approx(schematic[name], abs=1e-6), name


def test_every_pin_on_a_gate_states_its_area(cell, abstract):
    schematic = gate_areas(cdl.write(cell))
    for port in cell.inputs + cell.outputs:
        if port in schematic:
            assert ("ANTENNAGATEAREA", f"{schematic[port]:.6f}") in abstract["pins"][port]["statements"], port


# obstruction

def test_inner_met1_is_obstruction(abstract, layout):
    obstruction = {shape for layer, shape in abstract["obs"] if layer == "met1"}
    inner = {box(rect) for rect in layout.rects if rect.layer == "met1" and rect.net not in RAILS}
    assert inner
    assert inner <= obstruction


def test_every_li1_rect_is_pin_or_obstruction(abstract, layout):
    covered = {shape for layer, shape in abstract["obs"] if layer == "li1"}
    for pin in abstract["pins"].values():
        covered |= {shape for layer, shape in pin["shapes"] if layer == "li1"}
    missing = [rect for rect in layout.rects if rect.layer == "li1" and box(rect) not in covered]
    assert missing == []
