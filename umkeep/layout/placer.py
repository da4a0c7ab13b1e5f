"""Column order of the transistors along a common Euler path of both rows."""


def schematic_order(cell, devices):
    return devices
