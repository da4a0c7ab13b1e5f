"""Rectangles with their layer and net, and the rule check the generator runs on itself."""

import math
from dataclasses import dataclass

import gdstk

from umkeep.rules import LAYER, RULE, rule, snap


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = None

    def __post_init__(self):
        self.x1, self.x2 = sorted((snap(self.x1), snap(self.x2)))
        self.y1, self.y2 = sorted((snap(self.y1), snap(self.y2)))

    def polygon(self):
        layer, datatype = LAYER[self.layer]
        return gdstk.rectangle((self.x1, self.y1), (self.x2, self.y2), layer=layer, datatype=datatype)


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


class LayoutError(Exception):
    pass


# spacing between different nets, least width and least area, for the layers the generator routes on
SPACING = {"poly": "poly_space", "li1": "li_space", "met1": "met1_space", "mcon": "mcon_space", "licon": "licon_space"}
WIDTH = {"poly": "poly_width", "li1": "li_width", "met1": "met1_width"}
AREA = {"li1": "li_area", "met1": "met1_area"}


def distance(first, second):
    """Euclidean distance between two rects, 0 where they touch or overlap."""
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0)
    return math.hypot(dx, dy)


def merged(rects):
    polygons = [rect.polygon() for rect in rects]
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def violations(rects):
    """Spacing, width and least-area faults, as readable lines."""
    found = []
    for layer, name in SPACING.items():
        space = rule(name)
        by_net = {}
        for rect in rects:
            if rect.layer == layer:
                by_net.setdefault(rect.net, []).append(rect)
        # li.3, m1.2 and poly.2 hold between separate pieces of one net too
        pieces = [(net, polygon) for net in sorted(by_net, key=str) for polygon in merged(by_net[net])]
        grown = [gdstk.offset(polygon, space / 2 - 1e-4, join="round", tolerance=1e-4) for _, polygon in pieces]
        for index, (first, _) in enumerate(pieces):
            for other in range(index + 1, len(pieces)):
                second = pieces[other][0]
                if first is None and second is None:
                    continue
                overlap = gdstk.boolean(grown[index], grown[other], "and", precision=1e-4)
                if overlap:
                    (x1, y1), (x2, y2) = overlap[0].bounding_box()
                    found.append(f"{layer} spacing {space} between {first} and {second} near ({x1:.3f}, {y1:.3f})")
        if layer in ("mcon", "licon"):
            cuts = [rect for rect in rects if rect.layer == layer]
            for index, first in enumerate(cuts):
                for second in cuts[index + 1:]:
                    if distance(first, second) < space - 1e-6:
                        found.append(f"{layer} spacing {space} near ({first.x1:.3f}, {first.y1:.3f})")
    for layer, name in WIDTH.items():
        for polygon in merged([rect for rect in rects if rect.layer == layer]):
            shrunk = gdstk.offset(polygon, -rule(name) / 2 + 1e-4, join="miter", precision=1e-5)
            regrown = gdstk.offset(shrunk, rule(name) / 2 - 1e-4, join="miter", precision=1e-5)
            lost = gdstk.boolean(polygon, regrown, "not", precision=1e-4)
            if any(piece.area() > 1e-4 for piece in lost):
                (x1, y1), _ = polygon.bounding_box()
                found.append(f"{layer} narrower than {rule(name)} in the shape at ({x1:.3f}, {y1:.3f})")

    # least area, merged over all nets
    for layer, name in AREA.items():
        least = rule(name)
        for polygon in merged([rect for rect in rects if rect.layer == layer]):
            if polygon.area() < least - 1e-6:
                (x1, y1), _ = polygon.bounding_box()
                found.append(f"{layer} area {polygon.area():.4f} under {least} ({RULE[name][1]}) in the shape at ({x1:.3f}, {y1:.3f})")
    return found
